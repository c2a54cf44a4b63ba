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

The input bridges now pass a crossing on after 1 ps, and the cell models are compiled with no delay (`-DUNIT_DELAY=`), so Icarus answers at the time of its input. With the 1 ps bridges alone, convert at tt and in mismatch samples 1 to 3 ran clean but convert at ss still stopped. With both changes convert at ss ran clean. Compiled with no delay, the gate netlist passes the logic bench as well (benches/logic_tb.sv and benches/reset_tb.sv, run once by hand with `-DUNIT_DELAY=`, 0 failures and no unknown output). The logic's own timing is the flow's to prove.

### Capacitors sized to an extraction artefact
With Cf and Cref units drawn at 9.52 um, signoff's extraction of the converter put code zero at 107.1 kPa and full scale at 144.9 kPa, against 98.0 and 132.0 on the schematic (span bench at tt). The units were then shrunk to 9.24 um, and the trim unit to 9.24 x 8.69 um, until that extraction read 1.871 and 10.580 pF, and every binding row was met on it.

The design review then found that most of the added capacitance is not in silicon (R23 in doc/design_review.rst). The kit's Magic technology file orders the MIM top-plate plane (cap1) after every metal in its extraction plane order, so the metal4 that contacts each top plate couples straight through to the metal3 bottom plate, on top of the device model that already holds the unit's area and edge terms. One 9.24 um generator unit extracts 8.17 fF between its plates that way and 1.09 fF with cap1 between metal3 and metal4 (tcltest screened-3.1). On the device model with the screened wiring the 9.24 um converter held 1803.9 fF and 10200.4 fF, as the review measured, so it would read about 70 at 100 kPa in silicon.

The layout target now writes a second extraction of the same GDS (layout/screened.tcl) with a copy of the kit's technology file in which cap1 lies between metal3 and metal4 and nothing else is changed. The converter signs off on it through signoff's `extracted` key. On the layout of the 9.24 um units the two extractions differ only on nets that meet a MIM plate:

| Capacitance, 9.24 um units | signoff's extraction | screened extraction |
|---|---|---|
| all wiring | 3208 fF | 1942 fF |
| SENSE to VCV | 107.12 fF | 35.51 fF |
| SENSE to the Cref plate | 539.00 fF | 131.15 fF |
| Z to AOUT (across Cc) | 668.16 fF | 43.44 fF |

The units are now 9.43 um and the trim unit 9.43 x 8.61 um, sized on the device model plus the screened wiring. Bench capacitors (`signoff sim signoff/seacdc.toml capacitors --corner tt`, screened extraction) reads Cf = 1871.5 fF and Cref = 10580.1 fF, so code zero at 98.00 kPa and full scale at 132.03 kPa, and convert at tt gives 15, 241 and 15 (218.3 uW). The screened wiring on the 9.43 um layout adds 35.99 fF from SENSE to VCV and 133.27 fF from SENSE to the Cref plate. The schematic alone now reads 1835.5 and 10447 fF, which is why every bench takes the extraction.

### Capacitance read with SENSE held through VCM
The first cut of bench capacitors held SENSE at the bias cell's VCM. The 1 V drive on Cref passes about 66 uA at 1 MHz into SENSE, and VCM, behind the bias divider, moved by 53 mV, so the current read into SENSE no longer belonged to the driven plate alone. SENSE is now held at VREF/4 by its own source in each copy, every switch of the converter is open, and the bench refuses a reading whose current has more than 2% of loss.

### Capacitance of the drawn converter read through its op-amp
A first version of the noise bench measured Cf and Cref on a second instance of the extracted converter, driving VCV or VREF at 100 kHz and reading the current into SENSE. It gave 2.12 pF for Cf with the op-amp unbiased and 2.40 pF with it biased and its output tied to the drive, against 1.87 pF from the capacitors and wiring. With the op-amp outside its loop, the drive moves its first-stage output and tail, and the input pair's gate capacitance passes that on to SENSE. The bench now copies the MIM devices and the wiring capacitors between the two nets from the simulated netlist instead, as it already did for the schematic.

