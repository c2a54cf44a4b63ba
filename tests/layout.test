package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout netlist.tcl]
source [file join $here .. layout place.tcl]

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

cleanupTests
