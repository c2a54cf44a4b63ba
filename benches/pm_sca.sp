pm_sca: difference-amplifier op-amp in its autozero and amplify loops
.include cells/bias.spice
.include cells/opamp.spice
.include cells/cvc.spice
.include cells/sca.spice
.include cells/dac.spice
.include cells/comparator.spice

* Each loop is the difference-amplifier cell broken at its AOUT port by Tian's method:
* a zero-volt series source and a zero-amp shunt source between AOUT and VX, each
* excited in its own .ac run. The chain around it is as built, biased by its own bias
* cell, with the converter driving VCV and the DAC on VX in the states of that phase.

.param va=1 ia=0 pkpa=132 vxhold=0.83

* SUPPLIES
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 10
vhigh high 0 {vdd}

* AUTOZERO LOOP
* r1 to r3: AZ high, converter in reset, DAC converting.
xbiasz vdd 0 vref high vcmz vcmcz ibcz ibsz ibkz bias
vibz ibsz_cell ibsz 0
xcvcz sensez excz vcvz vcvz vcmz vref high high 0 ibcz vdd 0 cvc
csensorz excz sensez {5.19p + 55f*pkpa}
cexcpadz excz 0 2p
csensepadz sensez 0 2p
xscaz vcvz vxz aoutz vcmz vref high ibsz_cell vdd 0 sca
vprobez vxz aoutz dc 0 ac {va}
iprobez 0 vxz dc 0 ac {ia}
xdacz vxz vref vcmcz topz 0 0 0 0 0 0 0 0 0 vdd 0 dac
xcmpz topz vcmcz cmpz ibkz vdd 0 comparator
cloadz cmpz 0 5f

* AMPLIFY LOOP
* r8 to r0: AZ low, converter in transfer, DAC sampling VX, so VX carries the whole
* array. SENSE and the summing node have no DC path here. Servos through 10 Gohm set
* VCV to VCM and VX to VXHOLD, and are filtered below 1 nHz, so they are open at every
* analysis frequency. VXHOLD is where the drawn output switch is weakest at ss, 0 C,
* 1.62 V: the sca_switch bench peaks there at 5.8 kohm, against 3.0 kohm at 0.9 V.
xbiasa vdd 0 vref high vcma vcmca ibca ibsa ibka bias
viba ibsa_cell ibsa 0
xcvca sensea exca vcva vcva vcma vref 0 0 high ibca vdd 0 cvc
csensora exca sensea {5.19p + 55f*pkpa}
cexcpada exca 0 2p
csensepada sensea 0 2p
xscaa vcva vxa aouta vcma vref 0 ibsa_cell vdd 0 sca
vprobea vxa aouta dc 0 ac {va}
iprobea 0 vxa dc 0 ac {ia}
xdaca vxa vref vcmca topa high 0 0 0 0 0 0 0 0 vdd 0 dac
xcmpa topa vcmca cmpa ibka vdd 0 comparator
cloada cmpa 0 5f
rfilterc vcva vcvfilterc 1e9
cfilterc vcvfilterc 0 1
eservoc servoc 0 vol='v(vcma) + 100*(v(vcvfilterc) - v(vcma))'
rservoc servoc sensea 1e10
rfiltera vxa vxfiltera 1e9
cfiltera vxfiltera 0 1
eservoa servoa 0 vol='v(vcma) + 100*(v(vxfiltera) - vxhold)'
rservoa servoa xscaa.sum 1e10

.control
set num_threads=1
op
let tail_vds_mv = 1000*(v(vdd) - v(xscaa.xa.tail))
let bias_autozero_ua = 1e6*i(vibz)
let bias_amplify_ua = 1e6*i(viba)
let vx_amplify_v = v(vxa)
echo "tail_vds_mv = $&tail_vds_mv"
echo "bias_autozero_ua = $&bias_autozero_ua"
echo "bias_amplify_ua = $&bias_amplify_ua"
echo "vx_amplify_v = $&vx_amplify_v"

ac dec 20 0.1 1g
let vz = v(vxz)
let iz = i(vprobez)
let vam = v(vxa)
let iam = i(vprobea)
set first = $curplot

alterparam va=0
alterparam ia=1
reset
ac dec 20 0.1 1g
let vz = {$first}.vz
let iz = {$first}.iz
let vam = {$first}.vam
let iam = {$first}.iam
let tz = -1/(1-1/(2*(iz*v(vxz)-vz*i(vprobez))+vz+i(vprobez)))
let ta = -1/(1-1/(2*(iam*v(vxa)-vam*i(vprobea))+vam+i(vprobea)))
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
