namespace eval seacdc::records {}

# MODEL RECORD
# Lines "code PRESSURE CODE" from the model harness, in rising pressure. Other lines
# are the simulator's own and are skipped, but a code line that does not parse fails.
proc seacdc::records::read_sweep {text} {
    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^code\M} $line]} {
            continue
        }
        if {![regexp {^code\s+(\S+)\s+(\S+)\s*$} $line -> pressure code]
                || ![string is double -strict $pressure]
                || ![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "line $number: \"$line\" is not \"code PRESSURE CODE\" with a code from 0 to 255"
        }
        if {[llength $points] > 0 && $pressure <= [lindex $points end 0]} {
            error "line $number: pressure $pressure does not rise"
        }
        lappend points [list $pressure [scan $code %d]]
    }
    if {[llength $points] < 2} {
        error "[llength $points] codes in the record, at least 2 are needed"
    }
    return $points
}

# LINEARITY
# The transition to code k is the first pressure that gives k or more. DNL and INL
# are taken for codes 1 to 254 against the endpoint line through the transitions to
# codes 1 and 255, in LSB. A code that never appears has a DNL of -1.
proc seacdc::records::linearity {points} {
    set transitions {}
    set next 1
    foreach point $points {
        lassign $point pressure code
        while {$next <= 255 && $code >= $next} {
            dict set transitions $next $pressure
            incr next
        }
    }
    if {$next <= 255} {
        error "the record ends before the transition to code $next"
    }
    if {[lindex $points 0 1] != 0} {
        error "the record starts at code [lindex $points 0 1], not below the transition to code 1"
    }
    set first [dict get $transitions 1]
    set lsb [expr {([dict get $transitions 255] - $first) / 254.0}]
    if {$lsb <= 0} {
        error "transitions to codes 1 and 255 coincide"
    }

    set seen [lmap point $points {lindex $point 1}]
    set rows {}
    set missing {}
    for {set code 1} {$code <= 254} {incr code} {
        set start [dict get $transitions $code]
        set width [expr {[dict get $transitions [expr {$code + 1}]] - $start}]
        lappend rows [list $code [expr {$width / $lsb - 1.0}] [expr {($start - $first) / $lsb - ($code - 1)}]]
        if {$code ni $seen} {
            lappend missing $code
        }
    }
    return [list $rows $missing]
}

proc seacdc::records::worst {rows column} {
    set worst 0.0
    foreach row $rows {
        set worst [expr {max($worst, abs([lindex $row $column]))}]
    }
    return $worst
}

# WEIGHTS AGAINST THE RUN
# The switched-group weights dac_w0 to dac_w7 of a model's plusargs against the
# weights of the capacitances printed in the run that wrote them. Returns the largest
# relative difference, and fails above the 1e-7 that the nine digits of a plusarg allow.
proc seacdc::records::check_weights {plusargs weights} {
    set worst 0.0
    for {set bit 0} {$bit < 8} {incr bit} {
        set found [lsearch -all -inline -regexp $plusargs "^\\+dac_w$bit="]
        if {[llength $found] != 1} {
            error "[llength $found] plusargs dac_w$bit"
        }
        set value [lindex [split [lindex $found 0] =] 1]
        if {![string is double -strict $value]} {
            error "dac_w$bit is \"$value\", not a number"
        }
        set expected [dict get $weights w$bit]
        set difference [expr {abs($value - $expected) / $expected}]
        if {$difference > 1e-7} {
            error "dac_w$bit is $value where the run's capacitances give $expected"
        }
        set worst [expr {max($worst, $difference)}]
    }
    return $worst
}
