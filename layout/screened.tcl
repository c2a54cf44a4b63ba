namespace eval screened {}

# The kit's technology as installed orders cap1, the MIM top plate, after every metal
# in its extraction plane order, so the metal4 over a unit couples straight through to
# its metal3 bottom plate. This copy moves cap1 between metal3 and metal4 and changes
# nothing else.
proc screened::tech {source target} {
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel

    set order {}
    set first -1
    set index 0
    foreach line $lines {
        if {[regexp {^\s*planeorder\s+(\S+)\s+(\d+)\s*$} $line -> plane position]} {
            if {$first < 0} {
                set first $index
            }
            lappend order [list $position $plane]
        } elseif {[regexp {^\s*planeorder\s} $line]} {
            error "$source: unread plane order line: $line"
        }
        incr index
    }
    set planes [lmap entry [lsort -integer -index 0 $order] {lindex $entry 1}]
    foreach plane {metal3 metal4 cap1} {
        if {[llength [lsearch -all -exact $planes $plane]] != 1} {
            error "$source: plane order names $plane [llength [lsearch -all -exact $planes $plane]] times"
        }
    }
    set planes [lsearch -all -inline -not -exact $planes cap1]
    set planes [linsert $planes [expr {[lsearch -exact $planes metal3] + 1}] cap1]

    set output {}
    set index 0
    foreach line $lines {
        if {![regexp {^\s*planeorder\s} $line]} {
            lappend output $line
        } elseif {$index == $first} {
            set position 0
            foreach plane $planes {
                lappend output " planeorder $plane $position"
                incr position
            }
        }
        incr index
    }
    set channel [open $target w]
    puts -nonewline $channel [join $output \n]
    close $channel
    return $planes
}

# Flat capacitance-only extraction of one cell of a GDS, ports in the layout's own
# port order. Returns the netlist that Magic wrote, with its subcircuit named cell_flat.
proc screened::extract {gds cell tech folder} {
    file mkdir $folder
    set gds [file normalize $gds]
    set tech [file normalize $tech]
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "crashbackups stop" \
        "drc off" \
        "ext2spice scale off" \
        "gds read $gds" \
        "if {\[cellname list exists $cell\] eq 0} {puts \"EXTRACT FAILED: no cell $cell\"; quit -noprompt}" \
        "load $cell" \
        "select top cell" \
        "flatten ${cell}_flat" \
        "load ${cell}_flat" \
        "extract do local" \
        "extract no resistance" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice hierarchy off" \
        "ext2spice subcircuit top on" \
        "ext2spice cthresh 0" \
        "ext2spice -o ${cell}_flat.spice" \
        "puts \"EXTRACT DONE\"" \
        "quit -noprompt"] \n]
    close $channel

    # Magic exits 0 after a script error, so its last word and the netlist are the test
    set raw [file join $folder ${cell}_flat.spice]
    file delete -force $raw
    set log [file join $folder extract.log]
    set here [pwd]
    cd $folder
    try {
        exec magic -dnull -noconsole -rcfile /dev/null -T $tech extract.tcl < /dev/null > extract.log 2>@1
    } finally {
        cd $here
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^EXTRACT DONE$} $text] || ![file exists $raw]} {
        error "Magic did not extract $cell from $gds; see $log"
    }
    return $raw
}

# The subcircuit under the cell's own name, with a first line that says what it is
proc screened::netlist {raw cell target} {
    set channel [open $raw r]
    set text [read $channel]
    close $channel
    set count [regsub -line "^\\.subckt ${cell}_flat( |\$)" $text ".subckt $cell\\1" text]
    if {$count != 1} {
        error "$raw: no subcircuit ${cell}_flat"
    }
    if {![regexp -line {^X\S*\s} $text]} {
        error "$raw: no devices"
    }
    set channel [open $target w]
    puts $channel "* $cell, capacitance extracted by Magic with the MIM top plate between metal3 and metal4"
    puts -nonewline $channel [regsub {^\*[^\n]*\n} $text {}]
    close $channel
}

# Wiring capacitance between two nets, in farads, from a netlist's C lines
proc screened::coupling {path first second} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set total 0.0
    foreach line $lines {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([fpnu]?)\s*(\$.*)?$} $line -> a b value suffix]} {
            if {[regexp -nocase {^C} $line]} {
                error "$path: unread capacitor line: $line"
            }
            continue
        }
        set nets [lsort [list [string toupper $a] [string toupper $b]]]
        if {$nets eq [lsort [list [string toupper $first] [string toupper $second]]]} {
            set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
            set total [expr {$total + $value * $scale}]
        }
    }
    return $total
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh layout/screened.tcl GDS CELL NETLIST"
        exit 2
    }
    lassign $argv gds cell target
    set folder [file join [file dirname $target] screened]
    set tech [file join $folder sky130A.tech]
    file mkdir $folder
    screened::tech [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech] $tech
    screened::netlist [screened::extract $gds $cell $tech $folder] $cell $target
}
