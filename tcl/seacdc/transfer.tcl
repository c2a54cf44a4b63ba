namespace eval seacdc::transfer {}

# HELPERS
proc seacdc::transfer::is_number {text} {
    return [expr {[string is double -strict $text]
                  && ![catch {expr {abs($text) < Inf}} finite] && $finite}]
}

# Leading zeros are read as decimal, where expr would take 015 as octal.
proc seacdc::transfer::decimal {text} {
    if {![regexp {^([-+]?)0*([0-9]+)$} $text -> sign digits]} {
        return -code error "\"$text\" is not an integer"
    }
    return [expr {$sign eq "-" ? -$digits : $digits}]
}

# A plain decimal number as {integer places}, its value being integer / 10^places,
# so that 112.25 is {11225 2}. Hex, octal, exponents and blanks are refused.
proc seacdc::transfer::fixed {text} {
    if {![regexp {^([-+]?)([0-9]+)(?:\.([0-9]+))?$} $text -> sign whole fraction]} {
        return -code error "\"$text\" is not a plain decimal number"
    }
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        set digits 0
    }
    return [list [expr {$sign eq "-" ? -$digits : $digits}] [string length $fraction]]
}

# Plain decimal numbers as integers on one scale, in order.
proc seacdc::transfer::scaled {values what} {
    set pairs {}
    set places 0
    set index 0
    foreach value $values {
        if {[catch {fixed $value} pair]} {
            error "$what $index: $pair"
        }
        lappend pairs $pair
        set places [tcl::mathfunc::max $places [lindex $pair 1]]
        incr index
    }
    return [lmap pair $pairs {
        lassign $pair integer own
        expr {$integer * 10 ** ($places - $own)}
    }]
}

proc seacdc::transfer::integers {codes} {
    set values {}
    set index 0
    foreach code $codes {
        if {[catch {decimal $code} value]} {
            error "code $index: $value"
        }
        lappend values $value
        incr index
    }
    if {[llength $values] < 2} {
        error "[llength $values] codes given, at least 2 are needed"
    }
    return $values
}

# BIT LEVELS
proc seacdc::transfer::code_from_bits {levels vdd} {
    if {![is_number $vdd] || $vdd <= 0} {
        error "supply \"$vdd\" is not a positive number"
    }
    if {[llength $levels] != 8} {
        error "[llength $levels] bit levels given, expected 8 (MSB first)"
    }
    set code 0
    set bit 7
    foreach level $levels {
        if {![is_number $level]} {
            error "bit $bit level \"$level\" is not a number"
        }
        if {$level > 0.7 * $vdd} {
            set code [expr {$code | (1 << $bit)}]
        } elseif {!($level < 0.3 * $vdd)} {
            error "bit $bit level $level V lies between 0.3 and 0.7 of $vdd V"
        }
        incr bit -1
    }
    return $code
}

# RECORD FILE
proc seacdc::transfer::read_record {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read record: $channel"
    }
    set text [read $channel]
    close $channel

    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} {
            continue
        }
        set where "$path:$number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$where: expected \"pressure code\", got \"$line\""
        }
        lassign $fields pressure code
        if {[catch {fixed $pressure}]} {
            error "$where: pressure \"$pressure\" is not a plain decimal number"
        }
        if {[catch {decimal $code} value] || $value < 0 || $value > 255} {
            error "$where: code \"$code\" is not an integer from 0 to 255"
        }
        if {[llength $points] > 0} {
            lassign [scaled [list [lindex $points end 0] $pressure] pressure] previous current
            if {$current <= $previous} {
                error "$where: pressure $pressure does not increase"
            }
        }
        lappend points [list $pressure $value]
    }

    if {[llength $points] < 2} {
        error "$path: [llength $points] points, at least 2 are needed"
    }
    return $points
}

# LINEARITY
# The endpoint line runs through the first and last points against the inputs.
# Inputs are scaled to integers and each deviation is kept as a fraction of
# integers, because a floating-point line can put an INL of exactly 1.0 LSB at
# 1.0000000000000284. Each deviation is rounded to tenths, half away from zero.
proc seacdc::transfer::inl_tenths {count inputs codes} {
    if {[catch {decimal $count} count] || $count < 2} {
        error "count must be an integer of at least 2"
    }
    foreach what {inputs codes} {
        if {[llength [set $what]] != $count} {
            error "[llength [set $what]] $what given, count is $count"
        }
    }
    set inputs [scaled $inputs input]
    set codes [integers $codes]
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $inputs $index] <= [lindex $inputs $index-1]} {
            error "input $index does not increase"
        }
    }

    set first [lindex $codes 0]
    set rise [expr {[lindex $codes end] - $first}]
    set start [lindex $inputs 0]
    set run [expr {[lindex $inputs end] - $start}]

    set worst 0
    foreach input $inputs code $codes {
        set scaled [expr {10 * (($code - $first) * $run - $rise * ($input - $start))}]
        set tenths [expr {(2 * abs($scaled) + $run) / (2 * $run)}]
        set worst [tcl::mathfunc::max $worst $tenths]
    }
    return $worst
}

proc seacdc::transfer::tenths_text {count} {
    if {[catch {decimal $count} count]} {
        error "tenths count: $count"
    }
    set sign [expr {$count < 0 ? "-" : ""}]
    set size [expr {abs($count)}]
    return "$sign[expr {$size / 10}].[expr {$size % 10}]"
}

proc seacdc::transfer::min_step {codes} {
    set codes [integers $codes]
    set steps {}
    foreach previous [lrange $codes 0 end-1] code [lrange $codes 1 end] {
        lappend steps [expr {$code - $previous}]
    }
    return [tcl::mathfunc::min {*}$steps]
}
