* The clock rises at 10, 14, 18, 22 us, so the first r1 after the 21 us release is at 22 us.
* Frame k starts at 22 + 64 (k - 1) us and its code is on CODE from r8 of frame k + 1.
vsupply vdd 0 pwl(0 0 10u {vdd})
vvref vref_source 0 pwl(0 0 10u {vref})
rvref vref_source vref 10
vclk clk_source 0 pulse(0 {vdd} 10u 2n 2n {2u - 2n} 4u)
rclk clk_source clk 200
vreset reset_source 0 pwl(0 0 21u 0 21.002u {vdd})
rreset reset_source rst_n 200

* PADS
cexcpad exc 0 2p
csensepad sense 0 2p

* OUTPUT LOADS
cl7 code7 0 20f
cl6 code6 0 20f
cl5 code5 0 20f
cl4 code4 0 20f
cl3 code3 0 20f
cl2 code2 0 20f
cl1 code1 0 20f
cl0 code0 0 20f
cldone done 0 20f

* PRESSURE STEPS
* A step of the sensor is a capacitor joined to SENSE by a bench switch early in PHI1,
* 0.5 us after r1, so the reset loop has settled it long before V1 is taken.
.model sensorstep sw vt={vdd/2} vh=0.1 ron=1 roff=1e12

xdut vdd 0 vref exc sense clk rst_n code7 code6 code5 code4 code3 code2 code1 code0 done seacdc
