.subckt cvc SENSE EXC VCV VCM VREF PHI1 PHI1D PHI2 IB VDD VSS

* CHARGE AMPLIFIER
XA VCM SENSE VCV IB VDD VSS opamp

* FEEDBACK CAPACITOR
* Cf is 10 units of 0.187 pF. Top plates face the virtual ground.
XCF0 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCF1 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCF2 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCF3 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCF4 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCF5 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCF6 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCF7 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCF8 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCF9 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52

* REFERENCE CAPACITOR
* Cref is 56 units of the Cf unit plus one trim instance of 0.107 pF, 10.58 pF in all.
XCR0 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR1 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR2 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR3 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR4 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR5 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR6 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR7 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR8 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR9 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR10 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR11 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR12 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR13 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR14 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR15 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR16 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR17 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR18 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR19 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR20 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR21 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR22 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR23 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR24 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR25 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR26 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR27 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR28 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR29 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR30 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR31 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR32 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR33 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR34 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR35 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR36 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR37 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR38 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR39 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR40 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR41 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR42 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR43 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR44 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR45 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR46 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR47 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR48 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR49 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR50 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR51 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR52 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR53 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR54 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCR55 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=9.52
XCRT SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.52 l=5.40 $ trim

* RESET SWITCH
* Minimum size, so its injection is small. It is the only switch whose charge reaches V1 and V2 unequally.
XRST VCV RST_G SENSE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size

* EXCITATION SWITCHES
* The VREF switches are PMOS in an n-well on VREF, sized at ss, 0 C, 1.62 V.
XEXR EXC PHI1D_B VREF VREF sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ about 6 kohm at ss into 14.3 pF
XEXG EXC PHI2_T VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 1 kohm at ss
XPLG PLATE PHI1D_T VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 1 kohm at ss
XPLR PLATE PHI2_B VREF VREF sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ about 6 kohm at ss into 10.6 pF

* GATE DRIVERS
XN1A PHI1_B PHI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP1A PHI1_B PHI1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN1B RST_G PHI1_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP1B RST_G PHI1_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN2A PHI1D_B PHI1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP2A PHI1D_B PHI1D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN2B PHI1D_T PHI1D_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP2B PHI1D_T PHI1D_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN3A PHI2_B PHI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP3A PHI2_B PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN3B PHI2_T PHI2_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP3B PHI2_T PHI2_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* WIRE LOADS
CW1 SENSE VSS 30f
CW2 VCV VSS 20f
CW3 PLATE VSS 20f
CW4 EXC VSS 20f
.ends cvc
