.subckt seacdc VDD VSS VREF EXC SENSE CLK RST_N CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE
xbias VDD VSS VREF RST_N VCM VCMC IB_CVC IB_SCA IB_CMP bias
xcvc SENSE EXC VCV VCV VCM VREF PHI1 PHI1D PHI2 IB_CVC VDD VSS cvc
xsca VCV VX VX VCM VREF AZ IB_SCA VDD VSS sca
xdac VX VREF VCMC TOP SAMPLE B7 B6 B5 B4 B3 B2 B1 B0 VDD VSS dac
xcmp TOP VCMC CMP IB_CMP VDD VSS comparator
xctrl CLK RST_N CMP PHI1 PHI1D PHI2 AZ SAMPLE B7 B6 B5 B4 B3 B2 B1 B0 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE VDD VSS ctrl
.ends seacdc
