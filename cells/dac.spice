* UNIT ARRAYS
* A unit is a 2 x 2 um MIM capacitor (9.2 fF on the device model), the smallest the kit's generator draws.
* Each level repeats the one below, so every unit stays its own instance.
.subckt dac_u1 T B
XC T B sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ one unit
.ends dac_u1
.subckt dac_u2 T B
X0 T B dac_u1
X1 T B dac_u1
.ends dac_u2
.subckt dac_u4 T B
X0 T B dac_u2
X1 T B dac_u2
.ends dac_u4
.subckt dac_u8 T B
X0 T B dac_u4
X1 T B dac_u4
.ends dac_u8
.subckt dac_u16 T B
X0 T B dac_u8
X1 T B dac_u8
.ends dac_u16
.subckt dac_u32 T B
X0 T B dac_u16
X1 T B dac_u16
.ends dac_u32
.subckt dac_u64 T B
X0 T B dac_u32
X1 T B dac_u32
.ends dac_u64
.subckt dac_u128 T B
X0 T B dac_u64
X1 T B dac_u64
.ends dac_u128

* GROUP SWITCH
* Three-way bottom-plate switch of one binary group. VX passes through a transmission
* gate and VREF through a PMOS, both with their n-well on VREF, sized at ss, 0 C, 1.62 V.
* The trial bit selects VREF or ground while CONV is high.
* A ground switch driven from VDD empties its plate far faster than the VREF PMOS of the
* other groups can hold theirs, and the plates that lag pull TOP below VSS. Its gate
* therefore goes high only to VREF, where it is no faster than the PMOS.
.subckt dac_switch BOT B VX VREF VXON VXON_B CONV CONV_B VDD VSS wn=0.42 wp=0.42 wg=0.42
XVN BOT VXON VX VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58} $ NMOS half of the VX gate, width set per group
XVP BOT VXON_B VX VREF sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58} $ PMOS half, well on VREF, conducts at the top of VX
XRP BOT RG VREF VREF sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58} $ VREF switch, well on VREF, width set per group
XGN BOT GG VSS VSS sky130_fd_pr__nfet_01v8 w={wg} l=0.15 as={0.29*wg} ad={0.29*wg} ps={2*wg+0.58} pd={2*wg+0.58} $ ground switch, gate high at VREF, width set per group

* gate logic
XIBN BB B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter
XIBP BB B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum inverter
XRN1 RG CONV RN VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND(CONV, BB) drives the VREF PMOS
XRN2 RN BB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND pull-down, doubled for the series pair
XRP1 RG CONV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND pull-up
XRP2 RG BB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ NAND pull-up
XGP1 GP CONV_B VREF VREF sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ NOR(CONV_B, BB) drives the ground NMOS, pull-up and well on VREF
XGP2 GG BB GP VREF sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ NOR pull-up, twice the inverter PMOS for the series pair
XGN1 GG CONV_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ NOR pull-down, minimum
XGN2 GG BB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ NOR pull-down, minimum

.ends dac_switch

.subckt dac VX VREF VCMC TOP SAMPLE B7 B6 B5 B4 B3 B2 B1 B0 VDD VSS

* SWITCHED HALF
XG7 TOP BOT7 dac_u128
XG6 TOP BOT6 dac_u64
XG5 TOP BOT5 dac_u32
XG4 TOP BOT4 dac_u16
XG3 TOP BOT3 dac_u8
XG2 TOP BOT2 dac_u4
XG1 TOP BOT1 dac_u2
XG0 TOP BOT0 dac_u1

* FIXED HALF
* 256 units and the dummy of the switched half take VX, then VREF for the whole conversion.
XF0 TOP BOTF dac_u128
XF1 TOP BOTF dac_u128
XFD TOP BOTF dac_u1

* DUMMY RING
* One ring of units around the array, both plates on VSS
XRING0 VSS VSS dac_u64
XRING1 VSS VSS dac_u32

* HALF UNIT
* A unit in series with a larger capacitor samples ground and goes to VREF, which adds
* half a code. The lower capacitor is one unit plus the middle node's capacitance to
* ground, about 5 fF as drawn (switch junction and wire, on the extracted layout), so
* the schematic alone reads about 0.6 of a code. The middle node is grounded while
* sampling so that it starts every frame without stored charge.
XH0 TOP MID dac_u1
XH1 MID BOTH sky130_fd_pr__cap_mim_m3_1 w=2 l=3.15 $ a unit plus the drawn middle node's 5 fF, so the pair weighs half a unit
XMR MID VXON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum size, sees only 9 fF
XHN BOTH CONV_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ sees only the half unit
XHP BOTH CONV_B VREF VREF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ sees only the half unit

