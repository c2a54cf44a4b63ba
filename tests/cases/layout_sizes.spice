.subckt sizes A B C VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ switch
xm2 A
+ C VDD VDD sky130_fd_pr__pfet_01v8
+ w = 8 l=0.15
XC0 A B sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XC1 A B sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XC10 A B sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XC2 A B sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XR A C VSS sky130_fd_pr__res_high_po w=0.69 l=13
CW1 A VSS 20f
.ends sizes
