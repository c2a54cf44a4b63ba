seacdc dac_inl: major-carry steps of the DAC at its top plate, for the INL over every code
.include cells/bias.spice
.include cells/dac.spice
.include cells/comparator.spice

* Eight frames of 13 us from 30 us, one for each bit i. A frame samples VX for 6 us,
* then holds code 2^i - 1 for 3 us, code 2^i for 2 us and code 2^i - 1 again for
* 2 us. The step from the first code to the second is the weight of group i less the
* weights of the groups below it.
* VX puts the top plate about 16 codes above VCMC in every frame, so each step is
* read at one level of the comparator's input capacitance and far from its trip
* point, where its gain would change the top plate's load. The held code is read
* before and after the step, and their mean removes a steady drift of the top plate.
.param tr = 2n
.param vx0 = {vref*(1 - 15.5/512)}
.param vx1 = {vref*(1 - 16.5/512)}
.param vx2 = {vref*(1 - 18.5/512)}
.param vx3 = {vref*(1 - 22.5/512)}
.param vx4 = {vref*(1 - 30.5/512)}
.param vx5 = {vref*(1 - 46.5/512)}
.param vx6 = {vref*(1 - 78.5/512)}
.param vx7 = {vref*(1 - 142.5/512)}
vsupply vdd 0 pwl(0 0 10u {vdd})
vvref vref_source 0 pwl(0 0 10u {vref})
rvref vref_source vref 10
vreset reset_source 0 pwl(0 0 21u 0 {21u+tr} {vdd})
rreset reset_source rst_n 200
vvx vx_source 0 pwl(0 0 10u {vref} 30.5u {vref} 31u {vx0} 43.5u {vx0} 44u {vx1} 56.5u {vx1}
+ 57u {vx2} 69.5u {vx2} 70u {vx3} 82.5u {vx3} 83u {vx4} 95.5u {vx4} 96u {vx5} 108.5u {vx5}
+ 109u {vx6} 121.5u {vx6} 122u {vx7})
rvx vx_source vx 200
vsample sample_source 0 pwl(0 0 10u 0 {10u+tr} {vdd} 36u {vdd} {36u+tr} 0 43u 0
+ {43u+tr} {vdd} 49u {vdd} {49u+tr} 0 56u 0 {56u+tr} {vdd} 62u {vdd} {62u+tr} 0 69u 0
+ {69u+tr} {vdd} 75u {vdd} {75u+tr} 0 82u 0 {82u+tr} {vdd} 88u {vdd} {88u+tr} 0 95u 0
+ {95u+tr} {vdd} 101u {vdd} {101u+tr} 0 108u 0 {108u+tr} {vdd} 114u {vdd} {114u+tr} 0
+ 121u 0 {121u+tr} {vdd} 127u {vdd} {127u+tr} 0)
rsample sample_source sample 200

