.subckt bias VDD VSS VREF RST_N VCM VCMC IB_CVC IB_SCA IB_CMP

* BETA MULTIPLIER
XM1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ W/L 1 at 2.5 uA, long so the outputs track over the IB range
XM2a VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four copies of XM1 give K = 4
XM2b VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four copies of XM1 give K = 4
XM2c VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four copies of XM1 give K = 4
XM2d VP VN RS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four copies of XM1 give K = 4
XRS RS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=58 $ sets 2.5 uA at tt
XM3 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ W/L 10 holds Vsg to 1.15 V at ss, 0 C, leaving XM2 0.4 V at 1.62 V
XM4 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ copy of XM3

* START-UP
* X stays high and XMS3 pulls the PMOS gates down until the core conducts.
* XMS2 then takes X below 30 mV, which turns XMS3 fully off.
XMS1A SU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two in series keep the pull-up under 1 uA at ff
XMS1B X VSS SU VDD sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ second half of the pull-up
XMS2 X VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of XM1, sinks 2.5 uA against under 1 uA
XMS3 VP X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ starts the core within 50 ns, long for low leakage into VP

* OUTPUT MIRRORS
XMO1A IB_CVC VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two copies of XM1, 5 uA
XMO1B IB_CVC VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two copies of XM1, 5 uA
XMO2A IB_SCA VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two copies of XM1, 5 uA
XMO2B IB_SCA VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two copies of XM1, 5 uA
XMO3A IB_CMP VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two copies of XM1, 5 uA
XMO3B IB_CMP VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two copies of XM1, 5 uA

* RESET DRIVE
XMIP FAST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives 0.1 pF of switch gates in a few ns
XMIN FAST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-down of the same inverter

* VCM DIVIDER
* Each slow divider carries an always-on copy of its fast divider's switch, scaled to
* the leg ratio, so the two ratios agree at every corner and VCM does not step at release.
XRCMT0 VREF CMT1 VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ 6 of 8 units of 37 kohm, 3 uA
XRCMT1 CMT1 CMT2 VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ unit
XRCMT2 CMT2 CMT3 VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ unit
XRCMT3 CMT3 CMT4 VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ unit
XRCMT4 CMT4 CMT5 VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ unit
XRCMT5 CMT5 VCM VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ unit
XRCMB0 VCM CMB1 VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ 2 of 8 units
XRCMB1 CMB1 CMB2 VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ unit
XMCMD CMB2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ always on, 1/12 of XMCMS for the 12:1 leg ratio

* VCM FAST DIVIDER
* In parallel while RST_N is low, so that VCM settles before the first conversion.
XRCMFT0 VREF CMFA VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ R/2, same 3:1 ratio
XRCMFT1 VREF CMFA VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ R/2, same 3:1 ratio
XRCMFB0 CMFA CMFB VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ R/6
XRCMFB1 CMFA CMFB VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ R/6
XRCMFB2 CMFA CMFB VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ R/6
XRCMFB3 CMFA CMFB VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ R/6
XRCMFB4 CMFA CMFB VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ R/6
XRCMFB5 CMFA CMFB VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ R/6
XMCMS CMFB FAST VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 as=10.44 ad=10.44 ps=72.58 pd=72.58 $ 22 ohm against 6.2 kohm
XMCMT CMFA FAST VCM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ carries no current at balance, small for low injection

* VCM DECOUPLING
* 120 units of 28.8 um for 201.1 pF, the 200 pF of the noise budget. The kit's
* generator draws MIM units of at most 30 um on a side.
XCCM0 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM5 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM6 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM7 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM8 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM9 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM10 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM11 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM12 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM13 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM14 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM15 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM16 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM17 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM18 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM19 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM20 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM21 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM22 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM23 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM24 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM25 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM26 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM27 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM28 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM29 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM30 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM31 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM32 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM33 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM34 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM35 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM36 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM37 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM38 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM39 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM40 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM41 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM42 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM43 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM44 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM45 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM46 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM47 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM48 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM49 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM50 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM51 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM52 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM53 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM54 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM55 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM56 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM57 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM58 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM59 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM60 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM61 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM62 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM63 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM64 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM65 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM66 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM67 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM68 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM69 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM70 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM71 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM72 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM73 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM74 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM75 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM76 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM77 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM78 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM79 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM80 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM81 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM82 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM83 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM84 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM85 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM86 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM87 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM88 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM89 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM90 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM91 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM92 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM93 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM94 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM95 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM96 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM97 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM98 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM99 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM100 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM101 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM102 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM103 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM104 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM105 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM106 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM107 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM108 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM109 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM110 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM111 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM112 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM113 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM114 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM115 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM116 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM117 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM118 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF
XCCM119 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCM's 201.1 pF

* VCMC DIVIDER
* Kept at 28 kohm although it draws 6 uA from VREF. At twice the resistance the
* comparator's kick on VCMC (about 4 mV) decays more slowly, and a quarter-code
* decision at ss takes 2.44 us instead of 1.75 us.
XRCCT0 VREF CCT1 VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ 3 of 4 units, 6 uA for 28 kohm at VCMC
XRCCT1 CCT1 CCT2 VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ unit
XRCCT2 CCT2 VCMC VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ unit
XRCCB0 VCMC CCB1 VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ 1 of 4 units
XMCCD CCB1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ always on, 1/3 of XMCCS for the 3:1 leg ratio

* VCMC FAST DIVIDER
XRCCFT0 VREF CCFA VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ R, same 3:1 ratio
XRCCFB0 CCFA CCFB VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ R/3
XRCCFB1 CCFA CCFB VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ R/3
XRCCFB2 CCFA CCFB VSS sky130_fd_pr__res_high_po w=0.69 l=78 $ R/3
XMCCS CCFB FAST VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ 65 ohm against 12 kohm
XMCCT CCFA FAST VCMC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ narrow, keeps the release step on VCMC near 80 uV

* VCMC DECOUPLING
* Six units of 28.8 um for 10.06 pF. With the DAC top plate, tau is 0.4 us and kT/C 17 uV.
XCCC0 VCMC VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCMC's 10.06 pF
XCCC1 VCMC VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCMC's 10.06 pF
XCCC2 VCMC VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCMC's 10.06 pF
XCCC3 VCMC VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCMC's 10.06 pF
XCCC4 VCMC VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCMC's 10.06 pF
XCCC5 VCMC VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.676 pF of VCMC's 10.06 pF

.ends bias
