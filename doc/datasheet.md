# seacdc datasheet

seacdc is a capacitance-to-digital readout IP in SKY130 for the pressure channel of a wearable medical monitor. It converts an absolute-pressure capacitive sensor (5.19 pF + 55 fF/kPa) into an 8-bit code over 100 to 130 kPa, one code every 16 cycles of a 250 kHz clock. A single 0.9 V reference excites the sensor and feeds the DAC, so the code is ratiometric to it.

The sensor and a 10.58 pF MIM reference, equal to the sensor at 98 kPa, take antiphase reference steps into one charge amplifier with 1.87 pF of feedback, so only their difference reaches the output. The minimum-size reset switch at the virtual ground opens first, which leaves that switch as the only source of injection, and its charge does not depend on the sensor. A switched-capacitor difference amplifier takes the amplifier output after reset and after transfer, which removes the reset noise, the op-amp offset and the injection. An 8-bit binary-weighted capacitor DAC samples the difference on its bottom plates and an open-loop comparator decides one bit a clock. A beta-multiplier reference with start-up biases every block, and the phase control and SAR are SystemVerilog on sky130_fd_sc_hd.

Full scale is 1.87 pF (98 to 132 kPa), so one LSB is 7.3 fF and 100 to 130 kPa gives codes 15 to 241. Offset and gain are given before trim, because the chip applies none.

## Block diagram

```
 VREF ─┬──────────────────────────────────────────────┬──────────────┐
       │ EXC                                          │              │
     [Cs]   Cref 10.58p          Cf 1.87p             │              │
       │ SENSE │               ┌──||──┐               │              │
       └───────┴──── VG ───────┤- cvc ├── VCV ── [sca, -1/2] ── VX ── [dac] ── TOP ── [comparator] ── CMP ── [ctrl] ── CODE, DONE
                      VCM ─────┤+     │                                         VCMC
                               └──────┘
   bias: beta multiplier with start-up, VCM and VCMC = VREF/4, one current per client
```

| Block | Source | Contents |
|---|---|---|
| bias | cells/bias.spice, layout/bias.tcl | beta multiplier on res_high_po with start-up, one 5 uA sink per client, VCM (201 pF) and VCMC (10 pF) dividers decoupled by 28.8 um MIM units, drawn in Magic |
| opamp | cells/opamp.spice | PMOS-input two-stage Miller op-amp, 15 pF Cc with a res_high_po nulling resistor |
| cvc | cells/cvc.spice, layout/cvc.tcl | charge amplifier, Cf 1.87 pF, Cref 10.58 pF, reset and excitation switches with their drivers, drawn in Magic |
| sca | cells/sca.spice, layout/sca.tcl | difference amplifier, Ca 2 pF and Cb 4 pF, autozero switch and plate switches, drawn in Magic |
| dac | cells/dac.spice, layout/dac.tcl | 512 units of 2 x 2 um MIM and a half unit in a ring of dummy units, one three-way bottom switch per group with its ground switch driven to VREF, top switch to VCMC, drawn in Magic |
| comparator | cells/comparator.spice, layout/comparator.tcl | open loop, two gain stages and an inverter, drawn in Magic |
| ctrl | rtl/ctrl.sv | frame counter, phases, SAR, CODE and DONE |
| seacdc | cells/seacdc.spice | top level |
| model | model/seacdc_model.sv | real-number model of the analog path, for long records |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 0.9 V reference, excites the sensor and feeds the DAC |
| EXC | analog output | sensor excitation pad, switched between VREF and ground |
| SENSE | analog input | sensor sense pad, held at VCM = VREF/4 |
| CLK | input | 250 kHz |
| RST_N | input | asynchronous reset, active low, released after the bias has started |
| CODE[7:0] | output | result of the last conversion, held for a frame |
| DONE | output | high for one clock cycle at r8 of every frame after the first |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 85 | C |
| VREF | | 0.9 | | V |
| CLK frequency | | 250 | | kHz |
| Sensor capacitance, 98 to 132 kPa | 10.58 | | 12.45 | pF |
| Pad capacitance, each of EXC and SENSE | | 2 | | pF |
| RST_N release after the start of the supply ramp | 20 | | | us |
| Output load | | 20 | | fF |

The benches drive CLK from a VDD-swing source with 2 ns edges behind 200 ohm and VREF from a 0.9 V source behind 10 ohm.

## Timing

A frame is 16 cycles of 4 us. The converter resets and transfers while the DAC converts the sample of the previous frame. Edges are written rN (rising, start of cycle N) and fN (falling, middle of cycle N).

| Edge | Event |
|---|---|
| r0 | SAMPLE falls. The DAC holds the sample and applies the MSB trial |
| f0 | PHI2 falls, after the sample |
| r1 | The SAR takes the MSB. PHI1, PHI1D and AZ rise (reset, EXC to VREF, Cref plate to ground) |
| r2 to r7 | The SAR takes a bit and applies the next trial |
| r3 | PHI1 falls, so the reset switch opens first |
| f7 | AZ falls, and the difference amplifier holds V1 |
| r8 | The SAR takes the LSB, CODE updates and DONE rises until r9. SAMPLE rises and PHI1D falls |
| f8 | PHI2 rises, EXC goes to ground and the Cref plate to VREF, and the transfer begins |

