span: converter and difference amplifier at 98 and 132 kPa
.include cells/opamp.spice
.include cells/cvc.spice
.include cells/sca.spice

.param pkpa=98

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
save v(vx) v(vrefs) v(vcv)
let code = vector(2)
let index = 0
foreach pressure 98 132
  alterparam pkpa = $pressure
  reset
  tran 20n 62.5u
  meas tran vx_r0 find v(vx) at=62u
  meas tran vref_r0 find v(vrefs) at=62u
  let code[index] = 512*(vref_r0 - vx_r0)/vref_r0
  let index = index + 1
end
let slope = code[1] - code[0]
let zero_kpa = 98 - code[0]*34/slope
let full_kpa = 98 + (256 - code[0])*34/slope
let code_98 = code[0]
let code_132 = code[1]
echo "code_real_98 = $&code_98"
echo "code_real_132 = $&code_132"
echo "zero_kpa = $&zero_kpa"
echo "full_kpa = $&full_kpa"
rusage time
.endc
.end
