pm_cvc: converter op-amp in its reset and transfer loops
.include cells/opamp.spice
.include cells/sca.spice

* The loop is broken at the op-amp output by Tian's method: a zero-volt series source
* and a zero-amp shunt source, each excited in its own .ac run, so the operating point
* and both loadings stay as in the circuit. A source cannot be placed inside the cvc
* subcircuit, so each loop is rebuilt here from the opamp cell and the cvc's own
* devices (same sizes, switches held on or off at the phase levels).

.param va=1 ia=0 pkpa=132

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 10
vcm vcm 0 {vref/4}
ibr ibr 0 5u
ibt ibt 0 5u
ibl1 ibl1 0 5u
ibl2 ibl2 0 5u
ibo ibo 0 5u

* RESET LOOP (PHI1 and PHI1D high, PHI2 low)
xar vcm vgr outr ibr vdd 0 opamp
vir vcvr outr dc 0 ac {va}
iir 0 vcvr dc 0 ac {ia}
xcfr vgr vcvr sky130_fd_pr__cap_mim_m3_1 w=30.43 l=30.43
xcrr vgr plr sky130_fd_pr__cap_mim_m3_1 w=72.58 l=72.58
xrstr vcvr vdd vgr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xexrr excr 0 vref vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xexgr excr 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xplgr plr vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xplrr plr vdd vref vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
csr excr vgr {5.19p + 55f*pkpa}
cper excr 0 2p
cpsr vgr 0 2p
cw1r vgr 0 30f
cw2r vcvr 0 20f
cw3r plr 0 20f
cw4r excr 0 20f
xsr vcvr vxr vxr vcm vref vdd ibl1 vdd 0 sca

* TRANSFER LOOP (PHI2 high, PHI1 and PHI1D low)
* The summing node has no DC path here. A servo through 10 Gohm sets VCV to the middle of
* its range and is filtered below 1 nHz, so it is open at every analysis frequency.
xat vcm vgt outt ibt vdd 0 opamp
vit vcvt outt dc 0 ac {va}
iit 0 vcvt dc 0 ac {ia}
xcft vgt vcvt sky130_fd_pr__cap_mim_m3_1 w=30.43 l=30.43
xcrt vgt plt sky130_fd_pr__cap_mim_m3_1 w=72.58 l=72.58
xrstt vcvt 0 vgt 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xexrt exct vdd vref vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xexgt exct vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xplgt plt 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xplrt plt 0 vref vref sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
cst exct vgt {5.19p + 55f*pkpa}
cpet exct 0 2p
cpst vgt 0 2p
cw1t vgt 0 30f
cw2t vcvt 0 20f
cw3t plt 0 20f
cw4t exct 0 20f
xst vcvt vxt vxt vcm vref vdd ibl2 vdd 0 sca
rft vcvt vcvft 1e9
cft vcvft 0 1
est vst 0 vol='v(vcm) + 100*(v(vcvft) - 0.675)'
rst vst vgt 1e10
* OPEN-LOOP GAIN
* Each copy is held at one output level by the same kind of servo, with the load of the transfer.
xo1 vcm ino1 outo1 ibo1 vdd 0 opamp
ibo1 ibo1 0 5u
co1 outo1 0 4p
rfo1 outo1 outfo1 1e9
cfo1 outfo1 0 1
eso1 inso1 0 vol='v(vcm) + v(outfo1) - 0.225'
vao1 ino1 inso1 dc 0 ac {va}
xo2 vcm ino2 outo2 ibo2 vdd 0 opamp
ibo2 ibo2 0 5u
co2 outo2 0 4p
rfo2 outo2 outfo2 1e9
cfo2 outfo2 0 1
eso2 inso2 0 vol='v(vcm) + v(outfo2) - 0.45'
vao2 ino2 inso2 dc 0 ac {va}
xo3 vcm ino3 outo3 ibo3 vdd 0 opamp
ibo3 ibo3 0 5u
co3 outo3 0 4p
rfo3 outo3 outfo3 1e9
cfo3 outfo3 0 1
eso3 inso3 0 vol='v(vcm) + v(outfo3) - 0.675'
vao3 ino3 inso3 dc 0 ac {va}
xo4 vcm ino4 outo4 ibo4 vdd 0 opamp
ibo4 ibo4 0 5u
co4 outo4 0 4p
rfo4 outo4 outfo4 1e9
cfo4 outfo4 0 1
eso4 inso4 0 vol='v(vcm) + v(outfo4) - 0.9'
vao4 ino4 inso4 dc 0 ac {va}
xo5 vcm ino5 outo5 ibo5 vdd 0 opamp
ibo5 ibo5 0 5u
co5 outo5 0 4p
rfo5 outo5 outfo5 1e9
cfo5 outfo5 0 1
eso5 inso5 0 vol='v(vcm) + v(outfo5) - 1.125'
vao5 ino5 inso5 dc 0 ac {va}
.control
set num_threads=1
op
let tail_vds_mv = 1000*(v(vdd) - v(xar.tail))
echo "tail_vds_mv = $&tail_vds_mv"
let vcv_transfer = v(vcvt)
echo "vcv_transfer_v = $&vcv_transfer"

ac dec 20 0.1 1g
let vr = v(vcvr)
let ir = i(vir)
let vt = v(vcvt)
let it = i(vit)
let a3 = db(v(outo3))
let gain = db(v(outo1))
let dc_gain_db = gain[0]
foreach out outo2 outo3 outo4 outo5
  let gain = db(v($out))
  if gain[0] < dc_gain_db
    let dc_gain_db = gain[0]
  end
end
meas ac a3low find a3 at=1e4
let gbw_mhz = 1e4*10^(a3low/20)/1e6
set pu = $curplot

alterparam va=0
alterparam ia=1
reset
ac dec 20 0.1 1g
let vr = {$pu}.vr
let ir = {$pu}.ir
let vt = {$pu}.vt
let it = {$pu}.it
let tr = -1/(1-1/(2*(ir*v(vcvr)-vr*i(vir))+vr+i(vir)))
let tt = -1/(1-1/(2*(it*v(vcvt)-vt*i(vit))+vt+i(vit)))
let trdb = db(tr)
let ttdb = db(tt)
let trph = 180/pi*cph(tr)
let ttph = 180/pi*cph(tt)
meas ac ugfr when trdb=0
meas ac phr find trph at=ugfr
meas ac ugft when ttdb=0
meas ac pht find ttph at=ugft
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
let gbw_mhz = {$pu}.gbw_mhz
let dc_gain_db = {$pu}.dc_gain_db
echo "gbw_mhz = $&gbw_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm"
rusage time
.endc
.end
