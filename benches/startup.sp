seacdc startup: bias reference, VCM and VCMC after a 10 us supply ramp
.include cells/bias.spice

* SUPPLIES
* The client diodes run from their own copy of the supply ramp, so that the
* current of vsupply is the bias block's own.
vsupply vdd 0 pwl(0 0 10u {vdd})
vclient vdd_client 0 pwl(0 0 10u {vdd})
vvref vref_source 0 pwl(0 0 10u {vref})
rvref vref_source vref 10
vreset reset_source 0 pwl(0 0 21u 0 21.002u {vdd})
rreset reset_source rst_n 200

* CLIENT DIODES
XMBC ib_cvc_client ib_cvc_client vdd_client vdd_client sky130_fd_pr__pfet_01v8 w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58
vsense ib_cvc_client ib_cvc 0
XMBS ib_sca ib_sca vdd_client vdd_client sky130_fd_pr__pfet_01v8 w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58
XMBM ib_cmp ib_cmp vdd_client vdd_client sky130_fd_pr__pfet_01v8 w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58

* REFERENCE LOADS
* VCM drives the cvc and sca op-amp gates. VCMC carries the DAC top plate,
* which sits on it while RST_N is low, and the comparator gate.
cvcm_load vcm 0 2p
cvcmc_load vcmc 0 4.3p

xbias vdd 0 vref rst_n vcm vcmc ib_cvc ib_sca ib_cmp bias

* START-UP BRANCH COPIES
* An extracted netlist has its devices renumbered, so XMS3 and XM1 cannot be probed by
* name. A copy of each, outside the cell, takes its terminal voltages from the labelled
* nets X, VP and VN through controlled sources that draw nothing from the cell, so at
* every corner it carries the current of the device that it copies. Mismatch would set
* the two apart, and the start-up rows sample none. Keep each copy's size that of its
* device in cells/bias.spice.
estart_gate start_gate 0 xbias.x 0 1
estart_drain start_drive 0 xbias.vp 0 1
vstart start_drive start_drain 0
XMS3_COPY start_drain start_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
ecore core_drive 0 xbias.vn 0 1
vcore core_drive core_drain 0
XM1_COPY core_drain core_drain 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Gear integration, because the current of a 0 V source can ring from step to
* step under the trapezoidal rule and would then read as a late start.
.options method=gear

.control
set num_threads=1
save i(vsense) i(vsupply) i(vvref) v(vcm) v(vcmc)
save i(vstart) i(vcore)
tran 20n 120u

* START-UP TIME
* The last sample outside the 2% band, interpolated to the band edge.
let iref = i(vsense)
let points = length(iref)
let final = iref[points - 1]
let outside = abs(iref - final) gt 0.02*abs(final)
let last = vecmax(outside*vector(points))
let t_start_us = 1e3
if final lt 1e-6
  echo "error: reference current at the end of the run is $&final A"
else
  if last ge points - 2
    echo "error: reference current is still outside the 2% band at the end of the run"
  else
    let over0 = abs(iref[last] - final) - 0.02*abs(final)
    let over1 = abs(iref[last + 1] - final) - 0.02*abs(final)
    let t_start_us = (time[last] + (time[last + 1] - time[last])*over0/(over0 - over1))*1e6
  end
end
echo "t_start_us = $&t_start_us"

* REFERENCE ERRORS AT THE FIRST F7
let vcm_f7 = -1
let vcmc_f7 = -1
meas tran vcm_f7 find v(vcm) at=48u
meas tran vcmc_f7 find v(vcmc) at=48u
if vcm_f7 lt 0 or vcmc_f7 lt 0
  echo "error: VCM or VCMC not measured at 48 us"
end
let vcm_final = v(vcm)[points - 1]
let vcmc_final = v(vcmc)[points - 1]
let vcm_error_uv = abs(vcm_f7 - vcm_final)*1e6
let vcmc_error_uv = abs(vcmc_f7 - vcmc_final)*1e6
echo "vcm_error_uv = $&vcm_error_uv"
echo "vcmc_error_uv = $&vcmc_error_uv"

* CURRENTS
let ivdd = 1
let ivref = 1
meas tran ivdd avg i(vsupply) from=100u to=120u
meas tran ivref avg i(vvref) from=100u to=120u
if ivdd ge 0 or ivref ge 0
  echo "error: supply currents not measured"
end
let ivdd_ua = -ivdd*1e6
let ivref_ua = -ivref*1e6
let iref_ua = final*1e6
echo "ivdd_ua = $&ivdd_ua"
echo "ivref_ua = $&ivref_ua"
echo "iref_ua = $&iref_ua"

* START-UP BRANCH
* XMS3's current against the reference current in XM1, once started. A start-up
* device left partly on still settles, so only this figure shows it.
let istart = 1
let icore = -1
meas tran istart avg i(vstart) from=100u to=120u
meas tran icore avg i(vcore) from=100u to=120u
if istart ge 1
  echo "error: start-up current in the copy of XMS3 not measured"
end
if icore lt 1e-7
  echo "error: reference current in the copy of XM1 not measured or below 0.1 uA"
end
if istart lt 1 and icore ge 1e-7
  let startup_branch_pct = 100*abs(istart)/icore
  echo "startup_branch_pct = $&startup_branch_pct"
end
rusage time
.endc
.end
