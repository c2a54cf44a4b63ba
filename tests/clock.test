package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}] seacdc-clock-[pid]]
file mkdir $scratch

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Corner times of the rising and falling edges, in us, from the written PWL list.
proc corner_times {path} {
    set times {}
    foreach {-> time} [regexp -all -inline {\s([0-9.]+)u\s} [read_file $path]] {
        lappend times $time
    }
    return $times
}

test clock-1.1 {committed clock matches its generator} -body {
    exec tclsh [file join $root benches clock.tcl] [file join $scratch clock.sp]
    string equal [read_file [file join $scratch clock.sp]] [read_file [file join $root benches clock.sp]]
} -result 1

test clock-1.2 {first rising edge starts at 10 us and ends 2 ns later} -body {
    lrange [corner_times [file join $root benches clock.sp]] 0 11
} -result {10.0000 10.0005 10.0008 10.0009 10.0010 10.0011 10.0012 10.0013 10.0014 10.0015 10.0016 10.0020}

test clock-1.3 {falling edge at half period, next rising edge one period on} -body {
    list {*}[lrange [corner_times [file join $root benches clock.sp]] 12 13] \
        [lindex [corner_times [file join $root benches clock.sp]] 23] \
        [lindex [corner_times [file join $root benches clock.sp]] 24]
} -result {12.0000 12.0005 12.0020 14.0000}

test clock-1.5 {levels rise from 0 to vdd and fall back} -body {
    set text [read_file [file join $root benches clock.sp]]
    set levels [regexp -all -inline {\{[0-9.]+\*vdd\}} $text]
    list [lindex $levels 0] [lindex $levels 4] [lindex $levels 11] [lindex $levels 12] [lindex $levels 23]
} -result {{{0.000*vdd}} {{0.500*vdd}} {{1.000*vdd}} {{1.000*vdd}} {{0.000*vdd}}}

test clock-1.4 {corners strictly increasing and reaching 800 us} -body {
    set times [corner_times [file join $root benches clock.sp]]
    set previous -1
    set bad 0
    foreach time $times {
        if {$time <= $previous} {
            incr bad
        }
        set previous $time
    }
    list $bad [lindex $times end]
} -result {0 800.0020}

file delete -force $scratch
cleanupTests
