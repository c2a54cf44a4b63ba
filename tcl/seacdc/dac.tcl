namespace eval seacdc::dac {}

# WEIGHTS FROM CARRY STEPS
# The carry of bit i is the step from code 2^i - 1 to code 2^i: its group's weight less
# the weights of every group below it. Carries are a dict carry0 to carry7, in any
# unit, and the weights come back as a dict w0 to w7 in the same unit.
proc seacdc::dac::carry_weights {carries} {
    set weights [dict create]
    set below 0.0
    for {set bit 0} {$bit < 8} {incr bit} {
        if {![dict exists $carries carry$bit]} {
            error "no carry$bit"
        }
        set carry [dict get $carries carry$bit]
        if {![string is double -strict $carry] || [catch {expr {abs($carry) < Inf}} finite] || !$finite} {
            error "carry$bit is \"$carry\", not a number"
        }
        set weight [expr {$carry + $below}]
        if {$weight <= 0} {
            error "carry$bit gives bit $bit a weight of $weight"
        }
        dict set weights w$bit $weight
        set below [expr {$below + $weight}]
    }
    if {[dict size $carries] != 8} {
        error "[dict size $carries] carries given, 8 expected"
    }
    return $weights
}

# LINEARITY OVER EVERY CODE
# Weights are a dict w0 to w7 of the switched groups, in any unit. The SAR's code for an
# input changes only where the input reaches the level of some code, so the record of
# codes read at every distinct level, and once below them all, holds every transition
# exactly. DNL and INL come from records::linearity, against the endpoint line through
# the transitions to codes 1 and 255, in LSB.
proc seacdc::dac::linearity {weights} {
    if {[dict size $weights] != 8} {
        error "[dict size $weights] weights given, 8 expected"
    }
    set values {}
    for {set bit 0} {$bit < 8} {incr bit} {
        if {![dict exists $weights w$bit]} {
            error "no weight w$bit"
        }
        set weight [dict get $weights w$bit]
        if {![string is double -strict $weight] || [catch {expr {abs($weight) < Inf}} finite]
                || !$finite || $weight <= 0} {
            error "w$bit is \"$weight\", not a positive number"
        }
        lappend values [expr {double($weight)}]
    }

    set levels {}
    for {set code 0} {$code < 256} {incr code} {
        set level 0.0
        for {set bit 0} {$bit < 8} {incr bit} {
            if {$code >> $bit & 1} {
                set level [expr {$level + [lindex $values $bit]}]
            }
        }
        lappend levels $level
    }

    set inputs [lsort -real -unique $levels]
    set points [list [list [expr {[lindex $inputs 0] - 1.0}] 0]]
    foreach input $inputs {
        set code 0
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            set trial [expr {$code | 1 << $bit}]
            if {$input >= [lindex $levels $trial]} {
                set code $trial
            }
        }
        lappend points [list $input $code]
    }
    return [seacdc::records::linearity $points]
}

proc seacdc::dac::inl {weights} {
    lassign [linearity $weights] rows
    return [seacdc::records::worst $rows 2]
}

# RUN LOG
# The figures NAME = VALUE of a run whose names match the pattern, with the index that
# the pattern captures as key (carry3_mv gives carry3). A matching line whose value is
# not a finite number, or a name given twice, fails.
proc seacdc::dac::read_figures {text pattern prefix} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![regexp $pattern $name -> index]} {
            continue
        }
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "$name reads \"$value\", not a number"
        }
        if {[dict exists $values $prefix$index]} {
            error "$name is printed twice"
        }
        dict set values $prefix$index $value
    }
    return $values
}

proc seacdc::dac::read_carries {text} {
    set carries [read_figures $text {^carry([0-7])_mv$} carry]
    for {set bit 0} {$bit < 8} {incr bit} {
        if {![dict exists $carries carry$bit]} {
            error "the run printed no carry${bit}_mv"
        }
    }
    return $carries
}
