set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout netlist.tcl]
source [file join $root layout place.tcl]

set out [place::output_folder $root]

# Columns of two unit groups (letters A and B) in two rows, mirrored about the
# centre column so that both groups share one centroid, and alternating where the
# counts allow. Each column holds two units of one group.
proc place::interleave {first second} {
    foreach count [list $first $second] {
        if {![string is integer -strict $count] || $count <= 0 || $count % 2} {
            error "unit counts must be even and positive, got $first and $second"
        }
    }
    set columns [expr {($first + $second) / 2}]
    set pairs [dict create A [expr {$first / 2}] B [expr {$second / 2}]]
    set centre ""
    if {$columns % 2} {
        set centre [expr {[dict get $pairs A] % 2 ? "A" : "B"}]
        dict incr pairs $centre -1
    } elseif {[dict get $pairs A] % 2} {
        error "no common centroid for $first and $second units in two rows"
    }
    dict set pairs A [expr {[dict get $pairs A] / 2}]
    dict set pairs B [expr {[dict get $pairs B] / 2}]

    # Outward from the centre
    set half {}
    set next A
    while {[dict get $pairs A] + [dict get $pairs B] > 0} {
        if {[dict get $pairs $next] == 0} {
            set next [expr {$next eq "A" ? "B" : "A"}]
        }
        lappend half $next
        dict incr pairs $next -1
        set next [expr {$next eq "A" ? "B" : "A"}]
    }
    set row [join [concat [lreverse $half] $centre $half] ""]
    return [list $row $row]
}

