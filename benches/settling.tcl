namespace eval settling {
    variable transfer_tolerance 0.02   ;# of the expected step
    variable level_tolerance 1e-4      ;# V, EXC and the Cref plate against their drive
}

# FIGURES OF THE RUN
# Every "name = value" line of the log. A value that is not a finite number is an error.
proc settling::figures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "$name reads \"$value\", not a number"
        }
        dict set values $name $value
    }
    return $values
}

proc settling::figure {values name} {
    if {![dict exists $values $name]} {
        error "the run printed no $name"
    }
    return [dict get $values $name]
}

# CONVERTER NETLIST
# The device lines of one subcircuit, continuation lines joined, and its ports.
proc settling::subckt {text name} {
    set lines {}
    foreach line [split $text \n] {
        regsub {\s\$.*$} $line "" line
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports {}
    set body {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
                set inside 1
                set ports [lmap word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    set word
                }]
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            return [list $ports $body]
        }
        if {[llength $words] > 0 && ![string match {[*$]*} [lindex $words 0]]} {
            lappend body $words
        }
    }
    error [expr {$inside ? "subcircuit $name has no .ends" : "no subcircuit $name"}]
}

# A length in um, written in um (9.52 or 9.52u) or in metres (9.52e-6).
proc settling::microns {text} {
    if {[regexp {^([-+0-9.eE]+)u$} $text -> number]} {
        set text $number
    }
    if {![string is double -strict $text] || $text <= 0} {
        error "\"$text\" is not a length"
    }
    return [expr {$text < 1e-3 ? $text * 1e6 : $text}]
}

proc settling::farads {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {[regexp {^([-+0-9.eE]+)([fpnu])f?$} $text -> number prefix]} {
        set text [expr {$number * [dict get $scale $prefix]}]
    }
    if {![string is double -strict $text] || $text < 0} {
        error "\"$text\" is not a capacitance"
    }
    return $text
}

# Capacitance between each pair of nets of the subcircuit, from its MIM sizes at the
# corner's area term (fF/um^2) and edge bias (um), and from its plain capacitors.
proc settling::capacitances {body area bias} {
    set pairs [dict create]
    foreach words $body {
        set kind [string index [lindex $words 0] 0]
        set pair [lsort [lrange $words 1 2]]
        if {$kind eq "x" && [lsearch -glob $words *cap_mim_m3_1] == 3} {
            set width {}
            set length {}
            set copies 1
            foreach word [lrange $words 4 end] {
                if {![regexp {^([a-z]+)=(.+)$} $word -> key value]} {
                    error "[lindex $words 0]: cannot read \"$word\""
                }
                switch -- $key {
                    w {set width [microns $value]}
                    l {set length [microns $value]}
                    m - mult {set copies $value}
                }
            }
            if {$width eq "" || $length eq "" || ![string is double -strict $copies]} {
                error "[lindex $words 0]: no w, l or multiplier"
            }
            set value [expr {$copies * $area * 1e-15 * ($width + $bias) * ($length + $bias)}]
        } elseif {$kind eq "c"} {
            set value [farads [lindex $words 3]]
        } else {
            continue
        }
        if {[dict exists $pairs $pair]} {
            set value [expr {[dict get $pairs $pair] + $value}]
        }
        dict set pairs $pair $value
    }
    return $pairs
}

proc settling::between {pairs first second} {
    set pair [lsort [list $first $second]]
    return [expr {[dict exists $pairs $pair] ? [dict get $pairs $pair] : 0.0}]
}

# Cf joins SENSE and VCV, and Cref joins SENSE and the one other net that a
# MIM capacitor ties to SENSE (PLATE by name where there are several).
proc settling::converter {ports body area bias} {
    foreach port {sense exc vcv} {
        if {$port ni $ports} {
            error "the converter has no port [string toupper $port]"
        }
    }
    set pairs [capacitances $body $area $bias]
    set plates {}
    foreach words $body {
        if {[string index [lindex $words 0] 0] eq "x" && [lsearch -glob $words *cap_mim_m3_1] == 3} {
            set nets [lrange $words 1 2]
            set other [lindex $nets [expr {[lindex $nets 0] eq "sense"}]]
            if {"sense" in $nets && $other ni {sense vcv exc} && $other ni $plates} {
                lappend plates $other
            }
        }
    }
    if {[llength $plates] > 1 && "plate" in $plates} {
        set plates plate
    }
    if {[llength $plates] != 1} {
        error "no single Cref plate among the MIM nets on SENSE ([join $plates {, }])"
    }
    set feedback [between $pairs sense vcv]
    set reference [between $pairs sense [lindex $plates 0]]
    if {$feedback <= 0 || $reference <= 0} {
        error "no Cf or no Cref in the converter"
    }
    return [list $feedback $reference [between $pairs sense exc]]
}

