package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout netlist.tcl]
source [file join $here .. layout place.tcl]

# A block's own procedures are read out of its layout script, whose other commands
# need Magic.
proc load_procedures {script names} {
    set channel [open [file join $::here .. layout $script]]
    set text [read $channel]
    close $channel
    foreach name $names {
        set start [string first "\nproc $name " $text]
        if {$start < 0} {
            error "no procedure $name in $script"
        }
        set end [string first \n $text [expr {$start + 1}]]
        while {$end >= 0 && ![info complete [string range $text $start $end]]} {
            set end [string first \n $text [expr {$end + 1}]]
        }
        if {$end < 0} {
            error "procedure $name in $script does not end"
        }
        uplevel #0 [string range $text $start $end]
    }
}
load_procedures sca.tcl {place::interleave place::interleaved_array}

proc case {name} {
    return [file join $::here cases $name]
}

set sizes [netlist::read [case layout_sizes.spice]]

# DEVICE SIZES
test layout-1.1 {size by instance name} {
    netlist::size $sizes XM1
} {2.5 0.15}

test layout-1.2 {continued line with spaced parameters, name in lower case} {
    list [netlist::size $sizes XM2] [dict get [netlist::device $sizes xm2] nodes]
} {{8.0 0.15} {A C VDD VDD}}

test layout-1.3 {model and nodes of a MIM unit} {
    set device [netlist::device $sizes XC10]
    list [dict get $device model] [dict get $device nodes]
} {sky130_fd_pr__cap_mim_m3_1 {A B}}

test layout-1.4 {units in dictionary order} {
    netlist::matching $sizes XC*
} {XC0 XC1 XC2 XC10}

test layout-1.5 {a device missing from the netlist fails} -body {
    netlist::size $sizes XM9
} -returnCodes error -result {device XM9 is not in the netlist}

test layout-1.6 {a device without a width fails} -body {
    netlist::size $sizes CW1
} -returnCodes error -result {device CW1 has no w}

test layout-1.7 {an instance named twice fails} -setup {
    set path [makeFile "XA 1 2 cap w=1 l=1\nxa 1 2 cap w=2 l=2\n" twice.spice]
} -body {
    netlist::read $path
} -cleanup {
    removeFile twice.spice
} -returnCodes error -match glob -result {*instance XA appears twice}

test layout-1.8 {scale suffixes} {
    lmap text {20f 1.5meg 3 0.42u} {format %.6g [netlist::number $text]}
} {2e-14 1.5e+06 3 4.2e-07}

test layout-1.9 {a value that is not a number fails} -body {
    netlist::number w8
} -returnCodes error -result {not a number: w8}

# GENERATOR SHAPES
test layout-2.1 {terminals of a minimum nfet finger, local interconnect left out} {
    place::read_shapes nfet [case layout_nfet.txt]
    set terminals [place::mos_terminals nfet]
    lmap key {source drain gate ring} {dict get $terminals $key}
} {{-0.335 -0.115 -0.105 0.365} {0.105 -0.115 0.335 0.365} {-0.145 -0.445 0.145 -0.215} {-0.765 0.755 0.765 0.985}}

test layout-2.2 {MIM unit: bottom plate, then top plate and bottom-plate contact in met4} {
    place::read_shapes mim [case layout_mim.txt]
    list [place::shape mim metal3] [lsort -real -index 0 [place::shape mim metal4]] [place::shape mim bbox]
} {{{-5.69 -4.96 5.69 4.96}} {{-5.295 -4.565 3.835 4.565} {5.19 -4.9 5.67 4.9}} {-5.69 -4.96 4.23 4.96}}

test layout-2.3 {touching rectangles merge, apart ones do not} {
    place::merge {{0 0 1 1} {1 0 2 1} {5 5 6 6}}
} {{0 0 2 1} {5 5 6 6}}

test layout-2.4 {grid of 5 nm} {
    list [place::grid 1.2345] [place::grid 0.0026] [place::um 7.4975]
} {1.235 0.005 7.500um}

# ROWS AND ARRAYS
# Magic is not loaded here, so the drawing procedures are replaced by stubs that
# record what they were asked to draw.
set rows [netlist::read [case layout_rows.spice]]

proc stub {name arguments body} {
    rename place::$name ::real_$name
    proc place::$name $arguments $body
}

proc unstub {names} {
    foreach name $names {
        rename place::$name {}
        rename ::real_$name place::$name
    }
}

proc stub_rows {} {
    set ::drawn {}
    stub mos {model width length} {list $model $width $length}
    stub row {cell body units x0 y0} {
        lappend ::drawn [list $cell $body $units $y0]
        expr {$y0 + 10}
    }
}

# Stub MIM cells: square bottom plate 1 um wider than the unit, top plate and the
# bottom-plate contact in met4
proc stub_mim {} {
    set ::drawn {}
    stub mim {width length} {return mim$width}
    stub shape {cell key} {
        set half [expr {[string range $cell 3 end] / 2.0 + 0.5}]
        if {$key eq "metal3"} {
            return [list [list -$half -$half $half $half]]
        }
        return [list [list [expr {0.4 - $half}] [expr {0.4 - $half}] [expr {$half - 2.0}] [expr {$half - 0.4}]] \
            [list [expr {$half - 0.5}] [expr {0.1 - $half}] [expr {$half - 0.02}] [expr {$half - 0.1}]]]
    }
    stub instance {cell x y} {
        lappend ::drawn [list $cell [format %.3f $x] [format %.3f $y]]
    }
    stub rect {layer x1 y1 x2 y2} {}
    stub drop {net x y layer} {
        lappend ::drawn [list drop $net [format %.3f $x] [format %.3f $y] $layer]
    }
}

