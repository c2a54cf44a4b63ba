* The including deck defines the model logic (d_cosim), because the path of the
* compiled netlist depends on where the project lies.

* The input bridges pass a crossing on after 1 ps. With their default 1 ns the event
* can fall inside an analog step that Icarus has already been run through, which it
* cannot undo ("time reversal in Icarus Shim VPI").
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.subckt ctrl CLK RST_N CMP PHI1 PHI1D PHI2 AZ SAMPLE B7 B6 B5 B4 B3 B2 B1 B0
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE VDD VSS

* INPUT CELLS
xclk CLK VSS VSS VDD VDD CLK_CELL sky130_fd_sc_hd__clkbuf_2
xrst RST_N VSS VSS VDD VDD RST_CELL sky130_fd_sc_hd__buf_2
xcmp CMP VSS VSS VDD VDD CMP_CELL sky130_fd_sc_hd__buf_2
ain [CLK_CELL RST_CELL CMP_CELL] [digital_clk digital_rst_n digital_cmp] input_bridge

* GATE NETLIST
* Ports in the order of build/ctrl/ctrl.v, vectors MSB first.
alogic [digital_clk digital_rst_n digital_cmp]
+ [digital_phi1 digital_phi1d digital_phi2 digital_az digital_sample
+  digital_b7 digital_b6 digital_b5 digital_b4 digital_b3 digital_b2 digital_b1 digital_b0
+  digital_code7 digital_code6 digital_code5 digital_code4 digital_code3 digital_code2 digital_code1 digital_code0
+  digital_done] logic

* OUTPUT CELLS
aout [digital_phi1 digital_phi1d digital_phi2 digital_az digital_sample
+  digital_b7 digital_b6 digital_b5 digital_b4 digital_b3 digital_b2 digital_b1 digital_b0
+  digital_code7 digital_code6 digital_code5 digital_code4 digital_code3 digital_code2 digital_code1 digital_code0
+  digital_done]
+ [PHI1_BRIDGE PHI1D_BRIDGE PHI2_BRIDGE AZ_BRIDGE SAMPLE_BRIDGE
+  B7_BRIDGE B6_BRIDGE B5_BRIDGE B4_BRIDGE B3_BRIDGE B2_BRIDGE B1_BRIDGE B0_BRIDGE
+  CODE7_BRIDGE CODE6_BRIDGE CODE5_BRIDGE CODE4_BRIDGE CODE3_BRIDGE CODE2_BRIDGE CODE1_BRIDGE CODE0_BRIDGE
+  DONE_BRIDGE] output_bridge
xphi1 PHI1_BRIDGE VSS VSS VDD VDD PHI1 sky130_fd_sc_hd__buf_2
xphi1d PHI1D_BRIDGE VSS VSS VDD VDD PHI1D sky130_fd_sc_hd__buf_2
xphi2 PHI2_BRIDGE VSS VSS VDD VDD PHI2 sky130_fd_sc_hd__buf_2
xaz AZ_BRIDGE VSS VSS VDD VDD AZ sky130_fd_sc_hd__buf_2
xsample SAMPLE_BRIDGE VSS VSS VDD VDD SAMPLE sky130_fd_sc_hd__buf_2
xb7 B7_BRIDGE VSS VSS VDD VDD B7 sky130_fd_sc_hd__buf_2
xb6 B6_BRIDGE VSS VSS VDD VDD B6 sky130_fd_sc_hd__buf_2
xb5 B5_BRIDGE VSS VSS VDD VDD B5 sky130_fd_sc_hd__buf_2
xb4 B4_BRIDGE VSS VSS VDD VDD B4 sky130_fd_sc_hd__buf_2
xb3 B3_BRIDGE VSS VSS VDD VDD B3 sky130_fd_sc_hd__buf_2
xb2 B2_BRIDGE VSS VSS VDD VDD B2 sky130_fd_sc_hd__buf_2
xb1 B1_BRIDGE VSS VSS VDD VDD B1 sky130_fd_sc_hd__buf_2
xb0 B0_BRIDGE VSS VSS VDD VDD B0 sky130_fd_sc_hd__buf_2
xcode7 CODE7_BRIDGE VSS VSS VDD VDD CODE7 sky130_fd_sc_hd__buf_2
xcode6 CODE6_BRIDGE VSS VSS VDD VDD CODE6 sky130_fd_sc_hd__buf_2
xcode5 CODE5_BRIDGE VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
xcode4 CODE4_BRIDGE VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
xcode3 CODE3_BRIDGE VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
xcode2 CODE2_BRIDGE VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
xcode1 CODE1_BRIDGE VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
xcode0 CODE0_BRIDGE VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
xdone DONE_BRIDGE VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
.ends ctrl