* TRIALS
vb7 b7_source 0 pwl(0 0 130u 0 {130u+tr} {vdd} 132u {vdd} {132u+tr} 0)
vb6 b6_source 0 pwl(0 0 117u 0 {117u+tr} {vdd} 119u {vdd} {119u+tr} 0 122u 0
+ {122u+tr} {vdd} 130u {vdd} {130u+tr} 0 132u 0 {132u+tr} {vdd})
vb5 b5_source 0 pwl(0 0 104u 0 {104u+tr} {vdd} 106u {vdd} {106u+tr} 0 109u 0
+ {109u+tr} {vdd} 117u {vdd} {117u+tr} 0 119u 0 {119u+tr} {vdd} 130u {vdd} {130u+tr} 0
+ 132u 0 {132u+tr} {vdd})
vb4 b4_source 0 pwl(0 0 91u 0 {91u+tr} {vdd} 93u {vdd} {93u+tr} 0 96u 0 {96u+tr} {vdd}
+ 104u {vdd} {104u+tr} 0 106u 0 {106u+tr} {vdd} 117u {vdd} {117u+tr} 0 119u 0
+ {119u+tr} {vdd} 130u {vdd} {130u+tr} 0 132u 0 {132u+tr} {vdd})
vb3 b3_source 0 pwl(0 0 78u 0 {78u+tr} {vdd} 80u {vdd} {80u+tr} 0 83u 0 {83u+tr} {vdd}
+ 91u {vdd} {91u+tr} 0 93u 0 {93u+tr} {vdd} 104u {vdd} {104u+tr} 0 106u 0 {106u+tr} {vdd}
+ 117u {vdd} {117u+tr} 0 119u 0 {119u+tr} {vdd} 130u {vdd} {130u+tr} 0 132u 0
+ {132u+tr} {vdd})
vb2 b2_source 0 pwl(0 0 65u 0 {65u+tr} {vdd} 67u {vdd} {67u+tr} 0 70u 0 {70u+tr} {vdd}
+ 78u {vdd} {78u+tr} 0 80u 0 {80u+tr} {vdd} 91u {vdd} {91u+tr} 0 93u 0 {93u+tr} {vdd}
+ 104u {vdd} {104u+tr} 0 106u 0 {106u+tr} {vdd} 117u {vdd} {117u+tr} 0 119u 0
+ {119u+tr} {vdd} 130u {vdd} {130u+tr} 0 132u 0 {132u+tr} {vdd})
vb1 b1_source 0 pwl(0 0 52u 0 {52u+tr} {vdd} 54u {vdd} {54u+tr} 0 57u 0 {57u+tr} {vdd}
+ 65u {vdd} {65u+tr} 0 67u 0 {67u+tr} {vdd} 78u {vdd} {78u+tr} 0 80u 0 {80u+tr} {vdd}
+ 91u {vdd} {91u+tr} 0 93u 0 {93u+tr} {vdd} 104u {vdd} {104u+tr} 0 106u 0 {106u+tr} {vdd}
+ 117u {vdd} {117u+tr} 0 119u 0 {119u+tr} {vdd} 130u {vdd} {130u+tr} 0 132u 0
+ {132u+tr} {vdd})
vb0 b0_source 0 pwl(0 0 39u 0 {39u+tr} {vdd} 41u {vdd} {41u+tr} 0 44u 0 {44u+tr} {vdd}
+ 52u {vdd} {52u+tr} 0 54u 0 {54u+tr} {vdd} 65u {vdd} {65u+tr} 0 67u 0 {67u+tr} {vdd}
+ 78u {vdd} {78u+tr} 0 80u 0 {80u+tr} {vdd} 91u {vdd} {91u+tr} 0 93u 0 {93u+tr} {vdd}
+ 104u {vdd} {104u+tr} 0 106u 0 {106u+tr} {vdd} 117u {vdd} {117u+tr} 0 119u 0
+ {119u+tr} {vdd} 130u {vdd} {130u+tr} 0 132u 0 {132u+tr} {vdd})
rb7 b7_source b7 200
rb6 b6_source b6 200
rb5 b5_source b5 200
rb4 b4_source b4 200
rb3 b3_source b3 200
rb2 b2_source b2 200
rb1 b1_source b1 200
rb0 b0_source b0 200

xbias vdd 0 vref rst_n vcm vcmc ib_cvc ib_sca ib_cmp bias
xdac vx vref vcmc top sample b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 dac
xcmp top vcmc cmp ib_cmp vdd 0 comparator
ccmpload cmp 0 5f

.control
save v(top) v(vcmc)
tran 50n 134u

* CARRY STEPS
* Frame i starts at 30 + 13 i us. The held code is read 50 ns before each change,
* and the carry is the held level less the stepped one.
meas tran held0 find v(top) at=38.95u
meas tran stepped0 find v(top) at=40.95u
meas tran again0 find v(top) at=42.95u
meas tran vcmc0 find v(vcmc) at=38.95u
let carry0 = (held0 + again0)/2 - stepped0
let drift0 = again0 - held0
let above0 = held0 - vcmc0
let carry0_mv = carry0*1e3
let drift0_uv = drift0*1e6
let above0_mv = above0*1e3
echo "carry0_mv = $&carry0_mv"
echo "drift0_uv = $&drift0_uv"
echo "above0_mv = $&above0_mv"

