* Whole-circuit fixture: supplies ramp together, then RST_N, then conversions.
* Clock rises at 10, 14, 18, 22 us, so the first r1 after the 21 us release is at 22 us.
.param pkpa = 100
vsupply vdd 0 pwl(0 0 10u {vdd})
vvref vref_source 0 pwl(0 0 10u {vref})
rvref vref_source vref 10
vclk clk_source 0 pulse(0 {vdd} 10u 2n 2n 1.998u 4u)
rclk clk_source clk 200
vreset reset_source 0 pwl(0 0 21u 0 21.002u {vdd})
rreset reset_source rst_n 200

* sensor and pads
csensor exc sense {5.19p + 55f*pkpa}
cexcpad exc 0 2p
csensepad sense 0 2p

* output loads
cl7 code7 0 20f
cl6 code6 0 20f
cl5 code5 0 20f
cl4 code4 0 20f
cl3 code3 0 20f
cl2 code2 0 20f
cl1 code1 0 20f
cl0 code0 0 20f
cldone done 0 20f

xdut vdd 0 vref exc sense clk rst_n code7 code6 code5 code4 code3 code2 code1 code0 done seacdc
