span: converter and difference amplifier at 120 and 126 kPa, extrapolated to code zero and full scale
.include cells/opamp.spice
.include cells/cvc.spice
.include cells/sca.spice

.param pkpa=120

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 10
vcm vcm 0 {vref/4}
ibc ibc 0 5u
ibs ibs 0 5u

* PHASES
* One frame from r1 at 2 us: PHI1 falls at r3, AZ at f7, PHI1D at r8, PHI2 rises at f8,
* and r0 is at 62 us. Sources are 200 ohm with 2 ns edges.
vphi1 phi1_source 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
vphi1d phi1d_source 0 pwl(0 {vdd} 30u {vdd} 30.002u 0)
vaz az_source 0 pwl(0 {vdd} 28u {vdd} 28.002u 0)
vphi2 phi2_source 0 pwl(0 0 32u 0 32.002u {vdd})
rphi1 phi1_source phi1 200
rphi1d phi1d_source phi1d 200
raz az_source az 200
rphi2 phi2_source phi2 200

* SENSOR AND PADS
csensor exc sense {5.19p + 55f*pkpa}
cexcpad exc 0 2p
csensepad sense 0 2p

xcvc sense exc vcv vcv vcm vref phi1 phi1d phi2 ibc vdd 0 cvc
xsca vcv vx vx vcm vref az ibs vdd 0 sca

* DAC LOAD
xdac vx 0 sky130_fd_pr__cap_mim_m3_1 w=45.11 l=45.11

.control
set num_threads=1
save v(vx) v(vrefs) v(vcv) v(vdd) v(sense) v(xsca.sum)
let code = vector(2)
let sense_input = vector(2)
let summing_input = vector(2)
let good = 1
let index = 0
foreach pressure 120 126
  alterparam pkpa = $pressure
  reset
  tran 20n 62.5u
  meas tran vx_r0 find v(vx) at=62u
  meas tran vcv_r0 find v(vcv) at=62u
  meas tran vref_r0 find v(vrefs) at=62u
  meas tran supply find v(vdd) at=62u
  meas tran sense_r0 find v(sense) at=62u
  meas tran sum_r0 find v(xsca.sum) at=62u
  let margin = min(min(vcv_r0, supply - vcv_r0), min(vx_r0, supply - vx_r0))
  if margin < 0.05
    let good = 0
    echo "error: at $pressure kPa VCV is $&vcv_r0 V and VX $&vx_r0 V, at a rail"
  end
  let code[index] = 512*(vref_r0 - vx_r0)/vref_r0
  let sense_input[index] = sense_r0
  let summing_input[index] = sum_r0
  let index = index + 1
end

* RAIL CHECK
* An op-amp that clips loses its gain, so its inverting input follows the sensor
* (about 10 mV for 6 kPa at SENSE). With gain it moves by tens of microvolts.
let sense_move = abs(sense_input[1] - sense_input[0])*1e3
let sum_move = abs(summing_input[1] - summing_input[0])*1e3
echo "sense_move_mv = $&sense_move"
echo "sum_move_mv = $&sum_move"
if (sense_move > 0.1) | (sum_move > 0.1)
  let good = 0
  echo "error: an op-amp input moved between 120 and 126 kPa, so an output clipped"
end

let slope = (code[1] - code[0])/6
let code_120 = code[0]
let code_126 = code[1]
echo "code_real_120 = $&code_120"
echo "code_real_126 = $&code_126"
if good
  let zero_kpa = 120 - code[0]/slope
  let full_kpa = 120 + (256 - code[0])/slope
  echo "zero_kpa = $&zero_kpa"
  echo "full_kpa = $&full_kpa"
end
rusage time
.endc
.end
