sca_switch: output switch of the difference amplifier over the range of VX
.include cells/opamp.spice
.include cells/sca.spice

* AZ is low, so XPON and XPOP join the plate to VX, and the op-amp is left unbiased.
* A DC sweep with 1 uA into the plate gives the transmission gate's resistance.
vdd vdd 0 {vdd}
vref vref 0 {vref}
vcv vcv 0 {vref/4}
vsweep vx 0 {vref}
itest 0 xsca.plate 1u
xsca vcv vx aout vcv vref 0 vdd vdd 0 sca

.control
set num_threads=1
dc vsweep 0.45 0.9 0.005
let switch_kohm = (v(xsca.plate) - v(vx))/1e-6/1e3
let index = 0
let weakest = 0
while index < length(switch_kohm)
  if switch_kohm[index] > switch_kohm[weakest]
    let weakest = index
  end
  let index = index + 1
end
let switch_max_kohm = switch_kohm[weakest]
let switch_weakest_v = v(vx)[weakest]
let switch_at_0p9_kohm = switch_kohm[length(switch_kohm) - 1]
echo "switch_max_kohm = $&switch_max_kohm"
echo "switch_weakest_v = $&switch_weakest_v"
echo "switch_at_0p9_kohm = $&switch_at_0p9_kohm"
.endc
.end
