seacdc settling: converter output at the end of transfer, 130 kPa, bias and DAC connected
.include cells/bias.spice
.include cells/opamp.spice
.include cells/cvc.spice
.include cells/sca.spice
.include cells/dac.spice
.include cells/comparator.spice

* One frame after reset as the logic runs it (r1 22 us, r3 30 us, f7 48 us,
* r8 50 us, f8 52 us, r0 82 us), then a transfer held long enough to settle,
* and the next f0 (252 us) and r1 (254 us) for the excitation edge of reset.
.param pkpa = 130
.param tr = 2n
vsupply vdd 0 pwl(0 0 10u {vdd})
vvref vref_source 0 pwl(0 0 10u {vref})
rvref vref_source vref 10
vreset reset_source 0 pwl(0 0 21u 0 {21u+tr} {vdd})
rreset reset_source rst_n 200
vphi1 phi1_source 0 pwl(0 0 10u {vdd} 30u {vdd} {30u+tr} 0 254u 0 {254u+tr} {vdd})
rphi1 phi1_source phi1 200
vphi1d phi1d_source 0 pwl(0 0 10u {vdd} 50u {vdd} {50u+tr} 0 254u 0 {254u+tr} {vdd})
rphi1d phi1d_source phi1d 200
vphi2 phi2_source 0 pwl(0 0 52u 0 {52u+tr} {vdd} 252u {vdd} {252u+tr} 0)
rphi2 phi2_source phi2 200
vaz az_source 0 pwl(0 0 10u {vdd} 48u {vdd} {48u+tr} 0)
raz az_source az 200
vsample sample_source 0 pwl(0 0 10u {vdd} 22u {vdd} {22u+tr} 0 50u 0 {50u+tr} {vdd})
rsample sample_source sample 200
vmsb msb_source 0 pwl(0 0 10u {vdd})
rmsb msb_source b7 200

* SENSOR AND PADS
csensor exc sense {5.19p + 55f*pkpa}
cexcpad exc 0 2p
csensepad sense 0 2p

* MIM AREA TERMS
* The corner's MIM capacitance per area and its edge bias, read by the check
* that sizes the expected transfer from the converter's own capacitors.
vmimarea mim_area 0 {sw_cap_mim_ca*1e15}
vmimbias mim_bias 0 {sw_cap_mim_dw*1e6}

xbias vdd 0 vref rst_n vcm vcmc ib_cvc ib_sca ib_cmp bias
xcvc sense exc vcv vcv vcm vref phi1 phi1d phi2 ib_cvc vdd 0 cvc
xsca vcv vx vx vcm vref az ib_sca vdd 0 sca
xdac vx vref vcmc top sample b7 0 0 0 0 0 0 0 vdd 0 dac
xcmp top vcmc cmp ib_cmp vdd 0 comparator
ccmpload cmp 0 5f

.control
set num_threads=1
save v(vcv) v(vx) v(vcmc) v(vref) v(xcvc.plate) v(exc) v(sense) v(mim_area) v(mim_bias)
tran 20n 262u

* LEVELS AT f7 AND r0
meas tran vcv_f7 find v(vcv) at=48u
meas tran vcv_r0 find v(vcv) at=82u
meas tran vcv_end find v(vcv) at=250u
meas tran exc_f7 find v(exc) at=48u
meas tran exc_r0 find v(exc) at=82u
meas tran plate_f7 find v(xcvc.plate) at=48u
meas tran plate_r0 find v(xcvc.plate) at=82u
meas tran vref_f7 find v(vref) at=48u
meas tran vref_r0 find v(vref) at=82u
meas tran vx_r0 find v(vx) at=82u
meas tran vx_end find v(vx) at=250u
meas tran vcmc_r0 find v(vcmc) at=82u
meas tran vcmc_end find v(vcmc) at=250u

* SENSE AT THE EXCITATION EDGES
meas tran sense_min_f8 min v(sense) from=52u to=60u
meas tran sense_min_r1 min v(sense) from=254u to=262u
let sense_min = min(sense_min_f8, sense_min_r1)

* SENSOR AND MIM TERMS
meas tran mim_area_ff_um2 find v(mim_area) at=48u
meas tran mim_bias_um find v(mim_bias) at=48u
let sensor_pf = @csensor[capacitance]*1e12

* The check in benches/settling.tcl prints error_mv only once the transfer is shown.
let step = vcv_r0 - vcv_f7
let vcv_r0_end = abs(vcv_r0 - vcv_end)*1e3
let vx_error = abs(vx_r0 - vx_end)*1e3
let vcmc_error = abs(vcmc_r0 - vcmc_end)*1e6
let plate_error = abs(plate_r0 - vref_r0)*1e3
echo "transfer_step_v = $&step"
echo "vcv_r0_end_mv = $&vcv_r0_end"
echo "exc_f7_v = $&exc_f7"
echo "exc_r0_v = $&exc_r0"
echo "plate_f7_v = $&plate_f7"
echo "plate_r0_v = $&plate_r0"
echo "vref_f7_v = $&vref_f7"
echo "vref_r0_v = $&vref_r0"
echo "sensor_pf = $&sensor_pf"
echo "mim_area_ff_um2 = $&mim_area_ff_um2"
echo "mim_bias_um = $&mim_bias_um"
echo "vx_error_mv = $&vx_error"
echo "vcmc_r0_uv = $&vcmc_error"
echo "cref_plate_r0_mv = $&plate_error"
echo "sense_min_f8_v = $&sense_min_f8"
echo "sense_min_r1_v = $&sense_min_r1"
echo "sense_min_v = $&sense_min"
rusage time
.endc
.end
