.subckt comparator INP INN OUT IB VDD VSS

* BIAS MIRROR
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ reference diode, 5 uA
XMTA TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ tail, two 4 uA units
XMTB TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ tail, second unit
XM7 OUT2 IB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ one unit, half the tail

* INPUT PAIR
* The pair sits in its own n-well on TAIL. Short, wide devices keep |Vgs| low, so the
* tail keeps about 0.4 V at ss, 0 C and 1.62 V with the gates at 0.225 V.
XM1 D1 INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ near weak inversion for gm and headroom
XM2 D2 INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58 $ matches XM1

* MIRROR LOAD
* After a trial of 0.2 V, D2 sits at a rail and has to come back with the gate of XM6
* as most of its load. The 2/4 unit has a quarter of the gate area of a 4/8 unit, with
* the same W/L and so the same high Vgs that keeps the mirror's noise gm low.
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ W/L 0.5 for a high Vgs, small gate for speed
XM4 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches XM3

* SECOND STAGE
* XM6 repeats the mirror unit and XM7 carries half the tail, so XM6 runs at the mirror's
* current density and D2 balances close to D1. What offset remains comes from the drain
* voltages of XM6 and XM7, and it follows XM7 closely (4% less width moved it by about
* -0.06 mV at ss_rc), so XM7 stays one whole tail unit.
XM6 OUT2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same unit as XM3

* OUTPUT INVERTER
XMN OUT OUT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long to limit crossbar current at the trip point
XMP OUT OUT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ trip near mid-supply, light load on OUT2
.ends comparator
