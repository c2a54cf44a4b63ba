set root [file normalize [file join [file dirname [info script]] ..]]

proc stop {message} {
    puts stderr "logic: $message"
    exit 2
}

foreach name {SIGNOFF_DIR PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        stop "$name is not set"
    }
}
set folder [file normalize $::env(SIGNOFF_DIR)]
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

# SOURCES
# The gate netlist has no timescale and takes the cell library's, so the library
# comes first. The RTL comes last and takes the testbench's.
set model [file join $root model seacdc_model.sv]
set views {rtl gate}
set benches {logic_tb reset_tb}
set netlist [list [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] \
                 [file join $root build ctrl ctrl.v]]
set flags(rtl) {}
set flags(gate) {-DFUNCTIONAL -DUNIT_DELAY=#1}
set counts(logic_tb) {failures frames_checked codes_checked}
set counts(reset_tb) {failures unknown_outputs}

proc sources {view bench} {
    global root model netlist
    set testbench [file join $root benches $bench.sv]
    if {$view eq "rtl"} {
        return [list $testbench $model [file join $root rtl ctrl.sv]]
    }
    return [concat $netlist [list $model $testbench]]
}

foreach view $views {
    foreach bench $benches {
        foreach file [sources $view $bench] {
            if {![file exists $file]} {
                stop "$file is missing"
            }
        }
    }
}

# RUN
# Returns the log of one simulation. A compiler or simulator that fails, or a log
# without each count exactly once, stops the bench.
proc simulate {view bench} {
    global folder flags counts
    set image [file join $folder $view.$bench.vvp]
    set log [file join $folder $view.$bench.log]
    if {[catch {exec iverilog -g2012 {*}$flags($view) -s $bench -o $image \
                    {*}[sources $view $bench] >& $log.compile} message]} {
        stop "iverilog failed on $bench ($view), see $log.compile"
    }
    if {[catch {exec vvp -n $image >& $log} message]} {
        stop "vvp failed on $bench ($view), see $log"
    }

    set channel [open $log]
    set text [read $channel]
    close $channel
    set result {}
    foreach name $counts($bench) {
        set found [regexp -all -inline -line "^$name = (\[0-9\]+)\$" $text]
        if {[llength $found] != 2} {
            stop "$bench ($view) printed $name [expr {[llength $found] / 2}] times, see $log"
        }
        dict set result $name [lindex $found 1]
    }
    foreach line [lrange [regexp -all -inline -line {^(?:FAIL|UNKNOWN) .*$} $text] 0 9] {
        puts stderr "$view $bench: $line"
    }
    return $result
}

set total(failures) 0
set total(unknown_outputs) 0
foreach view $views {
    set bench_result [simulate $view logic_tb]
    set reset_result [simulate $view reset_tb]
    set failures [expr {[dict get $bench_result failures] + [dict get $reset_result failures]}]
    set unknown [dict get $reset_result unknown_outputs]
    puts "${view}_failures = $failures"
    puts "${view}_unknown_outputs = $unknown"
    puts "${view}_frames_checked = [dict get $bench_result frames_checked]"
    puts "${view}_codes_checked = [dict get $bench_result codes_checked]"
    incr total(failures) $failures
    incr total(unknown_outputs) $unknown
}

puts "failures = $total(failures)"
puts "unknown_outputs = $total(unknown_outputs)"
