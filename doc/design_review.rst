Design review
=============

The plan of seacdc was reviewed before any circuit existed. The reviewers worked concrete cases through it by hand, with small models and with single-device kit runs, and reported the faults below, each with its failing case. A second reading of the plan added case S1. The table keeps, for each finding, the case, its severity, the fix taken into the design, and the run that now covers it with its result. Results are schematic figures from the CI run of `signoff run signoff/seacdc.toml` unless a row names another run, because no block is drawn yet.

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
     - Row comparator_resolve (0.44 mV after a 0.2 V residue of the other sign, ss at 0 and 85 C): met, 1.05 us at 0 C and 1.04 us at 85 C. Bench transfer at ss, whose 115 kPa point is the case: the 115 kPa point gave 128 at tt, ss and ff; the row transfer_inl misses at ss on its 109 kPa point (see R10 and signoff/pending).
   * - R2
     - The DAC top plate sat on VCM while its bottom plates followed VX, and the cvc amplifies VCM 14.6 times in transfer. At ss_rc and 130 kPa VCV was 0.95 mV off at r0.
     - High
     - A separate VCMC divider (28 kohm, 10 pF, so it recovers in about 0.3 us) takes the top plate and is the comparator's reference. VCM feeds only op-amp gates.
     - Row settling (bias and DAC connected, 130 kPa, ss and ss_rc at 0 and 85 C): met, at most 0.067 mV (ss, 0 C). Bench convert converts 100, 130 and 100 kPa in consecutive frames and prints frame_memory_lsb: 0 LSB at tt, ss, ff and in all five mismatch samples.
   * - R3
     - The SAR truncated, giving 240 at 130 kPa, and 15.06 at 100 kPa sat 0.06 LSB above a code edge.
     - Medium
     - A half unit (two units in series) samples ground and goes to VREF, so the SAR rounds. Its middle node is grounded while sampling.
     - Rows function and function_tt (100 and 130 kPa at tt, ss, ff): met, 15 and 241 at tt, ss and ff.
   * - R4
     - The DAC sample and PHI2 falling shared r0, so the PHI2 switch's injection could land in the sample.
     - Medium
     - PHI2 falls at f0, 2 us after the sample.
     - tcltest case ctrl-1.1 and ctrl-2.1 (RTL and synthesised netlist in Icarus) check the order of every phase edge: pass. Row function at ss and ff: met, 241 at 130 kPa at ss and ff.
   * - R5
     - PHI1D fell at f3 and V1 was taken at f7, so EXC and the Cref plate floated when V1 was taken. At ss, 0 C and 1.62 V this left about 60 codes of error that depended on the sensor.
     - High
     - AZ falls at f7 and PHI1D at r8, so both samples are taken with the excitation driven.
     - make review-phi1d runs the span bench at ss and ff with the two PHI1D switches at twice their width: the code moves by at most 0.0005 LSB against 0.1, pass. ctrl-1.1 checks the phase order: pass.
   * - R6
     - A transmission gate sized at typical left EXC, the DAC's VREF plates and the sca's Cb plate unsettled at ss, 0 C and 1.62 V, where 0.9 V sits in its dead zone.
     - High where sized at typical
     - Every switch that passes VREF or VX is a PMOS with its n-well on VREF or a wide transmission gate, sized at ss, 0 C and 1.62 V.
     - Bench convert prints exc_f7_error_mv and bench settling cref_plate_r0_mv: EXC within 0.8 uV of VREF at f7 at ss, the Cref plate within 0.3 uV at r0 at ss and ss_rc. Bench pm_sca breaks the amplify loop at VX = 0.90 V: met, 91.7 degrees at ss and 86.3 at ff_rc with VX at 0.900 V.
   * - R7
     - The PMOS threshold magnitude is about 1.1 V at ss and 0 C, so an input pair with its gates at 0.3 V left 0.15 to 0.2 V for its tail at 1.62 V.
     - Medium
     - VCM and VCMC are VREF/4. Each input pair has its own n-well tied to its source.
     - Benches pm_cvc, pm_sca and comparator print tail_vds_mv: 308 mV for both op-amps and 426 mV for the comparator at ss, 0 C, 1.62 V. Crossing runs outside CI: with ss transistors and low passives, and ff transistors and high passives, pm_cvc gave 66.1 and 76.1 degrees, pm_sca 85.8 and 96.9 degrees and startup 9.03 and 8.74 us (the CI decks with their corner files swapped). At ss, 85 C and at ff, 85 C, 1.62 V, scratch runs gave 62.1 and 68.4 degrees for pm_cvc, 1.05 and 0.96 us for the comparator and 8.84 and 8.82 us for the bias start-up. The whole circuit was not run at the crossings.
   * - R8
     - In the reset loop the output pole and the switch pole both sit near 3 MHz, and a three-node model gave 53 degrees at ff.
     - Medium
     - A res_high_po nulling resistor above 1/gm2 puts its zero in the left half-plane near crossover and tracks the bias resistor.
     - Row pm_cvc at every corner: met, 65.2 degrees at ff_rc and 70.9 at ff. Scratch run at ff, 85 C and 1.62 V: 68.4 degrees.
   * - R9
     - DONE was defined both as "on a code change" and "at every r8", so a steady pressure raised DONE once.
     - Medium
     - DONE rises at every r8 except in the first frame after reset.
     - tcltest ctrl-1.1 expects three DONE pulses in four frames with a constant input: pass. Bench convert requires DONE at each of its three readings and nowhere else: pass at tt, ss, ff and in five mismatch samples.
   * - R10
     - About 82 whole-circuit runs are needed at every landing, 80 minutes on 2 cores at 60 s a run.
     - Medium
     - Runs end at the first DONE that they need, the clock's breakpoints place the steps, each DAC group has one switch, only needed nodes are saved, and convert and transfer step the sensor from frame to frame in one run.
     - CPU time from ngspice's rusage, recorded in doc/design_notes.md: not met. The convert run at ss (three frames) costs 536 s of analysis, about 250 s for the plan's 116 us run, plus about 28 s of setup, and the spec check of CI took 34 minutes on 8 CPUs. The numerical failures of the transistor-level logic that this led to are in doc/design_notes.md, and they leave transfer_inl (5.2 LSB at ss) and transfer_mismatch (7.8 LSB) in signoff/pending.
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