### Layout faults met while drawing the converter
- Magic reported 673 capm.11 errors (MIM spacing to unrelated metal3 under 1.34 um): the array's metal3 tracks ran 0.4 um from plates of other nets. They now keep 1.15 um from any plate (`signoff run signoff/cvc.toml --only drc`).
- The top end of the nulling resistor was left open and LVS failed. Its via1 was centred off the 5 nm grid, so the box came out 0.255 um tall and Magic wrote no cut. Via centres are snapped to the grid first.
- VCV and PHI1 were shorted: a capacitor strap's metal3 pad at its spine touched a transistor track at the same height. Straps now jog in metal2 to a free height (`signoff extract signoff/cvc.toml cvc`).

### Wrong DAC unit in the amplify-loop bench
A 2 x 2 um MIM unit simulates at about 9.2 fF rather than 8 fF, so the DAC is 4.79 pF at its top plate and 4.89 pF at VX. The ratios of the array are not affected. The pm_sca bench had modelled the DAC load as 4.07 pF and now uses 4.9 pF.

### The settling bench passed a converter that never transfers
The settling row took VCV at r0 against VCV at 250 us and nothing else. With both PHI2 switches cut (XEXG gate on VSS, XPLR gate on VDD) VCV stayed at 0.225 V and the figure read 0.0008 mV at ss, 0 C and 0.07 mV at ss_rc, 85 C, so the row was met (the deck that `signoff sim signoff/seacdc.toml settling` writes, with the two gates changed).

A check now runs after the deck (benches/settling.tcl). It adds up Cf and Cref from the converter's netlist as simulated, with the corner's MIM area and edge terms that the deck prints and any wiring capacitor between the same nets. VCV(r0) - VCV(f7) must come within 2% of VREF (Cs - Cref)/Cf, and EXC and the Cref plate within 0.1 mV of their driven levels at f7 and r0. On the extracted converter the transfer came within 0.28% at ss_rc and 85 C, where the expected step is smallest (0.161 V). A first version printed no error_mv when the check failed, and signoff then reported the planted fault as an error rather than a catch, so error_mv is now the largest miss at VCV (the transfer against the capacitors, or a drive level times (Cs + Cref)/Cf). Fault cut_phi2_switches now fails the settling row.

### SENSE below VSS at the excitation edges
The EXC ground switch (1/0.15 um, about 1 kohm) was about six times faster than the Cref plate's VREF switch (8/0.15 um PMOS, about 6 kohm), so SENSE fell to -0.367 V at f8 and -0.162 V at r1 at ss, 0 C. A pad's ESD diode would take charge from the summing node there. XEXG is now 0.42/2 um and XPLG 0.42/1 um, so the antiphase edges match. The settling bench runs on to the next r1 and row sense_dip holds SENSE at or above 0 V at every corner at 0 and 85 C: lowest 0.118 V (ss_low_rc, 85 C, extracted converter). The slower XPLG also raised the reset-loop margin, from 70.9 to 75.9 degrees at tt (schematic).

### Phase-margin benches on copies with an ideal bias
pm_cvc and pm_sca had rebuilt the loops from copies of the devices with an ideal 5 uA, while the bias cell gives 3.87 to 7.12 uA over the corners. Each loop is now the cell as built, broken at its AOUT port with Tian's probe, in a chain of bias cell, converter, difference amplifier, DAC and comparator set to that phase. With the old switches the new bench gave 70.94 degrees at tt, the same as the old one, and 67.6 degrees at ff_rc with 7.12 uA where the old bench gave 65.2 with 5 uA (schematic). Two traps were met. In the current-injection run the op-amp output carries the probe current, so gain read there came out as 1/beta, and the gain is read in the voltage-injection run. A vector named `sense` in the span deck took the node vector of the transient plot, so the vectors were renamed.

### Half unit of the DAC short of half a code
The new dac bench measured the half unit at 0.428 code at tt, because its middle node carries about 3 fF of switch junction and wire. The lower capacitor of the pair is now 2 x 2.7 um, a unit plus that 3 fF, which gives 0.488 to 0.509 code over every corner (row dac_half_unit).

### Span measured outside the converter's range
At ss_rc, 98 kPa put VCV at 0.004 V and the span figures were wrong. The span bench now measures at 120 and 126 kPa, extrapolates, and prints no figure when VCV or VX is within 50 mV of a rail or an op-amp input moves by more than 0.1 mV between the two pressures.

