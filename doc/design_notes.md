# seacdc design notes

These notes keep each design failure met while building seacdc, with its cause and its fix, and the run costs that the benches are planned around. Each figure names the run that made it and says whether it comes from the schematic or the extracted converter. Figures of the first build, before the converter was drawn, are from the schematic.

## Design failures

### Op-amp noise over the limit
The first op-amp took 5/15 of the 5 uA reference into its tail (about 1.9 uA), so its input pair had only 16.5 uS on a 2.5 pF Miller capacitor, and the NMOS mirror had the same gm, which doubled the thermal noise. The noise bench gave noise_ff = 1.95 fF at tt against 1.5 fF, with the cvc term at 1.32 fF and the sca term at 1.42 fF (`signoff sim signoff/seacdc.toml noise --corner tt`).

We raised Cc to 15 pF, the tail to about 12 uA (pair gm near 100 uS, so GBW stays near 1 MHz), and made the mirror 8/16 in strong inversion at about a third of the pair's gm. The same bench now gives 0.72 fF at tt and 0.70 to 0.77 fF over the five corners.

Three side effects were met on the way:
- With a first strong-inversion mirror of W/L 0.2, DC gain fell to 77.6 dB at ff and 85 C, because the mirror's Vdsat (0.49 V) nearly reached D2 (0.56 V). A W/L of 0.5 and a narrower second-stage device that lifts D2 give at least 83 dB.
- With the nulling resistor far above 1/gm6 (gm6 Rz near 25 in the first cut), the second stage's noise current developed across Rz above crossover, and 79% of the amplify loop's VX variance lay above 10 MHz. Rz is now 6.1 kohm (3.4/gm6), with 4 pF from OUT to VSS to limit the second stage's noise bandwidth.
- With Rz at 4.7 kohm the reset-loop phase margin at ss, 85 C and 1.62 V dropped to 60.4 degrees. The 6.1 kohm value gives 62.1 degrees there.

### Comparator tail in triode
The first comparator had a 20/1 um input pair, which left 114 mV on its tail at ss, 0 C and 1.62 V, because PMOS |Vgs| is about 1.08 V there. An 80/0.5 um pair lowers |Vgs| and leaves 427 mV (`signoff sim signoff/seacdc.toml comparator --corner ss`).

The first mirror (2/4 um) also put the comparator noise at 59.8 uV at ss and 85 C. A 4/8 um mirror, an 8 uA tail and a 4 uA second stage give 37 uV. A narrower 1/8 um mirror was tried for less noise and rejected, because at ff and 85 C it pushed the input pair into triode and moved the offset beyond 2 mV.

### Bias over its budget at the fast corner
The first reference core ran at 5 uA and drew 15.9 uA from VDD at ff_rc, over the 15 uA budget, because a constant-gm reference scales as 1/R^2 and the low resistor corner raises it. The core now runs at 2.5 uA with 1:2 output mirrors, 5.5 uA at tt and 8.0 uA at ff_rc (`signoff sim signoff/seacdc.toml startup`).

A PMOS of 0.42/20 um stops the ss model with "Pclm is not positive", so the start-up pull-up uses 1/20 um devices.

### VCM low when RST_N is released
While RST_N is low, the low-resistance copies of the VCM and VCMC dividers draw about 54 uA through the 10 ohm VREF source, so VCM sits about 150 uV low when they are switched out. With a 2 uA VCM divider the error at the first f7 was 36.7 uV at tt. The VCM divider now runs at 3 uA (time constant 11 us with 200 pF), which gives 16 uV, and the VCMC copy is kept small.

