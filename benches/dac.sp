seacdc dac: half-unit weight and rounding offset of the DAC, in codes
.include cells/bias.spice
.include cells/dac.spice
.include cells/comparator.spice

* One sample of VX at VREF (input code 0) taken at 30 us, then the trials 0 (30 to 34 us)
* and 1 (34 to 38 us). Sources are 200 ohm with 2 ns edges.
.param tr = 2n
vsupply vdd 0 pwl(0 0 10u {vdd})
vvref vref_source 0 pwl(0 0 10u {vref})
rvref vref_source vref 10
vreset reset_source 0 pwl(0 0 21u 0 {21u+tr} {vdd})
rreset reset_source rst_n 200
vvx vx_source 0 pwl(0 0 10u {vref})
rvx vx_source vx 200
vsample sample_source 0 pwl(0 0 10u {vdd} 30u {vdd} {30u+tr} 0)
rsample sample_source sample 200
vlsb lsb_source 0 pwl(0 0 34u 0 {34u+tr} {vdd} 38u {vdd} {38u+tr} 0)
rlsb lsb_source b0 200

xbias vdd 0 vref rst_n vcm vcmc ib_cvc ib_sca ib_cmp bias
xdac vx vref vcmc top sample 0 0 0 0 0 0 0 b0 vdd 0 dac
xcmp top vcmc cmp ib_cmp vdd 0 comparator
ccmpload cmp 0 5f

.control
set num_threads=1
save v(top) v(vcmc) v(vx) v(vref) v(xdac.mid) v(xdac.both)
tran 5n 40u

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
rusage time
.endc
.end
