set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout netlist.tcl]
source [file join $root layout place.tcl]

set out [place::output_folder $root]

# Cf and Cref share one array of the unit with a ring of dummies whose plates are
# both on SENSE. Top plates (SENSE) are joined by met4 over each column. Bottom
# plates go sideways in met3 to a track beside the column: Cf to the right and
# down to VCV, Cref to the left and up to PLATE. A track keeps 1.15 um from the
# plates of other nets (capm.11). Returns the top of the array.
proc place::cap_array {devices x0 y0} {
    set feedback [netlist::matching $devices XCF*]
    set reference [lsearch -all -inline -not [netlist::matching $devices XCR*] XCRT]
    if {[llength $feedback] != 10 || [llength $reference] != 56} {
        error "array is drawn for 10 Cf and 56 Cref units, netlist has [llength $feedback] and [llength $reference]"
    }
    lassign [netlist::size $devices [lindex $feedback 0]] width length
    set cell [mim $width $length]
    lassign [lindex [shape $cell metal3] 0] lx1 ly1 lx2 ly2
    set fours [lsort -real -index 0 [shape $cell metal4]]
    lassign [lindex $fours 0] px1 py1 px2 py2
    lassign [lindex $fours 1] sx1 sy1 sx2 sy2

    # Cf positions in the 6 x 11 active array, symmetric about both axes
    set rows 6
    set columns 11
    set feedback_units {1 1  1 9  4 1  4 9  2 4  2 6  3 4  3 6  1 5  4 5}
    set pitch_x [expr {$lx2 - $lx1 + 3.6}]
    set pitch_y [expr {$ly2 - $ly1 + 1.2}]
    set bus_low [expr {$y0 + 0.25}]

    set strap_half 1.5
    set column_low {}
    set vcv_top [dict create]
    set plate_bottom [dict create]
    for {set r 0} {$r < $rows + 2} {incr r} {
        for {set c 0} {$c < $columns + 2} {incr c} {
            set ox [grid [expr {$x0 + 1.0 + $c * $pitch_x - $lx1}]]
            set oy [grid [expr {$y0 + 2.5 + $r * $pitch_y - $ly1}]]
            instance $cell $ox $oy
            set dummy [expr {$r == 0 || $c == 0 || $r == $rows + 1 || $c == $columns + 1}]
            if {$dummy} {
                rect m4 [expr {$ox + $px2 - 0.1}] [expr {$oy - 1.0}] [expr {$ox + $sx1 + 0.1}] [expr {$oy + 1.0}]
                continue
            }
            set is_feedback 0
            foreach {fr fc} $feedback_units {
                if {$fr == $r - 1 && $fc == $c - 1} {set is_feedback 1}
            }
            if {$is_feedback} {
                set track [expr {$ox + $lx2 + 1.15}]
                rect m3 [expr {$ox + $lx2 - 0.1}] [expr {$oy - 1.0}] [expr {$track + 0.5}] [expr {$oy + 1.0}]
                dict set vcv_top $c [expr {max([dict exists $vcv_top $c] ? [dict get $vcv_top $c] : -1e9, $oy + 1.0)}]
            } else {
                set track [expr {$ox + $lx1 - 1.65}]
                rect m3 $track [expr {$oy - 1.0}] [expr {$ox + $lx1 + 0.1}] [expr {$oy + 1.0}]
                dict set plate_bottom $c [expr {min([dict exists $plate_bottom $c] ? [dict get $plate_bottom $c] : 1e9, $oy - 1.0)}]
            }
        }
    }
    set array_top [expr {$y0 + 2.5 + ($rows + 1) * $pitch_y + ($ly2 - $ly1)}]
    set plate_bus [expr {$array_top + 1.25}]

    # Trim unit of Cref above the PLATE bus in the middle column
    set trim_cell [mim {*}[netlist::size $devices XCRT]]
    lassign [lindex [shape $trim_cell metal3] 0] tx1 ty1 tx2 ty2
    set middle [expr {($columns + 1) / 2}]
    set middle_x [grid [expr {$x0 + 1.0 + $middle * $pitch_x - $lx1}]]
    set trim_y [grid [expr {$plate_bus + 0.5 - $ty1}]]
    instance $trim_cell $middle_x $trim_y
    set trim_top [expr {$trim_y + $ty2}]
    set sense_bus [expr {$trim_top + 1.5}]

    # Tracks and buses
    set first_x [expr {$x0 + 1.0 - $lx1}]
    set last_x [expr {$x0 + 1.0 + ($columns + 1) * $pitch_x - $lx1}]
    dict for {c top} $vcv_top {
        set ox [expr {$x0 + 1.0 + $c * $pitch_x - $lx1}]
        set track [expr {$ox + $lx2 + 1.15}]
        rect m3 $track $bus_low [expr {$track + 0.5}] $top
    }
    dict for {c bottom} $plate_bottom {
        set ox [expr {$x0 + 1.0 + $c * $pitch_x - $lx1}]
        set track [expr {$ox + $lx1 - 1.65}]
        rect m3 $track $bottom [expr {$track + 0.5}] [expr {$plate_bus + 1.0}]
    }
    set last_active [expr {$x0 + 1.0 + $columns * $pitch_x - $lx1}]
    rect m3 [expr {$x0 - 1.5}] $bus_low [expr {$last_active + $lx2 + 1.65}] [expr {$bus_low + 1.0}]
    rect m3 [expr {$x0 - 1.5}] $plate_bus [expr {$last_active + $lx1 - 1.15}] [expr {$plate_bus + 1.0}]
    set centre [expr {($px1 + $px2) / 2.0}]
    for {set c 0} {$c < $columns + 2} {incr c} {
        set ox [expr {$x0 + 1.0 + $c * $pitch_x - $lx1}]
        set oy [expr {$y0 + 2.5 - $ly1}]
        rect m4 [expr {$ox + $centre - $strap_half}] [expr {$oy + $py1}] \
            [expr {$ox + $centre + $strap_half}] [expr {$sense_bus + 1.0}]
    }
    rect m4 [expr {$x0 - 1.5}] $sense_bus [expr {$last_x + $centre + $strap_half}] [expr {$sense_bus + 1.0}]

    drop VCV [expr {$x0 - 1.0}] [expr {$bus_low + 0.5}] m3
    drop PLATE [expr {$x0 - 1.0}] [expr {$plate_bus + 0.5}] m3
    drop SENSE [expr {$x0 - 1.0}] [expr {$sense_bus + 0.5}] m4
    return [expr {$sense_bus + 1.0}]
}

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

# OP-AMP ROWS
set y [place::opamp_rows $opamp "" $y]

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
