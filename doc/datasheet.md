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
| bias | cells/bias.spice | beta multiplier on res_high_po with start-up, one 5 uA sink per client, VCM (200 pF) and VCMC (10 pF) dividers |
| opamp | cells/opamp.spice | PMOS-input two-stage Miller op-amp, 15 pF Cc with a res_high_po nulling resistor |
| cvc | cells/cvc.spice, layout/cvc.tcl | charge amplifier, Cf 1.87 pF, Cref 10.58 pF, reset and excitation switches with their drivers, drawn in Magic |
| sca | cells/sca.spice | difference amplifier, Ca 2 pF and Cb 4 pF, autozero switch and plate switches |
| dac | cells/dac.spice | 512 units of 2 x 2 um MIM and a half unit, one three-way bottom switch per group, top switch to VCMC |
| comparator | cells/comparator.spice | open loop, two gain stages and an inverter |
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

Every figure below is from one run of `signoff run signoff/seacdc.toml` on the merge of the model, logic and flow work (2026-12-23, 8 CPUs), the command that CI runs, unless the row names another run. The tables it left are build/signoff/seacdc/spec/table.md and values.csv. The clean-clone run of .ci/run on commit 6f0a8d3 gave the same value for every row. The Source column says what each figure was simulated on:
- extracted: the converter (cvc, with its op-amp, switches and capacitors) simulated from its extracted layout, every other analog block from its schematic. In the whole-circuit rows the logic runs as its synthesised gate netlist in Icarus inside ngspice, with kit cells on transistors at every signal that crosses its boundary.
- schematic: the blocks of the bench simulated from their schematics only.
- model: the real-number model, with parameters from block runs at the same corner.
- RTL and gates, flow: the logic in Icarus, or the routed logic timed by OpenSTA.

signoff labels every analog row "on the schematic" because not every block is drawn.

| Row | Limit | tt | ss | ff | Other corners | Source | Bench |
|---|---|---|---|---|---|---|---|
| Code error at 100 and 130 kPa, typical (function_tt) | at most 4 LSB | 0 | | | | extracted | convert |
| Code error at 100 and 130 kPa, every process corner (function) | at most 4 LSB | 0 | 0 | 0 | | extracted | convert |
| Transfer INL, 11 pressures, endpoint line (transfer_inl) | at most 1 LSB | 0.8 | 0.6 | 0.6 | | extracted | transfer |
| Transfer, smallest code step (transfer_monotonic) | at least 1 LSB | 22 | 22 | 22 | | extracted | transfer |
| Transfer INL with mismatch, three samples (transfer_mismatch) | at most 1 LSB | 0.5, 0.5, 0.5 | | | | extracted | transfer |
| Input-referred noise, estimate from .noise and sampled kT/C (noise) | at most 1.5 fF | 0.720 | 0.700 | 0.769 | ss_rc 0.758, ff_rc 0.717, ss_low_rc 0.647 | extracted | noise |
| Offset, code at 100 kPa against 15.1 (offset) | at most 2 LSB | 0.1 | 0.1 | 0.1 | | extracted | convert |
| Converter output at the end of transfer, 130 kPa (settling) | at most 0.9 mV | | 0.044 (0 C), 0.004 (85 C) | | ss_rc 0.008 (0 C), 0.142 (85 C) | extracted | settling |
| Phase margin, converter op-amp, both loops (pm_cvc) | at least 55 deg | 75.2 | 74.4 | 76.4 | ss_rc 76.2, ff_rc 72.7, ss_low_rc 72.7 | extracted | pm_cvc |
| Phase margin, difference-amplifier op-amp, both loops (pm_sca) | at least 55 deg | 92.6 | 90.3 | 94.0 | ss_rc 92.2, ff_rc 91.2, ss_low_rc 87.9 | extracted | pm_sca |
| Bias start-up after a 10 us supply ramp (startup) | at most 20 us | 8.90 | 8.95 | 8.76 | ss_rc 8.89, ff_rc 8.80, ss_low_rc 9.03 | schematic | startup |
| Power from VDD and VREF, converting (power) | at most 450 uW | 218.3 | | | | extracted | convert |
| Model against the transistors, 11-point transfer (model) | at most 1 LSB | 0 | 0 | 1 | | model and extracted | transfer |
| Logic bench, failed checks (logic_bench) | 0 | 0 | | | | RTL and gates | logic |
| Reset test, unknown outputs (logic_reset) | 0 | 0 | | | | RTL and gates | logic |
| Setup slack, slow and fast Liberty, 5% derate (flow_setup) | at least 0 ns | 997.07 | | | | flow | flow |
| Hold slack, slow and fast Liberty, 5% derate (flow_hold) | at least 0 ns | 0.285 | | | | flow | flow |
| Routing, DRC, antenna, slew, capacitance and fanout violations (flow_routing) | 0 | 0 | | | | flow | flow |
| Noise, stretch (noise_stretch) | at most 0.8 fF | 0.720 | 0.700 | 0.769 | ss_rc 0.758, ff_rc 0.717, ss_low_rc 0.647 | extracted | noise |
| INL, stretch (inl_stretch) | at most 0.5 LSB | 0.8, not met | 0.6, not met | 0.6, not met | | extracted | transfer |
| Offset with mismatch, five samples, reported (offset_mismatch) | at most 2 LSB | 0.9, 0.9, 1.9, 1.1, 0.1 | | | | extracted | convert |
| Pressure of code zero before trim, reported (span_zero) | none | 98.0 kPa | | | ss_rc 123.1, ff_rc 74.6 | extracted | span |
| Pressure of full scale before trim, reported (span_full) | none | 132.0 kPa | | | ss_rc 161.6, ff_rc 104.6 | extracted | span |

