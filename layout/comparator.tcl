set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout netlist.tcl]
source [file join $root layout place.tcl]

set out [place::output_folder $root]

set comparator [netlist::read [file join $root cells comparator.spice]]

load comparator -silent
place::begin comparator [file join $out comparator_cells]

# Rows end at the right edge of the input pair, next to the spines, so that the
# tracks of the small devices stay short.
set pair_fingers 8
set pair_patterns {DBAABBAABD DABBAABBAD}
lassign [netlist::size $comparator XM1] width length
set pair_cell [place::mos sky130_fd_pr__pfet_01v8 [place::grid [expr {$width / $pair_fingers}]] $length]
lassign [place::shape $pair_cell bbox] x1 y1 x2 y2
set pair_width [expr {[string length [lindex $pair_patterns 0]] * ($x2 - $x1)}]

# Rows of the fingers of equally sized devices, each device split into the given
# number of fingers and the rows laid out by letter patterns as in matched_rows.
# Returns the top.
proc aligned_rows {devices model names fingers units patterns body y} {
    set size [netlist::size $devices [lindex $names 0]]
    foreach name $names {
        if {[netlist::size $devices $name] ne $size} {
            error "$name differs from [lindex $names 0]"
        }
    }
    lassign $size width length
    set cell [place::mos $model [place::grid [expr {$width / $fingers}]] $length]
    lassign [place::shape $cell bbox] x1 y1 x2 y2
    foreach pattern $patterns {
        set row [lmap letter [split $pattern ""] {dict get $units $letter}]
        set x0 [expr {$::pair_width - [llength $row] * ($x2 - $x1)}]
        set y [place::row $cell $body $row $x0 $y]
    }
    return $y
}

# BIAS MIRROR AND TAIL
set fingers [expr {int(ceil([lindex [netlist::size $comparator XMB] 0] / 13.0 - 1e-9))}]
set y [aligned_rows $comparator sky130_fd_pr__pfet_01v8 XMB $fingers {A {IB VDD IB}} \
    [string repeat A $fingers] VDD 0]
set tails [netlist::matching $comparator XMT*]
set y [aligned_rows $comparator sky130_fd_pr__pfet_01v8 $tails 1 {A {IB VDD TAIL}} \
    [string repeat A [llength $tails]] VDD $y]

# OUTPUT STAGE
# Below the second stage and the mirror, away from the input pair. OUT and OUT2 swing
# rail to rail, and any charge that they couple onto the floating DAC top plate stays
# there as hysteresis.
set y [aligned_rows $comparator sky130_fd_pr__nfet_01v8 XMN 1 {A {OUT2 VSS OUT}} A VSS $y]
set y [aligned_rows $comparator sky130_fd_pr__pfet_01v8 XMP 1 {A {OUT2 VDD OUT}} A VDD $y]
set loads [netlist::matching $comparator XM7*]
set y [aligned_rows $comparator sky130_fd_pr__pfet_01v8 $loads 1 {A {IB VDD OUT2}} \
    [string repeat A [llength $loads]] VDD $y]

# XM6 is drawn from the mirror's own finger, so that it keeps the mirror's current
# density on silicon as well as in the netlist. It sits just below the mirror to keep
# D2, the slowest node, short.
set mirror_fingers 2
set y [aligned_rows $comparator sky130_fd_pr__nfet_01v8 {XM3 XM6} $mirror_fingers \
    {A {D2 VSS OUT2} D {VSS VSS VSS}} D[string repeat A $mirror_fingers]D VSS $y]

# MIRROR LOAD
# Two fingers each, common centroid across two rows, a dummy at each end. The upper
# row ends its tracks with D1, next to the pair.
set mirror_units {
    A {D1 VSS D1}
    B {D1 VSS D2}
    D {VSS VSS VSS}
}
set y [aligned_rows $comparator sky130_fd_pr__nfet_01v8 {XM3 XM4} $mirror_fingers $mirror_units {DABD DBAD} VSS $y]

# INPUT PAIR
# Eight fingers each, common centroid across two rows, a dummy at each end. The
# patterns set the order of each row's tracks: D1 lies between the D2 track of the
# first row and the gate tracks of the second, and also between the mirror's D2 track
# and the first. D2 follows INP, so a capacitance between them would act as
# hysteresis just as the output's would.
set pair_units {
    A {INP TAIL D1}
    B {INN TAIL D2}
    D {TAIL TAIL TAIL}
}
set y [place::matched_rows $comparator sky130_fd_pr__pfet_01v8 XM1 XM2 $pair_fingers $pair_units $pair_patterns TAIL $y]

# SPINES
# INP is the first spine, so its tracks pass under no other spine, and it spans only
# the pair's rows. VSS keeps D2 apart from IB, and OUT and OUT2 come last beside the
# output stage.
set ports {INP INN OUT IB VDD VSS}
set inner {TAIL TAIL D1 D1 D2 D2 OUT2 OUT2}
place::spines {INP INN TAIL D1 D2 VSS IB VDD OUT2 OUT}

place::finish $ports $inner
gds write [file join $out comparator.gds]
quit -noprompt