test layout-3.1 {switches split into fingers of at most 4 um, one row for each model, finger and well} -setup {
    stub_rows
} -body {
    set switches {
        XSN {A B C VSS}
        XSP {A D C VREF}
        XIN {B A VSS VSS}
        XIP {B A VDD VDD}
        XJN {D A VSS VSS}
    }
    list [place::switch_rows $rows $switches 5] {*}$::drawn
} -cleanup {
    unstub {mos row}
} -result {45 {{sky130_fd_pr__pfet_01v8 1.0 0.15} VDD {{A VDD B}} 5} {{sky130_fd_pr__pfet_01v8 4.0 0.15} VREF {{D C A}} 15} {{sky130_fd_pr__nfet_01v8 3.335 0.15} VSS {{B C A} {B C A} {B C A}} 25} {{sky130_fd_pr__nfet_01v8 0.42 0.15} VSS {{A VSS B} {A VSS D}} 35}}

test layout-3.2 {a matched pair in rows of letter patterns, equal fingers} -setup {
    stub_rows
} -body {
    set units {A {A D C} B {A D B} X {D D D}}
    list [place::matched_rows $rows sky130_fd_pr__pfet_01v8 XM1 XM2 8 $units {XABBAX XBAABX} D 0] {*}$::drawn
} -cleanup {
    unstub {mos row}
} -result {20 {{sky130_fd_pr__pfet_01v8 15.0 2.0} D {{D D D} {A D C} {A D B} {A D B} {A D C} {D D D}} 0} {{sky130_fd_pr__pfet_01v8 15.0 2.0} D {{D D D} {A D B} {A D C} {A D C} {A D B} {D D D}} 10}}

test layout-3.3 {a pair of unequal devices fails} -setup {
    stub_rows
} -body {
    place::matched_rows $rows sky130_fd_pr__nfet_01v8 XM3 XM4 2 {A {C VSS C}} {A} VSS 0
} -cleanup {
    unstub {mos row}
} -returnCodes error -result {XM3 and XM4 differ in size}

test layout-3.4 {a wide device in fingers of at most 13 um} -setup {
    stub_rows
} -body {
    list [place::fingered_row $rows sky130_fd_pr__nfet_01v8 XM6 VSS {B VSS A} 3] \
        [place::fingered_row $rows sky130_fd_pr__pfet_01v8 XM7 VDD {C VDD A} 13] {*}$::drawn
} -cleanup {
    unstub {mos row}
} -result {13 23 {{sky130_fd_pr__nfet_01v8 12.75 1.5} VSS {{B VSS A} {B VSS A} {B VSS A} {B VSS A}} 3} {{sky130_fd_pr__pfet_01v8 13.0 2.0} VDD {{C VDD A}} 13}}

test layout-4.1 {two and four units: the two in the centre column} {
    place::interleave 2 4
} {BAB BAB}

test layout-4.2 {four and two units: the two in the centre column, the groups swapped} {
    place::interleave 4 2
} {ABA ABA}

test layout-4.3 {an even number of columns, mirrored} {
    place::interleave 4 4
} {BAAB BAAB}

test layout-4.4 {ten and 56 units alternate near the centre} {
    place::interleave 10 56
} {BBBBBBBBBBBBBABAAABABBBBBBBBBBBBB BBBBBBBBBBBBBABAAABABBBBBBBBBBBBB}

test layout-4.5 {one column of each group has no common centroid} -body {
    place::interleave 2 2
} -returnCodes error -result {no common centroid for 2 and 2 units in two rows}

test layout-4.6 {an odd count fails} -body {
    place::interleave 3 4
} -returnCodes error -result {unit counts must be even and positive, got 3 and 4}

test layout-4.7 {a count that is not a number fails} -body {
    place::interleave 2 x
} -returnCodes error -result {unit counts must be even and positive, got 2 and x}

test layout-5.1 {units of two sizes centred in slots of the larger, inside a ring of larger dummies} -setup {
    stub_mim
} -body {
    set top [place::interleaved_array $rows A {XCA* B} {XCB* C} 0 0]
    set units [lsearch -all -inline -not $::drawn drop*]
    set small [lsearch -all -inline $units mim20.0*]
    list [format %.3f $top] [llength $units] [llength [lsearch -all $units mim22.0*]] \
        [lsort -real -unique [lmap unit $units {lindex $unit 1}]] \
        [lsort -unique [lmap unit $units {lindex $unit 2}]] \
        [lsort -unique [lmap unit $small {lindex $unit 1}]] \
        [lsearch -all -inline $::drawn drop*]
} -cleanup {
    unstub {mim shape instance rect drop}
} -result {102.850 20 16 {12.500 39.100 65.700 92.300 118.900} {14.000 38.200 62.400 86.600} {39.100 92.300} {{drop B -1.000 0.750 m3} {drop C -1.000 99.850 m3} {drop A -1.000 102.350 m4}}}

test layout-5.2 {units of unequal size in one group fail} -setup {
    stub_mim
} -body {
    place::interleaved_array $rows A {XCA* B} {XCD* D} 0 0
} -cleanup {
    unstub {mim shape instance rect drop}
} -returnCodes error -result {XCD1 differs from XCD0}

test layout-5.3 {a group with no units fails} -setup {
    stub_mim
} -body {
    place::interleaved_array $rows A {XCA* B} {XCZ* D} 0 0
} -cleanup {
    unstub {mim shape instance rect drop}
} -returnCodes error -result {no unit matches XCZ*}

cleanupTests
