package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require seacdc

# DAC parts in fF of an array of 10 fF units with a half unit of two units in series
proc ideal_parts {} {
    set parts {}
    for {set bit 0} {$bit < 8} {incr bit} {
        dict set parts g$bit [expr {10.0 * 2 ** $bit}]
    }
    dict create {*}$parts fixed 2570.0 half_top 10.0 half_bottom 10.0
}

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
        dac_array [ideal_parts] dac_frame [ideal_parts] dac_reference [ideal_parts]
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

# MISMATCH OF THE ARRAY
# The whole-circuit array has its MSB group 5 fF (half a unit) high, so the mean unit
# is 5125/512 fF and the MSB weighs 1285 (512/5125) = 128.3746 units.
test model-1.6 {array weights come from the whole-circuit capacitances} {
    set block [ideal_block]
    dict set block dac_array g7 1285.0
    rounded [seacdc::model::derive $block] {dac_w7 dac_w6 dac_w0 dac_fixed_units dac_half_units dac_top_units}
} {128.3746 63.9376 0.9990 256.7493 0.4995 0.0000}

# The frame run's group 1 reads 21 fF, so its trial step of 2 units is 2.1 of its mean
# units: 1/2.1 of the measured level per unit, and the fixed half absorbs the rest.
test model-1.7 {frame levels are taken in the frame array's own units} {
    set block [ideal_block]
    dict set block dac_frame g1 21.0
    set parts [dict get $block dac_frame]
    set unit [expr {(2551.0 + 2570.0) / 512}]
    set weight [expr {21.0 / $unit}]
    set trial [expr {(2400.0) / $unit}]
    set top [expr {([dict get $block top_first] - [dict get $block vcmc_first]) / (([dict get $block top_first] - [dict get $block top_second]) / $weight)}]
    set sampled [expr {($trial + $top - 5.0 / $unit) * 0.9 / (0.9 - [dict get $block vx_r0])}]
    set expected [expr {257.0 + $sampled - (2551.0 + 2570.0) / $unit}]
    expr {abs([dict get [seacdc::model::derive $block] dac_fixed_units] - $expected) < 1e-9}
} 1

test model-1.8 {mismatch of the frame run's array moves no switched weight} {
    set block [ideal_block]
    dict set block dac_frame g0 10.5
    dict set block dac_reference g7 1300.0
    rounded [seacdc::model::derive $block] {dac_w0 dac_w1 dac_w2 dac_w3 dac_w4 dac_w5 dac_w6 dac_w7}
} {1.0000 2.0000 4.0000 8.0000 16.0000 32.0000 64.0000 128.0000}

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

test model-2.4 {DAC part missing from the array fails} -body {
    seacdc::model::derive [dict replace [ideal_block] dac_array [dict remove [ideal_parts] g3]]
} -returnCodes error -result {dac_array: DAC part g3 is missing or not a positive capacitance}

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

test model-3.11 {values beside the codes} {
    seacdc::model::read_values "code 100.0000 15\nvalue 100.0000 15.0612\ncode 103.0000 38\nvalue 103.0000 37.6180\n" {100 103}
} {15.0612 37.6180}

test model-3.12 {garbled value fails} -body {
    seacdc::model::read_values "value 100.0000 15.06x\nvalue 103.0000 37.6\n" {100 103}
} -returnCodes error -result {model value "15.06x" is not a number}

test model-3.13 {code out of range fails} -body {
    seacdc::model::read_codes "code 100.0000 15\ncode 103.0000 256\n" {100 103}
} -returnCodes error -result {model code "256" is not an integer from 0 to 255}

# UNROUNDED CODE FROM THE RESIDUE
# An ideal array of 512.5 units on the top plate at 0.9 V, so a step is 0.9/512.5 V.
proc ideal_dac {} {
    set parameters [dict create vref_v 0.9 dac_fixed_units 257.0 dac_half_units 0.5 \
        dac_top_units 0.0 cmp_offset_mv 0.0]
    for {set bit 0} {$bit < 8} {incr bit} {
        dict set parameters dac_w$bit [expr {2.0 ** $bit}]
    }
    return $parameters
}

test model-4.1 {bit 0 kept, residue above the trip point} {
    format %.4f [seacdc::model::unrounded_code [ideal_dac] 37 [expr {0.3 * 0.9 / 512.5}]]
} 36.8000

test model-4.2 {bit 0 dropped, residue below the trip point} {
    format %.4f [seacdc::model::unrounded_code [ideal_dac] 36 [expr {-0.2 * 0.9 / 512.5}]]
} 36.3000

