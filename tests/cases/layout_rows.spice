.subckt rows A B C D VDD VREF VSS
XSN A B C VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XSP A D C VREF sky130_fd_pr__pfet_01v8 w=4 l=0.15
XIN B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIP B A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XJN D A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1 C A D VDD sky130_fd_pr__pfet_01v8 w=120 l=2
XM2 B A D VDD sky130_fd_pr__pfet_01v8 w=120 l=2
XM3 C C VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16
XM4 B C VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=15
XM6 A B VSS VSS sky130_fd_pr__nfet_01v8 w=51 l=1.5
XM7 A C VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=2
XCA0 A B sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCA1 A B sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCB0 A C sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB1 A C sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB2 A C sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCB3 A C sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCD0 A D sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCD1 A D sky130_fd_pr__cap_mim_m3_1 w=21 l=21
.ends rows
