* flat dac with renumbered devices, in the form of an extraction
.subckt dac VX VREF VCMC TOP SAMPLE B7 B6 B5 B4 B3 B2 B1 B0 VDD VSS
X12 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X9 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X10 TOP BOTF sky130_fd_pr__cap_mim_m3_1
+ l=2 w=2
X11 TOP MID sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 MID BOTH sky130_fd_pr__cap_mim_m3_1 l=2.7 w=2
X0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 BOT7 B7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 TOP VSS 1.2f
.ends
