seacdc capacitors: converter Cf and Cref as drawn, device model and wiring
.include cells/bias.spice
.include cells/opamp.spice
.include cells/cvc.spice

* Every switch of the converter is open and SENSE is held at VCM's level by its own
* source, so the current into SENSE from a driven plate is that plate's capacitance
* alone: the MIM units on the device model and the wiring of the extraction. The
* bias cell's VCM would not do, because the measuring current moves it by tens of mV.
* Cf is driven from VCV in one copy and Cref from its bottom plate in the other, and
* every other net is held, so that no floating plate passes charge along.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vrefs vrefs 0 {vref}
rref vrefs vref 10
vhigh high 0 {vdd}
xbias vdd 0 vref high vcm vcmc ib_cvc ib_sca ib_cmp bias

* FEEDBACK CAPACITOR
xcf sensef excf vcvf aoutf vcm vref 0 0 0 ib_cvc vdd 0 cvc
vsensef sensef 0 dc {vref/4} ac 0
vvcvf vcvf 0 dc {vref/4} ac 1
vplatef xcf.plate 0 dc 0 ac 0
vexcf excf 0 dc 0 ac 0

* REFERENCE CAPACITOR
xcr senser excr vcvr aoutr vcm vref 0 0 0 ib_sca vdd 0 cvc
vsenser senser 0 dc {vref/4} ac 0
vvcvr vcvr 0 dc {vref/4} ac 0
vplater xcr.plate 0 dc 0 ac 1
vexcr excr 0 dc 0 ac 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cf_ff = abs(imag(i(vsensef)))/omega*1e15
let cref_ff = abs(imag(i(vsenser)))/omega*1e15
let cf_loss = abs(real(i(vsensef)))/abs(imag(i(vsensef)))
let cref_loss = abs(real(i(vsenser)))/abs(imag(i(vsenser)))
if (cf_loss > 0.02) | (cref_loss > 0.02)
  echo "error: the current into SENSE is not capacitive, loss $&cf_loss and $&cref_loss"
else
  let code_zero_kpa = (cref_ff - 5190)/55
  let full_scale_kpa = code_zero_kpa + cf_ff/55
  echo "cf_ff = $&cf_ff"
  echo "cref_ff = $&cref_ff"
  echo "code_zero_kpa = $&code_zero_kpa"
  echo "full_scale_kpa = $&full_scale_kpa"
end
.endc
.end
