.subckt sca VCV VX AOUT VCM VREF AZ IB VDD VSS

* AMPLIFIER
* The op-amp output is its own port, joined to VX at the level above, so that a
* bench can break the loop there without changing the cell.
XA VCM SUM AOUT IB VDD VSS opamp

* INPUT AND FEEDBACK CAPACITORS
* 1 pF units, top plates on the summing node. Ca is two units and Cb four, for a gain of 1/2.
XCA0 SUM VCV sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF unit, two make Ca
XCA1 SUM VCV sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF unit
XCB0 SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF unit, four make Cb
XCB1 SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF unit
XCB2 SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF unit
XCB3 SUM PLATE sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF unit

* AUTOZERO SWITCH
XAZ VX AZ_T SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size, its charge is the autozero injection

* PLATE SWITCHES
XPR PLATE REF_B VREF VREF sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ n-well on VREF, about 11 kohm at ss into 4 pF
* The output switch is inside the amplify loop. It passes 0.45 to 0.9 V, so it is a
* transmission gate with the PMOS well on VREF, under 12 kohm at ss, 0 C, 1.62 V.
XPON PLATE OUT_T VX VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ NMOS half, conducts at the low end of VX
XPOP PLATE OUT_B VX VREF sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ PMOS half, well on VREF, twice XPON for mobility

* PHASE LOGIC
* AZ_T opens the autozero switch two gates after AZ falls. The plate leaves VREF only
* after AZ_D, four long-channel gates later, and joins VX four gates after it leaves.
XN1 AZ_B AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
XP1 AZ_B AZ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter
XN2 AZ_T AZ_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
XP2 AZ_T AZ_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter
XN3 D1 AZ_T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long channel, about 5 ns a stage
XP3 D1 AZ_T VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long channel, about 5 ns a stage
XN4 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long channel delay
XP4 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long channel delay
XN5 D3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long channel delay
XP5 D3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long channel delay
XN6 AZ_D D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long channel delay
XP6 AZ_D D3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long channel delay
XN7A AMP AZ_T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ NOR pull-down, minimum
XN7B AMP AZ_D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ NOR pull-down, minimum
XP7A AMP_S AZ_T VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ NOR pull-up, doubled for the series pair
XP7B AMP AZ_D AMP_S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ NOR pull-up, doubled for the series pair
XN8 E1 AMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter, delay
XP8 E1 AMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter, delay
XN9 E2 E1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter, delay
XP9 E2 E1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter, delay
XN14 E3 E2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter, delay
XP14 E3 E2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter, delay
XN15 AMP_D E3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter, delay
XP15 AMP_D E3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter, delay
XN10A OUT_B AMP OUT_B_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND pull-down, doubled for the series pair
XN10B OUT_B_S AMP_D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND pull-down, doubled for the series pair
XP10A OUT_B AMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NAND pull-up, minimum
XP10B OUT_B AMP_D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ NAND pull-up, minimum
XN11 OUT_T OUT_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives the output gate NMOS
XP11 OUT_T OUT_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the output gate NMOS
XN12A REF_ON AMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ NOR pull-down, minimum
XN12B REF_ON AMP_D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ NOR pull-down, minimum
XP12A REF_ON_S AMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ NOR pull-up, doubled for the series pair
XP12B REF_ON AMP_D REF_ON_S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ NOR pull-up, doubled for the series pair
XN13 REF_B REF_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives the VREF plate switch
XP13 REF_B REF_ON VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the VREF plate switch

.ends sca
