seacdc dac: half-unit weight, rounding offset and top-plate low point of the DAC
.include cells/bias.spice
.include cells/dac.spice
.include cells/comparator.spice

* One sample of VX at VREF (input code 0) taken at 30 us, then the trials 0 (30 to 34 us)
* and 1 (34 to 38 us). From 38 us the bits hold code 15, and two frames follow with the
* trials that the SAR makes for codes 15 and 241: r8 at 40 us, r0 at 58 us, r1 to r7
* every 4 us, r8 at 90 us, r0 at 106 us and the last r8 at 138 us. VX moves to the
* sample during each transfer and back to VREF after r0. Sources are 200 ohm with 2 ns edges.
.param tr = 2n
.param vx15 = {vref*(1 - 15/512)}
.param vx241 = {vref*(1 - 241/512)}
vsupply vdd 0 pwl(0 0 10u {vdd})
vvref vref_source 0 pwl(0 0 10u {vref})
rvref vref_source vref 10
vreset reset_source 0 pwl(0 0 21u 0 {21u+tr} {vdd})
rreset reset_source rst_n 200
vvx vx_source 0 pwl(0 0 10u {vref} 42u {vref} 50u {vx15} 62u {vx15} 63u {vref} 92u {vref} 100u {vx241}
+ 110u {vx241} 111u {vref})
rvx vx_source vx 200
vsample sample_source 0 pwl(0 0 10u {vdd} 30u {vdd} {30u+tr} 0 40u 0 {40u+tr} {vdd} 58u {vdd} {58u+tr} 0
+ 90u 0 {90u+tr} {vdd} 106u {vdd} {106u+tr} 0 138u 0 {138u+tr} {vdd})
rsample sample_source sample 200

* TRIALS
vb7 b7_source 0 pwl(0 0 40u 0 {40u+tr} {vdd} 62u {vdd} {62u+tr} 0 90u 0 {90u+tr} {vdd})
vb6 b6_source 0 pwl(0 0 62u 0 {62u+tr} {vdd} 66u {vdd} {66u+tr} 0 110u 0 {110u+tr} {vdd} 138u {vdd} {138u+tr} 0)
vb5 b5_source 0 pwl(0 0 66u 0 {66u+tr} {vdd} 70u {vdd} {70u+tr} 0 114u 0 {114u+tr} {vdd} 138u {vdd} {138u+tr} 0)
vb4 b4_source 0 pwl(0 0 70u 0 {70u+tr} {vdd} 74u {vdd} {74u+tr} 0 118u 0 {118u+tr} {vdd} 138u {vdd} {138u+tr} 0)
vb3 b3_source 0 pwl(0 0 38u 0 {38u+tr} {vdd} 40u {vdd} {40u+tr} 0 74u 0 {74u+tr} {vdd} 90u {vdd} {90u+tr} 0
+ 122u 0 {122u+tr} {vdd} 126u {vdd} {126u+tr} 0)
vb2 b2_source 0 pwl(0 0 38u 0 {38u+tr} {vdd} 40u {vdd} {40u+tr} 0 78u 0 {78u+tr} {vdd} 90u {vdd} {90u+tr} 0
+ 126u 0 {126u+tr} {vdd} 130u {vdd} {130u+tr} 0)
vb1 b1_source 0 pwl(0 0 38u 0 {38u+tr} {vdd} 40u {vdd} {40u+tr} 0 82u 0 {82u+tr} {vdd} 90u {vdd} {90u+tr} 0
+ 130u 0 {130u+tr} {vdd} 134u {vdd} {134u+tr} 0)
vb0 b0_source 0 pwl(0 0 34u 0 {34u+tr} {vdd} 40u {vdd} {40u+tr} 0 86u 0 {86u+tr} {vdd} 90u {vdd} {90u+tr} 0
+ 134u 0 {134u+tr} {vdd} 138u {vdd} {138u+tr} 0)
rb7 b7_source b7 200
rb6 b6_source b6 200
rb5 b5_source b5 200
rb4 b4_source b4 200
rb3 b3_source b3 200
rb2 b2_source b2 200
rb1 b1_source b1 200
rb0 b0_source b0 200

xbias vdd 0 vref rst_n vcm vcmc ib_cvc ib_sca ib_cmp bias
xdac vx vref vcmc top sample b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 dac
xcmp top vcmc cmp ib_cmp vdd 0 comparator
ccmpload cmp 0 5f

.control
set num_threads=1
save v(top) v(vcmc) v(vx) v(vref) v(xdac.mid) v(xdac.both)
tran 50n 140u

meas tran top_zero find v(top) at=33.9u
meas tran top_one find v(top) at=37.9u
meas tran vcmc_zero find v(vcmc) at=33.9u
meas tran vx_sample find v(vx) at=29.9u
meas tran vref_sample find v(vref) at=29.9u
meas tran mid_sample find v(xdac.mid) at=29.9u
meas tran mid_zero find v(xdac.mid) at=33.9u
meas tran bottom_sample find v(xdac.both) at=29.9u
meas tran bottom_zero find v(xdac.both) at=33.9u

* HALF UNIT
* Its top capacitor is one unit, so its weight in codes is the share of the bottom
* plate's step that reaches the middle node.
let half_unit_code = (mid_zero - mid_sample)/(bottom_zero - bottom_sample)

* ROUNDING OFFSET
* A code at the top plate is the step of the LSB trial. The offset adds the top and
* VX switches' injection to the half unit, and leaves out the input that was sampled,
* 512 (VREF - VX)/VREF codes. The SAR steps from code k - 1 to k at an input of k less
* the offset.
let code_mv = (top_zero - top_one)*1e3
let input_code = 512*(vref_sample - vx_sample)/vref_sample
let rounding_offset_code = (top_zero - vcmc_zero)*1e3/code_mv - input_code
let edge_16_code = 16 - rounding_offset_code
let edge_241_code = 241 - rounding_offset_code
echo "code_mv = $&code_mv"
echo "half_unit_code = $&half_unit_code"
echo "rounding_offset_code = $&rounding_offset_code"
echo "edge_16_code = $&edge_16_code"
echo "edge_241_code = $&edge_241_code"

* TOP PLATE LOW POINT
* Below VSS the top switch's drain junction takes charge from the sampled top plate.
meas tran top_min min v(top) from=39u to=140u
echo "top_min_v = $&top_min"
rusage time
.endc
.end
