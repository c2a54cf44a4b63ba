pm_sca: difference-amplifier op-amp in its autozero and amplify loops
.include cells/opamp.spice

* The loop is broken at the op-amp output by Tian's method: a zero-volt series source
* and a zero-amp shunt source, each excited in its own .ac run, so the operating point
* and both loadings stay as in the circuit. A source cannot be placed inside the sca
* subcircuit, so each loop is rebuilt here from the opamp cell and the sca's own
* devices (same sizes, switches held on or off at the phase levels).

.param va=1 ia=0

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 10
vcm vcm 0 {vref/4}
vcv vcv 0 {vref/4}
ibz ibz 0 5u
iba iba 0 5u

* AUTOZERO LOOP (AZ high)
xaz vcm sumz outz ibz vdd 0 opamp
viz vxz outz dc 0 ac {va}
iiz 0 vxz dc 0 ac {ia}
xcaz sumz vcv sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcbz sumz platez sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xswz vxz vdd sumz 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xprz platez 0 vref vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xponz platez 0 vxz 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpopz platez vdd vxz vref sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
cw1z sumz 0 20f
cw2z vxz 0 20f
cw3z platez 0 20f

* AMPLIFY LOOP (AZ low, DAC on VX)
* The summing node has no DC path here. A servo through 10 Gohm sets VX to 0.9 V and is
* filtered below 1 nHz, so it is open at every analysis frequency.
xaa vcm suma outa iba vdd 0 opamp
via vxa outa dc 0 ac {va}
iia 0 vxa dc 0 ac {ia}
xcaa suma vcv sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcba suma platea sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
xswa vxa 0 suma 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpra platea vdd vref vref sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpona platea vdd vxa 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpopa platea 0 vxa vref sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
cw1a suma 0 20f
cw2a vxa 0 20f
cw3a platea 0 20f
xdac vxa 0 sky130_fd_pr__cap_mim_m3_1 w=49.5 l=49.5 $ 4.9 pF, the dac cell at VX
rfa vxa vxfa 1e9
cfa vxfa 0 1
esa vsa 0 vol='v(vcm) + 100*(v(vxfa) - 0.9)'
rsa vsa suma 1e10

.control
set num_threads=1
op
let tail_vds_mv = 1000*(v(vdd) - v(xaa.tail))
let vx_amplify = v(vxa)
echo "tail_vds_mv = $&tail_vds_mv"
echo "vx_amplify_v = $&vx_amplify"

ac dec 20 0.1 1g
let vz = v(vxz)
let iz = i(viz)
let vam = v(vxa)
let iam = i(via)
set pu = $curplot

alterparam va=0
alterparam ia=1
reset
ac dec 20 0.1 1g
let vz = {$pu}.vz
let iz = {$pu}.iz
let vam = {$pu}.vam
let iam = {$pu}.iam
let tz = -1/(1-1/(2*(iz*v(vxz)-vz*i(viz))+vz+i(viz)))
let ta = -1/(1-1/(2*(iam*v(vxa)-vam*i(via))+vam+i(via)))
let tzdb = db(tz)
let tadb = db(ta)
let tzph = 180/pi*cph(tz)
let taph = 180/pi*cph(ta)
meas ac ugfz when tzdb=0
meas ac phz find tzph at=ugfz
meas ac ugfa when tadb=0
meas ac pha find taph at=ugfa
let pm_autozero_deg = 180 + phz
let pm_amplify_deg = 180 + pha
let ugf_autozero_mhz = ugfz/1e6
let ugf_amplify_mhz = ugfa/1e6
let pm = pm_autozero_deg
if pm_amplify_deg < pm
  let pm = pm_amplify_deg
end
echo "pm_autozero_deg = $&pm_autozero_deg"
echo "pm_amplify_deg = $&pm_amplify_deg"
echo "ugf_autozero_mhz = $&ugf_autozero_mhz"
echo "ugf_amplify_mhz = $&ugf_amplify_mhz"
echo "pm_deg = $&pm"
rusage time
.endc
.end
