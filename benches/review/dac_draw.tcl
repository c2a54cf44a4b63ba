# Whether the DAC capacitances that the transfer bench prints are the array that its
# whole-circuit run simulated, on one run folder of that bench (a mismatch sample).
# Usage: tclsh benches/review/dac_draw.tcl RUN_FOLDER SPICEINIT ?folder?

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require seacdc

if {$argc < 2} {
    puts stderr "usage: tclsh benches/review/dac_draw.tcl RUN_FOLDER SPICEINIT ?folder?"
    exit 2
}
set run [file normalize [lindex $argv 0]]
set spiceinit [file normalize [lindex $argv 1]]
set folder [file normalize [expr {$argc > 2 ? [lindex $argv 2] : [file join $root build review dac_draw]}]]
file mkdir $folder

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
proc fail {message} {
    puts stderr "dac_draw: $message"
    exit 1
}

# ngspice's compatibility mode changes the draw, so every deck here starts from the
# start-up file that signoff gave the run.
file copy -force $spiceinit [file join $folder .spiceinit]
cd $folder
proc run_deck {name text} {
    write_file $name.sp $text
    catch {exec ngspice -b $name.sp > $name.log 2> $name.err}
    return [read_file $name.log]
}

set devices [seacdc::model::dac_devices [file join $run cells.spice]]
set printed [seacdc::model::dac_parts [read_file [file join $run transfer.log]] xdut.xdac $devices]

# SAME NETLIST, NO ANALYSIS
# The run's deck up to its control section, which then only prints.
set deck [read_file [file join $run transfer.sp]]
set start [string first "\n.control" $deck]
if {$start < 0} {
    fail "no control section in [file join $run transfer.sp]"
}
set lines [list [string range $deck 0 $start] ".control" "set num_threads=1"]
lappend lines {*}[seacdc::model::capacitance_lines xdut.xdac $devices] ".endc" ".end"
file copy -force [file join $run ctrl.vvp] ctrl.vvp
set text [run_deck print_only [join $lines \n]\n]
if {[catch {seacdc::model::dac_parts $text xdut.xdac $devices} again]} {
    fail "print_only: $again"
}
set same 0
foreach part [seacdc::model::dac_part_names] {
    set difference [expr {abs([dict get $again $part] - [dict get $printed $part])}]
    puts [format "print_only_%s_ff = %.5f (run %.5f)" $part [dict get $again $part] [dict get $printed $part]]
    set same [expr {max($same, $difference)}]
}
puts [format "print_only_difference_ff = %.3g" $same]

# DAC DECK WITH AND WITHOUT THE PRINT
# The DAC bench's own deck on the run's models and seed, once as it is and once with
# every DAC capacitance printed after its analysis. Its figures depend on the array.
set dac [read_file [file join $root benches dac.sp]]
set dac [regsub -all {\.include cells/(\S+)} $dac ".include [file join $root cells]/\\1"]
set header ".include \"[file join $run header.spice]\""
set title [lindex [split $dac \n] 0]
set body [join [lrange [split $dac \n] 1 end] \n]
set plain "$title\n$header\n$body"
set with [string map [list "\n.endc" "\n[join [seacdc::model::capacitance_lines xdac $devices] \n]\n.endc"] $plain]
foreach {name text} [list dac_plain $plain dac_print $with] {
    set log [run_deck $name $text]
    foreach figure {code_mv half_unit_code rounding_offset_code} {
        if {![regexp -line "^$figure = (\\S+)" $log -> value($name,$figure)]} {
            fail "no $figure in $name.log"
        }
    }
}

# The check can see a draw only if another seed moves these figures.
set header_text [read_file [file join $run header.spice]]
if {![regexp -line {^\.option seed=([0-9]+)} $header_text -> seed]} {
    fail "no seed in [file join $run header.spice]"
}
write_file other_seed.spice [regsub -line {^\.option seed=[0-9]+} $header_text ".option seed=[expr {$seed + 100}]"]
set other [string map [list [file join $run header.spice] [file join $folder other_seed.spice]] $plain]
set log [run_deck dac_other_seed $other]
if {![regexp -line {^half_unit_code = (\S+)} $log -> other_half]} {
    fail "no half_unit_code in dac_other_seed.log"
}
puts "half_unit_code = $other_half at seed [expr {$seed + 100}]"
if {$other_half == $value(dac_plain,half_unit_code)} {
    fail "another seed leaves the DAC deck's figures as they were, so they show no draw"
}

set moved 0
foreach figure {code_mv half_unit_code rounding_offset_code} {
    puts "$figure = $value(dac_plain,$figure) plain, $value(dac_print,$figure) printed"
    if {$value(dac_plain,$figure) != $value(dac_print,$figure)} {
        set moved 1
    }
}
puts "print_moves_draw = $moved"
if {$same > 1e-6 || $moved} {
    fail "the printed capacitances are not the array that was simulated"
}