### Model parameters that the first block runs got wrong
The model takes its parameters from two short block runs that the transfer bench makes at its corner (benches/transfer.tcl). Four of the first readings were wrong, each found by comparing the model's converter step with the block frame's own (model_vcv_error_mv):
- The op-amps' gain was read from an AC run. Both read about 3600 at 1 mHz and 20000 at 10 Hz, while the slope between two held operating points is about 63000 at tt, and the converter's transient step follows that slope. With the AC gain the modelled step came out 3.2 mV short. The gain is now the slope between two large-signal operating points of each loop.
- The block frame ran in the first frame after reset, where VCM still moves by some tens of uV and VCV by 14 times that. The frame is now the second after reset.
- VX was taken just before PHI2 rises, but the difference amplifier's op-amp still moves VX by about 2 mV after AZ opens, well into the transfer, so the gain came out wrong. The autozero charge is now taken from VX at r0.
- DAC steps taken with TOP 0.4 V away from VCMC differed by 0.12% between the MSB and LSB groups, because the comparator's input capacitance changes with TOP and cancels only near balance. The trials are now taken near the code (240 and 242), and the group weights are the unit counts of the cell.

With these the model meets row model at every corner: model_diff_lsb is 0 at tt and ss and 1 at ff (`signoff sim signoff/seacdc.toml transfer --corner C --samples 0` on the merged model branch, extracted converter).

### DAC top plate below VSS
At ss and 0 C the DAC's top plate fell to -0.47 V at r0 and r1 and to -0.36 V at r8 (convert and dac benches, schematic DAC), where the top switch's drain junction conducts into the substrate. Each group's ground NMOS had its gate at VDD, about 0.84 kohm um at ss and 0 C against 47 kohm um for the VREF PMOS that holds the other groups (Vsg 0.9 V). When a group was grounded, the held plates followed TOP down until the junction clamped it. At r8 B7 also rises on the edge where SAMPLE rises, so the MSB was grounded for about a nanosecond before the conversion phase ended.

The NOR that drives each ground NMOS now takes its pull-up, and the pull-up's well, from VREF, so the gate rises only to 0.9 V (6.2 kohm um at ss and 0 C), and each ground switch is an eighth of its group's VREF PMOS, down to the minimum width. The logic's timing is unchanged. Row top_min (bench dac, every corner at 0 and 85 C) holds TOP at or above -0.1 V, and TOP now falls no lower than the charge sets it, about +0.027 V at the MSB trial for 100 kPa.

Two traps of ngspice were met in the new dac bench. In a control section `let top = 0.7*supply` overwrote the node vector that `v(top)` reads, and gave an offset of 908 mV, so level vectors are named apart from every node (`high_level`). `tran` takes its step as the default maximum step, so the bench at 5 ns took 23 s against 5.7 s at 50 ns, with the same figures to 1e-4.

### Comparator kickback on the real VCMC
With the comparator driven from the DAC on the bias cell's VCMC (about 28 kohm and 10 pF), each decision kicks VCMC by about 4 mV, ten times the quarter-code overdrive of 0.43 mV that row comparator_resolve applies. The decisions are still right, and the resolve time rose from about 1.05 us on the stand-ins to 1.73 us at ss and 0 C (comparator bench, schematic). The bench's `.noise` figure was dropped, because the DAC-driven top plate has no DC operating point at the trip. The comparator's noise term in the noise estimate is computed in benches/noise.tcl as before.

### Start-up branch figure from a failed measure
The first start-up branch check took XMS3's current with a sentinel of -1 when the measure failed, and still printed a figure of about 4e7 %. A failed measure now prints an error and no figure, so the row fails as missing.