test model-4.3 {trip point above VCMC} {
    set parameters [dict replace [ideal_dac] cmp_offset_mv [expr {1e3 * 0.1 * 0.9 / 512.5}]]
    format %.4f [seacdc::model::unrounded_code $parameters 37 [expr {0.3 * 0.9 / 512.5}]]
} 36.7000

test model-4.4 {missing weight fails} -body {
    seacdc::model::unrounded_code [dict remove [ideal_dac] dac_w5] 37 0.0
} -returnCodes error -result {no dac_w5 measured}

test model-4.5 {garbled residue fails} -body {
    seacdc::model::unrounded_code [ideal_dac] 37 0.3m
} -returnCodes error -result {residue is "0.3m", not a number}

# DAC DEVICES AND THEIR PRINTED CAPACITANCES
proc part_counts {devices} {
    set counts {}
    foreach {part path} $devices {
        dict incr counts $part
    }
    return $counts
}

test model-3.4 {every MIM device of the dac cell in its part} {
    part_counts [seacdc::model::dac_devices [file join $here .. cells dac.spice]]
} {g7 128 g6 64 g5 32 g4 16 g3 8 g2 4 g1 2 g0 1 fixed 257 half_top 1 half_bottom 1}

test model-3.5 {paths through the unit arrays} {
    set devices [seacdc::model::dac_devices [file join $here .. cells dac.spice]]
    list [lrange $devices 0 1] [lrange $devices end-3 end]
} {{g7 xg7.x0.x0.x0.x0.x0.x0.x0.xc} {half_top xh0.xc half_bottom xh1}}

test model-3.14 {flat extraction, parts from the plates' nets, dummy left out} {
    seacdc::model::dac_devices [file join $here cases dac_flat.spice]
} {g7 x12 g6 x3 g5 x4 g4 x5 g3 x6 g2 x7 g1 x8 g0 x9 fixed x10 half_top x11 half_bottom x2}

test model-3.15 {MIM device on the top plate in no part fails} -body {
    set path [file join [tcltest::temporaryDirectory] dac_stray.spice]
    set channel [open [file join $here cases dac_flat.spice]]
    set text [string map {"X0 VSS VSS" "X0 TOP VSS"} [read $channel]]
    close $channel
    tcltest::makeFile $text $path
    seacdc::model::dac_devices $path
} -returnCodes error -result {MIM device x0 of the dac cell, from top to vss, is in no part}

# Three parts of one and two devices, printed out of order.
set small_devices {g1 xg1.x0.xc g0 xg0.xc g1 xg1.x1.xc}
test model-3.6 {printed capacitances summed by part} {
    set text "capacitance xd.xg1.x1.xc = 2.5e-15\nnoise\ncapacitance xd.xg0.xc = 1.25e-15\ncapacitance xd.xg1.x0.xc = 3e-15\n"
    lrange [seacdc::model::dac_parts $text xd $small_devices] 0 3
} {g0 1.25 g1 5.5}

test model-3.7 {device without a printed capacitance fails} -body {
    seacdc::model::dac_parts "capacitance xd.xg0.xc = 1e-15\ncapacitance xd.xg1.x0.xc = 1e-15\n" xd $small_devices
} -returnCodes error -result {no capacitance printed for xd.xg1.x1.xc}

test model-3.8 {capacitance that ngspice could not evaluate fails} -body {
    seacdc::model::dac_parts "capacitance xd.xg0.xc = 1e-15\ncapacitance xd.xg1.x0.xc = 1e-15\ncapacitance xd.xg1.x1.xc = @c.xd.xg1.x1.xc.c1\[capacitance\]\n" xd $small_devices
} -returnCodes error -result {capacitance of xd.xg1.x1.xc is "@c.xd.xg1.x1.xc.c1[capacitance]", not a capacitance in farads}

test model-3.9 {capacitance printed twice fails} -body {
    seacdc::model::dac_parts "capacitance xd.xg0.xc = 1e-15\ncapacitance xd.xg0.xc = 2e-15\n" xd $small_devices
} -returnCodes error -result {capacitance of xd.xg0.xc printed twice}

test model-3.10 {capacitance in fF where farads are printed fails} -body {
    seacdc::model::dac_parts "capacitance xd.xg0.xc = 9.2\ncapacitance xd.xg1.x0.xc = 1e-15\ncapacitance xd.xg1.x1.xc = 1e-15\n" xd $small_devices
} -returnCodes error -result {capacitance of xd.xg0.xc is "9.2", not a capacitance in farads}

cleanupTests
