# Whole circuit on transistors at 11 pressures, 100 to 130 kPa in 3 kPa steps, one
# pressure a frame in one run. Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set.

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require seacdc

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "transfer: $name is not set"
        exit 2
    }
}
set folder [file normalize $::env(SIGNOFF_DIR)]
set pressures {100 103 106 109 112 115 118 121 124 127 130}
set bits {code7 code6 code5 code4 code3 code2 code1 code0}
set frame_us 64

# Frame k starts at r1 = 22 + 64 (k - 1) us, and its code is read at r8 of frame k + 1
# plus 1.5 us, while DONE is high.
proc frame_start {index} {
    return [expr {22 + $::frame_us * $index}]
}
proc reading_time {index} {
    return [expr {[frame_start $index] + $::frame_us + 29.5}]
}

# DECK
proc deck_text {} {
    global root bits pressures
    set lines [list "* seacdc transfer, one pressure a frame"]
    lappend lines ".include \"[file normalize $::env(SIGNOFF_HEADER)]\""
    lappend lines ".include \"[file normalize $::env(SIGNOFF_NETLIST)]\""
    foreach file {cells/sca.spice cells/seacdc.spice benches/ctrl_cosim.sp benches/fixture.sp} {
        set path [file join $root $file]
        if {![file exists $path]} {
            error "missing $path"
        }
        lappend lines ".include \"$path\""
    }
    lappend lines ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"./ctrl.vvp\"\]"

    # sensor at the first pressure, then one 3 kPa step joined at each later frame
    set first [lindex $pressures 0]
    lappend lines "csensor exc sense \{5.19p + 55f*$first\}"
    for {set index 1} {$index < [llength $pressures]} {incr index} {
        set step [expr {[lindex $pressures $index] - [lindex $pressures [expr {$index - 1}]]}]
        set on [expr {[frame_start $index] + 0.5}]
        lappend lines "cstep$index exc step$index \{55f*$step\}"
        lappend lines "sstep$index step$index sense stepon$index 0 sensorstep"
        lappend lines "vstepon$index stepon$index 0 pwl(0 0 ${on}u 0 [expr {$on + 0.002}]u \{vdd\})"
    }

    set last [reading_time [expr {[llength $pressures] - 1}]]
    lappend lines ".control" "set num_threads=1" "set xtrtol=7"
    lappend lines "save v(vdd) v(done) [join [lmap bit $bits {string cat v( $bit )}]]"
    lappend lines "tran 1u [expr {$last + 0.5}]u"
    lappend lines "rusage time"
    for {set index 0} {$index < [llength $pressures]} {incr index} {
        set at [reading_time $index]u
        lappend lines "meas tran level_${index}_vdd find v(vdd) at=$at"
        lappend lines "meas tran level_${index}_done find v(done) at=$at"
        foreach bit $bits {
            lappend lines "meas tran level_${index}_$bit find v($bit) at=$at"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# RUN
# ngspice lowers the case of a d_cosim path, so the logic is copied beside the deck
# and named relative to it.
set logic [file join $root build cosim ctrl.vvp]
if {![file exists $logic]} {
    puts stderr "transfer: $logic is missing, make views builds it"
    exit 2
}
file copy -force $logic [file join $folder ctrl.vvp]
set deck [file join $folder transfer.sp]
set log [file join $folder transfer.log]
set channel [open $deck w]
puts -nonewline $channel [deck_text]
close $channel
cd $folder
if {[catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]} {
    puts stderr "transfer: ngspice failed: $message (see $log)"
    exit 1
}
set channel [open $log]
set text [read $channel]
close $channel
if {[regexp -line {^\s*(Error|ERROR|error:).*$} $text line]} {
    puts stderr "transfer: $line"
    exit 1
}
if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
    puts stderr "transfer: no analysis time in $log"
    exit 1
}
puts "analysis_s = $seconds"

# CODES
set record [file join $folder transfer.txt]
set channel [open $record w]
puts $channel "# pressure_kpa code"
for {set index 0} {$index < [llength $pressures]} {incr index} {
    foreach name [list vdd done {*}$bits] {
        if {![regexp -line "^level_${index}_$name\\s*=\\s*(\\S+)" $text -> value($name)]} {
            puts stderr "transfer: no level_${index}_$name in $log"
            exit 1
        }
    }
    set pressure [lindex $pressures $index]
    if {$value(done) < 0.7 * $value(vdd)} {
        puts stderr "transfer: DONE is low when the $pressure kPa code is read"
        exit 1
    }
    set code [seacdc::transfer::code_from_bits [lmap bit $bits {set value($bit)}] $value(vdd)]
    puts $channel "$pressure $code"
    puts "code_$pressure = $code"
}
close $channel

set codes [lmap point [seacdc::transfer::read_record $record] {lindex $point 1}]
set tenths [seacdc::transfer::inl_tenths [llength $pressures] $pressures $codes]
puts "inl_lsb = [seacdc::transfer::tenths_text $tenths]"
puts "min_step_lsb = [seacdc::transfer::min_step $codes]"
