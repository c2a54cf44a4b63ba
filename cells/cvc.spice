.subckt cvc SENSE EXC VCV AOUT VCM VREF PHI1 PHI1D PHI2 IB VDD VSS

* CHARGE AMPLIFIER
* The op-amp output is its own port, joined to VCV at the level above, so that a
* bench can break the loop there without changing the cell.
XA VCM SENSE AOUT IB VDD VSS opamp

* FEEDBACK CAPACITOR
* Cf is 10 units. Top plates face the virtual ground. On the device model a 9.43 um
* unit holds 183.55 fF, and the wiring of the drawn array adds 36 fF from SENSE to VCV,
* so Cf is 1871.5 fF as drawn (bench capacitors). The units are sized on the extraction
* with the MIM top plate screening metal4 from metal3, as in silicon.
XCF0 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ 183.55 fF on the model, ten and 36 fF of wiring make Cf
XCF1 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cf unit
XCF2 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cf unit
XCF3 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cf unit
XCF4 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cf unit
XCF5 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cf unit
XCF6 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cf unit
XCF7 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cf unit
XCF8 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cf unit
XCF9 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cf unit

* REFERENCE CAPACITOR
* Cref is 56 units of the Cf unit and one trim instance. The wiring adds 133 fF from
* SENSE to PLATE, so Cref is 10580.1 fF as drawn, the sensor at 98 kPa.
XCR0 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ same unit as Cf, so Cref and Cf track
XCR1 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR2 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR3 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR4 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR5 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR6 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR7 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR8 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR9 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR10 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR11 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR12 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR13 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR14 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR15 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR16 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR17 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR18 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR19 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR20 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR21 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR22 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR23 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR24 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR25 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR26 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR27 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR28 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR29 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR30 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR31 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR32 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR33 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR34 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR35 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR36 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR37 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR38 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR39 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR40 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR41 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR42 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR43 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR44 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR45 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR46 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR47 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR48 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR49 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR50 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR51 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR52 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR53 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR54 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCR55 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=9.43 $ Cref unit
XCRT SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.43 l=8.61 $ trim, 167.8 fF on the model, sets Cref to 10.580 pF with its wiring

* RESET SWITCH
* Minimum size, so its injection is small. It is the only switch whose charge reaches V1 and V2 unequally.
XRST VCV RST_G SENSE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size

* EXCITATION SWITCHES
* The VREF switches are PMOS in an n-well on VREF, sized at ss, 0 C, 1.62 V.
XEXR EXC PHI1D_B VREF VREF sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ about 6 kohm at ss into 14.3 pF
XEXG EXC PHI2_T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, so EXC falls no faster than XPLR lifts the plate and SENSE stays above VSS
XPLG PLATE PHI1D_T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, so the plate falls no faster than XEXR lifts EXC
XPLR PLATE PHI2_B VREF VREF sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ about 6 kohm at ss into 10.6 pF

* GATE DRIVERS
XN1A PHI1_B PHI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter, PHI1 buffer
XP1A PHI1_B PHI1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter, PHI1 buffer
XN1B RST_G PHI1_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drives only the minimum reset switch
XP1B RST_G PHI1_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives only the minimum reset switch
XN2A PHI1D_B PHI1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter, PHI1D buffer
XP2A PHI1D_B PHI1D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter, PHI1D buffer
XN2B PHI1D_T PHI1D_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ about 20 fF of switch gate in 1 ns
XP2B PHI1D_T PHI1D_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 20 fF of switch gate in 1 ns
XN3A PHI2_B PHI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter, PHI2 buffer
XP3A PHI2_B PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter, PHI2 buffer
XN3B PHI2_T PHI2_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ about 20 fF of switch gate in 1 ns
XP3B PHI2_T PHI2_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 20 fF of switch gate in 1 ns

.ends cvc