# CHECK
# Returns the failed checks and the figures to print. When the transfer came within
# tolerance of VREF (Cs - Cref)/Cf and EXC and the Cref plate were at their driven
# levels, error_mv is VCV at r0 against its final value. Otherwise error_mv is the
# largest miss at VCV, of the transfer against the capacitors or from a drive level,
# so the row fails on a figure rather than on a missing one.
proc settling::check {values capacitors} {
    variable transfer_tolerance
    variable level_tolerance
    lassign $capacitors feedback reference coupling
    foreach name {transfer_step_v vcv_r0_end_mv exc_f7_v exc_r0_v plate_f7_v plate_r0_v
                  vref_f7_v vref_r0_v sensor_pf} {
        set [regsub {_(v|mv|pf)$} $name ""] [figure $values $name]
    }
    set sensor [expr {$sensor * 1e-12 + $coupling}]

    set expected [expr {$vref_f7 * ($sensor - $reference) / $feedback}]
    if {abs($expected) < 0.01} {
        error [format "an expected step of %.4f V is too small to check" $expected]
    }
    set errors {}
    set transfer_error [expr {abs($transfer_step - $expected) / abs($expected)}]
    if {$transfer_error > $transfer_tolerance} {
        lappend errors [format "the transfer moved VCV by %.4f V against %.4f V from the capacitors" \
            $transfer_step $expected]
    }
    set levels [list \
        "EXC at f7" [expr {$exc_f7 - $vref_f7}] \
        "EXC at r0" $exc_r0 \
        "the Cref plate at f7" $plate_f7 \
        "the Cref plate at r0" [expr {$plate_r0 - $vref_r0}]]
    set worst 0.0
    foreach {where offset} $levels {
        set worst [expr {max($worst, abs($offset))}]
        if {abs($offset) > $level_tolerance} {
            lappend errors [format "%s is %.2f mV from its driven level" $where [expr {$offset * 1e3}]]
        }
    }

    set figures [list \
        transfer_expected_v [format %.5g $expected] \
        transfer_error_pct [format %.2f [expr {$transfer_error * 100}]] \
        drive_error_mv [format %.3g [expr {$worst * 1e3}]]]
    if {[llength $errors] == 0} {
        lappend figures error_mv $vcv_r0_end
    } else {
        # A drive level off by dV moves VCV by up to dV (Cs + Cref)/Cf.
        set drive_miss [expr {$worst * ($sensor + $reference) / $feedback}]
        set miss [expr {1e3 * max(abs($transfer_step - $expected), $drive_miss)}]
        lappend figures error_mv [format %.4g [expr {max($miss, $vcv_r0_end)}]]
    }
    return [list $errors $figures]
}

# POST SCRIPT
# Reads run.log and the netlists of the run folder and prints its figures after the deck's.
proc settling::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc settling::main {folder} {
    if {[catch {
        set values [figures [read_text [file join $folder run.log]]]
        set netlist [read_text [file join $folder run.sp]]
        foreach path [glob -nocomplain -directory $folder *.spice] {
            append netlist \n [read_text $path]
        }
        lassign [subckt $netlist cvc] ports body
        set capacitors [converter $ports $body \
            [figure $values mim_area_ff_um2] [figure $values mim_bias_um]]
        lassign [check $values $capacitors] errors figures
    } message]} {
        puts "error: settling check cannot run: $message"
        return 1
    }
    foreach line $errors {
        puts "failed check: $line"
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts "error: settling check needs SIGNOFF_DIR"
        exit 1
    }
    exit [settling::main $env(SIGNOFF_DIR)]
}