# Two groups of MIM units interleaved in one array inside a ring of dummies, whose
# plates are both on the top-plate net. Each group is {glob net}, with units of one
# size; the groups may differ, and every unit sits centred in a slot of the largest.
# Top plates are joined by met4 over each column. Bottom plates go sideways in met3
# to a track beside the slot: the first group's to the right and down to a bus below,
# the second group's to the left and up to a bus above. Returns the top of the array.
proc place::interleaved_array {devices top_net first second x0 y0} {
    set cells [dict create]
    set nets [dict create]
    set counts {}
    foreach letter {A B} group [list $first $second] {
        lassign $group glob net
        set names [netlist::matching $devices $glob]
        if {[llength $names] == 0} {
            error "no unit matches $glob"
        }
        set size [netlist::size $devices [lindex $names 0]]
        foreach name $names {
            if {[netlist::size $devices $name] ne $size} {
                error "$name differs from [lindex $names 0]"
            }
        }
        dict set cells $letter [mim {*}$size]
        dict set nets $letter $net
        lappend counts [llength $names]
    }
    set pattern [interleave {*}$counts]
    set rows [llength $pattern]
    set columns [string length [lindex $pattern 0]]

    # Slot of the largest unit, which also serves as the dummy
    set slot_width 0
    set slot_height 0
    dict for {letter cell} $cells {
        lassign [lindex [shape $cell metal3] 0] lx1 ly1 lx2 ly2
        set slot_width [expr {max($slot_width, $lx2 - $lx1)}]
        set slot_height [expr {max($slot_height, $ly2 - $ly1)}]
    }
    set dummy ""
    dict for {letter cell} $cells {
        lassign [lindex [shape $cell metal3] 0] lx1 ly1 lx2 ly2
        if {$lx2 - $lx1 == $slot_width && $ly2 - $ly1 == $slot_height} {
            set dummy $cell
        }
    }
    if {$dummy eq ""} {
        error "neither unit is the largest in both directions"
    }
    set pitch_x [expr {$slot_width + 3.6}]
    set pitch_y [expr {$slot_height + 1.2}]
    set bus_low [expr {$y0 + 0.25}]
    set array_top [expr {$y0 + 2.5 + ($rows + 1) * $pitch_y + $slot_height}]
    set up_bus [expr {$array_top + 1.25}]
    set top_bus [expr {$up_bus + 2.5}]

    set down_top [dict create]
    set up_bottom [dict create]
    set strap_x [dict create]
    set strap_bottom [dict create]
    for {set r 0} {$r < $rows + 2} {incr r} {
        for {set c 0} {$c < $columns + 2} {incr c} {
            set slot_left [expr {$x0 + 1.0 + $c * $pitch_x}]
            set slot_bottom [expr {$y0 + 2.5 + $r * $pitch_y}]
            set ring [expr {$r == 0 || $c == 0 || $r == $rows + 1 || $c == $columns + 1}]
            if {$ring} {
                set letter ""
                set cell $dummy
            } else {
                set letter [string index [lindex $pattern [expr {$r - 1}]] [expr {$c - 1}]]
                set cell [dict get $cells $letter]
            }
            lassign [lindex [shape $cell metal3] 0] lx1 ly1 lx2 ly2
            set fours [lsort -real -index 0 [shape $cell metal4]]
            lassign [lindex $fours 0] px1 py1 px2 py2
            lassign [lindex $fours 1] sx1 sy1 sx2 sy2
            set ox [grid [expr {$slot_left + ($slot_width - $lx1 - $lx2) / 2.0}]]
            set oy [grid [expr {$slot_bottom + ($slot_height - $ly1 - $ly2) / 2.0}]]
            instance $cell $ox $oy
            if {$r == 0} {
                dict set strap_bottom $c [expr {$oy + $py1}]
            }
            if {$letter ne "" || ![dict exists $strap_x $c]} {
                dict set strap_x $c [expr {$ox + ($px1 + $px2) / 2.0}]
            }
            if {$letter eq ""} {
                rect m4 [expr {$ox + $px2 - 0.1}] [expr {$oy - 1.0}] [expr {$ox + $sx1 + 0.1}] [expr {$oy + 1.0}]
            } elseif {$letter eq "A"} {
                set track [expr {$slot_left + $slot_width + 1.15}]
                rect m3 [expr {$ox + $lx2 - 0.1}] [expr {$oy - 1.0}] [expr {$track + 0.5}] [expr {$oy + 1.0}]
                dict set down_top $c [expr {$oy + 1.0}]
            } else {
                set track [expr {$slot_left - 1.65}]
                rect m3 $track [expr {$oy - 1.0}] [expr {$ox + $lx1 + 0.1}] [expr {$oy + 1.0}]
                if {![dict exists $up_bottom $c]} {
                    dict set up_bottom $c [expr {$oy - 1.0}]
                }
            }
        }
    }

    # Tracks and buses
    dict for {c top} $down_top {
        set track [expr {$x0 + 1.0 + $c * $pitch_x + $slot_width + 1.15}]
        rect m3 $track $bus_low [expr {$track + 0.5}] $top
    }
    dict for {c bottom} $up_bottom {
        set track [expr {$x0 + 1.0 + $c * $pitch_x - 1.65}]
        rect m3 $track $bottom [expr {$track + 0.5}] [expr {$up_bus + 1.0}]
    }
    set last_active [expr {$x0 + 1.0 + $columns * $pitch_x}]
    rect m3 [expr {$x0 - 1.5}] $bus_low [expr {$last_active + $slot_width + 1.65}] [expr {$bus_low + 1.0}]
    rect m3 [expr {$x0 - 1.5}] $up_bus [expr {$last_active - 1.15}] [expr {$up_bus + 1.0}]
    dict for {c x} $strap_x {
        rect m4 [expr {$x - 1.5}] [dict get $strap_bottom $c] [expr {$x + 1.5}] [expr {$top_bus + 1.0}]
    }
    rect m4 [expr {$x0 - 1.5}] $top_bus [expr {[dict get $strap_x [expr {$columns + 1}]] + 1.5}] [expr {$top_bus + 1.0}]

    drop [dict get $nets A] [expr {$x0 - 1.0}] [expr {$bus_low + 0.5}] m3
    drop [dict get $nets B] [expr {$x0 - 1.0}] [expr {$up_bus + 0.5}] m3
    drop $top_net [expr {$x0 - 1.0}] [expr {$top_bus + 0.5}] m4
    return [expr {$top_bus + 1.0}]
}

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

# OP-AMP ROWS
set y [place::opamp_rows $opamp XA_ $y]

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
