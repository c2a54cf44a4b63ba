.subckt opamp INP INN OUT IB VDD VSS

* BIAS MIRROR
XMB IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ reference diode, 5 uA
XMT TAIL IB VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=2 as=10.44 ad=10.44 ps=72.58 pd=72.58 $ 12 uA, pair gm near 100 uS for 1 MHz on 15 pF
XM7 OUT IB VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=2 as=27.84 ad=27.84 ps=192.58 pd=192.58 $ second stage source, 31 uA

* INPUT PAIR
XM1 D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=120 l=2 as=34.8 ad=34.8 ps=240.58 pd=240.58 $ weak inversion, wide for gm and flicker
XM2 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=120 l=2 as=34.8 ad=34.8 ps=240.58 pd=240.58 $ matches XM1

* MIRROR LOAD
* Long and in strong inversion, so its gm is about a third of the pair's and it adds
* little thermal noise. Its Vdsat is 0.32 V at ff and 85 C against 0.59 V at D2, so
* it must not be made longer or narrower without losing first-stage gain there.
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ gm about a third of the pair, see note
XM4 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches XM3

* SECOND STAGE
XM6 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=51 l=1.5 as=14.79 ad=14.79 ps=102.58 pd=102.58 $ narrow enough to hold D2 above the mirror's Vdsat

* COMPENSATION
* Rz is 6.1 kohm, about 3.4 times 1/gm6, which puts the zero in the left half-plane
* near 2.5 MHz. A larger Rz buys margin but lets the second stage's noise current
* develop across it above crossover, where the unity-gain loops integrate it.
XRZ D2 Z VSS sky130_fd_pr__res_high_po w=0.69 l=13 $ 6.1 kohm, 3.4/gm6, tracks the bias resistor
* Nine units in parallel, because the kit draws MIM up to 30 um a side. Each side is
* 28.77 um so that the nine keep the 15.05 pF of one 86.6 um square with the model's
* 0.15 um edge growth.
XCC0 Z OUT sky130_fd_pr__cap_mim_m3_1 w=28.77 l=28.77 $ 15 pF in nine, sets the sampled thermal noise
XCC1 Z OUT sky130_fd_pr__cap_mim_m3_1 w=28.77 l=28.77 $ Cc unit
XCC2 Z OUT sky130_fd_pr__cap_mim_m3_1 w=28.77 l=28.77 $ Cc unit
XCC3 Z OUT sky130_fd_pr__cap_mim_m3_1 w=28.77 l=28.77 $ Cc unit
XCC4 Z OUT sky130_fd_pr__cap_mim_m3_1 w=28.77 l=28.77 $ Cc unit
XCC5 Z OUT sky130_fd_pr__cap_mim_m3_1 w=28.77 l=28.77 $ Cc unit
XCC6 Z OUT sky130_fd_pr__cap_mim_m3_1 w=28.77 l=28.77 $ Cc unit
XCC7 Z OUT sky130_fd_pr__cap_mim_m3_1 w=28.77 l=28.77 $ Cc unit
XCC8 Z OUT sky130_fd_pr__cap_mim_m3_1 w=28.77 l=28.77 $ Cc unit

* OUTPUT FILTER
* In the unity-gain loops the large capacitors sit behind switches, so OUT alone is
* small. This capacitor limits the second stage's noise bandwidth and costs about
* 2 degrees of margin.
XCL0 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.28 l=22.28 $ 4 pF in four units of a 44.7 um square
XCL1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.28 l=22.28 $ output filter unit
XCL2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.28 l=22.28 $ output filter unit
XCL3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.28 l=22.28 $ output filter unit

.ends opamp