meas tran held1 find v(top) at=51.95u
meas tran stepped1 find v(top) at=53.95u
meas tran again1 find v(top) at=55.95u
meas tran vcmc1 find v(vcmc) at=51.95u
let carry1 = (held1 + again1)/2 - stepped1
let drift1 = again1 - held1
let above1 = held1 - vcmc1
let carry1_mv = carry1*1e3
let drift1_uv = drift1*1e6
let above1_mv = above1*1e3
echo "carry1_mv = $&carry1_mv"
echo "drift1_uv = $&drift1_uv"
echo "above1_mv = $&above1_mv"

meas tran held2 find v(top) at=64.95u
meas tran stepped2 find v(top) at=66.95u
meas tran again2 find v(top) at=68.95u
meas tran vcmc2 find v(vcmc) at=64.95u
let carry2 = (held2 + again2)/2 - stepped2
let drift2 = again2 - held2
let above2 = held2 - vcmc2
let carry2_mv = carry2*1e3
let drift2_uv = drift2*1e6
let above2_mv = above2*1e3
echo "carry2_mv = $&carry2_mv"
echo "drift2_uv = $&drift2_uv"
echo "above2_mv = $&above2_mv"

meas tran held3 find v(top) at=77.95u
meas tran stepped3 find v(top) at=79.95u
meas tran again3 find v(top) at=81.95u
meas tran vcmc3 find v(vcmc) at=77.95u
let carry3 = (held3 + again3)/2 - stepped3
let drift3 = again3 - held3
let above3 = held3 - vcmc3
let carry3_mv = carry3*1e3
let drift3_uv = drift3*1e6
let above3_mv = above3*1e3
echo "carry3_mv = $&carry3_mv"
echo "drift3_uv = $&drift3_uv"
echo "above3_mv = $&above3_mv"

meas tran held4 find v(top) at=90.95u
meas tran stepped4 find v(top) at=92.95u
meas tran again4 find v(top) at=94.95u
meas tran vcmc4 find v(vcmc) at=90.95u
let carry4 = (held4 + again4)/2 - stepped4
let drift4 = again4 - held4
let above4 = held4 - vcmc4
let carry4_mv = carry4*1e3
let drift4_uv = drift4*1e6
let above4_mv = above4*1e3
echo "carry4_mv = $&carry4_mv"
echo "drift4_uv = $&drift4_uv"
echo "above4_mv = $&above4_mv"

meas tran held5 find v(top) at=103.95u
meas tran stepped5 find v(top) at=105.95u
meas tran again5 find v(top) at=107.95u
meas tran vcmc5 find v(vcmc) at=103.95u
let carry5 = (held5 + again5)/2 - stepped5
let drift5 = again5 - held5
let above5 = held5 - vcmc5
let carry5_mv = carry5*1e3
let drift5_uv = drift5*1e6
let above5_mv = above5*1e3
echo "carry5_mv = $&carry5_mv"
echo "drift5_uv = $&drift5_uv"
echo "above5_mv = $&above5_mv"

meas tran held6 find v(top) at=116.95u
meas tran stepped6 find v(top) at=118.95u
meas tran again6 find v(top) at=120.95u
meas tran vcmc6 find v(vcmc) at=116.95u
let carry6 = (held6 + again6)/2 - stepped6
let drift6 = again6 - held6
let above6 = held6 - vcmc6
let carry6_mv = carry6*1e3
let drift6_uv = drift6*1e6
let above6_mv = above6*1e3
echo "carry6_mv = $&carry6_mv"
echo "drift6_uv = $&drift6_uv"
echo "above6_mv = $&above6_mv"

meas tran held7 find v(top) at=129.95u
meas tran stepped7 find v(top) at=131.95u
meas tran again7 find v(top) at=133.95u
meas tran vcmc7 find v(vcmc) at=129.95u
let carry7 = (held7 + again7)/2 - stepped7
let drift7 = again7 - held7
let above7 = held7 - vcmc7
let carry7_mv = carry7*1e3
let drift7_uv = drift7*1e6
let above7_mv = above7*1e3
echo "carry7_mv = $&carry7_mv"
echo "drift7_uv = $&drift7_uv"
echo "above7_mv = $&above7_mv"
rusage time
.endc
.end
