# seacdc

seacdc is a capacitance-to-digital readout IP in SKY130 for the pressure channel of a wearable medical monitor. It converts an absolute-pressure capacitive sensor (5.19 pF + 55 fF/kPa) into an 8-bit code over 100 to 130 kPa, one code every 16 clock cycles of a 250 kHz clock. A 0.9 V reference both excites the sensor and feeds the DAC, so the code is ratiometric.

The sensor and a 10.58 pF MIM reference take antiphase reference steps into one charge amplifier with 1.87 pF of feedback. The minimum-size reset switch at the virtual ground opens first, so the only injection left is that switch's, and it does not depend on the sensor. A switched-capacitor difference amplifier takes the amplifier output after reset and after transfer. An 8-bit binary-weighted capacitor SAR DAC samples the difference on its bottom plates, and an open-loop comparator decides one bit a clock.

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

## Results

The full datasheet, with the result at each corner, the model's parameters, the plots and the planted faults, is doc/datasheet.md. The figures below are its summary, from `signoff run signoff/seacdc.toml`, the run that CI makes, whose table is left in build/signoff/seacdc/spec/table.md. Every analog block is drawn, and every bench simulates each block that it holds from its extraction: the converter (cvc, with its op-amp, switches and capacitors) from its screened extraction, and the difference amplifier, DAC, comparator and bias from signoff's. In the whole-circuit benches the control logic runs as its synthesised gate netlist in Icarus inside ngspice, with kit cells on transistors at every signal that crosses into or out of it. signoff labels a row "on the schematic" where its bench holds such a kit cell, or the op-amp copy of the noise bench, from its schematic.

| Specification row | Limit | Result | Corners | Bench |
|---|---|---|---|---|
| Codes at 100 and 130 kPa, typical | within 4 LSB of 15 and 241 | 15 and 241 | tt | convert |
| Codes at 100 and 130 kPa, every process corner | within 4 LSB | 15 and 241 at each | tt, ss, ff | convert |
| Transfer INL, 11 pressures | at most 1 LSB | 0.6 LSB | tt, ss, ff | transfer |
| Transfer, smallest code step | at least 1 | 22 | tt, ss, ff | transfer |
| Transfer INL with mismatch, three samples | at most 1 LSB | at most 0.8 LSB | tt | transfer |
| Input-referred noise, estimate from .noise and sampled kT/C, extracted | at most 1.5 fF | 0.75 fF | worst of six, ff | noise |
| Offset, code at 100 kPa against 15.1 | at most 2 LSB | 0.1 LSB | tt, ss, ff | convert |
| Converter output at the end of transfer, 130 kPa, extracted | within 0.9 mV | 0.083 mV | ss and ss_rc, 0 and 85 C | settling |
| Phase margin, converter op-amp | at least 55 deg | 71.5 deg | worst of six, ff_rc | pm_cvc |
| Phase margin, difference-amplifier op-amp | at least 55 deg | 86.0 deg | worst of six, ss_low_rc | pm_sca |
| Bias start-up after a 10 us ramp | within 20 us | 8.85 us | worst of six, ss_low_rc | startup |
| Power at 1.8 V and 27 C, converting | at most 450 uW | 218.2 uW on transistors, 218.6 uW with the logic | tt | convert, flow |
| Real-number model against the transistors, 11 pressures | within 1 LSB | 0 | tt, ss, ff | transfer |
| Logic bench around the model, RTL and gates | no failure | 0 failures | | logic |
| Reset test in Icarus | no unknown output | 0 | | logic |
| Logic through the OpenROAD flow, slow and fast Liberty, 5% derate | no negative slack, no violation | setup 997.07 ns, hold 0.285 ns, 0 violations | | flow |
| Noise, stretch | at most 0.8 fF | 0.75 fF | ff | noise |
| INL, stretch | at most 0.5 LSB | 0.6 LSB, not met | tt, ss, ff | transfer |

The power figure of the convert bench covers the analog blocks and the kit cells at the logic's boundary. The logic's own 0.45 uW comes from the flow's power report (OpenSTA at tt_025C_1v80 and 250 kHz, routed parasitics, default activity) and is added in the second figure. The offset with mismatch (reported, five samples) is at most 1.1 LSB.

## Drawn blocks

Each analog block is drawn by a Magic Tcl script in layout/ from the kit's device generators, on the shared procedures of layout/place.tcl, with its sizes and unit counts taken from its netlist. Each has a configuration of its own, which `signoff run` passes: no DRC error in the kit's KLayout deck or in Magic's full rules, an LVS match, and the block's row met on its extraction at every corner of its file.