### Flops of the logic lost their state in long time steps
The first build simulated the synthesised ctrl netlist as the kit's transistor-level cells. In some whole-circuit runs a flop took a wrong state: the cycle counter went from 2 to 0 at r3 in the first run at tt, and in the last CI run of that build a trial bit was kept after a negative residue in three runs (88 for 83 at 109 kPa in the transfer at ss, 24, 96 and 224 at 100, 109 and 127 kPa in transfer mismatch sample 2, 248 for 241 at 130 kPa in convert mismatch sample 3). A dense PWL clock with corners 0.1 ns apart around each edge, reltol=1e-4, Gear integration, trtol=1 and chgtol=1e-16 were tried in turn. Each made the loss rarer, and none removed it.

We reran convert mismatch sample 3 at tt on that build (commit 11e7673, `signoff sim signoff/seacdc.toml convert --corner tt --samples 3` with B3, B4, CMP and CLK saved) and it gave 248 at 130 kPa again. The trace shows the cause. At 162.0555 us, 55 ns after r4 with CLK steady at 1.80 V, B3 was at 1.800 V. One 0.6 ns step later, while CMP fell through 1.19 to 1.04 V, it was at 0.066 V. It then alternated in sign from step to step (-0.041, +0.038, -0.027, +0.023 V) and decayed, and CLK itself showed the same alternation of plus and minus 13 uV. That is the ringing of the trapezoidal rule on a stiff node, not a race of the logic, whose hold slack in the netlist is 0.3 to 1.0 ns at the kit's corners. A held flop's internal node was simply thrown across its trip point by the integration error.

The whole-circuit benches now run the logic as digital events. build/ctrl/ctrl.v is compiled by Icarus with the kit's functional cell models and runs inside ngspice as a d_cosim instance (benches/ctrl_cosim.sp), with kit cells on transistors at every boundary signal. The dense clock list, its generator and the SPICE translation of the netlist are gone. On the first trials, before the converter was drawn, convert gave 15, 241, 15 at ss and in mismatch sample 3 at tt, and the transfer at tt gave eleven codes with 0.8 LSB of INL.

### Icarus run past an analog step
The first event-driven runs stopped on "Error: time reversal (...) in Icarus Shim VPI!" with "XSPICE time is behind vtime", a few times in each three-frame convert, always a few ns after a clock edge (`signoff sim signoff/seacdc.toml convert --corner tt`). d_cosim runs Icarus forward only after an analog step is accepted and cannot undo it. Two things put Icarus ahead of the analog time. The input bridges' default 1 ns delay placed a crossing's event inside an analog step that had already been run through, and the unit delays of the cell models made Icarus answer an input several ns later, so that d_cosim had to cut the analog step back to its output. Dropping reltol to its default or removing xtrtol changed which runs failed but not whether they did.

The input bridges now pass a crossing on after 1 ps, and the cell models are compiled with no delay (`-DUNIT_DELAY=`), so Icarus answers at the time of its input. With the 1 ps bridges alone, convert at tt and in mismatch samples 1 to 3 ran clean but convert at ss still stopped. With both changes convert at ss ran clean. The gate netlist passes the logic testbench in Icarus with no delay as well (tests/ctrl_tb.sv, 19 frames, 0 failures). The logic's own timing is the flow's to prove.

### Extracted MIM fringe moved code zero
With Cf and Cref units drawn at 9.52 um, the extracted converter put code zero at 107.1 kPa and full scale at 144.9 kPa, against 98.0 and 132.0 on the schematic (span bench at tt with the converter extracted). Magic adds about 10 fF of fringe from each unit's top plate to its bottom plate on top of the kit's device model, and wiring adds 0.54 pF from SENSE to the Cref plate and 0.11 pF from SENSE to VCV. Cref and Cf grow together, but the sensor does not. The units are now drawn at 9.24 um and the trim unit at 9.24 x 8.69 um, which gives 1.871 pF and 10.580 pF extracted (noise bench at tt, which copies both with their wiring from the extraction) and codes 15 and 241 at tt (convert). The schematic alone now reads the span about 10 kPa low, which is why every bench takes the extraction.