The logic and flow rows have no process corner. They are listed under tt because signoff files a corner-free command there. The kit has no library at 1.62 V or 1.98 V, so the flow's slow corner is the ss_100C_1v60 Liberty (lower supply and hotter than ss) and its fast corner ff_n40C_1v95 (colder than ff, at 30 mV less supply).

The power figure covers the analog blocks and the kit cells at the logic's boundary. The flow's power report adds 0.45 uW for the logic itself (OpenSTA at tt_025C_1v80 and 250 kHz, with the routed parasitics and its default activity of 0.1 toggles a cycle on every input), so the IP draws 218.7 uW at typical.

The rows of the design review kept as project rows, and the drawn converter's own configuration:

| Row | Limit | Result | Corners | Source | Bench |
|---|---|---|---|---|---|
| Comparator resolves 0.25 code after a 0.2 V residue of the other sign (comparator_resolve) | at most 3 us | 1.05 us | ss, 0 and 85 C | schematic | comparator |
| Comparator systematic offset (comparator_offset) | at most 0.88 mV | 0.021 mV | tt, ss, ff | schematic | comparator |
| VCM at the first f7 after start-up (startup_vcm) | within 60 uV | 24.5 uV | every corner, worst ss_rc | schematic | startup |
| VCMC at the first f7 after start-up (startup_vcmc) | within 60 uV | 0.04 uV | every corner | schematic | startup |
| Settling at 103 kPa with low MIM (settling_low_mim) | at most 0.9 mV | 0.019 mV | ss_low_rc, 0 and 85 C | extracted | settling |
| DAC half unit (dac_half_unit) | 0.47 to 0.53 code | 0.488 to 0.509 | every corner | schematic | dac |
| Lowest SENSE level at the excitation edges (sense_dip) | at least 0 V | 0.118 V | every corner, 0 and 85 C | extracted | settling |
| Drawn converter, settling at 130 kPa (cvc_settling, signoff/cvc.toml) | at most 0.9 mV | at most 0.056 mV | tt, ss, ff, 0 and 85 C | extracted | cvc_settling |
| Drawn converter, DRC and LVS (signoff/cvc.toml) | no error, match | no error, 106 devices matched | | layout | |

Every binding row is met, so signoff/pending lists nothing of the specification. The one row not met is the stretch goal for INL, which gates nothing.

Five planted faults, each a patch that signoff applies to a copy, are caught:

| Fault | Patch | Caught by |
|---|---|---|
| DAC bits B4 and B3 exchanged at the top level | tests/faults/dac_bits_b4_b3.patch | function_tt |
| Both PHI2 switches of the converter cut in the layout script | tests/faults/cvc_cut_phi2.patch | settling |
| Difference amplifier's Cb drawn as 3.6 pF | tests/faults/sca_cb_3p6.patch | function_tt |
| PHI1D decoded a cycle early, so it falls before AZ | tests/faults/ctrl_phi1d_early.patch | logic_bench |
| One input-pair finger crossed in the drawn converter | tests/faults/cvc_input_finger.patch | lvs (signoff/cvc.toml) |

With Cb at 3.6 pF, convert read 255 at 130 kPa at tt, and the transfer bench's block runs moved the model's Cb to 3.602 pF and its gain from 0.4999 to 0.5552 (one run of each bench at tt on a patched copy).

## Transfer and linearity

![Transfer at tt](transfer.png)

The transfer bench converts 100 to 130 kPa in 3 kPa steps, one pressure a frame in one run of the whole circuit. At tt the eleven codes are 15, 37, 60, 83, 105, 128, 150, 173, 195, 218 and 241, and the model gives the same eleven. The dashed line is round(256 (Cs - Cref)/Cf) with the nominal capacitors. The plot is from `make plots` (extracted converter and model at tt).

![DNL and INL from the model at tt](linearity.png)

The model converts every pressure from 98 to 132 kPa in 1 Pa steps (34,001 frames, `make records CORNER=C` or `make plots`), which finds each code edge to within 0.0075 LSB. With the parameters of the block runs at each corner it has no missing code, and its largest DNL and INL are at most 0.007 LSB at tt, ss and ff, which is the step of the sweep. This is what the model holds and no more. Its DAC weights are the unit counts of the array, and it contains no capacitor voltage coefficient, op-amp gain compression or mismatch, so the record shows the quantiser, the half unit and the offsets. The 0.6 to 0.8 LSB of the transfer rows is the INL of eleven rounded codes against the line through the first and last, which includes their quantisation.

