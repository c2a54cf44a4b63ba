package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches settling.tcl]

# Units of 9.85 um with a 0.15 um edge bias and 2 fF/um^2 are 200 fF each, so
# Cf is 400 fF, Cref 600 fF and 5 fF of wiring joins SENSE and EXC.
set netlist {
* other cells first
.subckt opamp INP INN OUT IB VDD VSS
XCC Z OUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends opamp
.subckt cvc SENSE EXC VCV AOUT VCM VREF PHI1 PHI1D PHI2 IB VDD VSS
XA VCM SENSE AOUT IB VDD VSS opamp
XCF0 SENSE VCV sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ unit
XCF1 SENSE VCV sky130_fd_pr__cap_mim_m3_1
+ w=9.85e-6 l=9.85u
XCR0 SENSE PLATE sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=2
XCR1 PLATE SENSE sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
CW1 SENSE EXC 5f
CW2 SENSE VSS 30f
.ends cvc
}

proc converter_of {text} {
    lassign [settling::subckt $text cvc] ports body
    return [settling::converter $ports $body 2 0.15]
}

proc rounded {values} {
    return [lmap value $values {format %.4g $value}]
}

# A run of the converter above with a 1.2 pF sensor, which moves VCV by
# 0.9 (1.205 - 0.6)/0.4 = 1.36125 V.
proc run_log {args} {
    set values [dict create transfer_step_v 1.36125 vcv_r0_end_mv 0.067 \
        exc_f7_v 0.9 exc_r0_v 0 plate_f7_v 0 plate_r0_v 0.9 \
        vref_f7_v 0.9 vref_r0_v 0.9 sensor_pf 1.2 \
        mim_area_ff_um2 2 mim_bias_um 0.15]
    foreach {name value} $args {
        dict set values $name $value
    }
    set text "Doing analysis at TEMP = 0.000000\nvcv_f7 =  2.26e-01\n"
    dict for {name value} $values {
        append text "$name = $value\n"
    }
    return $text
}

# Failed checks, and whether error_mv misses the row's 0.9 mV.
proc checked {args} {
    set values [settling::figures [run_log {*}$args]]
    lassign [settling::check $values [converter_of $::netlist]] errors figures
    return [list [llength $errors] [expr {[dict get $figures error_mv] > 0.9}]]
}

# CAPACITORS
test settling-1.1 {Cf, Cref and SENSE to EXC from sizes, multipliers and units} {
    rounded [converter_of $netlist]
} {4e-13 6e-13 5e-15}

test settling-1.2 {area term and edge bias of the corner} {
    lassign [settling::subckt $netlist cvc] ports body
    rounded [lrange [settling::converter $ports $body 2.23 0.245] 0 1]
} {4.545e-13 6.818e-13}

test settling-1.3 {named plate chosen among several nets} {
    set text [string map {"CW1 SENSE EXC 5f" "XEX SENSE TRIM sky130_fd_pr__cap_mim_m3_1 w=2 l=2"} $netlist]
    rounded [lrange [converter_of $text] 0 1]
} {4e-13 6e-13}

test settling-1.4 {two unnamed plates are refused} -body {
    set text [string map {"XCR0 SENSE PLATE" "XCR0 SENSE P1" "XCR1 PLATE" "XCR1 P2"} $netlist]
    converter_of $text
} -returnCodes error -match glob -result {no single Cref plate*}

test settling-1.5 {converter with no Cf is refused} -body {
    set text [regsub -all -line {^XCF.*$|^\+.*$} $netlist ""]
    converter_of $text
} -returnCodes error -result {no Cf or no Cref in the converter}

test settling-1.6 {missing subcircuit} -body {
    converter_of [string map {"subckt cvc" "subckt cvc2"} $netlist]
} -returnCodes error -result {no subcircuit cvc}

test settling-1.7 {subcircuit without its end} -body {
    converter_of [string map {".ends cvc" ""} $netlist]
} -returnCodes error -result {subcircuit cvc has no .ends}

test settling-1.8 {garbled size} -body {
    converter_of [string map {"w=9.85 l=9.85 m=2" "w=nine l=9.85 m=2"} $netlist]
} -returnCodes error -result {"nine" is not a length}

# TRANSFER AND LEVELS
test settling-2.1 {transfer and levels as driven give error_mv} {
    set values [settling::figures [run_log]]
    lassign [settling::check $values [converter_of $netlist]] errors figures
    list $errors [dict get $figures error_mv] [dict get $figures transfer_expected_v]
} {{} 0.067 1.3612}

test settling-2.2 {no transfer gives an error_mv that misses} {
    checked transfer_step_v 0.0
} {1 1}

test settling-2.3 {half the step gives an error_mv that misses} {
    checked transfer_step_v 0.680625
} {1 1}

test settling-2.4 {step of the wrong sign gives an error_mv that misses} {
    checked transfer_step_v -1.36125
} {1 1}

test settling-2.5 {2.5% short misses, 1.5% short passes the check} {
    list [checked transfer_step_v 1.3272] [checked transfer_step_v 1.3408]
} {{1 1} {0 0}}

test settling-2.6 {cut ground and VREF switches leave EXC and the plate undriven at r0} {
    checked transfer_step_v 0.0 exc_r0_v 0.9 plate_r0_v 0.0
} {3 1}

test settling-2.7 {EXC 0.2 mV short of VREF at f7 misses at VCV} {
    checked exc_f7_v 0.8998
} {1 1}

test settling-2.8 {plate 0.2 mV above ground at f7 misses at VCV} {
    checked plate_f7_v 0.0002
} {1 1}

# READING THE RUN
test settling-3.1 {a garbled figure is refused} -body {
    settling::figures [run_log exc_r0_v nan]
} -returnCodes error -result {exc_r0_v reads "nan", not a number}

test settling-3.2 {a missing figure is refused} -body {
    set values [settling::figures [run_log]]
    dict unset values plate_r0_v
    settling::check $values [converter_of $netlist]
} -returnCodes error -result {the run printed no plate_r0_v}

test settling-3.3 {a run folder without a log fails and prints no figure} -setup {
    set folder [makeDirectory settling_empty]
    set channel [open [file join $folder run.sp] w]
    puts $channel $netlist
    close $channel
} -body {
    settling::main $folder
} -match glob -output "error: settling check cannot run: couldn't open*" -result 1

test settling-3.4 {a run folder as the deck writes it} -setup {
    set folder [makeDirectory settling_run]
    foreach {name text} [list run.sp "title\n.include cells.spice\n" cells.spice $netlist run.log [run_log]] {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
} -body {
    settling::main $folder
} -output "transfer_expected_v = 1.3612\ntransfer_error_pct = 0.00\ndrive_error_mv = 0\nerror_mv = 0.067\n" -result 0

cleanupTests
