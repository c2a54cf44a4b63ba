Design review
=============

The plan of seacdc was reviewed before any circuit existed. The reviewers worked concrete cases through it by hand, with small models and with single-device kit runs, and reported R1 to R11, each with its failing case. A second reading of the plan added case S1. The first build was then read against the plan (R12 to R17 and R20), and so was the change to event-driven logic in the whole-circuit runs (R18, R19, R21 and R22). Findings R23 to R29 came from a design review of the signed-off build, and R30 to R34 from a reading of the plan beyond the specification. R35 to R41 came from a review of the screened converter and the drawn difference amplifier, and R42 to R50 from a reading of the plan for power-down, the 10-bit mode and the remaining drawn blocks. The table keeps, for each finding, the case, its severity, the fix taken into the design, and the run that now covers it with its result.

Results are from `signoff run signoff/seacdc.toml` in the clean-clone run of .ci/run on commit 8d9205b unless a row names another run. In that run the converter (cvc) is simulated from its screened extraction and the difference amplifier (sca) from signoff's extraction wherever a bench holds them, and every other block from its schematic. Rows R35 to R50 take their results from the clean-clone run of .ci/run on commit 5703d7b, in which every analog block (bias, cvc, sca, dac and comparator) is simulated from its extraction, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - The MSB trial was applied at f0 and taken at r1, 2 us against 4 us for every other bit. At 115 kPa the MSB residue is the offset alone, and a flip to 127 gives 1.0 LSB of INL.
     - High
     - The DAC takes the sample at r0 and applies the MSB trial itself two delays after its top switch opens (CONV in cells/dac.spice), so every bit gets 4 us.
     - Row comparator_resolve (0.43 mV after a 0.2 V residue of the other sign, ss at 0 and 85 C): met, 1.73 us at 0 C and 1.30 us at 85 C. Bench transfer, whose 115 kPa point is the case: 128 at tt, ss and ff, and row transfer_inl met (0.6 LSB at tt and ff, 0.8 at ss).
   * - R2
     - The DAC top plate sat on VCM while its bottom plates followed VX, and the cvc amplifies VCM 14.6 times in transfer. At ss_rc and 130 kPa VCV was 0.95 mV off at r0.
     - High
     - A separate VCMC divider (28 kohm, 10 pF, so it recovers in about 0.3 us) takes the top plate and is the comparator's reference. VCM feeds only op-amp gates.
     - Row settling (bias and DAC connected, 130 kPa, ss and ss_rc at 0 and 85 C): met, at most 0.104 mV (ss_rc, 85 C). Bench convert converts 100, 130 and 100 kPa in consecutive frames: the first and third codes agree at tt, ss, ff and in all five mismatch samples.
   * - R3
     - The SAR truncated, giving 240 at 130 kPa, and 15.06 at 100 kPa sat 0.06 LSB above a code edge.
     - Medium
     - A half unit (two units in series) samples ground and goes to VREF, so the SAR rounds. Its middle node is grounded while sampling.
     - Rows function and function_tt (100 and 130 kPa at tt, ss, ff): met, 15 and 241 at tt, ss and ff.
   * - R4
     - The DAC sample and PHI2 falling shared r0, so the PHI2 switch's injection could land in the sample.
     - Medium
     - PHI2 falls at f0, 2 us after the sample.
     - Bench logic (benches/logic_tb.sv around ctrl and the model, on the RTL and on the synthesised netlist in Icarus) checks that PHI2 never overlaps PHI1 or PHI1D and falls only after SAMPLE: row logic_bench met, 0 failures. Row function at ss and ff: met, 241 at 130 kPa at ss and ff.
   * - R5
     - PHI1D fell at f3 and V1 was taken at f7, so EXC and the Cref plate floated when V1 was taken. At ss, 0 C and 1.62 V this left about 60 codes of error that depended on the sensor.
     - High
     - AZ falls at f7 and PHI1D at r8, so both samples are taken with the excitation driven.
     - make review-phi1d runs the span bench at ss and ff with the two PHI1D switches at twice their width. It runs the schematic converter, whose units are drawn for the extraction, so 120 and 126 kPa read codes 254 and 302 there, within the amplifiers' range. The code moves by less than 0.0001 LSB against 0.1, pass. Bench logic checks that PHI1, AZ and PHI1D fall in that order in every frame: row logic_bench met, 0 failures. Fault phi1d_order (PHI1D decoded a cycle early, tests/faults/ctrl_phi1d_early.patch) is caught by row logic_bench.
   * - R6
     - A transmission gate sized at typical left EXC, the DAC's VREF plates and the sca's Cb plate unsettled at ss, 0 C and 1.62 V, where 0.9 V sits in its dead zone.
     - High where sized at typical
     - Every switch that passes VREF or VX is a PMOS with its n-well on VREF or a wide transmission gate, sized at ss, 0 C and 1.62 V.
     - Bench settling checks EXC and the Cref plate at f7 and r0 against their driven levels (within 0.1 mV, R12): met at every run, at most 1.1 uV. Bench pm_sca breaks the amplify loop at the output switch's weakest level, 0.83 V since R27: met, at least 86.1 degrees over both loops at every corner.
   * - R7
     - The PMOS threshold magnitude is about 1.1 V at ss and 0 C, so an input pair with its gates at 0.3 V left 0.15 to 0.2 V for its tail at 1.62 V.
     - Medium
     - VCM and VCMC are VREF/4. Each input pair has its own n-well tied to its source.
     - Benches pm_cvc, pm_sca and comparator print tail_vds_mv at ss, 0 C, 1.62 V. The crossings (make crossings, outside CI, doc/design_notes.md) ran every block's shortest bench at ss with 1.98 V, ff with 1.62 V, and slow devices against low passives and fast against high: every block's rows were met at every crossing (worst 72.7 degrees for pm_cvc, 87.9 for pm_sca, 1.06 us to resolve, 9.03 us start-up, all at the crossings with slow devices). Settling missed only where the untrimmed MIM spread puts the pressure outside the code range (130 kPa with low MIM, 103 kPa with high), and the low-MIM case is kept as row settling_low_mim at 103 kPa: met, 0.019 mV. The whole circuit was not run at the crossings.
   * - R8
     - In the reset loop the output pole and the switch pole both sit near 3 MHz, and a three-node model gave 53 degrees at ff.
     - Medium
     - A res_high_po nulling resistor above 1/gm2 puts its zero in the left half-plane near crossover and tracks the bias resistor.
     - Row pm_cvc at every corner, now on the extracted converter biased by the bias cell (R14): met, at least 71.5 degrees (ff_rc).
   * - R9
     - DONE was defined both as "on a code change" and "at every r8", so a steady pressure raised DONE once.
     - Medium
     - DONE rises at every r8 except in the first frame after reset.
     - Bench logic holds 100 kPa for three frames and requires DONE exactly once in every frame after the first and never in the first: row logic_bench met, 0 failures. Bench convert requires DONE at each of its three readings and nowhere else: pass at tt, ss, ff and in five mismatch samples.
   * - R10
     - About 82 whole-circuit runs are needed at every landing, 80 minutes on 2 cores at 60 s a run.
     - Medium
     - Runs end at the first DONE that they need, the clock's breakpoints place the steps, each DAC group has one switch, only needed nodes are saved, and convert and transfer step the sensor from frame to frame in one run.
     - CPU time from ngspice's rusage, recorded in doc/design_notes.md (Run costs, on commit dc5db40). With the logic as digital events (R21) a three-frame convert costs 36 to 42 s of analysis and an eleven-frame transfer 116 to 125 s, against 536 s and 1660 s with the transistor-level logic. The spec check took 210 s on 8 CPUs. The plan's 30 s for a 116 us run is met for convert (about 18 s for that span, scaled).
   * - R11
     - On 11 integer codes, quantisation alone gives 0.4 to 0.9 LSB against the endpoint line, and floating point can read an INL of 1.0 as 1.0000001.
     - Medium
     - The INL code works in integer tenths of an LSB.
     - tcltest cases transfer-* (known ramp, ideal transfer at 0.4 LSB, a transfer whose INL is exactly 1.0, swapped bit order, garbled and missing records, worst value first and last): pass.
   * - S1
     - VREF rises with VDD in 10 us and RST_N is released at 20 us. With 2 uA dividers and 200 pF, VCM settles with a 17 us time constant and is 14 mV low at the first V1, which would make the first code about 40 too high. Benches with a constant VREF start settled.
     - High
     - While RST_N is low the bias switches in low-resistance copies of both dividers with the same ratio. The startup and convert benches ramp VREF with VDD.
     - Rows startup_vcm and startup_vcmc (60 uV at the first f7, every corner): met, at most 24.7 uV for VCM (ss_rc) and 0.04 uV for VCMC. Bench convert prints vcm_first_f7_uv: 13 uV at ss and tt and 8 uV at ff.
   * - R12
     - With both PHI2 switches cut (XEXG gate on VSS, XPLR gate on VDD), VCV stays at 0.225 V and the settling bench read 0.0009 mV at 0 C and 0.10 mV at 85 C, so the row was met by a converter that never transfers.
     - Serious
     - A check after the settling deck (benches/settling.tcl) adds up Cf and Cref from the simulated netlist of the converter (its extraction, with the wiring between the same nets) at the corner's MIM terms. It requires VCV(r0) - VCV(f7) within 2% of VREF (Cs - Cref)/Cf, and EXC and the Cref plate within 0.1 mV of their driven levels at f7 and r0. Otherwise error_mv is the largest miss at VCV rather than no figure, because signoff counts a missing figure as an error and not as a failed row.
     - Row settling: met, transfer within 0.36% of the capacitors at ss_rc and 85 C. Fault cut_phi2_switches (tests/faults/cvc_cut_phi2.patch, both switches cut, since R31 in the netlist and the layout script alike): caught by row settling. tcltest ``settling-*``: pass.
   * - R13
     - SENSE fell to -0.37 V at f8 at ss, 0 C, because the EXC ground switch (about 1 kohm) was six times faster than the Cref plate's VREF switch (about 6 kohm). A pad's ESD diode would conduct there.
     - Medium
     - XEXG is 0.42/2 um and XPLG 0.42/1 um, slowed to match the 8/0.15 um VREF switches, so the antiphase edges at f8 and r1 cancel at SENSE.
     - Project row sense_dip (SENSE at least 0 V at f8 and r1, every corner at 0 and 85 C): met, lowest 0.117 V (ss_low_rc, 85 C).
   * - R14
     - pm_cvc and pm_sca rebuilt the loops from copies of the devices and biased each op-amp from an ideal 5 uA, while the bias cell gives 3.87 uA at ss_rc and 7.12 uA at ff_rc.
     - Medium
     - The op-amp outputs of cvc and sca are ports of their own (AOUT), joined to VCV and VX at the top. Each loop is the cell as built, broken at AOUT by Tian's method, biased by the bias cell, with sca on VCV and the DAC on VX in the states of that phase.
     - Rows pm_cvc and pm_sca at every corner: met, at least 71.5 degrees (ff_rc) and 86.1 degrees (ss_low_rc). Both simulate the drawn blocks extracted.
   * - R15
     - The half unit was two 9.2 fF units in series with about 3 fF at their middle node, so it added 0.43 code and put 100 kPa near a rounding edge.
     - Medium
     - The lower capacitor of the pair is a unit plus the middle node's 3 fF (2 x 2.7 um).
     - Project row dac_half_unit (0.47 to 0.53 code, every corner), bench dac: met, 0.488 to 0.509.
   * - R16
     - The VCMC noise term counted one sample, but the top plate holds VCMC from r0 and the comparator meets VCMC again 4 to 32 us later.
     - Low
     - The VCMC variance counts twice. Its spectrum has its corner near 0.5 MHz (0.28 us), so the two samples are uncorrelated.
     - tcltest noise-3.12 and noise-3.13: pass. Row noise: met, 0.759 fF at ff, the worst corner.
   * - R17
     - The Tcl INL drew its endpoint line against list positions, so 11 uneven pressures with codes exactly linear in pressure read 28.0 LSB. It also accepted any count and numbers such as 0x70 and 1e2.
     - Medium
     - seacdc::transfer::inl_tenths takes the count, the inputs and the codes, draws the line against the inputs in integer arithmetic, and refuses a wrong count and any number that is not plain decimal. read_record likewise.
     - tcltest ``transfer-*``: pass (the uneven case reads 0.0, the 1.0 LSB cases read 1.0).
   * - R18
     - The planned DAC-bit fault (B7 and B6 exchanged) still read 241 at 130 kPa and 15 at 100 kPa, and six of the seven adjacent pairs slipped past the function row.
     - Serious
     - The fault exchanges B4 and B3 where the top level joins the logic to the DAC.
     - Fault dac_bits_b4_b3 (tests/faults/dac_bits_b4_b3.patch): caught by row function_tt.
   * - R19
     - A Cref fault in the netlist never reaches a simulation once the converter is drawn, because every bench simulates the extraction.
     - Serious
     - The circuit fault that must move a model figure is sca Cb drawn as 3.6 pF, in a block that stays schematic.
     - Fault sca_cb_3p6 (tests/faults/sca_cb_3p6.patch): caught by row function_tt. Before the difference amplifier was drawn, a patched copy at tt read 255 at 130 kPa in convert, and the transfer bench's block runs moved the model's Cb to 3.602 pF and its gain to 0.5552 from 0.4999. The fault now rebuilds the drawn block (R31).
   * - R20
     - The span bench measured at 98 and 132 kPa, outside the converter's range at the _rc corners (at ss_rc, 98 kPa needs VCV near -0.3 V and clipped).
     - Serious
     - Span measures at 120 and 126 kPa and extrapolates, and prints no figure when VCV or VX is within 50 mV of a rail or an op-amp input moves more than 0.1 mV.
     - Rows span_zero and span_full (reported): code zero at 98.0, 124.1 and 73.7 kPa and full scale at 132.0, 162.7 and 103.5 kPa at tt, ss_rc and ff_rc.
   * - R21
     - The CPU budget left out fault reruns and the extracted converter: fault entries on function and offset add about 516 s, a model fault about 420 s.
     - Serious
     - Circuit faults aim at function_tt (one run) or at the settling row, and the run costs were measured again with the extraction in every bench.
     - doc/design_notes.md, Run costs: spec check 210 s and faults 43 s on 8 CPUs on commit dc5db40, and 389 s and 149 s in the clean-clone run on commit 8048f6f.
   * - R22
     - A cvc_settling bench loaded by a capacitor and fed by a VCM source would load the block with a stand-in. CMP was the only block output with no load at the logic boundary.
     - Medium
     - cvc_settling uses the settling deck, with the real difference amplifier, DAC and bias cell around the extracted converter. In the event-driven logic (benches/ctrl_cosim.sp) CMP drives a kit buf_2 on transistors before its bridge.
     - signoff run signoff/cvc.toml: cvc_settling met at tt, ss, ff and ss_rc at 0 and 85 C, at most 0.116 mV.
   * - R23
     - Cf and Cref were sized on signoff's extraction, in which the kit's Magic technology orders the MIM top plate after every metal, so the metal4 over each unit couples straight to its metal3 bottom plate (8.17 fF for one 9.24 um unit, 1.09 fF with the top plate screening). On the device model with screened wiring the converter held 1803.9 and 10200.4 fF and would read about 70 at 100 kPa.
     - Serious
     - The layout target also extracts the converter with cap1 between metal3 and metal4 (layout/screened.tcl), and the converter signs off on that netlist through signoff's `extracted` key. Units resized from 9.24 to 9.43 um, trim 9.43 x 8.61 um.
     - Rows cvc_cf and cvc_cref (bench capacitors, tt): met, 1871.5 fF and 10580.1 fF. Row function_tt: 15, 241 and 15 at tt. tcltest screened-3.1 extracts one unit both ways (8.17 and 1.09 fF).
   * - R24
     - At ss the DAC top plate fell below VSS, where the top switch's drain junction conducts into the substrate. The new dac bench found -0.48 V at r0 and r1 and -0.36 V at r8 at ss, 0 C: each ground NMOS, with its gate at VDD, emptied its plate about 50 times faster than the VREF PMOS held the others, and at r8 B7 grounds the MSB for about a nanosecond before the conversion phase ends.
     - Medium
     - The NOR that drives each ground switch takes its pull-up from VREF, so the gate rises to 0.9 V only, and each ground switch is an eighth of its group's VREF PMOS. The logic's timing is unchanged.
     - Row top_min (bench dac, two SAR frames with their r0 and r8 edges, every corner at 0 and 85 C, at least -0.1 V): met, lowest 0.0268 V (ss_rc, 0 C). Row dac_half_unit: met, 0.488 to 0.509.
   * - R25
     - The comparator rows ran on stand-ins: an ideal 5 uA, VCMC behind 1 kohm and 200 pF, and a 1 pF top plate.
     - Medium
     - The comparator bench holds the bias cell, the DAC on the bias cell's VCMC and a kit buf_2 as load, sets each fine trial a quarter code from the threshold through the DAC, and reads the offset on a slow ramp of the DAC's VREF, up and down.
     - Rows comparator_resolve (ss, 0 and 85 C): met, at most 1.73 us. comparator_offset (tt, ss, ff): met, at most 0.0089 mV. Each decision kicks VCMC by about 4 mV.
   * - R26
     - The start-up bench measured only the time to settle on its own final value, so a start-up branch left partly on would pass.
     - Medium
     - The bench also reads XMS3's drain current against the reference current in XM1, 100 to 120 us after the supply ramp starts, and prints no figure when either is not measured.
     - Row startup_branch (at most 1%, every corner): met, at most 1.2e-4% (ff). Fault startup_stuck_on (tests/faults/bias_startup_stuck.patch, XMS2's gate on VSS) fails it at 84.6 to 91.9% while row startup still passes (9.94 to 9.97 us), run on a patched copy at each corner.
   * - R27
     - pm_sca held the amplify loop at VX = 0.9 V as the level where the output switch conducts least, but the transmission gate is weakest below that at ss, 0 C and 1.62 V.
     - Low
     - Bench sca_switch (`signoff sim signoff/sca.toml sca_switch --corner ss`, run by hand, since signoff runs no bench that no row uses) sweeps VX through the drawn switch at ss, 0 C and 1.62 V: weakest at 0.83 V (5.78 kohm, against 3.00 kohm at 0.9 V), 0.845 V on the schematic (5.12 kohm). pm_sca holds the loop at 0.83 V. The review's 7.2 and 4.9 kohm were not reproduced.
     - Row sca_pm (signoff/sca.toml, drawn sca, tt, ss, ff, ss_rc, ff_rc): met, at least 88.8 deg.
   * - R28
     - VCM and VCMC were decoupled with 50 x 50 um MIM units, beyond the 30 um that the kit's generator draws.
     - Low
     - 120 units of 28.8 um for VCM (201.14 pF against 201.20 pF) and 6 for VCMC (10.057 pF against 10.060 pF), on the device model at tt.
     - Rows startup, startup_vcm and startup_vcmc: met at every corner on the new bias.
   * - R29
     - The plan took MIM mismatch as 2.8%/sqrt(um2), and the model's every-code record used the DAC's unit counts, so its DNL read 0.007 LSB, the sweep step.
     - Medium
     - The whole-circuit transfer run prints the capacitance of every DAC unit, and the record takes each sample's group weights from its own run. Note that the models that signoff simulates give 0.47%/sqrt(um2), not 2.8%, so a unit varies by about 0.22% and the MSB step by about 0.035 LSB.
     - make plots on commit 8d9205b, model at tt over every code: largest DNL 0.007 LSB nominal and 0.008, 0.053 and 0.045 LSB in samples 1 to 3, largest INL 0.005 and 0.009, 0.037 and 0.041 LSB, no missing code. tcltest records-4.1 to records-4.5 check the weights against a run's capacitances.
   * - R30
     - A mostly-MIM block cannot hold half of Magic's capacitance in a screened extraction, the review estimated.
     - Serious
     - Only the converter, whose Cf and Cref meet the sensor as absolute values, signs off on its screened extraction. The difference amplifier signs off on signoff's own, and its excess is written down (datasheet, Drawn difference amplifier). For the sca the screened extraction holds 69% (2341 of 3378 fF), more than the review's estimate.
     - signoff/sca.toml: SIGNOFF PASS. Ca/Cb is 0.50009 on signoff's extraction and on the screened one. Cc reads 4.4% high on signoff's extraction (668 against 43 fF of wiring).
   * - R31
     - A circuit fault patched into cells/ stops reaching the benches once its block is drawn, and a layout fault would run on a stale screened netlist if another target wrote it.
     - Serious
     - layout/sca.tcl takes its sizes and unit counts from cells/sca.spice, the layout target writes the screened netlist, and fault sca_cb_3p6 builds with `make -B layout`. The PHI2 cut now patches the netlist and the layout script alike, because an extraction that differs from its schematic is refused by `extracted`.
     - Fault sca_cb_3p6: caught by function_tt on the drawn sca. Fault cut_phi2_switches: caught by settling on the screened extraction.
   * - R32
     - The plan's wake-up budget of 128 us had no margin at the worst phase of PD against CLK.
     - Serious
     - The plan holds the fast dividers for five cycles and budgets 136 us at any phase of PD against CLK.
     - Not built yet: power-down is beyond the specification and has no bench. The row comes with the mode.
   * - R33
     - The plan's 10-bit DAC options switched about half the MIM area that 0.2 LSB needs, and left out VCMC and the difference amplifier's load.
     - Serious
     - The plan states the switched area and adds VCMC and the difference amplifier's load to what the 10-bit mode must change, or a calibration instead.
     - Not built yet: the 10-bit mode is beyond the specification and has no bench. With the 0.47%/sqrt(um2) of the models that signoff simulates (R29), the area that 0.2 LSB needs falls by (2.8/0.47)^2, about 35 times.
   * - R34
     - A DAC block run with a sample's seed draws another array than the whole-circuit run with that seed, because ngspice draws mismatch in netlist order.
     - Serious
     - The weights are read in the sample's whole-circuit run. model/records.tcl fails when a model's weights differ from that run's capacitances by more than 1e-7.
     - tcltest ``records-*`` and ``model-*``: pass. `make review-draw` reruns sample 1's netlist and seed with the print alone: all 514 values equal, and the DAC deck reads the same half unit with and without the print (0.498918).
   * - R35
     - The plan, R29 and R33 took MIM mismatch from the kit's older model files (2.8%/sqrt(um2)), while the combined models that signoff simulates carry 0.47%/sqrt(um2).
     - Medium
     - The datasheet and the design notes give MIM mismatch from the combined models, and the datasheet gives the MSB-step spread at both figures.
     - Datasheet, Transfer and linearity: a 2 x 2 um unit varies by about 0.22% and the MSB step by about 0.035 LSB at 0.47%, 1.3% and about 0.21 LSB at 2.8% (1 sigma, computed from the unit's area). Row transfer_mismatch, three samples at tt: 0.8, 0.5 and 0.4 LSB, met.
   * - R36
     - The drawn difference amplifier holds 1.47 fF from VX to SUM, uncharged at autozero, which leaves 0.24 mV at VX (about 0.13 code) that no budget counted.
     - Low
     - Counted in the datasheet's offset budget (Offset budget, 0.13 LSB at zero input, about 0.05 LSB at 130 kPa).
     - Row offset at tt, ss and ff: 0.1 LSB at tt, ss and ff, met. The transfer bench's unrounded values (R41) show the model, which leaves the coupling out, reading 0.15 to 0.19 LSB below the transistors at 100 kPa and 0.02 to 0.05 LSB at 130 kPa, the shape of this term.
   * - R37
     - The bias draws 8.6 to 9.3 uA from VREF against the plan's 4 uA.
     - Low
     - The datasheet gives the measured currents. A longer VCMC divider was tried (6 + 2 and 9 + 3 units) and kept out, because VCMC must absorb the comparator's kick of about 4 mV a decision before the next one: at 6 + 2 units resolve_us at ss rose from 1.75 to 2.44 us with 18 to 21 uV of kick left, and at 9 + 3 units no decision came within 4 us at tt.
     - signoff/bias.toml on the drawn bias: 8.18 to 10.11 uA from VREF and 4.23 to 7.96 uA from VDD over its five corners (bench startup). Power row at tt: 218.15 uW, met.
   * - R38
     - Row comparator_offset ran only at the corners' own temperatures, and the offset at ss, 85 C (0.0247 mV) was above the 0.0089 mV printed as the worst.
     - Low
     - Row comparator_offset runs at 0 and 85 C at tt, ss and ff.
     - Row comparator_offset on the drawn comparator: at most 0.0491 mV (ss, 85 C) over tt, ss and ff at 0 and 85 C, met.
   * - R39
     - No row watched VCMC at r0. At ss in the 130 kPa frame VCMC is pulled 12.5 mV low while the top plate follows VX and recovers to 0.2 uV by r0, so a slower converter or a shorter sample would spend that margin unseen.
     - Medium
     - Bench convert prints vcmc_r0_error_uv, VCMC 10 ns before each of the run's three r0 edges against its level at the second f7, and row vcmc_r0 holds it within 60 uV at every corner.
     - Row vcmc_r0: at most 1.3 uV (ss_rc), met at every corner.
   * - R40
     - The kit's two model sets differ on MIM: the older files give a 9.43 um unit 0.27% more than the combined models, which would move code zero by about 4 LSB.
     - Low
     - The datasheet states it beside the span rows, within the MIM spread that they report.
     - Datasheet, Performance, below the table: Cf about 1876.5 fF and Cref 10608.7 fF on the older formula, against 1871.5 and 10580.1 fF (rows cvc_cf and cvc_cref).
   * - R41
     - The model row read 1 LSB, its limit, at ss and ff, and the pressures were not known.
     - Medium
     - The model prints the held sample as a code before rounding (model_value), and the transfer bench reads the transistors' own from the top plate against VCMC just before the LSB is taken (value). The three differing codes lie within 0.15 LSB of a rounding edge on both sides: ss at 124 kPa (195.506 against 195.503), ff at 103 kPa (37.636 against 37.489) and ff at 124 kPa (195.540 against 195.468). The model is off by at most 0.19 LSB, under the 0.3 LSB that would need mending, so it was left as it is.
     - `signoff sim signoff/seacdc.toml transfer --corner ss` and `--corner ff` on commit a9ad22c (DAC, comparator and bias still on their schematics). Row model with every block drawn: 0 LSB at tt, ss and ff, met. tcltest model-3.11 to model-3.13 and model-4.1 to model-4.5: pass.
   * - R42
     - Standby misses 1 uW at tt: the start-up pull-up, the clocked flops and the clock tree draw 1.39 uW, and an event-driven logic draws no current in a transient.
     - Serious
     - Plan: an NMOS in series with XMS3's source, a clock-gate cell, and the logic's power added to the standby figure.
     - Not built yet: power-down is beyond the specification and has no bench.
   * - R43
     - Reset to ground, the half and quarter units lose charge when used as trial bits in 10-bit mode (0.46 to 1.42 LSB of ten bits).
     - Serious
     - Plan: each middle node tied to its own bottom plate while SAMPLE is high.
     - Not built yet: the 10-bit mode is beyond the specification and has no bench.
   * - R44
     - The planned locked rows of the drawn DAC and comparator passed the faults that their layouts must avoid.
     - Serious
     - dac_inl at 0.25 LSB of eight bits over every code, and comparator_fine at 0.108 mV after a trial that left 0.2 V of the other sign. The comparator was made faster first (mirror and second stage 2/4 um). The review's DAC fault, a top-plate feed over the MSB bus, added only 0.21 LSB on this array, so the planted DAC fault is the dummy ring tied to the MSB bottom plate.
     - signoff/dac.toml: SIGNOFF PASS, dac_inl at most 0.0183 LSB over its five corners. Fault dac_ring_on_msb: caught by dac_inl. signoff/comparator.toml: SIGNOFF PASS, comparator_fine at most 2.37 us (ss_rc, 0 C) over five corners at 0 and 85 C.
   * - R45
     - MODE read at r0 applies to a sample taken in the other mode's configuration, so eight to ten bits reads 63 instead of 60 at 100 kPa.
     - Medium
     - Plan: MODE latched when SAMPLE rises.
     - Not built yet: the 10-bit mode is beyond the specification and has no bench.
   * - R46
     - In 10-bit mode the first DONE after PD falls comes at 132 to 136 us, with no margin against 136 us.
     - Medium
     - Plan: a 10-bit wake-up budget of 144 us.
     - Not built yet: power-down and the 10-bit mode are beyond the specification and have no bench.
   * - R47
     - PD rising within about 1 ns of r8 clears the SAR register while CODE samples it.
     - Medium
     - Plan: CODE holds a whole code at any PD phase, walked in 1 ns steps across r8 and r10 in gates.
     - Not built yet: power-down is beyond the specification and has no bench.
   * - R48
     - A standby window that starts soon after PD rises reads VCM recharging to VREF, about 1.4 uA over the first 100 us.
     - Low
     - Plan: standby read at least 0.5 ms after PD rises.
     - Not built yet: power-down is beyond the specification and has no bench.
   * - R49
     - RST_N on PD's synchroniser would move the first DONE by 2 to 7 cycles and break every whole-circuit bench's reading times.
     - Medium
     - Plan: RST_N keeps its timing, and only PD is synchronised.
     - Not built yet: power-down is beyond the specification and has no bench.
   * - R50
     - A chopped front end would take VX to 1.35 V, above the VREF n-well of the DAC's VX switches, so the drawn DAC is not final.
     - Low
     - Plan: the chopper is planned after the 10-bit mode.
     - Not built yet: the chopped front end is beyond the specification.
