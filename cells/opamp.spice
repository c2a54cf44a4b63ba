.subckt opamp INP INN OUT IB VDD VSS

* BIAS MIRROR
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ reference diode, 5 uA
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ tail
XM7 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=2 as=34.8 ad=34.8 ps=240.58 pd=240.58 $ second stage source

* INPUT PAIR
XM1 D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XM2 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* MIRROR LOAD
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM4 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* SECOND STAGE
XM6 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=1.5 as=27.84 ad=27.84 ps=192.58 pd=192.58

* COMPENSATION
XRZ D2 Z VSS sky130_fd_pr__res_high_po w=0.69 l=70
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* WIRE LOADS
CW1 D2 VSS 5f
CW2 OUT VSS 10f
CW3 TAIL VSS 5f
.ends opamp