While RST_N is low, PHI1, PHI1D, AZ and SAMPLE are high, PHI2 is low, CODE is zero and DONE is low. The first frame after reset gives no DONE, and DONE then rises at every r8 whether or not the code has changed. A pressure below 98 kPa reads 0 and one above 132 kPa reads 255.

## Performance

Every figure below is from the clean-clone run of .ci/run on commit 5703d7b (8 CPUs), whose `signoff run signoff/seacdc.toml` is the command that CI runs, unless the row names another run. The tables it left are build/signoff/seacdc/spec/table.md and values.csv. The Source column says what each figure was simulated on:
- extracted: every analog block of the bench simulated from its extraction, the converter (cvc, with its op-amp, switches and capacitors) from its screened extraction and the difference amplifier, DAC, comparator and bias from signoff's. In the whole-circuit rows the logic runs as its synthesised gate netlist in Icarus inside ngspice, with kit cells on transistors at every signal that crosses its boundary.
- model: the real-number model, with parameters from block runs at the same corner.
- RTL and gates, flow: the logic in Icarus, or the routed logic timed by OpenSTA.

The converter signs off on an extraction of its own (see Drawn converter), because its Cf and Cref meet the sensor as absolute values. signoff labels a row "on the schematic" when its bench holds any cell from its schematic: the kit's buf_2 and clkbuf_2 cells at the logic's boundary (convert, transfer) or as the comparator's load (comparator), and the op-amp copy that the noise bench rebuilds its loops from. Every analog block of the IP in those benches is extracted.

| Row | Limit | tt | ss | ff | Other corners | Source | Bench |
|---|---|---|---|---|---|---|---|
| Code error at 100 and 130 kPa, typical (function_tt) | at most 4 LSB | 0 | | | | extracted | convert |
| Code error at 100 and 130 kPa, every process corner (function) | at most 4 LSB | 0 | 0 | 0 | | extracted | convert |
| Transfer INL, 11 pressures, endpoint line (transfer_inl) | at most 1 LSB | 0.6 | 0.6 | 0.6 | | extracted | transfer |
| Transfer, smallest code step (transfer_monotonic) | at least 1 LSB | 22 | 22 | 22 | | extracted | transfer |
| Transfer INL with mismatch, three samples (transfer_mismatch) | at most 1 LSB | 0.8, 0.5, 0.4 | | | | extracted | transfer |
| Input-referred noise, estimate from .noise and sampled kT/C (noise) | at most 1.5 fF | 0.705 | 0.684 | 0.753 | ss_rc 0.745, ff_rc 0.699, ss_low_rc 0.630 | extracted | noise |
| Offset, code at 100 kPa against 15.1 (offset) | at most 2 LSB | 0.1 | 0.1 | 0.1 | | extracted | convert |
| Converter output at the end of transfer, 130 kPa (settling) | at most 0.9 mV | | 0.055 (0 C), 0.009 (85 C) | | ss_rc 0.052 (0 C), 0.083 (85 C) | extracted | settling |
| Phase margin, converter op-amp, both loops (pm_cvc) | at least 55 deg | 74.4 | 73.7 | 75.5 | ss_rc 75.6, ff_rc 71.5, ss_low_rc 71.9 | extracted | pm_cvc |
| Phase margin, difference-amplifier op-amp, both loops (pm_sca) | at least 55 deg | 90.9 | 88.6 | 92.3 | ss_rc 90.7, ff_rc 89.2, ss_low_rc 86.0 | extracted | pm_sca |
| Bias start-up after a 10 us supply ramp (startup) | at most 20 us | 8.62 | 8.41 | 8.45 | ss_rc 8.52, ff_rc 8.54, ss_low_rc 8.85 | extracted | startup |
| Power from VDD and VREF, converting (power) | at most 450 uW | 218.2 | | | | extracted | convert |
| Model against the transistors, 11-point transfer (model) | at most 1 LSB | 0 | 0 | 0 | | model and extracted | transfer |
| Logic bench, failed checks (logic_bench) | 0 | 0 | | | | RTL and gates | logic |
| Reset test, unknown outputs (logic_reset) | 0 | 0 | | | | RTL and gates | logic |
| Setup slack, slow and fast Liberty, 5% derate (flow_setup) | at least 0 ns | 997.07 | | | | flow | flow |
| Hold slack, slow and fast Liberty, 5% derate (flow_hold) | at least 0 ns | 0.285 | | | | flow | flow |
| Routing, DRC, antenna, slew, capacitance and fanout violations (flow_routing) | 0 | 0 | | | | flow | flow |
| Noise, stretch (noise_stretch) | at most 0.8 fF | 0.705 | 0.684 | 0.753 | ss_rc 0.745, ff_rc 0.699, ss_low_rc 0.630 | extracted | noise |
| INL, stretch (inl_stretch) | at most 0.5 LSB | 0.6, not met | 0.6, not met | 0.6, not met | | extracted | transfer |
| Offset with mismatch, five samples, reported (offset_mismatch) | at most 2 LSB | 0.1, 0.1, 1.1, 0.9, 1.1 | | | | extracted | convert |
| Pressure of code zero before trim, reported (span_zero) | none | 98.0 kPa | | | ss_rc 124.1, ff_rc 73.7 | extracted | span |
| Pressure of full scale before trim, reported (span_full) | none | 132.0 kPa | | | ss_rc 162.7, ff_rc 103.5 | extracted | span |

