set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout netlist.tcl]
source [file join $root layout place.tcl]

set out [place::output_folder $root]

set sca [netlist::read [file join $root cells sca.spice]]
set opamp [netlist::read [file join $root cells opamp.spice]]

load sca -silent
place::begin sca [file join $out sca_cells]

# SWITCHES AND PHASE LOGIC
# Nets as drain gate source body, in SPICE node order.
set switches {
    XPR {PLATE REF_B VREF VREF}
    XPON {PLATE OUT_T VX VSS}
    XPOP {PLATE OUT_B VX VREF}
    XN1 {AZ_B AZ VSS VSS}
    XP1 {AZ_B AZ VDD VDD}
    XN2 {AZ_T AZ_B VSS VSS}
    XP2 {AZ_T AZ_B VDD VDD}
    XN3 {D1 AZ_T VSS VSS}
    XP3 {D1 AZ_T VDD VDD}
    XN4 {D2 D1 VSS VSS}
    XP4 {D2 D1 VDD VDD}
    XN5 {D3 D2 VSS VSS}
    XP5 {D3 D2 VDD VDD}
    XN6 {AZ_D D3 VSS VSS}
    XP6 {AZ_D D3 VDD VDD}
    XN7A {AMP AZ_T VSS VSS}
    XN7B {AMP AZ_D VSS VSS}
    XP7A {AMP_S AZ_T VDD VDD}
    XP7B {AMP AZ_D AMP_S VDD}
    XN8 {E1 AMP VSS VSS}
    XP8 {E1 AMP VDD VDD}
    XN9 {E2 E1 VSS VSS}
    XP9 {E2 E1 VDD VDD}
    XN14 {E3 E2 VSS VSS}
    XP14 {E3 E2 VDD VDD}
    XN15 {AMP_D E3 VSS VSS}
    XP15 {AMP_D E3 VDD VDD}
    XN10A {OUT_B AMP OUT_B_S VSS}
    XN10B {OUT_B_S AMP_D VSS VSS}
    XP10A {OUT_B AMP VDD VDD}
    XP10B {OUT_B AMP_D VDD VDD}
    XN11 {OUT_T OUT_B VSS VSS}
    XP11 {OUT_T OUT_B VDD VDD}
    XN12A {REF_ON AMP VSS VSS}
    XN12B {REF_ON AMP_D VSS VSS}
    XP12A {REF_ON_S AMP VDD VDD}
    XP12B {REF_ON AMP_D REF_ON_S VDD}
    XN13 {REF_B REF_ON VSS VSS}
    XP13 {REF_B REF_ON VDD VDD}
}
set y [place::switch_rows $sca $switches 0]

# INPUT PAIR
# Eight fingers each, common centroid across two rows, a dummy at each end.
# INN is SUM and INP is VCM at the level of sca.
set pair_units {
    A {SUM XA_TAIL XA_D1}
    B {VCM XA_TAIL XA_D2}
    D {XA_TAIL XA_TAIL XA_TAIL}
}
set y [place::matched_rows $opamp sky130_fd_pr__pfet_01v8 XM1 XM2 8 $pair_units {DABBAABBAD DBAABBAABD} XA_TAIL $y]

# OUTPUT STAGE
set y [place::fingered_row $opamp sky130_fd_pr__nfet_01v8 XM6 VSS {XA_D2 VSS AOUT} $y]
set y [place::fingered_row $opamp sky130_fd_pr__pfet_01v8 XM7 VDD {IB VDD AOUT} $y]

# BIAS MIRROR
set y [place::fingered_row $opamp sky130_fd_pr__pfet_01v8 XMB VDD {IB VDD IB} $y]
set y [place::fingered_row $opamp sky130_fd_pr__pfet_01v8 XMT VDD {IB VDD XA_TAIL} $y]

# MIRROR LOAD
# Two fingers each, common centroid across two rows, a dummy at each end
set mirror_units {
    A {XA_D1 VSS XA_D1}
    B {XA_D1 VSS XA_D2}
    D {VSS VSS VSS}
}
set y [place::matched_rows $opamp sky130_fd_pr__nfet_01v8 XM3 XM4 2 $mirror_units {DABD DBAD} VSS $y]

# NULLING RESISTOR
lassign [netlist::size $opamp XRZ] width length
set cell [place::resistor $width $length]
set y [place::row $cell VSS {{XA_Z XA_D2}} 0 $y]

# AUTOZERO SWITCH
# Last row, at its right end beside the spines. Drawn at the left, its SUM and VX
# tracks ran side by side across every row and coupled 7 fF, an uncharged capacitor
# across Cb that moved the code at 100 kPa from 15 to 16.
lassign [netlist::size $sca XAZ] width length
set cell [place::mos sky130_fd_pr__nfet_01v8 $width $length]
lassign [place::shape $cell bbox] x1 y1 x2 y2
set y [place::row $cell VSS {{AZ_T SUM VX}} [expr {$place::right - ($x2 - $x1) - 3.0}] $y]

# SPINES
# SUM is the last spine, next to the capacitors, so that no other net's track passes
# under it. Each crossing coupled a logic net to SUM and added to the autozero
# injection. VSS runs beside it as a shield, because XA_Z there, which follows VX,
# coupled 7 fF to SUM along the spines.
set ports {VCV VX AOUT VCM VREF AZ IB VDD VSS}
set inner {}
foreach net {
    SUM PLATE AZ_B AZ_T D1 D2 D3 AZ_D AMP AMP_S E1 E2 E3 AMP_D OUT_B OUT_B_S OUT_T
    REF_ON REF_ON_S REF_B XA_TAIL XA_D1 XA_D2 XA_Z
} {
    lappend inner $net $net
}
set order [lsearch -all -inline -not -exact [concat $ports [dict keys $inner]] SUM]
set order [lsearch -all -inline -not -exact $order VSS]
lappend order VSS SUM
set spine_right [place::spines $order]

# CAPACITORS
set x [expr {$spine_right + 6}]
set array_top [place::interleaved_array $sca SUM {XCA* VCV} {XCB* PLATE} $x 0]

set names [netlist::matching $opamp XCC*]
set block_top [place::cap_block $opamp $names XA_Z AOUT $x [expr {$array_top + 12}]]
set names [netlist::matching $opamp XCL*]
place::cap_block $opamp $names AOUT VSS $x [expr {$block_top + 12}]

place::finish $ports $inner
gds write [file join $out sca.gds]
quit -noprompt
