set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require seacdc

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh model/records.tcl TRANSFER_RUNS OUTPUT_FOLDER"
    exit 2
}
lassign $argv runs folder

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail $channel
    }
    set text [read $channel]
    close $channel
    return $text
}

# RUNS
# The transfer bench leaves one folder a corner (tt) and one a mismatch sample
# (tt_sample_1), each with the model parameters that it derived.
set nominal [lsearch -all -inline -not -glob [glob -nocomplain -types d -tails -directory $runs *] *_sample_*]
if {[llength $nominal] != 1} {
    fail "[llength $nominal] corner folders in $runs, expected one"
}
set labels [list nominal [lindex $nominal 0]]
foreach path [lsort -dictionary [glob -nocomplain -types d -directory $runs [lindex $nominal 0]_sample_*]] {
    regexp {_sample_([0-9]+)$} $path -> number
    lappend labels sample_$number [file tail $path]
}
file mkdir $folder

set list [file join $folder pressures.txt]
set channel [open $list w]
for {set step 97000} {$step <= 133000} {incr step} {
    puts $channel [format %.3f [expr {$step / 1000.0}]]
}
close $channel
set harness [file join $folder harness.vvp]
set sources [lmap file {rtl/ctrl.sv model/seacdc_model.sv model/harness.sv} {file join $root $file}]
if {[catch {exec iverilog -g2012 -s seacdc_harness -o $harness {*}$sources 2>@1} message]} {
    fail "the harness does not compile: $message"
}

foreach {label name} $labels {
    set run [file join $runs $name]

    # PARAMETERS
    set plusargs [regexp -all -inline {\S+} [read_text [file join $run model_parameters.txt]]]
    if {[llength $plusargs] == 0 || [lsearch -not -regexp $plusargs {^\+[a-z_0-9]+=\S+$}] >= 0} {
        fail "$run/model_parameters.txt holds no plusargs or a garbled one"
    }

    # The DAC weights must be those of the capacitances that the run's whole-circuit
    # deck printed, on the netlist that it simulated.
    if {[catch {
        set devices [seacdc::model::dac_devices [file join $run cells.spice]]
        set parts [seacdc::model::dac_parts [read_text [file join $run transfer.log]] xdut.xdac $devices]
        set weights [seacdc::model::dac_weights $parts]
        set difference [seacdc::records::check_weights $plusargs $weights]
    } message]} {
        fail "$label ($run): $message"
    }
    puts [format "weights_difference_%s = %.2g" $label $difference]

    # SWEEP
    # 1 Pa steps, about 0.0075 LSB, so every transition is found to that step.
    set log [file join $folder sweep_$label.log]
    if {[catch {exec vvp -N $harness +pressures=$list {*}$plusargs > $log 2>@1} message]} {
        fail "the model run failed: $message (see $log)"
    }

    # LINEARITY
    if {[catch {
        set points [seacdc::records::read_sweep [read_text $log]]
        if {[llength $points] != 36001} {
            error "[llength $points] codes for 36001 pressures"
        }
        lassign [seacdc::records::linearity $points] rows missing
    } message]} {
        fail "$label: $message (see $log)"
    }
    set channel [open [file join $folder codes_$label.txt] w]
    puts $channel "# code dnl_lsb inl_lsb"
    foreach row $rows {
        puts $channel [format "%d %.4f %.4f" {*}$row]
    }
    close $channel
    puts [format "max_dnl_lsb_%s = %.3f" $label [seacdc::records::worst $rows 1]]
    puts [format "max_inl_lsb_%s = %.3f" $label [seacdc::records::worst $rows 2]]
    puts "missing_codes_$label = [llength $missing]"
    if {[llength $missing] > 0} {
        puts "missing_$label = [join $missing { }]"
    }
}
