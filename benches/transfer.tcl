# Whole circuit on transistors at 11 pressures, 100 to 130 kPa in 3 kPa steps.
# Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set; prints name = value lines.

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require seacdc

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "transfer: $name is not set"
        exit 2
    }
}
set folder $::env(SIGNOFF_DIR)
set pressures {100 103 106 109 112 115 118 121 124 127 130}
set bits {code7 code6 code5 code4 code3 code2 code1 code0}

proc deck_text {pressure} {
    global root bits
    set lines [list "* transfer at $pressure kPa"]
    lappend lines ".include \"$::env(SIGNOFF_HEADER)\""
    lappend lines ".include \"$::env(SIGNOFF_NETLIST)\""
    lappend lines ".include \"$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\""
    foreach file {cells/cvc.spice cells/sca.spice build/ctrl/ctrl.spice cells/seacdc.spice benches/fixture.sp} {
        lappend lines ".include \"[file join $root $file]\""
    }
    lappend lines ".param pkpa = $pressure"
    lappend lines ".control" "set num_threads=1"
    lappend lines "save v(vdd) v(done) [join [lmap bit $bits {string cat v( $bit )}]]"
    lappend lines "tran 20n 116u"
    lappend lines "meas tran level_vdd find v(vdd) at=115.5u"
    lappend lines "meas tran level_done find v(done) at=115.5u"
    foreach bit $bits {
        lappend lines "meas tran level_$bit find v($bit) at=115.5u"
    }
    lappend lines "rusage time" ".endc" ".end"
    return [join $lines \n]\n
}

# Each run's log gives one code, read back through the transfer record.
proc run_point {pressure} {
    global folder bits
    set deck [file join $folder transfer_$pressure.sp]
    set log [file join $folder transfer_$pressure.log]
    set channel [open $deck w]
    puts -nonewline $channel [deck_text $pressure]
    close $channel
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed at $pressure kPa: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*(Error|ERROR|error:).*$} $text line]} {
        error "ngspice at $pressure kPa: $line"
    }
    foreach name [list vdd done {*}$bits] {
        if {![regexp -line "^level_$name\\s*=\\s*(\\S+)" $text -> value($name)]} {
            error "no level_$name in $log"
        }
    }
    if {$value(done) < 0.7 * $value(vdd)} {
        error "DONE is not high at 115.5 us at $pressure kPa"
    }
    return [seacdc::transfer::code_from_bits [lmap bit $bits {set value($bit)}] $value(vdd)]
}

set record [file join $folder transfer.txt]
set channel [open $record w]
puts $channel "# pressure_kpa code"
foreach pressure $pressures {
    set code [run_point $pressure]
    puts $channel "$pressure $code"
    puts "code_$pressure = $code"
}
close $channel

set codes [lmap point [seacdc::transfer::read_record $record] {lindex $point 1}]
puts "inl_lsb = [seacdc::transfer::tenths_text [seacdc::transfer::inl_tenths $codes]]"
puts "min_step_lsb = [seacdc::transfer::min_step $codes]"
