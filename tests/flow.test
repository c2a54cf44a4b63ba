package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches flow.tcl]

proc case {name} {
    return [flow::read_text [file join $::here cases $name]]
}

set timing [case flow_timing.txt]
set power [case flow_power.json]

proc picked {timing names} {
    set figures [flow::figures $timing $::power]
    return [lmap name $names {dict get $figures $name}]
}

# TIMING AND VIOLATIONS
test flow-1.1 {worst slacks over both corners and the sum of violations} {
    picked $timing {setup_slack_ns hold_slack_ns violations cell_count}
} {987.500 0.125 15 123}

test flow-1.2 {corners swapped give the same worst} {
    picked [string map {" slow " " fast " " fast " " slow "} $timing] {setup_slack_ns hold_slack_ns}
} {987.500 0.125}

test flow-1.3 {negative slack keeps its sign} {
    picked [string map {"hold slow 0.36" "hold slow -0.05"} $timing] {hold_slack_ns}
} {-0.050}

test flow-1.4 {missing corner is refused} -body {
    flow::figures [string map {"reading hold fast 0.125" ""} $timing] $power
} -returnCodes error -result {no hold reading at fast}

test flow-1.5 {garbled slack is refused} -body {
    flow::figures [string map {"setup slow 987.5" "setup slow nan"} $timing] $power
} -returnCodes error -result {setup at slow reads "nan", not a finite number}

test flow-1.6 {infinite slack of an untimed design is refused} -body {
    flow::figures [string map {"hold fast 0.125" "hold fast 1e+30"} $timing] $power
} -returnCodes error -result {hold at fast reads "1e+30", not a finite number}

test flow-1.7 {reading given twice is refused} -body {
    flow::figures "$timing\nreading drc all 0\n" $power
} -returnCodes error -result {drc at all is read twice}

test flow-1.8 {missing count is refused} -body {
    flow::figures [string map {"reading drc all 8" ""} $timing] $power
} -returnCodes error -result {no drc reading at all}

test flow-1.9 {fractional count is refused} -body {
    flow::figures [string map {"antenna all 4" "antenna all 4.5"} $timing] $power
} -returnCodes error -result {antenna count reads "4.5"}

test flow-1.10 {line with extra words is refused} -body {
    flow::figures [string map {"reading slew all 1" "reading slew all 1 2"} $timing] $power
} -returnCodes error -result {unreadable line "reading slew all 1 2"}

# POWER
test flow-2.1 {total power in microwatts} {
    format %.5g [flow::power_uw $power]
} {0.45502}

test flow-2.2 {cut report is refused} -body {
    flow::power_uw [case flow_power_cut.json]
} -returnCodes error -match glob -result {power report is not JSON*}

test flow-2.3 {report without a total is refused} -body {
    flow::power_uw [string map {Total Sum} $power]
} -returnCodes error -result {power report has no total}

test flow-2.4 {garbled total is refused} -body {
    flow::power_uw [string map {"\"total\": 4.550200e-07" "\"total\": \"-nan\""} $power]
} -returnCodes error -result {total power reads "-nan"}

# FLOW SETTINGS
test flow-3.1 {variables printed by the flow} {
    flow::settings "make: Entering directory '/flow'\nSLOW_LIB_FILES: /lib/a.lib /lib/b.lib \nRESULTS_DIR: /work/results\n" \
        {SLOW_LIB_FILES RESULTS_DIR}
} {SLOW_LIB_FILES {/lib/a.lib /lib/b.lib} RESULTS_DIR /work/results}

test flow-3.2 {empty variable is refused} -body {
    flow::settings "SDC_FILE: \nRESULTS_DIR: /work/results\n" {SDC_FILE RESULTS_DIR}
} -returnCodes error -result {the flow gives no SDC_FILE}

test flow-3.3 {failing tool is an error, and the end of its log is shown} -body {
    close [file tempfile log]
    flow::run $log sh -c {echo partial; exit 3}
} -cleanup {
    file delete $log
} -returnCodes error -match glob -result {sh failed: see *} -output "partial\n"

cleanupTests
