# seacdc design notes

These notes keep each design failure met while building seacdc, with its cause and its fix, and the run costs that the benches are planned around. Every figure is from the schematic (no block is drawn yet) and names the run that made it.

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
In the first whole-circuit run at tt the cycle counter of the transistor-level ctrl netlist went from 2 to 0 at r3 instead of to 3, so PHI1 never opened and no DONE came. The ctrl netlist alone counted correctly. The time steps across that clock edge were 0.4 to 0.6 ns, longer than the clock-to-Q delay of the flops, so the solver let a counter flop take its own next state within one step. All flops share one clock buffer and the ctrl netlist alone counted correctly, so we take this as a failure of the simulation rather than of the logic. It still makes a bench report a wrong code. The flow's hold analysis of the logic is not built yet.

These were found and fixed in turn:
- A truncation tolerance of 1 (trtol=1) made the loss rarer, but one count was still lost at 154 us of a three-frame run, and the run cost 60% more time points. It was dropped.
- The PULSE clock and a repeated PWL clock both missed some of their own breakpoints. In one transfer run a single 10 ns time step spanned the whole 2 ns edge at 62, 302 and 494 us, and a SAR flop took the wrong state at 494 us, which gave 147 instead of 150 at 118 kPa. The clock is now one PWL list with every corner written out (benches/clock.sp, written by benches/clock.tcl).
- With corners 0.5 ns apart, one 0.26 ns step could still span the clock buffer's edge and the flops' capture, and a trial flop then missed its new value (248 instead of 241 at 130 kPa in the convert at tt). The corners are now 0.1 ns apart from 0.8 to 1.6 ns into each edge, where the clock buffer and the flops switch.
- In mismatch sample 3 of the transfer at tt, the held trial flop B4 flipped at 158 us, 0.1 us after the clock edge, within one 35 ns step in which its D input followed a falling CMP. Its master latch took D although its input gate was off. A charge tolerance of 1e-16 C did not change that step. Gear integration and reltol=1e-4 both held the flop, but in a whole CI run Gear kept a trial bit after a negative residue in four runs (176 instead of 173 at 121 kPa, 248 instead of 241 at 130 kPa), so it was dropped. Every simulation now uses reltol=1e-4 with the trapezoidal rule ([spice] options in signoff/seacdc.toml), which held the flop in the case above at about 70% more analysis time.

The whole CI run with these settings still showed wrong trial-flop states in three runs: 88 for 83 at 109 kPa in the transfer at ss, 24, 96 and 224 at 100, 109 and 127 kPa in transfer mismatch sample 2, and 248 for 241 at 130 kPa in convert mismatch sample 3. Each has the same signature as the 248 case above, a trial bit kept after a negative residue. The two transfer rows stay in signoff/pending. We have not yet shown whether this is a hold race in the transistor-level netlist, where each trial flop's D input is decoded from the cycle counter that changes on the same edge, or a failure of the solver. The flow's hold analysis and a transient of one trial flop with its decode at the kit's cell level are the next runs. One observation points the way: in a rerun of the ss transfer to 296 us, the clock buffer's output at the flops rose from 1.5 to 1.9 ns into the edge, past the end of the 0.1 ns corners at 1.6 ns, because the buffer is slower at ss. That rerun did not repeat the miss at 109 kPa (it stopped earlier, so its time steps differed), and the tt misses in sample 2 fall inside the dense window, so wider corners alone are not expected to cure it.

The benches check what they can see of this. convert and transfer require DONE high at every reading and low everywhere else in convert, and each reading must be a clear logic level, so a lost count fails the run. A flipped trial bit shows only as a wrong code.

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