### Capacitance of the drawn converter read through its op-amp
A first version of the noise bench measured Cf and Cref on a second instance of the extracted converter, driving VCV or VREF at 100 kHz and reading the current into SENSE. It gave 2.12 pF for Cf with the op-amp unbiased and 2.40 pF with it biased and its output tied to the drive, against 1.87 pF from the capacitors and wiring. With the op-amp outside its loop, the drive moves its first-stage output and tail, and the input pair's gate capacitance passes that on to SENSE. The bench now copies the MIM devices and the wiring capacitors between the two nets from the simulated netlist instead, as it already did for the schematic.

### Layout faults met while drawing the converter
- Magic reported 673 capm.11 errors (MIM spacing to unrelated metal3 under 1.34 um): the array's metal3 tracks ran 0.4 um from plates of other nets. They now keep 1.15 um from any plate (`signoff run signoff/cvc.toml --only drc`).
- The top end of the nulling resistor was left open and LVS failed. Its via1 was centred off the 5 nm grid, so the box came out 0.255 um tall and Magic wrote no cut. Via centres are snapped to the grid first.
- VCV and PHI1 were shorted: a capacitor strap's metal3 pad at its spine touched a transistor track at the same height. Straps now jog in metal2 to a free height (`signoff extract signoff/cvc.toml cvc`).

### Wrong DAC unit in the amplify-loop bench
A 2 x 2 um MIM unit simulates at about 9.2 fF rather than 8 fF, so the DAC is 4.79 pF at its top plate and 4.89 pF at VX. The ratios of the array are not affected. The pm_sca bench had modelled the DAC load as 4.07 pF and now uses 4.9 pF.

## Run costs
The logic dominates the cost of every whole-circuit run. The synthesised ctrl netlist has 84 kit cells and 1191 transistors, and the kit defines each device's model bins inside its subcircuit, so ngspice builds them for every instance. That setup takes about 28 s before the first time point, measured on the ctrl netlist alone (37 s of CPU, of which 9 s was analysis). Each time point then costs 40 to 50 ms, three quarters of it in device evaluation (from `rusage all` on a transfer run at tt: 15411 accepted time points, 73804 iterations, 315 s of 422 s in matrix load).

A run therefore covers several frames in one ngspice process instead of one process a pressure. The convert bench converts 100, 130 and 100 kPa in consecutive frames (244 us simulated), and the transfer bench converts its 11 pressures in 11 consecutive frames (756 us). The sensor is stepped by bench switches early in PHI1, so no run repeats the setup.

The figures below are from the CI run of `signoff run signoff/seacdc.toml` with the final settings (clock corners 0.1 ns apart, reltol=1e-4), on a machine with 8 CPUs, where signoff ran 8 simulations at once.

| Run | Simulated | Time points | Analysis CPU (ngspice rusage) |
|---|---|---|---|
| convert at ss, 1.62 V, 0 C | 244 us, three frames | 12728 | 536 s |
| convert at tt | 244 us | | 443 s |
| transfer at tt | 756 us, eleven frames | 39104 | 1531 s |
| transfer at ss | 756 us | | 1660 s |

A whole-circuit run in the sense of the plan (start-up, one frame and eight more cycles, 116 us) therefore costs about 28 s of setup and about 250 s of analysis at ss, scaled from the convert run, against the plan's 30 s. We have not met that target.

| Bench | Runs | Sum of run times | Longest run |
|---|---|---|---|
| transfer | 6 | 9517 s | 1665 s |
| convert | 8 | 3949 s | 542 s |
| noise | 5 | 120 s | 25 s |
| settling | 4 | 93 s | 27 s |
| comparator | 5 | 27 s | 8 s |
| pm_cvc | 5 | 10 s | 2 s |
| span | 3 | 10 s | 4 s |
| startup | 5 | 5 s | 1 s |
| pm_sca | 5 | 2 s | 1 s |

The spec check took 2034 s (34 minutes) on 8 CPUs. On 2 CPUs the same work would take close to two hours, four times the 30 minutes that CI aims at, so the cost of the logic in the analog benches is the first thing to reduce.
