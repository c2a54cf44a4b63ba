set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require seacdc

# Every carry must be read with the top plate above VCMC by about 16 codes, where the
# comparator's input is settled on one side. Outside this window the step was read
# at another load, or the frame went wrong.
set above_window {10.0 60.0}   ;# mV

proc fail {message} {
    puts "error: dac INL check cannot run: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "no SIGNOFF_DIR"
}
set path [file join $env(SIGNOFF_DIR) run.log]
if {[catch {open $path} channel]} {
    fail $channel
}
set text [read $channel]
close $channel

if {[catch {
    set carries [seacdc::dac::read_carries $text]
    set above [seacdc::dac::read_figures $text {^above([0-7])_mv$} above]
    for {set bit 0} {$bit < 8} {incr bit} {
        if {![dict exists $above above$bit]} {
            error "the run printed no above${bit}_mv"
        }
        set level [dict get $above above$bit]
        lassign $above_window low high
        if {$level < $low || $level > $high} {
            error "the top plate was $level mV above VCMC in frame $bit, outside $low to $high mV"
        }
    }
    set weights [seacdc::dac::carry_weights $carries]
    lassign [seacdc::dac::linearity $weights] rows missing
} message]} {
    fail $message
}

# Weights in units of the mean switched unit
set total [tcl::mathop::+ {*}[dict values $weights]]
for {set bit 0} {$bit < 8} {incr bit} {
    puts [format "weight%d_lsb = %.5f" $bit [expr {255.0 * [dict get $weights w$bit] / $total}]]
}
puts "missing_codes = [llength $missing]"
puts [format "dnl_lsb = %.4f" [seacdc::records::worst $rows 1]]
puts [format "inl_lsb = %.4f" [seacdc::records::worst $rows 2]]
