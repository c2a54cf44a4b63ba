package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require seacdc

# Block values of an ideal converter at 130 kPa with a reset switch that lifts V1 by
# 1 mV, op-amps of gain 1e12 and 1 MHz, 512.5 DAC units and no top-plate parasitic.
proc ideal_block {} {
    set vref 0.9
    set v1 0.226
    set v2 [expr {$v1 + $vref * (12.34 - 10.58) / 1.87}]
    set vx [expr {$vref - 0.5 * ($v2 - $v1)}]
    set unit [expr {$vref / 512.5}]
    set level [expr {512 * ($vref - $vx) / $vref + 0.5}]
    set top [expr {0.225 + $unit * ($level - 240)}]
    dict create vref $vref vcm 0.225 cf 1.87 cref 10.58 cvg 2.0 sensor 12.34 ca 2.0 cb 4.0 csum 0.0 \
        cvc_gain 1e12 cvc_gain_100k 10 sca_gain 1e12 cmp_trip_mv 0.0 \
        vcm_r3 0.225 vcv_r3 0.225 vcv_f7 $v1 vx_f7 0.225 exc_r8 0.9 exc_f8 0.9 plate_r8 0 plate_f8 0 \
        vcv_r0 $v2 vx_r0 $vx vcmc_first 0.225 top_first $top top_second [expr {$top - 2 * $unit}] \
        vcmc_second 0.225 ref_first [expr {0.225 + 0.5 * $unit}] ref_second [expr {0.225 - 0.5 * $unit}] \
        dac_groups {1 2 4 8 16 32 64 128}
}

proc rounded {parameters names} {
    lmap name $names {format %.4f [expr {round(1e4 * [dict get $parameters $name]) / 1e4}]}
}

# The switch leaves 1.87 fC of electrons on the virtual ground.
test model-1.1 {ideal block values give the ideal model} {
    rounded [seacdc::model::derive [ideal_block]] {
        cvc_gbw_mhz cvc_offset_mv reset_injection_fc sca_offset_mv az_injection_fc
        dac_fixed_units dac_half_units dac_top_units dac_w7
    }
} {1.0000 0.0000 -1.8700 0.0000 0.0000 257.0000 0.5000 0.0000 128.0000}

test model-1.2 {ideal transfer matches its own step} {
    set block [ideal_block]
    format %.4f [seacdc::model::transfer_error_mv $block [seacdc::model::derive $block]]
} 0.0000

test model-1.3 {VCV 1 mV high at the end of transfer reads +1 mV} {
    set block [ideal_block]
    dict set block vcv_r0 [expr {[dict get $block vcv_r0] + 1e-3}]
    format %.4f [seacdc::model::transfer_error_mv $block [seacdc::model::derive $block]]
} 1.0000

# The sampled input falls by 0.1 LSB when VX is 0.176 mV higher, which the fixed
# half takes as a smaller weight, 512 (240.9 - 0.1 - 0.5)/(240.9 - 0.5) - 255.
test model-1.4 {DAC gain follows a top plate one tenth of a unit low} {
    set block [ideal_block]
    set unit [expr {0.9 / 512.5}]
    foreach name {top_first top_second} {
        dict set block $name [expr {[dict get $block $name] - 0.1 * $unit}]
    }
    set level [expr {512 * (0.9 - [dict get $block vx_r0]) / 0.9 + 0.5}]
    set expected [expr {512 * ($level - 0.6) / ($level - 0.5) - 255}]
    expr {abs([dict get [seacdc::model::derive $block] dac_fixed_units] - $expected) < 1e-9}
} 1

test model-1.5 {ideal closed-loop gain of the difference amplifier} {
    format %.6f [seacdc::model::sca_gain [seacdc::model::derive [ideal_block]]]
} 0.500000

# BAD VALUES
test model-2.1 {missing block value fails} -body {
    seacdc::model::derive [dict remove [ideal_block] vx_r0]
} -returnCodes error -result {no vx_r0 measured}

test model-2.2 {block value that is not a number fails} -body {
    seacdc::model::derive [dict replace [ideal_block] top_first nan]
} -returnCodes error -result {top_first is "nan", not a number}

test model-2.3 {trials that raise the top plate fail} -body {
    set block [ideal_block]
    dict set block top_second [expr {[dict get $block top_first] + 1e-3}]
    seacdc::model::derive $block
} -returnCodes error -result {a larger trial does not lower the top plate}

test model-2.4 {DAC groups short of eight fail} -body {
    seacdc::model::derive [dict replace [ideal_block] dac_groups {1 2 4 8 16 32 64}]
} -returnCodes error -result {7 DAC groups given, expected 8 (LSB first)}

# HARNESS CODES
test model-3.1 {codes in order of the pressures} {
    seacdc::model::read_codes "VCD info\ncode 100.0000 15\ncode 103.0000 38\n" {100 103}
} {15 38}

test model-3.2 {code for the wrong pressure fails} -body {
    seacdc::model::read_codes "code 103.0000 38\ncode 100.0000 15\n" {100 103}
} -returnCodes error -result {model code 0 is for pressure 103.0000, expected 100}

test model-3.3 {missing code fails} -body {
    seacdc::model::read_codes "code 100.0000 15\n" {100 103}
} -returnCodes error -result {model gave 1 codes for 2 pressures}

test model-3.4 {DAC groups read from the cell} {
    seacdc::model::dac_groups [file join $here .. cells dac.spice]
} {1 2 4 8 16 32 64 128}

cleanupTests
