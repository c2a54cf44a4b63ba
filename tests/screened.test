package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout screened.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# PLANE ORDER
test screened-1.1 {cap1 moves between metal3 and metal4, and the rest keeps its order} -setup {
    set target [makeFile {} screened.tech]
} -body {
    set planes [screened::tech [case planeorder.tech] $target]
    list $planes [regexp -all -inline -line {^ planeorder \S+ \d+$} [read_text $target]]
} -cleanup {
    removeFile screened.tech
} -result {{dwell well active locali metal1 metal2 metal3 cap1 metal4 metal5 metali block comment cap2} {{ planeorder dwell 0} { planeorder well 1} { planeorder active 2} { planeorder locali 3} { planeorder metal1 4} { planeorder metal2 5} { planeorder metal3 6} { planeorder cap1 7} { planeorder metal4 8} { planeorder metal5 9} { planeorder metali 10} { planeorder block 11} { planeorder comment 12} { planeorder cap2 13}}}

test screened-1.2 {lines outside the plane order are unchanged} -setup {
    set target [makeFile {} screened.tech]
} -body {
    screened::tech [case planeorder.tech] $target
    set kept {}
    foreach text [list [read_text [case planeorder.tech]] [read_text $target]] {
        lappend kept [lsearch -all -inline -not -regexp [split [string trimright $text \n] \n] {^\s*planeorder\s}]
    }
    expr {[lindex $kept 0] eq [lindex $kept 1]}
} -cleanup {
    removeFile screened.tech
} -result 1

test screened-1.3 {a technology without cap1 fails} -setup {
    set source [makeFile [string map {"planeorder cap1       12" ""} [read_text [case planeorder.tech]]] nocap.tech]
    set target [makeFile {} screened.tech]
} -body {
    screened::tech $source $target
} -cleanup {
    removeFile nocap.tech
    removeFile screened.tech
} -returnCodes error -match glob -result {*plane order names cap1 0 times}

test screened-1.4 {an unread plane order line fails} -setup {
    set source [makeFile [string map {"planeorder cap2       13" "planeorder cap2 thirteen"} [read_text [case planeorder.tech]]] garbled.tech]
    set target [makeFile {} screened.tech]
} -body {
    screened::tech $source $target
} -cleanup {
    removeFile garbled.tech
    removeFile screened.tech
} -returnCodes error -match glob -result {*unread plane order line*}

# WIRING BETWEEN TWO NETS
test screened-2.1 {couplings add up in either node order and with any suffix} -setup {
    set path [makeFile "C0 SENSE VCV 35f\nC1 vcv sense 0.5p \$ **FLOATING\nC2 SENSE PLATE 131f\nC3 VCV VSS 1e-14\n" wiring.spice]
} -body {
    list [format %.4g [screened::coupling $path SENSE VCV]] [format %.4g [screened::coupling $path VSS VCV]] \
        [format %.4g [screened::coupling $path SENSE EXC]]
} -cleanup {
    removeFile wiring.spice
} -result {5.35e-13 1e-14 0}

test screened-2.2 {a capacitor line that cannot be read fails} -setup {
    set path [makeFile "C0 SENSE VCV 35f\nC1 SENSE VCV tiny\n" wiring.spice]
} -body {
    screened::coupling $path SENSE VCV
} -cleanup {
    removeFile wiring.spice
} -returnCodes error -match glob -result {*unread capacitor line: C1 SENSE VCV tiny}

# ONE GENERATOR UNIT BOTH WAYS
# The kit's plane order counts about 8 fF of wiring between the plates of a 9.24 um
# unit on top of the device model; with the top plate screening, about 1 fF.
set unit_folder [file join [temporaryDirectory] screened_unit]
proc unit_gds {} {
    file delete -force $::unit_folder
    file mkdir $::unit_folder
    set script [file join $::unit_folder draw.tcl]
    set channel [open $script w]
    puts $channel {load unit -silent
set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 9.24 l 9.24]
load unit -silent
box values 0 0 0 0
getcell $name child 0 0
gds write unit.gds
quit -noprompt}
    close $channel
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $::unit_folder
    try {
        exec magic -dnull -noconsole -rcfile $rc draw.tcl < /dev/null > draw.log 2>@1
    } finally {
        cd $here
    }
    return [file join $::unit_folder unit.gds]
}

proc plates {netlist} {
    set text [read_text $netlist]
    if {![regexp -line {^X\S* (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 } $text -> top bottom]} {
        error "no MIM unit in $netlist"
    }
    return [expr {[screened::coupling $netlist $top $bottom] * 1e15}]
}

test screened-3.1 {one 9.24 um unit: about 8 fF between the plates as installed, about 1 fF screened} -body {
    set gds [unit_gds]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set tech [file join $unit_folder sky130A.tech]
    screened::tech $kit $tech
    set installed [plates [screened::extract $gds unit $kit [file join $unit_folder installed]]]
    set screened [plates [screened::extract $gds unit $tech [file join $unit_folder screened]]]
    list [expr {$installed > 7.5 && $installed < 9.0}] [expr {$screened > 0.8 && $screened < 1.4}] \
        [format %.2f $installed] [format %.2f $screened]
} -result {1 1 8.17 1.09}

test screened-3.2 {a GDS without the cell fails} -body {
    set gds [unit_gds]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    screened::extract $gds nocell $kit [file join $unit_folder missing]
} -returnCodes error -match glob -result {Magic did not extract nocell*}

test screened-3.3 {a netlist without the flat subcircuit fails} -setup {
    set raw [makeFile ".subckt other A B\nX0 A B sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n" raw.spice]
    set target [makeFile {} out.spice]
} -body {
    screened::netlist $raw cvc $target
} -cleanup {
    removeFile raw.spice
    removeFile out.spice
} -returnCodes error -match glob -result {*no subcircuit cvc_flat}

file delete -force $unit_folder
cleanupTests