## Noise

![Input-referred noise densities at ff](noise.png)

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise figure is an estimate from .noise and sampled kT/C. The noise bench holds each part of the chain at its operating point in one deck, integrates each output spectrum with the weight that the sampling gives it, and refers the result to the sensor through the converter's measured sensitivity (0.481 mV/fF at ff). The plot shows the densities of the four largest terms at ff, the worst corner. The double-sampling weight 4 sin^2(pi f T), T = 34 us, is drawn at its mean above 1/(4T), where the .noise grid cannot follow it.

| Term at ff, 85 C | fF rms |
|---|---|
| Converter op-amp, after double sampling | 0.448 |
| VCM divider, times the transfer noise gain of 14.3 | 0.203 |
| Difference amplifier, autozero and amplify | 0.553 |
| DAC sampling, kT/C | 0.134 |
| Comparator | 0.088 |
| VCMC, two samples | 0.130 |
| Total, root sum of squares | 0.769 |

## Drawn converter

![Drawn converter](cvc_layout.png)

The converter is drawn by layout/cvc.tcl from the kit's Magic device generators: a common-centroid input pair with dummies, a matched mirror, Cf inside the Cref array with a ring of dummy units, and the reset switch beside the pair. It is 310.5 x 265.5 um. `signoff run signoff/cvc.toml` finds no DRC error in the kit's KLayout deck or in Magic's full rules, and LVS matches 106 devices. Magic extracts about 10 fF of fringe on each MIM unit, so the units are drawn at 9.24 um, which gives 1.871 pF for Cf and 10.580 pF for Cref extracted.

## Model

model/seacdc_model.sv is a SystemVerilog real-number model of everything between the sensor and the comparator output. It follows the charge on each held node:
- The converter resets to VCM plus its offset through the reset switch, whose injection stays on the virtual ground when PHI1 opens. In transfer VCV = (Ctot (VCM + Vos) - Qvg - Cs VEXC - Cref VPLATE)/(Cf + Ctot/A), where Ctot holds Cs, Cref, Cf and the virtual ground's parasitics, and it settles with tau = Ctot/(2 pi GBW Cf) over the time that actually elapses.
- The difference amplifier holds its summing node's charge when AZ opens, so VX = VREF - (Ca/Cb)(V2 - V1) with its own finite gain, offset and autozero injection.
- The DAC holds VX at r0, and its top plate moves by the charge of the trial over all the units on it, with the half unit and the top plate's parasitic. The comparator trips at VCMC plus its offset.

Its parameters are read as plusargs. With none it is the ideal converter, round(256 (Cs - Cref)/Cf). The transfer bench derives every parameter at its corner from two short block runs through the netlist that signoff gives it, with the converter extracted: one of DC operating points and a 100 kHz point (op-amp gains as the slope between two held levels, the comparator's trip, Cf, Cref, Ca and Cb from copies of the devices with their wiring), and one transient frame of converter, difference amplifier, DAC and comparator at 130 kPa with the phases from sources (offsets, injections, bandwidth, the half unit and the top plate's parasitic). It then runs ctrl and the model on the same eleven pressures. The block runs take 8 to 11 s of analysis a corner.

| Parameter | tt | ss | ff |
|---|---|---|---|
| Cf, pF | 1.8706 | 1.8706 | 1.8706 |
| Cref, pF | 10.580 | 10.580 | 10.580 |
| Virtual ground parasitics, pF | 2.207 | 2.207 | 2.207 |
| Converter op-amp gain | 63,278 | 68,251 | 47,031 |
| Converter op-amp GBW, MHz | 0.983 | 0.985 | 0.972 |
| Converter offset, mV | -0.54 | -0.44 | -0.87 |
| Reset injection, fC | -0.85 | -0.73 | -0.99 |
| Difference-amplifier gain | 0.499988 | 0.499989 | 0.499984 |
| Difference-amplifier offset, mV | -0.53 | -0.43 | -0.85 |
| Autozero injection, fC | -0.056 | 0.018 | -0.144 |
| DAC half unit, units | 0.373 | 0.366 | 0.378 |
| DAC top-plate parasitic, units | 8.82 | 9.85 | 7.41 |
| Comparator offset, mV | 0.014 | 0.019 | 0.008 |
| Model's converter step against the block run's, mV | 0.005 | -0.005 | -0.015 |
| model_diff_lsb | 0 | 0 | 1 |

At ff the model differs by one code at 103 and 124 kPa. Its edges to codes 38 and 196 lie at 103.007 and 124.003 kPa (from the 1 Pa record at ff), 0.05 and 0.02 LSB above those pressures, and the transistors put both edges just below them.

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
| Drawn converter, DRC, LVS, cvc_settling | `signoff run signoff/cvc.toml` (CI), build/signoff/cvc |
| Plots, records at tt | `make plots` |
| Records at ss and ff | model/records.tcl on the parameter files that the transfer bench wrote in the signoff run above. `make records CORNER=C` makes the same from a transfer run of its own |
| Crossings of the specification's ranges | `make crossings`, doc/design_notes.md |
