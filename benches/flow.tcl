namespace eval flow {
    variable corners {slow fast}
    variable counts {drc antenna slew capacitance fanout}
}

# OpenSTA gives 1e30 as the slack of a check that times nothing
proc flow::finite {value} {
    return [expr {[string is double -strict $value]
        && ![catch {expr {abs($value) < 1e29}} small] && $small}]
}

# READINGS
# Lines "reading KIND CORNER VALUE" from the OpenROAD sessions. A value that is
# not a finite number, or a reading given twice, is an error.
proc flow::readings {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![string match "reading *" $line]} {
            continue
        }
        if {[llength $line] != 4} {
            error "unreadable line \"$line\""
        }
        lassign $line -> kind corner value
        if {![finite $value]} {
            error "$kind at $corner reads \"$value\", not a finite number"
        }
        if {[dict exists $values $kind $corner]} {
            error "$kind at $corner is read twice"
        }
        dict set values $kind $corner $value
    }
    return $values
}

proc flow::reading {values kind corner} {
    if {![dict exists $values $kind $corner]} {
        error "no $kind reading at $corner"
    }
    return [dict get $values $kind $corner]
}

# Least value of one kind over the timing corners, each of which must be read
proc flow::worst {values kind} {
    variable corners
    set worst {}
    foreach corner $corners {
        set value [reading $values $kind $corner]
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

proc flow::violations {values} {
    variable counts
    set total 0
    foreach kind $counts {
        set value [reading $values $kind all]
        if {![string is entier -strict $value] || $value < 0} {
            error "$kind count reads \"$value\""
        }
        incr total $value
    }
    return $total
}

# POWER
# Total of OpenSTA's JSON power report, in watts, returned in microwatts
proc flow::power_uw {text} {
    package require json
    if {[catch {json::json2dict $text} report]} {
        error "power report is not JSON: $report"
    }
    if {![dict exists $report Total total]} {
        error "power report has no total"
    }
    set watts [dict get $report Total total]
    if {![finite $watts] || $watts < 0 || $watts >= 1} {
        error "total power reads \"$watts\""
    }
    return [expr {$watts * 1e6}]
}

proc flow::figures {timing power} {
    set values [readings $timing]
    return [list \
        setup_slack_ns [format %.3f [worst $values setup]] \
        hold_slack_ns [format %.3f [worst $values hold]] \
        violations [violations $values] \
        power_uw [format %.4g [power_uw $power]] \
        cell_count [reading $values cells all] \
        cell_area_um2 [format %.1f [reading $values cell_area all]] \
        die_area_um2 [format %.1f [reading $values die_area all]]]
}

# OPENROAD SESSIONS
proc flow::load {libraries results sdc} {
    define_corners {*}[dict keys $libraries]
    dict for {corner files} $libraries {
        foreach file $files {
            read_liberty -corner $corner $file
        }
    }
    read_db [file join $results 6_final.odb]
    read_sdc $sdc
    set_propagated_clock [all_clocks]
    read_spef [file join $results 6_final.spef]
}

proc flow::timing_session {libraries results sdc} {
    variable corners
    load $libraries $results $sdc
    check_setup -verbose

    foreach corner $corners {
        puts "reading setup $corner [sta::worst_slack -max -corner $corner]"
        puts "reading hold $corner [sta::worst_slack -min -corner $corner]"
        report_checks -path_delay min_max -corner $corner -format full_clock_expanded
    }

    # OpenSTA's violation counters crash in the fanout check unless a limit
    # report has run first in the session.
    report_check_types -max_slew -max_capacitance -max_fanout -violators
    puts "reading slew all [sta::max_slew_violation_count]"
    puts "reading capacitance all [sta::max_capacitance_violation_count]"
    puts "reading fanout all [sta::max_fanout_violation_count]"
    puts "reading antenna all [check_antennas]"

    # Detailed routing leaves its last violations as markers in the database
    set block [ord::get_db_block]
    set markers [$block findMarkerCategory DRC]
    if {$markers ne "NULL"} {
        puts "reading drc all [$markers getMarkerCount]"
    }

    set units [$block getDbUnitsPerMicron]
    set cells 0
    set area 0.0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master getType] eq "CORE"} {
            incr cells
            set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
        }
    }
    set die [$block getDieArea]
    puts "reading cells all $cells"
    puts "reading cell_area all $area"
    puts "reading die_area all [expr {double([$die dx]) * [$die dy] / $units / $units}]"
}

proc flow::power_session {libraries results sdc report} {
    load $libraries $results $sdc
    report_power
    report_power -format json -digits 6 > $report
}

# RUN
# Variables that the flow prints for print-NAME targets
proc flow::settings {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Z_]+): (.*)$} $line -> name value]} {
            dict set values $name [string trim $value]
        }
    }
    foreach name $names {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            error "the flow gives no $name"
        }
    }
    return $values
}

proc flow::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a command with its output in a log, and on failure shows the log's end
proc flow::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set lines [split [string trimright [read_text $log]] \n]
        puts [join [lrange $lines end-20 end] \n]
        error "[lindex $args 0] failed: see $log"
    }
}

proc flow::main {folder} {
    global env
    if {[catch {
        foreach name {FLOW_HOME PDK_ROOT} {
            if {![info exists env($name)] || ![file isdirectory $env($name)]} {
                error "$name is not set to a folder"
            }
        }
        set root [file dirname [file dirname [file normalize [info script]]]]
        set script [file normalize [info script]]
        set work [file join [file normalize $folder] orfs]
        set env(TMPDIR) /tmp
        set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work NUM_CORES=2]
        run [file join $folder flow.log] {*}$make

        set names {RESULTS_DIR SDC_FILE SLOW_LIB_FILES FAST_LIB_FILES}
        set settings [settings [exec {*}$make -s {*}[lmap name $names {string cat print- $name}]] $names]
        set env(FLOW_RESULTS) [dict get $settings RESULTS_DIR]
        set env(FLOW_SDC) [dict get $settings SDC_FILE]
        set env(FLOW_LIBRARIES) [dict create \
            slow [dict get $settings SLOW_LIB_FILES] fast [dict get $settings FAST_LIB_FILES]]
        set env(FLOW_SESSION) timing
        set timing_log [file join $folder timing.log]
        run $timing_log openroad -no_init -exit -threads 1 $script

        set env(FLOW_LIBRARIES) [dict create typical [file join $env(PDK_ROOT) \
            sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]]
        set env(FLOW_SESSION) power
        set env(FLOW_POWER) [file join [file normalize $folder] power.json]
        run [file join $folder power.log] openroad -no_init -exit -threads 1 $script

        set figures [figures [read_text $timing_log] [read_text $env(FLOW_POWER)]]
    } message]} {
        puts "error: flow bench cannot run: $message"
        return 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
    return 0
}

if {[info commands ::ord::get_db] ne "" && [info exists env(FLOW_SESSION)]} {
    # Inside OpenROAD, as started by flow::main
    switch -- $env(FLOW_SESSION) {
        timing {
            flow::timing_session $env(FLOW_LIBRARIES) $env(FLOW_RESULTS) $env(FLOW_SDC)
        }
        power {
            flow::power_session $env(FLOW_LIBRARIES) $env(FLOW_RESULTS) $env(FLOW_SDC) $env(FLOW_POWER)
        }
        default {
            error "unknown session $env(FLOW_SESSION)"
        }
    }
} elseif {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts "error: flow bench needs SIGNOFF_DIR"
        exit 1
    }
    exit [flow::main $env(SIGNOFF_DIR)]
}
