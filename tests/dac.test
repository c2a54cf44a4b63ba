package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require seacdc

proc case_text {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

set binary {w0 1 w1 2 w2 4 w3 8 w4 16 w5 32 w6 64 w7 128}

# EVERY-CODE LINEARITY
test dac-1.1 {binary weights are linear} {
    format %.6f [seacdc::dac::inl $binary]
} {0.000000}

test dac-1.2 {an MSB 0.75 unit heavy gives 0.374 LSB at the middle codes} {
    lassign [seacdc::dac::linearity [dict replace $binary w7 128.75]] rows missing
    list [format %.4f [seacdc::records::worst $rows 2]] [format %.4f [lindex $rows 126 2]] \
        [format %.4f [lindex $rows 127 2]] [llength $missing]
} {0.3739 -0.3710 0.3739 0}

test dac-1.3 {an MSB 0.75 unit light gives about the same INL of the other sign} {
    lassign [seacdc::dac::linearity [dict replace $binary w7 127.25]] rows missing
    list [format %.4f [seacdc::dac::inl [dict replace $binary w7 127.25]]] [format %.4f [lindex $rows 127 2]]
} {0.3761 -0.3761}

test dac-1.4 {weights given from the MSB down read the same} {
    format %.4f [seacdc::dac::inl {w7 128.75 w6 64 w5 32 w4 16 w3 8 w2 4 w1 2 w0 1}]
} {0.3739}

test dac-1.5 {bits 4 and 3 exchanged: 8 LSB and 64 missing codes} {
    lassign [seacdc::dac::linearity [dict replace $binary w4 8 w3 16]] rows missing
    list [format %.4f [seacdc::records::worst $rows 2]] [llength $missing]
} {8.0000 64}

test dac-1.6 {weights in any unit, scaled together, give the same INL} {
    set scaled [dict map {key value} [dict replace $binary w7 128.75] {expr {$value * 1.73e-3}}]
    format %.4f [seacdc::dac::inl $scaled]
} {0.3739}

test dac-1.7 {a missing weight fails} -body {
    seacdc::dac::inl [dict remove $binary w5]
} -returnCodes error -result {7 weights given, 8 expected}

test dac-1.8 {a weight under another name fails} -body {
    seacdc::dac::inl [dict replace [dict remove $binary w5] w8 32]
} -returnCodes error -result {no weight w5}

test dac-1.9 {a garbled weight fails} -body {
    seacdc::dac::inl [dict replace $binary w2 4x]
} -returnCodes error -result {w2 is "4x", not a positive number}

test dac-1.10 {a weight of zero fails} -body {
    seacdc::dac::inl [dict replace $binary w0 0]
} -returnCodes error -result {w0 is "0", not a positive number}

# WEIGHTS FROM CARRIES
test dac-2.1 {carries of one unit give binary weights} {
    seacdc::dac::carry_weights {carry0 1 carry1 1 carry2 1 carry3 1 carry4 1 carry5 1 carry6 1 carry7 1}
} {w0 1.0 w1 2.0 w2 4.0 w3 8.0 w4 16.0 w5 32.0 w6 64.0 w7 128.0}

test dac-2.2 {a carry of 1.75 units at bit 7 adds 0.75 units to the MSB alone} {
    seacdc::dac::carry_weights {carry7 1.75 carry6 1 carry5 1 carry4 1 carry3 1 carry2 1 carry1 1 carry0 1}
} {w0 1.0 w1 2.0 w2 4.0 w3 8.0 w4 16.0 w5 32.0 w6 64.0 w7 128.75}

test dac-2.3 {a carry of 0.5 units at bit 0 halves the LSB and moves every weight above} {
    seacdc::dac::carry_weights {carry0 0.5 carry1 1 carry2 1 carry3 1 carry4 1 carry5 1 carry6 1 carry7 1}
} {w0 0.5 w1 1.5 w2 3.0 w3 6.0 w4 12.0 w5 24.0 w6 48.0 w7 96.0}

test dac-2.4 {a negative carry at bit 0 fails} -body {
    seacdc::dac::carry_weights {carry0 -1 carry1 1 carry2 1 carry3 1 carry4 1 carry5 1 carry6 1 carry7 1}
} -returnCodes error -result {carry0 gives bit 0 a weight of -1.0}

test dac-2.5 {a missing carry fails} -body {
    seacdc::dac::carry_weights {carry0 1 carry1 1 carry2 1 carry4 1 carry5 1 carry6 1 carry7 1}
} -returnCodes error -result {no carry3}

# RUN LOG
test dac-3.1 {carries of a run log, an MSB carry of 1.75 LSB} {
    set carries [seacdc::dac::read_carries [case_text dac_carries.txt]]
    list [dict get $carries carry7] [format %.4f [seacdc::dac::inl [seacdc::dac::carry_weights $carries]]]
} {2.975 0.3739}

test dac-3.2 {a run log without one carry fails} -body {
    seacdc::dac::read_carries [case_text dac_carries_missing.txt]
} -returnCodes error -result {the run printed no carry4_mv}

test dac-3.3 {a garbled carry fails} -body {
    seacdc::dac::read_carries [case_text dac_carries_garbled.txt]
} -returnCodes error -result {carry5_mv reads "1.7e", not a number}

test dac-3.4 {a carry printed twice fails} -body {
    seacdc::dac::read_carries "[case_text dac_carries.txt]carry2_mv = 1.7\n"
} -returnCodes error -result {carry2_mv is printed twice}

cleanupTests