The span rows move with the MIM spread, which the chip does not trim. They are simulated on the kit's combined models, which signoff loads. The kit's older ngspice model files give a 9.43 um unit 0.27% more capacitance (2.0 fF/um2 on the drawn size less 0.025 um plus 0.19 fF/um of edge, against 2.0 fF/um2 on the drawn size plus 0.15 um), so Cf would read about 1876.5 fF and Cref 10608.7 fF, and code zero would move by about 4 LSB. That lies well inside the spread that the span rows report.

The logic and flow rows have no process corner. They are listed under tt because signoff files a corner-free command there. The kit has no library at 1.62 V or 1.98 V, so the flow's slow corner is the ss_100C_1v60 Liberty (lower supply and hotter than ss) and its fast corner ff_n40C_1v95 (colder than ff, at 30 mV less supply).

The power figure covers the analog blocks and the kit cells at the logic's boundary. The flow's power report adds 0.45 uW for the logic itself (OpenSTA at tt_025C_1v80 and 250 kHz, with the routed parasitics and its default activity of 0.1 toggles a cycle on every input), so the IP draws 218.6 uW at typical.

| Supply at tt, 1.8 V, 27 C | Budget, uA | Measured, uA | Run |
|---|---|---|---|
| Bias, from VDD | 15 | 5.5 | startup bench, signoff/bias.toml |
| Bias, from VREF | 4 | 9.0 | startup bench, signoff/bias.toml |
| Comparator, from VDD | 20 | 17.0 | comparator bench, signoff/comparator.toml |
| Whole IP, VDD and VREF, converting, in uW | 450 (the power row's limit) | 218.2 | convert bench, power row |

The bias draws 8.2 to 10.1 uA from VREF over the corners, more than the plan's 4 uA, because the VCMC divider must absorb the comparator's kick between decisions (see Drawn bias). The op-amps' currents were not measured on their own.

The rows of the design review kept as project rows, and the drawn blocks' own configurations:

| Row | Limit | Result | Corners | Source | Bench |
|---|---|---|---|---|---|
| Comparator, biased by the bias cell and driven by the DAC on its VCMC, resolves 0.25 code after a 0.2 V residue of the other sign (comparator_resolve) | at most 3 us | 1.45 us | ss, 0 and 85 C | extracted | comparator |
| Comparator systematic offset, read with the DAC on the bias cell's VCMC (comparator_offset) | at most 0.88 mV | 0.049 mV | tt, ss, ff, 0 and 85 C, worst ss at 85 C | extracted | comparator |
| VCMC just before each r0 of the convert run against its level at the second f7 (vcmc_r0) | within 60 uV | 1.3 uV | every corner, worst ss_rc | extracted | convert |
| VCM at the first f7 after start-up (startup_vcm) | within 60 uV | 10.9 uV | every corner, worst ss_rc | extracted | startup |
| VCMC at the first f7 after start-up (startup_vcmc) | within 60 uV | 0.034 uV | every corner | extracted | startup |
| Start-up branch current against the core's, once started (startup_branch) | at most 1% | 0.00018% | every corner, worst ff | extracted | startup |
| Settling at 103 kPa with low MIM (settling_low_mim) | at most 0.9 mV | 0.021 mV | ss_low_rc, 0 and 85 C | extracted | settling |
| Cf, device model and screened wiring (cvc_cf) | 1866.3 to 1873.7 fF | 1871.5 fF | tt | extracted | capacitors |
| Cref, device model and screened wiring (cvc_cref) | 10576.3 to 10583.7 fF | 10580.1 fF | tt | extracted | capacitors |
| DAC half unit (dac_half_unit) | 0.47 to 0.53 code | 0.482 to 0.510 | every corner | extracted | dac |
| Lowest DAC top-plate level over two SAR frames (top_min) | at least -0.1 V | 0.029 V | every corner, 0 and 85 C, worst ss_rc at 0 C | extracted | dac |
| Lowest SENSE level at the excitation edges (sense_dip) | at least 0 V | 0.117 V | every corner, 0 and 85 C | extracted | settling |
| Drawn converter, settling at 130 kPa (cvc_settling, signoff/cvc.toml) | at most 0.9 mV | at most 0.116 mV | tt, ss, ff and ss_rc, 0 and 85 C | extracted | cvc_settling |
| Drawn difference amplifier, phase margin in both loops (sca_pm, signoff/sca.toml) | at least 55 deg | at least 88.8 deg | tt, ss, ff, ss_rc, ff_rc | extracted | pm_sca |
| Drawn DAC, INL over every code from its carry steps (dac_inl, signoff/dac.toml) | at most 0.25 LSB | at most 0.018 LSB | tt, ss, ff, ss_rc, ff_rc | extracted | dac |
| Drawn comparator, 0.108 mV after a 0.2 V trial of the other sign (comparator_fine, signoff/comparator.toml) | at most 3 us | at most 2.37 us (ss_rc, 0 C) | tt, ss, ff, ss_rc, ff_rc, 0 and 85 C | extracted | comparator |
| Drawn bias, start-up after a 10 us ramp (bias_startup, signoff/bias.toml) | at most 20 us | at most 8.70 us | tt, ss, ff, ss_rc, ff_rc | extracted | startup |
| DRC and LVS of each drawn block (its own configuration) | no error, match | no error, matched | | layout | |

Every binding row is met, so signoff/pending lists nothing of the specification. The one row not met is the stretch goal for INL, which gates nothing.

Seven planted faults, each a patch that signoff applies to a copy, are caught:

| Fault | Patch | Caught by |
|---|---|---|
| DAC bits B4 and B3 exchanged at the top level | tests/faults/dac_bits_b4_b3.patch | function_tt |
| Both PHI2 switches of the converter cut, in its netlist and its layout script | tests/faults/cvc_cut_phi2.patch | settling |
| Difference amplifier's Cb drawn as 3.6 pF, layout rebuilt | tests/faults/sca_cb_3p6.patch | function_tt |
| PHI1D decoded a cycle early, so it falls before AZ | tests/faults/ctrl_phi1d_early.patch | logic_bench |
| Start-up sense device of the bias with its gate on VSS, in its netlist and its layout script, so the start-up device stays on | tests/faults/bias_startup_stuck.patch | startup_branch |
| One input-pair finger crossed in the drawn converter | tests/faults/cvc_input_finger.patch | lvs (signoff/cvc.toml) |
| The DAC's dummy ring tied to the MSB bottom plate instead of VSS, which LVS passes as shorted dummies | tests/faults/dac_ring_on_msb.patch | dac_inl (signoff/dac.toml) |

## Transfer and linearity

![Transfer at tt](transfer.png)

The transfer bench converts 100 to 130 kPa in 3 kPa steps, one pressure a frame in one run of the whole circuit. At tt the eleven codes are 15, 38, 60, 83, 105, 128, 150, 173, 196, 218 and 241, and the model gives the same eleven. The dashed line is round(256 (Cs - Cref)/Cf) with the nominal capacitors. The plot is from the steps of `make plots`, with the transfer runs made on commit 94ee0e0 (every analog block extracted, and the model, at tt).

![DNL and INL from the model at tt](linearity.png)

The model converts every pressure from 97 to 133 kPa in 1 Pa steps (36,001 frames, `make records CORNER=C` or `make plots`), which finds each code edge to within 0.0075 LSB. It does so once with the nominal DAC and once with the array of each of the three mismatch samples of the transfer bench. Each whole-circuit run prints the capacitance of every DAC unit, and the record takes that sample's group weights from its own run, because ngspice draws mismatch in netlist order and another deck on the same seed draws another array. The DAC's units are found by the nets of their plates, so the drawn DAC's extraction, whose devices signoff renumbers, gives its groups as the schematic does. model/records.tcl fails when the weights that a model uses differ from its run's capacitances by more than 1e-7. From the steps of `make plots`, the record run on the transfer runs of commit 94ee0e0 with the range of 97 to 133 kPa (model at tt, parameters and arrays from the transfer runs, every analog block extracted):

| Array | Largest DNL, LSB | Largest INL, LSB | Missing codes |
|---|---|---|---|
| nominal | 0.007 | 0.006 | 0 |
| sample 1 | 0.061 | 0.048 | 0 |
| sample 2 | 0.029 | 0.032 | 0 |
| sample 3 | 0.054 | 0.035 | 0 |

The models that signoff simulates (the kit's combined models) give MIM mismatch as 0.47%/sqrt(um2), so a 2 x 2 um unit varies by about 0.22% and the step at the MSB transition, 128 units against the other 127, by about 0.035 LSB (1 sigma). The kit's older ngspice model files state 2.8%/sqrt(um2), six times more, which would make a unit vary by 1.3% and the MSB step by about 0.21 LSB (1 sigma). Both are computed from the unit's area, not simulated. The record holds no capacitor voltage coefficient, op-amp gain compression or mismatch outside the DAC, so it shows the quantiser, the half unit, the offsets and the array. The 0.6 to 0.8 LSB of the transfer rows is the INL of eleven rounded codes against the line through the first and last, which includes their quantisation.

### Offset budget

The offset row holds the code at 100 kPa within 2 LSB of 15.1 without trim. Each term below is a budget, worked out from the circuit, except where a measured figure is named. Every term is a systematic shift, so they add.

| Term at 100 kPa, no mismatch | LSB |
|---|---|
| Reset injection left unsettled in V1 | 0.1 |
| Autozero injection of the difference amplifier | 0.2 |
| VX to SUM coupling of the drawn difference amplifier (1.47 fF, uncharged at autozero, then holding VX - VCM = 0.675 V across the 4.2 pF at SUM, so 0.24 mV at VX) | 0.13 |
| DAC top-switch injection | 0.05 |
| VCMC error at r0 (row vcmc_r0 holds it within 60 uV, 0.034 LSB) | 0.034 |
| Comparator systematic offset (row comparator_offset, at most 0.88 mV) | 0.5 |
| Sum against 2 | 1.01 |

The VX to SUM term follows VX - VCM, so it falls to about 0.05 LSB at 130 kPa and also shows as a gain error of about 0.09 LSB over the range. The offset measured on the whole circuit is far smaller than the sum (see the offset row), because the comparator's offset is budgeted at half a code and reads under 0.03 mV.

## Noise

![Input-referred noise densities at ff](noise.png)

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise figure is an estimate from .noise and sampled kT/C. The noise bench holds each part of the chain at its operating point in one deck, integrates each output spectrum with the weight that the sampling gives it, and refers the result to the sensor through the converter's measured sensitivity (0.481 mV/fF at ff, noise bench of `make plots`, every block extracted). The plot shows the densities of the four largest terms at ff, the worst corner. The double-sampling weight 4 sin^2(pi f T), T = 34 us, is drawn at its mean above 1/(4T), where the .noise grid cannot follow it.

| Term at ff, 85 C | fF rms |
|---|---|
| Converter op-amp, after double sampling | 0.454 |
| VCM divider, times the transfer noise gain of 14.3 | 0.198 |
| Difference amplifier, autozero and amplify | 0.526 |
| DAC sampling, kT/C | 0.128 |
| Comparator | 0.113 |
| VCMC, two samples | 0.127 |
| Total, root sum of squares | 0.753 |

## Drawn blocks

Every analog block is drawn by a Magic Tcl script in layout/ from the kit's device generators, with the shared procedures of layout/place.tcl, and each script takes its sizes and unit counts from the block's netlist. Each block has a configuration of its own, in which signoff finds no DRC error in the kit's KLayout deck or in Magic's full rules, matches LVS, and meets the block's row on the extraction at every corner of the file. The whole-circuit configuration simulates each block from the extraction named below.

| Block | Width x height, um | Area, um2 | Signs off on | MIM excess of signoff's extraction | Block row |
|---|---|---|---|---|---|
| cvc | 309.3 x 269.2 | 83,264 | its screened extraction (build/layout/cvc_screened.spice) | 0.083 fF/um2 of MIM | cvc_settling |
| sca | 270.1 x 338.4 | 91,378 | signoff's extraction | 0.083 fF/um2, Cc 4.4% high | sca_pm |
| dac | 358.1 x 407.1 | 145,776 | signoff's extraction | 0.189 fF/um2, 8.2% on every unit | dac_inl |
| comparator | 42.4 x 152.2 | 6,447 | signoff's extraction | no MIM | comparator_fine |
| bias | 479.1 x 408.8 | 195,836 | signoff's extraction | 0.084 fF/um2, 4.5% on VCM and VCMC | bias_startup |
| total | | 522,701 | | | |

The sizes are the GDS bounding boxes of build/layout/ on commit 068abb8. The blocks are not yet placed together, and the total is the sum of their areas. The DAC's switch side is wider than its 148 x 77 um array because its rows and tracks are drawn by the generic row and spine procedures, and the bias's MIM does not sit over its devices, because their metal3 tracks would short to the bottom plates. Stacked, the bias would be about 0.14 mm2.

## Drawn converter

![Drawn converter](cvc_layout.png)

The converter is drawn by layout/cvc.tcl from the kit's Magic device generators: a common-centroid input pair with dummies, a matched mirror, Cf inside the Cref array with a ring of dummy units, and the reset switch beside the pair. It is 310.5 x 265.5 um. `signoff run signoff/cvc.toml` finds no DRC error in the kit's KLayout deck or in Magic's full rules, and LVS matches.

The converter signs off on a screened extraction, build/layout/cvc_screened.spice, which the layout target writes with Magic and a copy of the kit's technology file in which the MIM top plate (cap1) lies between metal3 and metal4 in the extraction plane order, as in silicon. The file as installed orders cap1 after every metal, so the metal4 that contacts each top plate couples straight through to the metal3 bottom plate, on top of the device model that already holds the unit's area and edge terms. One 9.24 um unit extracts 8.17 fF between its plates that way and 1.09 fF screened. The other blocks keep signoff's own extraction, because their capacitors work as ratios of equal units or as decoupling. Cf and Cref units are 9.43 um, sized on the device model plus the screened wiring. The two extractions of the drawn converter, on the same GDS:

| Capacitance | signoff's extraction | screened extraction |
|---|---|---|
| all wiring | 3238.4 fF | 1952.6 fF |
| SENSE to VCV | 110.57 fF | 35.99 fF |
| SENSE to the Cref plate | 557.82 fF | 133.26 fF |
| Z to AOUT (across Cc) | 668.15 fF | 43.44 fF |

The screened netlist holds 60% of the first, above the half that signoff's `extracted` key asks. On it, bench capacitors reads Cf = 1871.5 fF and Cref = 10580.1 fF at tt (rows cvc_cf and cvc_cref), so code zero lies at 98.0 kPa and full scale at 132.0 kPa. The schematic alone reads 1835.5 and 10447 fF.

## Drawn difference amplifier

![Drawn difference amplifier](sca_layout.png)

layout/sca.tcl draws the difference amplifier with its op-amp from the same generators and the procedures of layout/place.tcl, taking sizes and unit counts from cells/sca.spice and cells/opamp.spice: a common-centroid input pair with dummies, a matched mirror, Ca's 2 and Cb's 4 units of 1 pF interleaved in one array with a ring of dummy units, and the autozero switch at the right end of the last row, beside the SUM and VX spines. It is 91,378 um2. `signoff run signoff/sca.toml` finds no DRC error, LVS matches 68 devices, and row sca_pm is met at tt, ss, ff, ss_rc and ff_rc (88.8 to 92.4 deg).

It signs off on signoff's own extraction, which counts the same MIM excess as for the converter. Because every unit of Ca and Cb carries the same excess, the gain does not move, but Cc reads high, which flatters phase margin:

| Capacitance | signoff's extraction | screened extraction |
|---|---|---|
| all wiring | 3378.4 fF | 2341.3 fF |
| SUM to VCV (Ca) | 98.77 fF | 16.05 fF |
| SUM to PLATE (Cb) | 196.83 fF | 31.34 fF |
| Z to AOUT (across Cc, 15.05 pF on the model) | 668.04 fF, +4.4% | 43.33 fF, +0.3% |
| VX to SUM | 1.47 fF | 1.47 fF |
| Gain Ca/Cb | 0.50009 | 0.50009 |

The phase margin keeps more than 30 degrees against its limit, far beyond what 4.4% of Cc moves. VX to SUM is an uncharged capacitor across Cb, and the layout keeps it small (doc/design_notes.md, Autozero switch coupled VX to SUM).

## Drawn DAC

![Drawn DAC](dac_layout.png)

layout/dac.tcl draws the 513 units of the array (the 256 switched units, the 256 of the fixed half and the dummy) in 19 x 27 places inside one ring of 96 dummy units, whose plates are both on VSS. Each binary group is point-symmetric about the centre place, which holds the LSB, and the script checks that before it draws. The outer rows and columns hold only units of the fixed half. The top plate runs in metal4 alone, in 0.4 um straps over each column and a bus under the top ring row, and crosses no bottom-plate wire. Bottom plates leave in metal2 tracks shielded under the plates and meet one metal3 collector per net at the left. The switches and their gate logic sit in rows, MSB first, and the top switch below the array's right end. The half unit's middle node is drawn locally, with no spine, straight down to its lower capacitor below the array.

Bench dac (benches/dac_inl.sp with benches/dac_inl.tcl) measures each bit's carry step (code 2^i - 1 to 2^i) at the top plate on the bias cell's VCMC, with the comparator as its load and the top plate held 16 codes above VCMC, and computes the INL over every 8-bit code against the endpoint line from those weights (tcl/seacdc/dac.tcl, which reuses the model record's linearity). signoff/dac.toml runs it with reltol=1e-5, because at the default tolerance the floating top plate drifts by up to 0.7 mV between reads.

From `signoff run signoff/dac.toml` in the clean-clone run of .ci/run on commit 5703d7b, extracted:

| Corner | tt | ss | ff | ss_rc | ff_rc |
|---|---|---|---|---|---|
| dac_inl, LSB (at most 0.25) | 0.0152 | 0.0152 | 0.0152 | 0.0127 | 0.0183 |

signoff's extraction adds 388.3 fF between the top plate and the bottom plates of the 513 units, 8.2% over the 4743 fF of the device model (0.189 fF/um2, 0.76 fF a unit). It is the same on groups 7 to 4 and the fixed half (0.1890 to 0.1893 fF/um2), and up to 0.1935 fF/um2 on groups 3 to 0, which have few units in a row. The top plate carries 65.8 fF to VSS and the middle node 3.7 fF. The half unit's lower capacitor is sized on the drawn middle node (2 x 3.15 um), so the schematic alone reads 0.583 code on row dac_half_unit and the drawn DAC 0.485 to 0.510.

## Drawn comparator

![Drawn comparator](comparator_layout.png)

layout/comparator.tcl draws, from the bottom, the bias diode, the tail, the output inverter, XM7 and XM6, the NMOS mirror in common centroid (DABD and DBAD), and at the top the 80/0.5 um input pair in eight fingers each (DBAABBAABD and DABBAABBAD). The input nets run only along the pair's rows, D1 or TAIL lies between every D2 track and the INP tracks, and OUT and OUT2 come last beside the output stage. signoff's extraction holds no capacitance from INP to OUT or OUT2, 0.14 fF from INP to D2, and 312.7 fF of wiring in all.

To resolve a quarter LSB of ten bits in 3 us after a 0.2 V trial, the mirror and the second-stage NMOS are 2/4 um instead of 4/8 um, and the inverter's PMOS is 2 um long. The currents are those of the earlier design (tail 8 uA, second stage 4 uA). The comparator draws 17.0 uA at tt, 27 C (a run of its configuration at that corner on commit f380a88), and up to 25.0 uA at ff_rc, 85 C (peak over the offset ramp).

From `signoff run signoff/comparator.toml` in the clean-clone run of .ci/run on commit 5703d7b, extracted, with the bias and the DAC on their schematics:

| Corner, temperature | comparator_fine, us (at most 3) | resolve_us, us | offset_mv, mV | VCMC kick, mV |
|---|---|---|---|---|
| tt, 0 C | 1.916 | 1.291 | 0.0173 | 4.61 |
| tt, 85 C | 1.622 | 1.087 | 0.0229 | 4.38 |
| ss, 0 C | 2.004 | 1.291 | 0.0276 | 4.45 |
| ss, 85 C | 1.762 | 1.046 | 0.0492 | 4.27 |
| ff, 0 C | 1.950 | 1.298 | 0.0084 | 4.74 |
| ff, 85 C | 1.744 | 1.129 | 0.0040 | 4.45 |
| ss_rc, 0 C | 2.368 | 1.547 | 0.0241 | 3.93 |
| ss_rc, 85 C | 2.016 | 1.287 | 0.0355 | 3.75 |
| ff_rc, 0 C | 1.573 | 1.048 | 0.0110 | 5.46 |
| ff_rc, 85 C | 1.347 | 0.888 | 0.0107 | 5.13 |

About 1.3 us of the worst fine trial is VCMC recovering from the kick of the trial before, so the fine trial's margin depends on the bias cell's VCMC divider as much as on the comparator.

## Drawn bias

![Drawn bias](bias_layout.png)

layout/bias.tcl places the switches and the reset inverter in the bottom rows, the start-up devices in rows of their own above them, XM3 and XM4 as a common-centroid pair (DABBAD), and one NMOS row in which XM2a to XM2d and each client's pair of mirror devices share XM1's centroid. XRS has a dummy at each end, and every divider unit, slow and fast, sits in one row of l = 78 um units with end dummies. The decoupling, 120 units of 28.8 um on VCM and 6 on VCMC, fills near-square blocks beside the spines. The RST_N and FAST spines come first with VSS beside them, away from the start-up node X (see doc/design_notes.md, Start-up glitch in the first drawn bias).

From `signoff run signoff/bias.toml` in the clean-clone run of .ci/run on commit 5703d7b (start-up) and on commit 5eebd71 (the other figures, same netlist and layout), extracted:

| Corner | tt | ss | ff | ss_rc | ff_rc |
|---|---|---|---|---|---|
| bias_startup, us (at most 20) | 8.623 | 8.704 | 8.452 | 8.398 | 8.536 |
| VCM at the first f7, uV | 7.96 | 7.40 | 7.34 | 10.77 | 4.51 |
| Current from VDD, uA | 5.54 | 5.00 | 6.53 | 4.23 | 7.96 |
| Current from VREF, uA | 9.05 | 9.31 | 8.62 | 8.18 | 10.11 |

signoff's extraction carries 10,590 fF of wiring, against 1,842 fF in a screened extraction of the same GDS: 8,749 fF of excess over 104,509 um2 of MIM (0.0837 fF/um2). VCM holds 9.09 pF of it beside its 201.1 pF (4.5%) and VCMC 0.48 pF beside 10.06 pF (4.8%). Both only slow the dividers' settling, which rows startup_vcm, startup_vcmc and vcmc_r0 hold.

The bias draws 8.2 to 10.1 uA from VREF (about 3 uA in the VCM divider and 6 uA in VCMC's), more than the 4 uA that the plan gave it. A longer VCMC divider was tried and kept out, because VCMC must absorb the comparator's kick of about 4 mV a decision before the next one. The runs used copies of the comparator and convert benches with added measures, which were not committed, through a copy of the whole-circuit configuration with the drawn bias and the schematic comparator and DAC:

| VCMC divider | VREF current ss, tt, ff, uA | resolve_us ss, tt, ff | Kick left at the next decision, uV |
|---|---|---|---|
| 3 + 1 units, 28 kohm (kept) | 9.31, 9.05, 8.62 | 1.75, 1.62, 1.35 | 0.1 to 0.4 |
| 6 + 2 units | 6.20, 6.03, 5.75 | 2.44, 2.34, 2.12 | 18 to 21 |
| 9 + 3 units | 5.17, 5.03, 4.79 | 3.93, none within 4 us | 133 to 153 |

## Model

model/seacdc_model.sv is a SystemVerilog real-number model of everything between the sensor and the comparator output. It follows the charge on each held node:
- The converter resets to VCM plus its offset through the reset switch, whose injection stays on the virtual ground when PHI1 opens. In transfer VCV = (Ctot (VCM + Vos) - Qvg - Cs VEXC - Cref VPLATE)/(Cf + Ctot/A), where Ctot holds Cs, Cref, Cf and the virtual ground's parasitics, and it settles with tau = Ctot/(2 pi GBW Cf) over the time that actually elapses.
- The difference amplifier holds its summing node's charge when AZ opens, so VX = VREF - (Ca/Cb)(V2 - V1) with its own finite gain, offset and autozero injection.
- The DAC holds VX at r0, and its top plate moves by the charge of the trial over all the units on it, with the half unit and the top plate's parasitic. The comparator trips at VCMC plus its offset.

Its parameters are read as plusargs. With none it is the ideal converter, round(256 (Cs - Cref)/Cf). The transfer bench derives every parameter at its corner from two short block runs through the netlist that signoff gives it, with the converter extracted: one of DC operating points and a 100 kHz point (op-amp gains as the slope between two held levels, the comparator's trip, Cf, Cref, Ca and Cb from copies of the devices with their wiring), and one transient frame of converter, difference amplifier, DAC and comparator at 130 kPa with the phases from sources (offsets, injections, bandwidth, the half unit and the top plate's parasitic). It then runs ctrl and the model on the same eleven pressures. The block runs take 23 to 31 s of analysis a corner with every block extracted.

From the transfer bench of the clean-clone run on commit 5703d7b, every analog block extracted:

| Parameter | tt | ss | ff |
|---|---|---|---|
| Cf, pF | 1.8715 | 1.8715 | 1.8715 |
| Cref, pF | 10.580 | 10.580 | 10.580 |
| Virtual ground parasitics, pF | 2.213 | 2.213 | 2.213 |
| Converter op-amp gain | 63,278 | 68,251 | 47,028 |
| Converter op-amp GBW, MHz | 1.023 | 1.025 | 1.012 |
| Converter offset, mV | -0.54 | -0.44 | -0.87 |
| Reset injection, fC | -0.85 | -0.73 | -0.99 |
| Ca and Cb, pF | 2.0987, 4.1966 | 2.0987, 4.1966 | 2.0987, 4.1966 |
| Summing-node parasitic, pF | 0.248 | 0.248 | 0.248 |
| Difference-amplifier offset, mV | -0.54 | -0.44 | -0.87 |
| Autozero injection, fC | 0.103 | 0.248 | -0.029 |
| DAC half unit, units | 0.442 | 0.443 | 0.441 |
| DAC top-plate parasitic, units | 8.04 | 7.98 | 8.30 |
| Comparator offset, mV | 0.017 | 0.027 | 0.003 |
| Model's converter step against the block run's, mV | 0.024 | 0.012 | -0.003 |
| model_diff_lsb | 0 | 0 | 0 |

The transfer bench prints, beside each code, the model's held sample as a code before rounding (model_value) and the same for the transistors (value). The latter comes from the top plate against VCMC 50 ns before the SAR takes the LSB, when the trial holds the code with bit 0 set, converted with the model's DAC weights and trip point. Where the two codes differ, both values lie within 0.15 LSB of a rounding edge. In `signoff sim signoff/seacdc.toml transfer --corner ss` and `--corner ff` on commit a9ad22c (converter and difference amplifier extracted, DAC, comparator and bias on their schematics):

| Corner, pressure | Code, transistors | Value, transistors | Code, model | Value, model |
|---|---|---|---|---|
| ss, 124 kPa | 195 | 195.506 | 196 | 195.503 |
| ff, 103 kPa | 38 | 37.636 | 37 | 37.489 |
| ff, 124 kPa | 196 | 195.540 | 195 | 195.468 |

Over the eleven pressures the model reads 0.147 LSB below the transistors at 100 kPa and 0.023 LSB above them at 130 kPa at ss, and 0.189 and 0.050 LSB below at ff. That is an offset and a gain term of under 0.2 LSB, below the 0.3 LSB at which the model would need mending. Its shape matches the VX to SUM coupling of the drawn difference amplifier, which the model leaves out (0.13 LSB at zero input, falling to 0.05 LSB at 130 kPa, see Offset budget). This was not confirmed by a run without the coupling. The ss run's value of 195.506 against a code of 195 shows that the read-out of the transistors' value is good to about 0.01 LSB.

## Logic

rtl/ctrl.sv holds a 4-bit frame counter, the phases on both clock edges, the SAR register, CODE and DONE. AZ is PHI1D gated by a flop that is set at f7, and the two flops never switch on the same edge, so the gate cannot glitch. The whole-circuit benches run the netlist that syn/synth.tcl synthesises onto sky130_fd_sc_hd.

The logic bench (benches/logic_tb.sv) runs ctrl with the model at its ideal parameters, on the RTL and on the synthesised netlist with the kit's Verilog models. It checks every output 1 us after every clock edge against the phase table, the order of the falling edges of PHI1, AZ and PHI1D, that PHI2 never overlaps PHI1 or PHI1D, DONE exactly once a frame from the second frame on, 290 codes against round(256 (Cs - Cref)/Cf) at pressures at least 0.05 LSB from a rounding edge, 0 and 255 below 98 and above 132 kPa with the next frame right, and RST_N asserted in three places in a frame. The reset test (benches/reset_tb.sv) starts every flop unknown, once with the clock running and once with it stopped, and counts every output bit that is unknown from 100 ns after RST_N falls. Both pass with no failure and no unknown output on both views.

The flow (flow/config.mk, flow/ctrl.sdc, benches/flow.tcl) takes rtl/ctrl.sv through the stock OpenROAD flow for sky130hd, with its own synthesis, at the slow and fast corners, a 5% derate and seed 7. It gives 124 cells (1,435 um^2) on an 80 x 80 um die with no violation. The routed netlist is not the one that the whole-circuit benches simulate, although both come from the same RTL, and no equivalence check between them is run.

| Timing assumption in the SDC | Value |
|---|---|
| Clock | 4 us, both edges used |
| CMP valid after the rising edge that sets a trial | within 3 us |
| RST_N release after a falling edge | 0 to 1 us |
| Outputs settled after the launching edge | within 1 us, 20 fF load |

RST_N has no synchroniser, so it must be released while CLK is low, within 1 us after a falling edge, as in every bench.

## Runs

| Figures | Run |
|---|---|
| Performance tables, faults | `signoff run signoff/seacdc.toml` (CI), build/signoff/seacdc |
| Each drawn block, DRC, LVS and its row | `signoff run signoff/BLOCK.toml` (CI) for cvc, sca, dac, comparator and bias, build/signoff/BLOCK |
| Both extractions of the converter and the difference amplifier | Magic with the kit's technology file and with the screened copy, through the procedures of layout/screened.tcl, on build/layout/cvc.gds and sca.gds of commit 8d9205b (`signoff extract` gives the same netlist for sca) |
| Screened extraction of the bias, for its MIM excess | layout/screened.tcl on build/layout/bias.gds of commit 5eebd71, outside CI |
| The DAC's MIM excess | signoff's extraction of build/layout/dac.gds on commit 48903a5 against the device model of its units |
| Transistors' unrounded codes at ss and ff (R41) | `signoff sim signoff/seacdc.toml transfer --corner ss` and `--corner ff` on commit a9ad22c |
| Plots, records at tt with the mismatch samples | the steps of `make plots`: its transfer runs on commit 94ee0e0, then the record, the noise run at ff and the plots after the record's range was widened |
| Records at ss and ff | `make records CORNER=C`, not run for this build |
| Weakest level of the difference amplifier's output switch (R27) | `signoff sim signoff/sca.toml sca_switch --corner ss`, outside CI |
| Crossings of the specification's ranges | `make crossings`, doc/design_notes.md |
