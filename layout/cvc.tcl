set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout netlist.tcl]
source [file join $root layout place.tcl]

set out [place::output_folder $root]

set cvc [netlist::read [file join $root cells cvc.spice]]
set opamp [netlist::read [file join $root cells opamp.spice]]

load cvc -silent
place::begin cvc [file join $out cvc_cells]

# SWITCHES AND DRIVERS
# Nets as drain gate source body, in SPICE node order.
set switches {
    XEXR {EXC PHI1D_B VREF VREF}
    XPLR {PLATE PHI2_B VREF VREF}
    XEXG {EXC PHI2_T VSS VSS}
    XPLG {PLATE PHI1D_T VSS VSS}
    XP1A {PHI1_B PHI1 VDD VDD}
    XP1B {RST_G PHI1_B VDD VDD}
    XP2A {PHI1D_B PHI1D VDD VDD}
    XP2B {PHI1D_T PHI1D_B VDD VDD}
    XP3A {PHI2_B PHI2 VDD VDD}
    XP3B {PHI2_T PHI2_B VDD VDD}
    XN1A {PHI1_B PHI1 VSS VSS}
    XN1B {RST_G PHI1_B VSS VSS}
    XN2A {PHI1D_B PHI1D VSS VSS}
    XN2B {PHI1D_T PHI1D_B VSS VSS}
    XN3A {PHI2_B PHI2 VSS VSS}
    XN3B {PHI2_T PHI2_B VSS VSS}
}

set y [place::switch_rows $cvc $switches 0]

# INPUT PAIR
# Eight fingers each, common centroid across two rows, a dummy at each end.
# INN is SENSE and INP is VCM at the level of cvc.
set pair_units {
    A {SENSE TAIL D1}
    B {VCM TAIL D2}
    D {TAIL TAIL TAIL}
}
set y [place::matched_rows $opamp sky130_fd_pr__pfet_01v8 XM1 XM2 8 $pair_units {DABBAABBAD DBAABBAABD} TAIL $y]

# RESET SWITCH
# Its own row beside the input pair, with short tracks to the SENSE and VCV spines
lassign [netlist::size $cvc XRST] width length
set cell [place::mos sky130_fd_pr__nfet_01v8 $width $length]
set y [place::row $cell VSS {{RST_G SENSE VCV}} 0 $y]

# OUTPUT STAGE
set y [place::fingered_row $opamp sky130_fd_pr__nfet_01v8 XM6 VSS {D2 VSS AOUT} $y]
set y [place::fingered_row $opamp sky130_fd_pr__pfet_01v8 XM7 VDD {IB VDD AOUT} $y]

# BIAS MIRROR
set y [place::fingered_row $opamp sky130_fd_pr__pfet_01v8 XMB VDD {IB VDD IB} $y]
set y [place::fingered_row $opamp sky130_fd_pr__pfet_01v8 XMT VDD {IB VDD TAIL} $y]

# MIRROR LOAD
# Two fingers each, common centroid across two rows, a dummy at each end
set mirror_units {
    A {D1 VSS D1}
    B {D1 VSS D2}
    D {VSS VSS VSS}
}
set y [place::matched_rows $opamp sky130_fd_pr__nfet_01v8 XM3 XM4 2 $mirror_units {DABD DBAD} VSS $y]

# NULLING RESISTOR
lassign [netlist::size $opamp XRZ] width length
set cell [place::resistor $width $length]
set y [place::row $cell VSS {{Z D2}} 0 $y]

# SPINES
set ports {SENSE EXC VCV AOUT VCM VREF PHI1 PHI1D PHI2 IB VDD VSS}
set inner {
    PLATE PLATE PHI1_B PHI1_B RST_G RST_G PHI1D_B PHI1D_B PHI1D_T PHI1D_T
    PHI2_B PHI2_B PHI2_T PHI2_T TAIL XA_TAIL D1 XA_D1 D2 XA_D2 Z XA_Z
}
set spine_right [place::spines [concat $ports [dict keys $inner]]]

# CAPACITORS
lassign [netlist::size $cvc XCF0] unit_width unit_length
foreach name [concat [netlist::matching $cvc XCF*] [netlist::matching $cvc XCR*]] {
    if {$name ne "XCRT" && [netlist::size $cvc $name] ne [list $unit_width $unit_length]} {
        error "$name is not the Cf unit"
    }
}
set x [expr {$spine_right + 6}]
set array_top [place::cap_array $cvc $x 0]

set names [netlist::matching $opamp XCC*]
set block_top [place::cap_block $opamp $names Z AOUT $x [expr {$array_top + 12}]]
set names [netlist::matching $opamp XCL*]
place::cap_block $opamp $names AOUT VSS $x [expr {$block_top + 12}]

place::finish $ports $inner
gds write [file join $out cvc.gds]
quit -noprompt