| Block | Width x height, um | Area, um2 | Signs off on | Block row | Result |
|---|---|---|---|---|---|
| cvc | 309.3 x 269.2 | 83,264 | its screened extraction | cvc_settling, at most 0.9 mV | at most 0.116 mV |
| sca | 270.1 x 338.4 | 91,378 | signoff's extraction | sca_pm, at least 55 deg | at least 88.8 deg |
| dac | 358.1 x 407.1 | 145,776 | signoff's extraction | dac_inl, at most 0.25 LSB | at most 0.018 LSB |
| comparator | 42.4 x 152.2 | 6,447 | signoff's extraction | comparator_fine, at most 3 us | at most 2.37 us (ss_rc, 0 C) |
| bias | 479.1 x 408.8 | 195,836 | signoff's extraction | bias_startup, at most 20 us | at most 8.70 us |
| total | | 522,701 | | | |

The blocks are not yet placed together, so the total is the sum of their areas. The DAC's switch side is wider than its 148 x 77 um array, because its rows and tracks are drawn by the generic row and spine procedures, and the bias's MIM does not sit over its devices. doc/datasheet.md shows each layout.

The converter signs off on an extraction of its own, because its Cf and Cref meet the sensor as absolute values. The kit's Magic technology file orders the MIM top plate after every metal in its extraction plane order, so the metal4 over each unit couples straight through to the metal3 bottom plate and adds about 0.083 fF for each um2 of MIM that silicon does not hold. The layout target therefore also writes build/layout/cvc_screened.spice, extracted with a copy of that file in which the top plate lies between metal3 and metal4, and the converter's [[cell]] names it with signoff's `extracted` key. Cf and Cref are sized on the device model plus the screened wiring, 1871.5 and 10580.1 fF (rows cvc_cf and cvc_cref). The other blocks' capacitors work as ratios of equal units or as decoupling, so they sign off on signoff's own extraction, whose excess lands on every unit alike: 4.4% on the difference amplifier's Cc, 8.2% on every DAC unit (0.189 fF/um2 on a 2 x 2 um unit) and 4.5% on the bias's VCM decoupling. The comparator holds no MIM.

The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C), ff (1.98 V, 85 C), and ss_rc and ff_rc, which add resistor and MIM spread to ss and ff. The project adds ss_low_rc, slow devices with low resistors and MIM, a crossing of the specification's ranges. With MIM spread the untrimmed span moves, from 73.7 to 124.1 kPa for code zero and from 103.5 to 162.7 kPa for full scale (bench span, reported only).

Project rows keep cases of the design review: the comparator's resolution (1.45 us at ss) and offset (at most 0.049 mV at 0 and 85 C), VCMC at every r0 of the convert run (at most 1.3 uV), VCM and VCMC at the first frame after start-up, the start-up branch off once started (at most 0.00018% of the core current), the DAC's half unit (0.482 to 0.510 code), the DAC top plate above -0.1 V (at least 0.029 V), SENSE above VSS at the excitation edges (at least 0.117 V), settling at 103 kPa with low MIM (0.021 mV), and Cf and Cref as drawn. Seven planted faults are caught: DAC bits B4 and B3 exchanged and Cb of the difference amplifier at 3.6 pF with its layout rebuilt (function_tt), the PHI2 switches cut in the converter's netlist and layout script (settling), PHI1D falling before AZ (logic_bench), the bias's start-up sense device cut in its netlist and layout script (startup_branch), a crossed input-pair finger (LVS of signoff/cvc.toml) and the DAC's dummy ring tied to the MSB bottom plate (dac_inl of signoff/dac.toml). Every binding row is met, and signoff/pending lists nothing of the specification.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 0.9 V reference, excites the sensor and feeds the DAC |
| EXC | analog output | sensor excitation pad, VREF or ground |
| SENSE | analog input | sensor sense pad, held at VCM = VREF/4 |
| CLK | input | 250 kHz |
| RST_N | input | asynchronous reset, active low, to be released after the bias has started (20 us after the supply ramp starts) |
| CODE[7:0] | output | result of the last conversion, held for a frame |
| DONE | output | high for one clock cycle at r8 of every frame after the first |

The bench sensor is 5.19 pF + 55 fF/kPa x P between EXC and SENSE, with 2 pF from each pad to ground. Full scale is 1.87 pF (98 to 132 kPa), so an LSB is 7.3 fF and 100 to 130 kPa gives codes 15 to 241.

## Timing

A frame is 16 cycles of 4 us. The converter resets and transfers while the DAC converts the sample of the previous frame. Edges are written rN (rising, start of cycle N) and fN (falling).