### Record with unit counts for the DAC
The model's every-code record took the DAC's unit counts as its weights, so its DNL read 0.007 LSB, the sweep step, whatever the mismatch sample. The weights now come from the capacitances that each whole-circuit run prints after its analysis, and model/records.tcl fails when a model's weights differ from them by more than 1e-7. A second deck draws the same array only when it has the same netlist, the same seed and ngspice's compatibility mode (signoff's `.spiceinit`, `ngbehavior=hsa`): without that file the same deck drew 9.26622 fF where the run had 9.26642 fF. benches/review/dac_draw.tcl (`make review-draw`) reruns one sample's netlist and seed with the print alone and finds all 514 values equal.

The models that signoff simulates (the kit's combined models) give MIM mismatch as 0.47%/sqrt(um2) (`sw_mm_cmim`), not the 2.8% of the library that signoff does not load, so a DAC unit varies by about 0.22% and the MSB step by about 0.035 LSB (1 sigma). Over 200 units of 2 x 2 um at seeds 1 and 2 the spread measured 0.20 to 0.23%.

### Autozero switch coupled VX to SUM
With the difference amplifier drawn, convert at tt read 16, 241 and 16, offset rose from 0.1 to 0.9 LSB and the model row came to its limit of 1 LSB at tt, ss and ff (clean-clone run of .ci/run on commit 057e6b7). The autozero switch was drawn at the left end of its own row, so its SUM and VX tracks ran side by side in met3 across the width of the rows to their spines and coupled 7.06 fF, with 0.47 fF more from AOUT. That capacitor sits across Cb with no charge at the end of autozero, so it takes a share of Cb's charge in amplify and moves VX. A run with the 179 fF from SUM to VSS removed from the extraction still read 16. A run with the VX and AOUT couplings removed read 15, so those were the cause (`signoff sim signoff/seacdc.toml convert --corner tt` with `extracted` pointed at the edited netlist, in a scratch copy).

The switch now sits at the right end of the last row, beside the spines, so the two tracks run together for a few um only. XA_Z, which follows VX through Cc, then lay beside SUM along the spines and coupled 7.0 fF, so VSS now runs between them. VX and AOUT to SUM are 1.9 fF, convert at tt reads 15, 241 and 15 and the model row 0 at tt.

### Difference amplifier's first layout faults
- The first interleaved array required one unit size for both groups, so the sca_cb_3p6 patch (Cb units of 21.07 um) stopped the layout build. Each unit now sits centred in a slot of the larger unit, and the dummies are the larger unit.
- With SUM as the first spine, every logic net's met3 track crossed under it, 0.1 to 0.5 fF each and about 3.5 fF in all. SUM is now the last spine.
- A DC sweep of the output switch inside pm_sca re-solved all three circuits at each point, with gmin stepping at ss_rc, and the run took over 5 minutes. The sweep has its own deck, benches/sca_switch.sp.

### Layout fault refused by the screened extraction
With the converter on its screened extraction, the PHI2 cut in the layout script alone made signoff stop the settling bench, because `extracted` must match the schematic ("build/layout/cvc_screened.spice is not an extraction of this cell"), and the fault counted as not caught. The patch now cuts both switches in cells/cvc.spice and layout/cvc.tcl alike. On a patched copy, settling at ss misses at 11020 mV.

### Comparator too slow for a quarter LSB of ten bits
Row comparator_fine asks for a decision 0.108 mV past the threshold within 3 us after a trial that left 0.2 V of the other sign. The comparator that served the 8-bit rows took 3.27 us at ss_rc and 0 C on its schematic. After the large trial D2 sits at a rail and returns slowly, because XM6's 32 um2 gate was most of its load, and the decision also waits about 1.3 us for the VCMC kick to decay. The mirror and XM6 went from 4/8 to 2/4 um (the same W/L, a quarter of the gate), which gave 1.85 us on the schematic.

Drawn, it took 2.52 us, because D2 carries about 58 fF along the pair's own drain metal. Aligning the small rows to the spines and shortening the inverter's PMOS to l = 2 um brought it to 2.37 us at ss_rc, 0 C (`signoff run signoff/comparator.toml`, clean-clone run of .ci/run on commit 5703d7b).

More current was tried twice and kept out. Three tail units with a wider XM7 gave 0.20 mV of offset at ss_rc, 85 C and a fine trial that never resolved, and six smaller tail units did the same at 0.13 mV, because the offset follows the balance of the second stage's current. A trimmed XM7 (11.5 um) moved the offset to -0.085 mV and took 3.03 us at ss_rc, 85 C. XM7 stays one whole tail unit. A four-finger pair saved 2 fF on D2 for 13% more area and was reverted.

### DAC weights read through the simulator's tolerance
At the default reltol the floating top plate drifted by up to 0.7 mV between reads, so the schematic DAC read 0.29 LSB of every-code INL from its carry steps. signoff/dac.toml sets reltol=1e-5, and the schematic then reads 0.0002 LSB. At 1e-4 the scatter was still 0.01 LSB.

### First drawn DAC array over its INL
The first drawn array read 0.37 LSB of INL at tt. Metal2 tracks near a plate's edge coupled about 0.009 fF per crossing into the 1.6 um top-plate straps over the row gaps, so groups with few units in a row carried more coupling per unit. Straps of 0.4 um, eight MSB units and eight of one other group in each row, and the MSB track at the outer place brought it to 0.03 LSB, and the final array reads 0.013 to 0.018 LSB at every corner (`signoff run signoff/dac.toml`).

### Half unit's middle node in the drawn DAC
Routed through the switch rows and a spine like the other nets, the middle node coupled 8.9 fF to group 0's ground-switch gate along parallel metal3 tracks, so the LSB weighed 0.96, and its 30 fF to ground took the half unit down to 0.27 code. It is now drawn locally with no spine, in metal1 straight down to the lower capacitor below the array and then metal4 to its reset switch. Removing the schematic's 2 fF wire load had already moved the half unit to 0.546 code. The lower capacitor was resized from 2 x 2.7 to 2 x 3.15 um for the drawn node's 5 fF, so the schematic DAC alone now reads 0.583 code and only the drawn one meets row dac_half_unit (0.485 to 0.510).

### DAC rows beside the spines
place::finish runs each track from the left end of its row to the net's spine, so a row drawn to the right of the spines painted reversed boxes, which gave DRC errors and a short from VCMC to B6. layout/dac.tcl draws those tracks with a procedure of its own. netlist::read also refuses cells/dac.spice, whose instance names repeat across subcircuits, so the script reads each subcircuit apart.

### Planted DAC fault too weak
The fault that the review suggested, a metal4 top-plate feed over the MSB group's bus, added only 0.25 unit (0.21 LSB) along the 70 um MSB collector of this array and would pass row dac_inl. The planted fault is the dummy ring tied to the MSB bottom plate instead of VSS, a slip in one tie. LVS drops the ring as shorted dummies and passes, and dac_inl reads 0.82 to 1.19 LSB.

### Model record too narrow for the mismatch samples
With every block drawn, `make plots` stopped at mismatch sample 2 of the record at tt: the model read code 1 at 98 kPa, so the sweep began above the transition to code 1 and the record could not place it. That sample's offset is about 1 LSB (row offset_mismatch reads up to 1.1 LSB). The sweep now runs from 97 to 133 kPa, about 7 LSB beyond full scale on each side, in 36,001 frames.

### Start-up glitch in the first drawn bias
On the first drawn bias, t_start read 21.0 us at ss on the extraction. X's track ran beside the RST_N track of the reset inverter's row and its spine beside FAST's, which coupled about 1.6 and 1.0 fF into X. At release the kick reached VN through XMS2's gate and moved the reference current by 2.1%, outside the 2% band. The start-up rows now sit above the switches, and the RST_N and FAST spines come first with VSS beside them, so the kick moves the current by 0.37% and t_start reads 8.70 us at worst.

### Device probes on an extraction
The start-up bench read the branch current through `@m.xbias.xms3...[id]`, and signoff renumbers the devices of an extraction, so the figure failed on the drawn bias. The bench now holds a copy of XMS3 and of XM1 outside the cell, driven from the labelled nets X, VP and VN through controlled sources that draw nothing from it, and takes their ratio. On the schematic at tt the copy of XM1 carries 2.5013 uA, the same as the probe. The copy of XMS3 reads its drain terminal, junction leakage included, so it gives 7.6e-13 A where the probe gave 4.5e-14 A. The copies' sizes are written in the bench and must follow cells/bias.spice. A first version also checked the XM1 copy against a client mirror, and under the stuck start-up fault the clients leave saturation, so that check voided every run instead of failing the figure. It was removed.

### Tool traps in the flow bench
- In OpenROAD 26Q2, `sta::max_fanout_violation_count` crashes with signal 11 when no limit report has run in the session. benches/flow.tcl runs `report_check_types -max_slew -max_capacitance -max_fanout -violators` first.
- When detailed routing is clean, 5_route_drc.rpt is empty, so an empty file cannot tell a clean route from a missing one. The bench counts the DRC markers stored in 6_final.odb and fails when the marker list is absent.

## Crossings
We ran the shortest bench of each block once, outside CI, at the crossings of the specification's ranges: ss devices at 1.98 V and 0 C (ss_high_vdd), ff devices at 1.62 V and 85 C (ff_low_vdd), ss devices with low resistors and MIM (ss_low_rc) and ff devices with high (ff_high_rc). `make crossings` runs them from crossings/seacdc.toml, which includes signoff/seacdc.toml and adds the corners that it lacks, and leaves build/crossings.txt. The run below is on commit 94ee0e0, with every analog block extracted.

| Row | Limit | ss_high_vdd | ff_low_vdd | ss_low_rc | ff_high_rc |
|---|---|---|---|---|---|
| startup | at most 20 us | 8.66 | 8.57 | 8.85 | 8.38 |
| startup_vcm | at most 60 uV | 8.0 | 7.6 | 4.3 | 10.7 |
| pm_cvc | at least 55 deg | 77.3 | 73.5 | 71.9 | 78.7 |
| pm_sca | at least 55 deg | 92.1 | 90.1 | 86.0 | 94.5 |
| comparator_resolve, 0 and 85 C | at most 3 us | 1.42 | 1.40 | 1.18 | 1.64 |
| comparator_offset, 0 and 85 C | at most 0.88 mV | 0.012 | 0.033 | 0.090 | 0.007 |
| settling, 130 kPa | at most 0.9 mV | 0.055 | 0.067 | 306, missed | 0.051 |
| settling, 103 kPa | at most 0.9 mV | 0.030 | 0.039 | 0.022 | 273, missed |
| sense_dip | at least 0 V | 0.108 | 0.160 | 0.117 | 0.202 |
| dac_half_unit | 0.47 to 0.53 | 0.499 | 0.500 | 0.482 | 0.512 |
| top_min | at least -0.1 V | 0.028 | 0.031 | 0.032 | 0.029 |

The comparator's fine trial (comparator_fine) is a row of signoff/comparator.toml, which the crossings do not include, so it was not run there.

Every block works at every crossing. The two misses are the converter outside its code range, not a block failing. Low MIM shrinks Cref and Cf while the sensor stays the same, so at ss_low_rc the gain rises by about 14%, code zero moves to about 74 kPa and the range ends near 103 kPa, and 130 kPa drives VCV into VDD. High MIM moves code zero to about 123 kPa, so 103 kPa lies below the range at ff_high_rc. The chip applies no trim, and the span rows report this shift. We keep the low-MIM case as row settling_low_mim (103 kPa at ss_low_rc, 0 and 85 C), and ss_low_rc is a corner of signoff/seacdc.toml, so the rows without their own corners run there too.

## Run costs
With the logic as digital events a whole-circuit run is dominated by the analog blocks. The figures below are from `signoff run signoff/seacdc.toml` on commit dc5db40, the command that CI runs, on a machine with 8 CPUs, with the converter extracted in every bench that holds it. Analysis time is ngspice's own (`Total analysis time`), and wall time is from the first file of a bench's first run to the last file of its last run, so it includes waiting for a free CPU.

| Run | Simulated | Analysis CPU |
|---|---|---|
| convert at tt, ss, ff | 244 us, three frames | 36.7, 37.0, 39.4 s |
| convert, five mismatch samples at tt | 244 us | 36.1 to 41.9 s |
| transfer at tt, ss, ff | 756 us, eleven frames | 118.8, 117.5, 124.8 s |
| transfer, three mismatch samples at tt | 756 us | 116.3 to 118.1 s |

| Bench | Runs | Wall time | Longest run | Analysis CPU, sum |
|---|---|---|---|---|
| transfer | 6 | 156 s | 126 s | 713 s |
| convert | 8 | 185 s | 43 s | 304 s |
| settling | 14 | 133 s | 22 s | 285 s |
| noise | 6 | 39 s | 14 s | 62 s |
| dac | 6 | 27 s | 8 s | 42 s |
| pm_cvc | 6 | 24 s | 22 s | 10 s |
| comparator | 5 | 11 s | 6 s | 19 s |
| pm_sca | 6 | 19 s | 9 s | 10 s |
| span | 3 | 9 s | 4 s | 5 s |
| startup | 6 | 4 s | 1 s | under 1 s |

The spec check took 210 s and the two planted faults 43 s. The first build's transistor-level logic cost 536 s for a convert run at ss and 1660 s for a transfer at ss, and its spec check took 2034 s. The plan's 30 s for a run of start-up, one frame and eight more cycles (116 us) is now met for convert, at about 18 s scaled from the three-frame run. A clean-clone run of .ci/run (build, tcltest cases and both configurations) took 6.5 minutes on 8 CPUs and 41.5 minutes of CPU in all, so on 2 CPUs it should take about 21 minutes, inside the 30 minutes that CI aims at. A run on 2 CPUs was not made.

The model, the logic bench and the flow added three costs, measured in the clean-clone run of .ci/run on commit 6f0a8d3 (8 CPUs). The transfer bench's block runs for the model take 7.2 to 7.9 s of analysis beside 123 to 131 s for the whole circuit. The flow bench took 78 s of wall time and the logic bench under 2 s. The whole run took 5.9 minutes and 38.3 minutes of CPU, with the seacdc spec check at 260 s and its four faults at 62 s. At about 19 minutes on 2 CPUs it stays inside the 30 minutes that CI aims at, although a run on 2 CPUs was not made.

With the difference amplifier drawn and simulated from its extraction, a whole-circuit run costs about twice as much. In the clean-clone run of .ci/run on commit 8d9205b (8 CPUs), convert took 76 to 102 s of analysis a run (698 s over its eight runs, against 304 s before) and transfer 1670 s over its six runs, the longest 285 s. That run shared the machine with `make plots` at two jobs. The clean-clone run on commit 8048f6f, which changed only documents, had the machine to itself: the seacdc spec check took 389 s and its five faults 149 s, and the whole run 10.3 minutes and 60.0 minutes of CPU. Scaled by CPU time, a run on 2 CPUs would take about 30 minutes, at the 30 minutes that CI aims at and within the plan's 40. A run on 2 CPUs was not made.

With every analog block drawn and simulated from its extraction, the clean-clone run of .ci/run on commit 5703d7b (8 CPUs, the machine to itself) passed in 17.6 minutes and 114.5 minutes of CPU. `make signoff` now runs the whole-circuit configuration on every core and the five block configurations one after another on two cores beside it, and the block configurations were done within its first 15 minutes. The seacdc spec check took 834 s and its five faults 205 s. Analysis CPU by bench in that run:

| Bench | Runs | Analysis CPU, sum | Longest run |
|---|---|---|---|
| transfer (with its block runs) | 6 | 2832 s | 475 s |
| convert | 11 | 1390 s | 136 s |
| settling | 14 | 724 s | 59 s |
| dac | 18 | 339 s | 22 s |
| comparator | 6 | 298 s | 57 s |
| noise | 6 | 271 s | 58 s |

A whole-circuit run costs 1.7 to 1.9 times what it did with only the converter and the difference amplifier drawn. The DAC's extraction holds 2078 capacitors and 761 devices (96 of them the dummy ring), and convert now also runs at ss_rc, ff_rc and ss_low_rc for row vcmc_r0. Scaled by CPU time, a run on 2 CPUs would take about an hour, twice the 30 minutes that CI aims at. A run on 2 CPUs was not made. The clean-clone run on commit 9afb162, whose netlists are the same, took 22.5 minutes and 149.6 minutes of CPU, with ngspice's analysis time about 30% longer on every bench (transfer 3968 s against 2832 s). The same decks on another run of the same machine differ that much, so the margin to 30 minutes on 8 CPUs is about a quarter. Figures of the two runs agree except for settling, which moves by up to 0.001 mV between them.
