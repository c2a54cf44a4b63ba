set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $root/build/ctrl/ctrl.v
file mkdir [file dirname $output]

# Keep scan, enable, dual-rail and power-gating cells out of the netlist.
set avoid {*sdf* *edf* *dfbb* *lpflow* *probe* *dlclkp* *sdl* *_0}
set dont_use {}
foreach pattern $avoid {
    lappend dont_use -dont_use $pattern
}

# READ
yosys read_liberty -lib $liberty
yosys read_slang $root/rtl/ctrl.sv --top ctrl
yosys hierarchy -check -top ctrl

# GENERIC SYNTHESIS
yosys synth -top ctrl -flatten
yosys opt_clean -purge

# MAPPING
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# CLOCK BUFFER
# The clock pin sees 2 ns edges behind 200 ohm, so one buffer squares the edge
# for every flop.
yosys setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK =sky130_fd_sc_hd__df*/w:CLK_N
yosys clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A

# TIE CELLS AND PORT BUFFERS
# An output port that shares a net with another port gets a buffer rather than
# an assign, so every port is driven by a cell of its own.
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys check -assert

# REPORT AND WRITE
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $output
