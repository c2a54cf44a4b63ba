package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Images and logs go to a scratch folder outside the work tree.
if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
    set scratch [file join $::env(TMPDIR) seacdc-ctrl-[pid]]
} else {
    set scratch [file join /tmp seacdc-ctrl-[pid]]
}
file mkdir $scratch

# Returns the testbench's failure and unknown-output counts, then its first
# FAIL lines when it has any.
proc run_testbench {name sources args} {
    foreach source $sources {
        if {![file exists $source]} {
            error "$source is missing"
        }
    }
    set image [file join $::scratch $name.vvp]
    set log [file join $::scratch $name.log]
    if {[catch {exec iverilog -g2012 {*}$args -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed for $name: $message"
    }

    set status [catch {exec vvp -n $image > $log 2>@1} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    set figures [regexp -all -inline -line {^(?:failures|unknown_outputs) = [0-9]+$} $text]
    if {[llength $figures] != 2} {
        error "vvp gave no counts for $name ($message): [string range $text end-800 end]"
    }
    return [concat $figures [lrange [regexp -all -inline -line {^FAIL .*$} $text] 0 4]]
}

# RTL
test ctrl-1.1 {RTL passes the testbench with no unknown output} -body {
    run_testbench rtl [list [file join $root rtl ctrl.sv] [file join $here ctrl_tb.sv]]
} -result {{failures = 0} {unknown_outputs = 0}}

# GATE LEVEL
test ctrl-2.1 {synthesised netlist passes the same testbench} -body {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set netlist [file join $root build ctrl ctrl.v]
    if {![file exists $netlist]} {
        error "$netlist is missing, make views builds it"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    run_testbench gates [list [file join $models primitives.v] \
                             [file join $models sky130_fd_sc_hd.v] \
                             $netlist \
                             [file join $here ctrl_tb.sv]] \
        -DFUNCTIONAL -DUNIT_DELAY=#1
} -result {{failures = 0} {unknown_outputs = 0}}

# Logs stay for a look when a case failed.
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
} else {
    puts [outputChannel] "ctrl logs kept in $scratch"
}

cleanupTests
