namespace eval seacdc::noise {}

# HELPERS
proc seacdc::noise::is_number {text} {
    return [expr {[string is double -strict $text]
                  && ![catch {expr {abs($text) < Inf}} finite] && $finite}]
}

proc seacdc::noise::numbers {values what} {
    set index 0
    foreach value $values {
        if {![is_number $value]} {
            error "$what $index is \"$value\", not a number"
        }
        incr index
    }
}

# SPECTRUM FILE
# Columns count from 0. A wrdata file holds a frequency and value pair for
# every vector, and with wr_singlescale one frequency column then the values,
# so column 0 is a frequency in both. Note that ngspice writes the spectrum in
# V/sqrt(Hz) unless sqrnoise is set, and integrate needs V^2/Hz.
proc seacdc::noise::read_spectrum {path {value_column 1} {frequency_column 0}} {
    foreach name {value_column frequency_column} {
        if {![string is digit -strict [set $name]]} {
            error "column \"[set $name]\" is not a column number"
        }
        scan [set $name] %d $name
    }
    if {[catch {open $path r} channel]} {
        error "cannot read spectrum: $channel"
    }
    set text [read $channel]
    close $channel

    set freqs {}
    set densities {}
    set width 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set where "$path:$number"
        if {$width == 0} {
            set width [llength $fields]
            if {$width <= max($value_column, $frequency_column)} {
                error "$where: $width columns, column\
                       [tcl::mathfunc::max $value_column $frequency_column] was asked for"
            }
        } elseif {[llength $fields] != $width} {
            error "$where: [llength $fields] columns, expected $width"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$where: \"$field\" is not a number"
            }
        }
        set freq [lindex $fields $frequency_column]
        if {[llength $freqs] > 0 && $freq <= [lindex $freqs end]} {
            error "$where: frequency $freq does not increase"
        }
        lappend freqs $freq
        lappend densities [lindex $fields $value_column]
    }

    if {[llength $freqs] < 2} {
        error "$path: [llength $freqs] points, at least 2 are needed"
    }
    return [list $freqs $densities]
}

# INTEGRATION
proc seacdc::noise::integrate {freqs psd {weight_cmd {}}} {
    if {[llength $freqs] != [llength $psd]} {
        error "[llength $freqs] frequencies against [llength $psd] densities"
    }
    if {[llength $freqs] < 2} {
        error "[llength $freqs] points, at least 2 are needed"
    }
    numbers $freqs frequency
    numbers $psd density

    set terms {}
    foreach freq $freqs density $psd {
        if {[llength $weight_cmd] > 0} {
            set weight [{*}$weight_cmd $freq]
            if {![is_number $weight]} {
                error "weight at $freq Hz is \"$weight\", not a number"
            }
            set density [expr {$density * $weight}]
        }
        lappend terms $density
    }

    set total 0.0
    foreach low [lrange $freqs 0 end-1] high [lrange $freqs 1 end] \
            left [lrange $terms 0 end-1] right [lrange $terms 1 end] {
        set total [expr {$total + 0.5 * ($left + $right) * ($high - $low)}]
    }
    return $total
}

proc seacdc::noise::cds_weight {delay f} {
    if {![is_number $delay] || ![is_number $f]} {
        error "delay \"$delay\" and frequency \"$f\" must be numbers"
    }
    return [expr {4.0 * sin(acos(-1) * $f * $delay) ** 2}]
}

# The weight of a double sample swings once every 1/delay, far finer than a
# log-spaced .noise grid above a few tens of kHz. Sampling it at the grid points
# aliases, so each interval takes the density as linear in f and the weight
# exactly. Well below 1/delay the weight is smooth and the closed form would
# cancel to nothing, so plain trapezoids are used there.
proc seacdc::noise::integrate_cds {freqs psd delay} {
    if {[llength $freqs] != [llength $psd]} {
        error "[llength $freqs] frequencies against [llength $psd] densities"
    }
    if {[llength $freqs] < 2} {
        error "[llength $freqs] points, at least 2 are needed"
    }
    if {![is_number $delay] || $delay <= 0} {
        error "delay \"$delay\" must be a positive number"
    }
    numbers $freqs frequency
    numbers $psd density

    set omega [expr {2 * acos(-1) * $delay}]
    set total 0.0
    foreach low [lrange $freqs 0 end-1] high [lrange $freqs 1 end] \
            left [lrange $psd 0 end-1] right [lrange $psd 1 end] {
        set width [expr {$high - $low}]
        if {$width <= 0} {
            error "frequency $high does not increase"
        }
        if {$omega * $high < 0.01} {
            set total [expr {$total + 0.5 * $width
                * ($left * [cds_weight $delay $low] + $right * [cds_weight $delay $high])}]
            continue
        }
        set slope [expr {($right - $left) / $width}]
        set cosine [expr {($right * sin($omega * $high) - $left * sin($omega * $low)) / $omega
                          + $slope * (cos($omega * $high) - cos($omega * $low)) / $omega ** 2}]
        set total [expr {$total + ($left + $right) * $width - 2 * $cosine}]
    }
    return $total
}

# SUMMARY
proc seacdc::noise::rss {values} {
    if {[llength $values] == 0} {
        error "no values to add"
    }
    numbers $values value
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

proc seacdc::noise::worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2 != 0} {
        error "expected name value pairs, got [llength $pairs] elements"
    }
    set seen {}
    foreach {name value} $pairs {
        if {$name in $seen} {
            error "name \"$name\" is given twice"
        }
        lappend seen $name
        if {![is_number $value]} {
            error "value of $name is \"$value\", not a number"
        }
        if {![info exists best] || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}