* TOP SWITCH
* Top-plate sampling to VCMC at a fixed level, so its injection is a constant offset of
* about 0.1 mV at this size.
XTS TOP TOPON VCMC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ about 3 kohm at ss into 4.1 pF

* BOTTOM SWITCHES
* Widths follow the weight so every group settles with about the same time constant,
* under 10 ns at ss into its own capacitance. The ground NMOS is an eighth of the VREF
* PMOS, which matches their on-resistance at ss, 0 C, down to the minimum width.
XS7 BOT7 B7 VX VREF VXON VXON_B CONV CONV_B VDD VSS dac_switch wn=2 wp=8 wg=1
XS6 BOT6 B6 VX VREF VXON VXON_B CONV CONV_B VDD VSS dac_switch wn=1 wp=4 wg=0.5
XS5 BOT5 B5 VX VREF VXON VXON_B CONV CONV_B VDD VSS dac_switch wn=0.5 wp=2 wg=0.42
XS4 BOT4 B4 VX VREF VXON VXON_B CONV CONV_B VDD VSS dac_switch wn=0.42 wp=1 wg=0.42
XS3 BOT3 B3 VX VREF VXON VXON_B CONV CONV_B VDD VSS dac_switch wn=0.42 wp=0.5 wg=0.42
XS2 BOT2 B2 VX VREF VXON VXON_B CONV CONV_B VDD VSS dac_switch wn=0.42 wp=0.42 wg=0.42
XS1 BOT1 B1 VX VREF VXON VXON_B CONV CONV_B VDD VSS dac_switch wn=0.42 wp=0.42 wg=0.42
XS0 BOT0 B0 VX VREF VXON VXON_B CONV CONV_B VDD VSS dac_switch wn=0.42 wp=0.42 wg=0.42

* fixed half, VX or VREF
XFVN BOTF VXON VX VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2.06 pF, twice the MSB group
XFVP BOTF VXON_B VX VREF sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ PMOS half, four times XFVN
XFRP BOTF CONV_B VREF VREF sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ VREF switch of the fixed half, 2.06 pF

* PHASE LOGIC
* SAMPLE falling opens the top switch at once (TOPON), the VX switches one delay later
* (VXON) and closes VREF and ground two delays later (CONV). On the rising edge CONV
* falls at once and VXON rises one delay later, so no bottom plate is ever tied to two
* sources.
XA1N SB SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter, SAMPLE buffer
XA1P SB SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum inverter, SAMPLE buffer
XA2N TOPON SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum inverter, drives one top switch
XA2P TOPON SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum inverter, drives one top switch

* delay taps, long-channel inverters of about 5 ns each
XD1N D1B TOPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long channel, about 5 ns a stage
XD1P D1B TOPON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long channel, about 5 ns a stage
XD2N D1 D1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long channel delay
XD2P D1 D1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long channel delay
XD3N D2B D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long channel delay
XD3P D2B D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long channel delay
XD4N D2 D2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long channel delay
XD4P D2 D2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ long channel delay

* VXON from D1, buffered for eight transmission gates
XV1N VXB D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ buffer stage
XV1P VXB D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ buffer stage
XV2N VXON VXB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives nine VX gates and 20 fF of wire
XV2P VXON VXB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives nine VX gates and 20 fF of wire
XV3N VXON_B VXON VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives nine VX gates and 20 fF of wire
XV3P VXON_B VXON VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives nine VX gates and 20 fF of wire

* CONV = NOR(TOPON, D2), and its complement
XC1P CP TOPON VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ NOR pull-up, twice the inverter PMOS for the series pair
XC2P CONV D2 CP VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 $ NOR pull-up, twice the inverter PMOS for the series pair
XC1N CONV TOPON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ NOR pull-down, minimum
XC2N CONV D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ NOR pull-down, minimum
XC3N CONV_B CONV VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives ten switch gates and 20 fF of wire
XC3P CONV_B CONV VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives ten switch gates and 20 fF of wire

.ends dac