| Edge | Event |
|---|---|
| r0 | SAMPLE falls. The DAC holds the sample and applies the MSB trial |
| f0 | PHI2 falls |
| r1 | The SAR takes the MSB. PHI1, PHI1D and AZ rise |
| r3 | PHI1 falls, so the reset switch opens first |
| f7 | AZ falls, and the difference amplifier holds V1 |
| r8 | The SAR takes the LSB, CODE updates and DONE rises. SAMPLE rises and PHI1D falls |
| f8 | PHI2 rises and the transfer begins |

While RST_N is low, PHI1, PHI1D, AZ and SAMPLE are high, PHI2 is low, CODE is zero and DONE is low, and the bias holds VCM and VCMC on low-resistance dividers. The first frame after reset gives no DONE.

## Blocks

| Block | File | Contents |
|---|---|---|
| bias | cells/bias.spice, layout/bias.tcl | beta multiplier on res_high_po with start-up, one 5 uA sink per client, VCM (201 pF) and VCMC (10 pF) dividers with reset-time copies, decoupled by 28.8 um MIM units; drawn in Magic |
| opamp | cells/opamp.spice | PMOS-input two-stage Miller op-amp, 15 pF Cc with a res_high_po nulling resistor |
| cvc | cells/cvc.spice, layout/cvc.tcl | charge amplifier, Cf 1.87 pF, Cref 10.58 pF, minimum-size reset switch, excitation switches and their drivers; drawn in Magic |
| sca | cells/sca.spice, layout/sca.tcl | difference amplifier, Ca 2 pF and Cb 4 pF, autozero switch and the plate switch sequence; drawn in Magic |
| dac | cells/dac.spice, layout/dac.tcl | 512 units of 2 x 2 um MIM and the half unit in a ring of dummy units, one three-way bottom switch a group, top switch to VCMC; drawn in Magic |
| comparator | cells/comparator.spice, layout/comparator.tcl | open-loop, two gain stages and an inverter; drawn in Magic |
| ctrl | rtl/ctrl.sv | frame counter, phases, SAR, CODE and DONE, synthesised onto sky130_fd_sc_hd by syn/synth.tcl; the whole-circuit benches run it through benches/ctrl_cosim.sp, and flow/ takes it through the OpenROAD flow |
| model | model/seacdc_model.sv | real-number model of the analog path, parameterised by the transfer bench's block runs at each corner |
| seacdc | cells/seacdc.spice | top level, the instances above |

## Use

```
make          # synthesises ctrl, compiles it for the benches, draws the five analog blocks and converts the bench sensor at typical
make test     # build, tcltest cases, then signoff run on each configuration in signoff/
```

`make` prints the codes at 100, 130 and 100 kPa in consecutive frames. `make CORNER=ss convert` converts at another corner. Other targets, none of which CI runs:

| Target | Runs |
|---|---|
| logic | the logic bench and reset test (bench logic) |
| flow | ctrl through the OpenROAD flow (bench flow) |
| records | the model over every pressure of 97 to 133 kPa at CORNER, with the nominal DAC and each mismatch sample's array, with DNL and INL, in build/records |
| plots | the datasheet's plots in doc/, from runs made by the target |
| review-phi1d | the PHI1D switch-width case of the design review |
| review-draw | the DAC capacitances of mismatch sample 1 against a deck of the same netlist and seed (after records) |
| crossings | the shortest bench of each block at the crossings of the specification's ranges |
| layout-picture | the pictures of the five drawn blocks in doc/ |

The build needs Yosys with read_slang, Icarus Verilog, ngspice with XSPICE and its Icarus bridge (d_cosim, ivlng), Magic, Tcl 8.6 with tcltest, and the SKY130 PDK under $PDK_ROOT. The flow bench needs OpenROAD-flow-scripts in $FLOW_HOME with its sky130hd platform. The layout picture needs Python with the klayout module ($PYTHON_EXE), and the plots gnuplot (Debian's gnuplot-nox, which .ci/run installs). Sign-off needs `signoff`, the project's sign-off command, which also runs KLayout and Netgen for the drawn blocks. It runs every bench at its corners and holds each figure to the specification's limits in signoff/seacdc.limits.toml and in the limits file of each drawn block (cvc, sca, dac, comparator and bias). Only its last line `SIGNOFF PASS` is signed off. Rows still open are listed in signoff/pending, which CI prints.

The design follows the readout of "Low-Power Interface Chip for Capacitive Sensor Systems" (a bachelor's thesis in Thai, King Mongkut's Institute of Technology Ladkrabang, 2016), sections 2.2, 3.1 and 3.2: a charge-amplifier C-V converter with non-overlapping clocks, a switched-capacitor difference amplifier and an 8-bit capacitor SAR ADC.

Design notes, failures met, the crossings and the run costs are in doc/design_notes.md, and the design review with its covering runs in doc/design_review.rst.
