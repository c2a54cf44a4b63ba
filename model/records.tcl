set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require seacdc

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh model/records.tcl PARAMETER_FILE OUTPUT_FOLDER"
    exit 2
}
lassign $argv parameter_file folder
if {[catch {open $parameter_file} channel]} {
    puts stderr "records: $channel"
    exit 1
}
set plusargs [regexp -all -inline {\S+} [read $channel]]
close $channel
if {[llength $plusargs] == 0 || [lsearch -not -regexp $plusargs {^\+[a-z_0-9]+=\S+$}] >= 0} {
    puts stderr "records: $parameter_file holds no plusargs or a garbled one"
    exit 1
}
file mkdir $folder

# SWEEP
# 1 Pa steps, about 0.0075 LSB, so every transition is found to that step.
set list [file join $folder pressures.txt]
set channel [open $list w]
for {set step 98000} {$step <= 132000} {incr step} {
    puts $channel [format %.3f [expr {$step / 1000.0}]]
}
close $channel

set harness [file join $folder harness.vvp]
set sources [lmap file {rtl/ctrl.sv model/seacdc_model.sv model/harness.sv} {file join $root $file}]
if {[catch {exec iverilog -g2012 -s seacdc_harness -o $harness {*}$sources 2>@1} message]} {
    puts stderr "records: the harness does not compile: $message"
    exit 1
}
set log [file join $folder sweep.log]
if {[catch {exec vvp -N $harness +pressures=$list {*}$plusargs > $log 2>@1} message]} {
    puts stderr "records: the model run failed: $message (see $log)"
    exit 1
}
set channel [open $log]
set text [read $channel]
close $channel

# LINEARITY
if {[catch {
    set points [seacdc::records::read_sweep $text]
    if {[llength $points] != 34001} {
        error "[llength $points] codes for 34001 pressures"
    }
    lassign [seacdc::records::linearity $points] rows missing
} message]} {
    puts stderr "records: $message (see $log)"
    exit 1
}
set channel [open [file join $folder codes.txt] w]
puts $channel "# code dnl_lsb inl_lsb"
foreach row $rows {
    puts $channel [format "%d %.3f %.3f" {*}$row]
}
close $channel
puts [format "max_dnl_lsb = %.3f" [seacdc::records::worst $rows 1]]
puts [format "max_inl_lsb = %.3f" [seacdc::records::worst $rows 2]]
puts "missing_codes = [llength $missing]"
if {[llength $missing] > 0} {
    puts "missing = [join $missing { }]"
}
