pm_cvc: converter op-amp in its reset and transfer loops
.include cells/bias.spice
.include cells/opamp.spice
.include cells/cvc.spice
.include cells/sca.spice
.include cells/dac.spice
.include cells/comparator.spice

* Each loop is the converter cell broken at its AOUT port by Tian's method: a zero-volt
* series source and a zero-amp shunt source between AOUT and VCV, each excited in its
* own .ac run. The chain around it is as built, biased by its own bias cell, with the
* difference amplifier on VCV and the DAC on VX in the states of that phase.

.param va=1 ia=0 pkpa=132 level=0.675

* SUPPLIES
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 10
vhigh high 0 {vdd}

* RESET LOOP
* r1 to r3: PHI1 and PHI1D high, difference amplifier in autozero, DAC converting.
xbiasr vdd 0 vref high vcmr vcmcr ibcr ibsr ibkr bias
vibr ibcr_cell ibcr 0
xcvcr senser excr vcvr aoutr vcmr vref high high 0 ibcr_cell vdd 0 cvc
vprober vcvr aoutr dc 0 ac {va}
iprober 0 vcvr dc 0 ac {ia}
csensorr excr senser {5.19p + 55f*pkpa}
cexcpadr excr 0 2p
csensepadr senser 0 2p
xscar vcvr vxr vxr vcmr vref high ibsr vdd 0 sca
xdacr vxr vref vcmcr topr 0 0 0 0 0 0 0 0 0 vdd 0 dac
xcmpr topr vcmcr cmpr ibkr vdd 0 comparator
cloadr cmpr 0 5f

* TRANSFER LOOP
* f8 to r0: PHI2 high, difference amplifier amplifying, DAC sampling VX. SENSE and the
* difference amplifier's summing node have no DC path here. Servos through 10 Gohm
* set VCV (middle of its range, then each end for the gain) and VX, and are filtered
* below 1 nHz, so they are open at every analysis frequency.
xbiast vdd 0 vref high vcmt vcmct ibct ibst ibkt bias
vibt ibct_cell ibct 0
xcvct senset exct vcvt aoutt vcmt vref 0 0 high ibct_cell vdd 0 cvc
vprobet vcvt aoutt dc 0 ac {va}
iprobet 0 vcvt dc 0 ac {ia}
csensort exct senset {5.19p + 55f*pkpa}
cexcpadt exct 0 2p
csensepadt senset 0 2p
xscat vcvt vxt vxt vcmt vref 0 ibst vdd 0 sca
xdact vxt vref vcmct topt high 0 0 0 0 0 0 0 0 vdd 0 dac
xcmpt topt vcmct cmpt ibkt vdd 0 comparator
cloadt cmpt 0 5f
rfiltert vcvt vcvfiltert 1e9
cfiltert vcvfiltert 0 1
eservot servot 0 vol='v(vcmt) + 100*(v(vcvfiltert) - level)'
rservot servot senset 1e10
rfilterx vxt vxfilterx 1e9
cfilterx vxfilterx 0 1
eservox servox 0 vol='v(vcmt) + 100*(v(vxfilterx) - 0.675)'
rservox servox xscat.sum 1e10

.control
set num_threads=1
op
let tail_vds_mv = 1000*(v(vdd) - v(xcvcr.xa.tail))
let bias_reset_ua = 1e6*i(vibr)
let bias_transfer_ua = 1e6*i(vibt)
let vcv_transfer_v = v(vcvt)
let vx_transfer_v = v(vxt)
echo "tail_vds_mv = $&tail_vds_mv"
echo "bias_reset_ua = $&bias_reset_ua"
echo "bias_transfer_ua = $&bias_transfer_ua"
echo "vcv_transfer_v = $&vcv_transfer_v"
echo "vx_transfer_v = $&vx_transfer_v"

ac dec 20 0.1 1g
let vr = v(vcvr)
let ir = i(vprober)
let vt = v(vcvt)
let it = i(vprobet)

* OP-AMP GAIN
* AOUT over the op-amp's own input, VCM less SENSE, read in the transfer loop while
* the series source drives it, so no probe current loads the output.
let gaindb = db(v(aoutt)/(v(vcmt) - v(senset)))
meas ac gain_middle_db find gaindb at=10
meas ac gain_10k find gaindb at=1e4
let gbw_mhz = 1e4*10^(gain_10k/20)/1e6
set first = $curplot

alterparam va=0
alterparam ia=1
reset
ac dec 20 0.1 1g
let vr = {$first}.vr
let ir = {$first}.ir
let vt = {$first}.vt
let it = {$first}.it
let tr = -1/(1-1/(2*(ir*v(vcvr)-vr*i(vprober))+vr+i(vprober)))
let tt = -1/(1-1/(2*(it*v(vcvt)-vt*i(vprobet))+vt+i(vprobet)))
let trdb = db(tr)
let ttdb = db(tt)
let trph = 180/pi*cph(tr)
let ttph = 180/pi*cph(tt)
meas ac ugfr when trdb=0
meas ac phr find trph at=ugfr
meas ac ugft when ttdb=0
meas ac pht find ttph at=ugft
meas ac loop_low_db find ttdb at=10
let gbw_mhz = {$first}.gbw_mhz
let gain_middle_db = {$first}.gain_middle_db
let pm_reset_deg = 180 + phr
let pm_transfer_deg = 180 + pht
let ugf_reset_mhz = ugfr/1e6
let ugf_transfer_mhz = ugft/1e6
let pm = pm_reset_deg
if pm_transfer_deg < pm
  let pm = pm_transfer_deg
end
echo "pm_reset_deg = $&pm_reset_deg"
echo "pm_transfer_deg = $&pm_transfer_deg"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
echo "ugf_transfer_mhz = $&ugf_transfer_mhz"
echo "transfer_loop_gain_db = $&loop_low_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm"

* GAIN OVER THE OUTPUT RANGE
set lowest = $&gain_middle_db
alterparam va=1
alterparam ia=0
foreach vcv 0.225 0.45 0.9 1.125
  alterparam level = $vcv
  reset
  ac dec 10 1 100
  let gaindb = db(v(aoutt)/(v(vcmt) - v(senset)))
  meas ac level_gain_db find gaindb at=10
  if level_gain_db < $lowest
    set lowest = $&level_gain_db
  end
end
echo "dc_gain_db = $lowest"
rusage time
.endc
.end
