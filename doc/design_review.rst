Design review
=============

The plan of seacdc was reviewed before any circuit existed. The reviewers worked concrete cases through it by hand, with small models and with single-device kit runs, and reported R1 to R11, each with its failing case. A second reading of the plan added case S1. The first build was then read against the plan (R12 to R17 and R20), and so was the change to event-driven logic in the whole-circuit runs (R18, R19, R21 and R22). The table keeps, for each finding, the case, its severity, the fix taken into the design, and the run that now covers it with its result.

Results are from `signoff run signoff/seacdc.toml` on this build unless a row names another run. In that run the converter (cvc) is simulated from its extracted layout wherever a bench holds it, and every other block from its schematic.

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
     - Row comparator_resolve (0.44 mV after a 0.2 V residue of the other sign, ss at 0 and 85 C): met, 1.05 us at 0 C and 1.04 us at 85 C. Bench transfer, whose 115 kPa point is the case: 128 at tt, ss and ff, and row transfer_inl met (0.8 LSB at tt, 0.6 at ss and ff).
   * - R2
     - The DAC top plate sat on VCM while its bottom plates followed VX, and the cvc amplifies VCM 14.6 times in transfer. At ss_rc and 130 kPa VCV was 0.95 mV off at r0.
     - High
     - A separate VCMC divider (28 kohm, 10 pF, so it recovers in about 0.3 us) takes the top plate and is the comparator's reference. VCM feeds only op-amp gates.
     - Row settling (bias and DAC connected, 130 kPa, ss and ss_rc at 0 and 85 C): met, at most 0.142 mV (ss_rc, 85 C). Bench convert converts 100, 130 and 100 kPa in consecutive frames: the first and third codes agree at tt, ss, ff and in mismatch samples 2 to 5, and differ by 1 LSB in sample 1 (16 and 15), against 0.5 LSB in the plan.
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
     - Bench settling checks EXC and the Cref plate at f7 and r0 against their driven levels (within 0.1 mV, R12): met at every run, at most 1.4 uV. Bench pm_sca breaks the amplify loop at VX = 0.90 V: met, at least 87.9 degrees over both loops at every corner.
   * - R7
     - The PMOS threshold magnitude is about 1.1 V at ss and 0 C, so an input pair with its gates at 0.3 V left 0.15 to 0.2 V for its tail at 1.62 V.
     - Medium
     - VCM and VCMC are VREF/4. Each input pair has its own n-well tied to its source.
     - Benches pm_cvc, pm_sca and comparator print tail_vds_mv at ss, 0 C, 1.62 V. The crossings (make crossings, outside CI, doc/design_notes.md) ran every block's shortest bench at ss with 1.98 V, ff with 1.62 V, and slow devices against low passives and fast against high: every block's rows were met at every crossing (worst 72.7 degrees for pm_cvc, 87.9 for pm_sca, 1.06 us to resolve, 9.03 us start-up, all at the crossings with slow devices). Settling missed only where the untrimmed MIM spread puts the pressure outside the code range (130 kPa with low MIM, 103 kPa with high), and the low-MIM case is kept as row settling_low_mim at 103 kPa: met, 0.019 mV. The whole circuit was not run at the crossings.
   * - R8
     - In the reset loop the output pole and the switch pole both sit near 3 MHz, and a three-node model gave 53 degrees at ff.
     - Medium
     - A res_high_po nulling resistor above 1/gm2 puts its zero in the left half-plane near crossover and tracks the bias resistor.
     - Row pm_cvc at every corner, now on the extracted converter biased by the bias cell (R14): met, at least 72.7 degrees (ss_low_rc).
   * - R9
     - DONE was defined both as "on a code change" and "at every r8", so a steady pressure raised DONE once.
     - Medium
     - DONE rises at every r8 except in the first frame after reset.
     - Bench logic holds 100 kPa for three frames and requires DONE exactly once in every frame after the first and never in the first: row logic_bench met, 0 failures. Bench convert requires DONE at each of its three readings and nowhere else: pass at tt, ss, ff and in five mismatch samples.
   * - R10
     - About 82 whole-circuit runs are needed at every landing, 80 minutes on 2 cores at 60 s a run.
     - Medium
     - Runs end at the first DONE that they need, the clock's breakpoints place the steps, each DAC group has one switch, only needed nodes are saved, and convert and transfer step the sensor from frame to frame in one run.
     - CPU time from ngspice's rusage, recorded in doc/design_notes.md. With the logic as digital events (R21) a three-frame convert costs 36 to 42 s of analysis and an eleven-frame transfer 116 to 125 s, against 536 s and 1660 s with the transistor-level logic. The spec check took 210 s on 8 CPUs. The plan's 30 s for a 116 us run is met for convert (about 18 s for that span, scaled).
   * - R11
     - On 11 integer codes, quantisation alone gives 0.4 to 0.9 LSB against the endpoint line, and floating point can read an INL of 1.0 as 1.0000001.
     - Medium
     - The INL code works in integer tenths of an LSB.
     - tcltest cases transfer-* (known ramp, ideal transfer at 0.4 LSB, a transfer whose INL is exactly 1.0, swapped bit order, garbled and missing records, worst value first and last): pass.
   * - S1
     - VREF rises with VDD in 10 us and RST_N is released at 20 us. With 2 uA dividers and 200 pF, VCM settles with a 17 us time constant and is 14 mV low at the first V1, which would make the first code about 40 too high. Benches with a constant VREF start settled.
     - High
     - While RST_N is low the bias switches in low-resistance copies of both dividers with the same ratio. The startup and convert benches ramp VREF with VDD.
     - Rows startup_vcm and startup_vcmc (60 uV at the first f7, every corner): met, at most 24.5 uV for VCM (ss_rc) and 0.04 uV for VCMC. Bench convert prints vcm_first_f7_uv: 15 uV at ss, 14 uV at tt and 9 uV at ff.
   * - R12
     - With both PHI2 switches cut (XEXG gate on VSS, XPLR gate on VDD), VCV stays at 0.225 V and the settling bench read 0.0009 mV at 0 C and 0.10 mV at 85 C, so the row was met by a converter that never transfers.
     - Serious
     - A check after the settling deck (benches/settling.tcl) adds up Cf and Cref from the simulated netlist of the converter (its extraction, with the wiring between the same nets) at the corner's MIM terms. It requires VCV(r0) - VCV(f7) within 2% of VREF (Cs - Cref)/Cf, and EXC and the Cref plate within 0.1 mV of their driven levels at f7 and r0. Otherwise error_mv is the largest miss at VCV rather than no figure, because signoff counts a missing figure as an error and not as a failed row.
     - Row settling: met, transfer within 0.28% of the capacitors at ss_rc and 85 C. Fault cut_phi2_switches (tests/faults/cvc_cut_phi2.patch, both switches cut in the layout script): caught by row settling. tcltest settling-*: pass.
   * - R13
     - SENSE fell to -0.37 V at f8 at ss, 0 C, because the EXC ground switch (about 1 kohm) was six times faster than the Cref plate's VREF switch (about 6 kohm). A pad's ESD diode would conduct there.
     - Medium
     - XEXG is 0.42/2 um and XPLG 0.42/1 um, slowed to match the 8/0.15 um VREF switches, so the antiphase edges at f8 and r1 cancel at SENSE.
     - Project row sense_dip (SENSE at least 0 V at f8 and r1, every corner at 0 and 85 C): met, lowest 0.118 V (ss_low_rc, 85 C).
   * - R14
     - pm_cvc and pm_sca rebuilt the loops from copies of the devices and biased each op-amp from an ideal 5 uA, while the bias cell gives 3.87 uA at ss_rc and 7.12 uA at ff_rc.
     - Medium
     - The op-amp outputs of cvc and sca are ports of their own (AOUT), joined to VCV and VX at the top. Each loop is the cell as built, broken at AOUT by Tian's method, biased by the bias cell, with sca on VCV and the DAC on VX in the states of that phase.
     - Rows pm_cvc and pm_sca at every corner: met, at least 72.7 and 87.9 degrees (both at ss_low_rc). pm_cvc simulates the extracted converter.
   * - R15
     - The half unit was two 9.2 fF units in series with about 3 fF at their middle node, so it added 0.43 code and put 100 kPa near a rounding edge.
     - Medium
     - The lower capacitor of the pair is a unit plus the middle node's 3 fF (2 x 2.7 um).
     - Project row dac_half_unit (0.47 to 0.53 code, every corner), bench dac: met, 0.488 to 0.509.
   * - R16
     - The VCMC noise term counted one sample, but the top plate holds VCMC from r0 and the comparator meets VCMC again 4 to 32 us later.
     - Low
     - The VCMC variance counts twice. Its spectrum has its corner near 0.5 MHz (0.28 us), so the two samples are uncorrelated.
     - tcltest noise-3.12 and noise-3.13: pass. Row noise: met, 0.769 fF at ff, the worst corner.
   * - R17
     - The Tcl INL drew its endpoint line against list positions, so 11 uneven pressures with codes exactly linear in pressure read 28.0 LSB. It also accepted any count and numbers such as 0x70 and 1e2.
     - Medium
     - seacdc::transfer::inl_tenths takes the count, the inputs and the codes, draws the line against the inputs in integer arithmetic, and refuses a wrong count and any number that is not plain decimal. read_record likewise.
     - tcltest transfer-*: pass (the uneven case reads 0.0, the 1.0 LSB cases read 1.0).
   * - R18
     - The planned DAC-bit fault (B7 and B6 exchanged) still read 241 at 130 kPa and 15 at 100 kPa, and six of the seven adjacent pairs slipped past the function row.
     - Serious
     - The fault exchanges B4 and B3 where the top level joins the logic to the DAC.
     - Fault dac_bits_b4_b3 (tests/faults/dac_bits_b4_b3.patch): caught by row function_tt.
   * - R19
     - A Cref fault in the netlist never reaches a simulation once the converter is drawn, because every bench simulates the extraction.
     - Serious
     - The circuit fault that must move a model figure is sca Cb drawn as 3.6 pF, in a block that stays schematic.
     - Fault sca_cb_3p6 (tests/faults/sca_cb_3p6.patch): caught by row function_tt. On a patched copy at tt, convert read 255 at 130 kPa, and the transfer bench's block runs moved the model's Cb to 3.602 pF and its gain to 0.5552 from 0.4999.
   * - R20
     - The span bench measured at 98 and 132 kPa, outside the converter's range at the _rc corners (at ss_rc, 98 kPa needs VCV near -0.3 V and clipped).
     - Serious
     - Span measures at 120 and 126 kPa and extrapolates, and prints no figure when VCV or VX is within 50 mV of a rail or an op-amp input moves more than 0.1 mV.
     - Rows span_zero and span_full (reported): code zero at 98.0, 123.2 and 74.6 kPa and full scale at 132.0, 161.6 and 104.6 kPa at tt, ss_rc and ff_rc.
   * - R21
     - The CPU budget left out fault reruns and the extracted converter: fault entries on function and offset add about 516 s, a model fault about 420 s.
     - Serious
     - Circuit faults aim at function_tt (one run) or at the settling row, and the run costs were measured again with the extraction in every bench.
     - doc/design_notes.md, Run costs: spec check 210 s and faults 43 s on 8 CPUs.
   * - R22
     - A cvc_settling bench loaded by a capacitor and fed by a VCM source would load the block with a stand-in. CMP was the only block output with no load at the logic boundary.
     - Medium
     - cvc_settling uses the settling deck, with the real difference amplifier, DAC and bias cell around the extracted converter. In the event-driven logic (benches/ctrl_cosim.sp) CMP drives a kit buf_2 on transistors before its bridge.
     - signoff run signoff/cvc.toml: cvc_settling met at tt, ss and ff at 0 and 85 C.
