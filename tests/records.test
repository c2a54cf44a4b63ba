package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require seacdc

# A converter whose code k spans the width given for it (1 unless listed), sampled
# every quarter of a unit from below code 1 to above code 255, as harness lines.
proc sweep {widths} {
    set edges {}
    set edge 1.0
    for {set code 1} {$code <= 255} {incr code} {
        lappend edges $edge
        set edge [expr {$edge + ([dict exists $widths $code] ? [dict get $widths $code] : 1.0)}]
    }
    set lines {}
    for {set step 0} {$step < 4 * ($edge + 1)} {incr step} {
        set pressure [expr {$step / 4.0}]
        set code 0
        foreach start $edges {
            if {$pressure >= $start} {
                incr code
            }
        }
        lappend lines [format "code %.2f %d" $pressure $code]
    }
    return [join $lines \n]
}

proc figures {widths} {
    lassign [seacdc::records::linearity [seacdc::records::read_sweep [sweep $widths]]] rows missing
    list [format %.3f [seacdc::records::worst $rows 1]] [format %.3f [seacdc::records::worst $rows 2]] $missing
}

proc row {widths code} {
    lassign [seacdc::records::linearity [seacdc::records::read_sweep [sweep $widths]]] rows
    lmap value [lindex $rows [expr {$code - 1}]] {format %.3f $value}
}

# KNOWN RAMPS
test records-1.1 {even ramp has no DNL or INL} {
    figures {}
} {0.000 0.000 {}}

# Code 100 two units wide: the endpoint line has 255/254 units a code, so its DNL is
# 2 (254/255) - 1 = 0.992. Code 100 starts at 99 (254/255) - 99 = -0.388 LSB and
# code 101 at 101 (254/255) - 100 = 0.604 LSB.
test records-1.2 {code twice as wide} {
    list [figures {100 2}] [row {100 2} 100] [row {100 2} 101]
} {{0.992 0.604 {}} {100.000 0.992 -0.388} {101.000 -0.004 0.604}}

# Code 50 missing: 253/254 units a code, code 50 starts at 49 (254/253) - 49 =
# 0.194 LSB and code 51 at 49 (254/253) - 50 = -0.806 LSB.
test records-1.3 {code of no width is missing} {
    list [figures {50 0}] [row {50 0} 50]
} {{1.000 0.806 50} {50.000 -1.000 0.194}}

# WORST IN BOTH ORDERS
# 255.5 units over 254 codes. The two-unit code has a DNL of 2 (254/255.5) - 1 =
# 0.988 and the 1.5-unit one 0.491. The worst INL is at code 21 (0.877) when the wide
# code comes first, and at code 200 (-0.671) when it comes last.
test records-2.1 {wider code first} {
    figures {20 2 200 1.5}
} {0.988 0.877 {}}

test records-2.2 {wider code last} {
    figures {20 1.5 200 2}
} {0.988 0.671 {}}

# BAD RECORDS
test records-3.1 {falling pressures fail} -body {
    seacdc::records::read_sweep [join [lreverse [split [sweep {}] \n]] \n]
} -returnCodes error -match glob -result {line 2: pressure * does not rise}

test records-3.2 {garbled code fails} -body {
    set channel [open [file join $here cases sweep_garbled.txt]]
    set text [read $channel]
    close $channel
    seacdc::records::read_sweep $text
} -returnCodes error -result {line 4: "code 98.02 O" is not "code PRESSURE CODE" with a code from 0 to 255}

test records-3.3 {record that stops short of code 255 fails} -body {
    seacdc::records::linearity [lrange [seacdc::records::read_sweep [sweep {}]] 0 800]
} -returnCodes error -result {the record ends before the transition to code 201}

test records-3.4 {record without codes fails} -body {
    seacdc::records::read_sweep "harness: 0 codes"
} -returnCodes error -result {0 codes in the record, at least 2 are needed}

# WEIGHTS AGAINST THE RUN
# Groups of a 9.25 fF unit with the MSB 0.5% (0.64 unit) high, as the run's printed
# capacitances would give them, and the plusargs that a model run with them would take.
# The mean unit is 512.64/512 of 9.25 fF, so the MSB weighs 128.64 (512/512.64) units
# and the LSB 512/512.64.
proc run_weights {} {
    set parts {}
    for {set bit 0} {$bit < 8} {incr bit} {
        dict set parts g$bit [expr {9.25 * 2 ** $bit * ($bit == 7 ? 1.005 : 1.0)}]
    }
    dict set parts fixed [expr {9.25 * 257}]
    dict set parts half_top 9.25
    dict set parts half_bottom 12.25
    seacdc::model::dac_weights $parts
}
proc weight_plusargs {weights} {
    set plusargs {+vref_v=0.9}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend plusargs [format +dac_w%d=%.9g $bit [dict get $weights w$bit]]
    }
    return $plusargs
}

test records-4.1 {weights of the run's capacitances are accepted} {
    set weights [run_weights]
    list [format %.5f [dict get $weights w7]] \
        [expr {[seacdc::records::check_weights [weight_plusargs $weights] $weights] < 1e-8}]
} {128.47940 1}

test records-4.2 {unit counts where the run had mismatch fail} -body {
    set plusargs {+vref_v=0.9 +dac_w0=1 +dac_w1=2 +dac_w2=4 +dac_w3=8 +dac_w4=16 +dac_w5=32 +dac_w6=64 +dac_w7=128}
    seacdc::records::check_weights $plusargs [run_weights]
} -returnCodes error -match glob -result {dac_w0 is 1 where the run's capacitances give 0.998751*}

test records-4.3 {weights in swapped bit order fail} -body {
    set weights [run_weights]
    set swapped [dict replace $weights w6 [dict get $weights w7] w7 [dict get $weights w6]]
    seacdc::records::check_weights [weight_plusargs $swapped] $weights
} -returnCodes error -match glob -result {dac_w6 is 128.4794* where the run's capacitances give 63.9*}

test records-4.4 {a weight missing from the plusargs fails} -body {
    seacdc::records::check_weights [lrange [weight_plusargs [run_weights]] 0 end-1] [run_weights]
} -returnCodes error -result {0 plusargs dac_w7}

test records-4.5 {a garbled weight fails} -body {
    set plusargs [lreplace [weight_plusargs [run_weights]] 3 3 +dac_w2=4,0]
    seacdc::records::check_weights $plusargs [run_weights]
} -returnCodes error -result {dac_w2 is "4,0", not a number}

cleanupTests
