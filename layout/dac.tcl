set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout netlist.tcl]
source [file join $root layout place.tcl]

set out [place::output_folder $root]

namespace eval dac {
    # Height of each net's met2 track above its row's centre, in um. A track near a
    # plate's edge couples to the top-plate straps where they cross the gap between
    # rows, several times more than one at the centre. The MSB track, which serves
    # eight units of its row, takes the outer place, group 3 with four the centre,
    # and the fixed half, whose weight sets no code, what is left.
    variable track_offsets {F -0.42 7 -0.84 6 0.42 5 0.42 4 0.42 3 0 2 -0.84 1 0.42 0 0 M 0}
    variable precedence {7 6 5 4 3 2 1 0 F}           ;# collectors and their drops, outermost first
    variable strap 0.4                                ;# width of a top-plate column strap
}

# SUBCIRCUITS
# netlist::read takes one level, and the unit arrays repeat instance names, so each
# subcircuit is written to its own file and read alone.
proc dac::subcircuits {path folder} {
    file mkdir $folder
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set cells [dict create]
    set name ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [string tolower [lindex $words 1]]
            set ports {}
            set defaults [dict create]
            foreach word [lrange $words 2 end] {
                if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                    dict set defaults [string tolower $key] $value
                } else {
                    lappend ports [string toupper $word]
                }
            }
            set body {}
        } elseif {$first eq ".ends"} {
            set file [file join $folder $name.spice]
            set out [open $file w]
            puts $out [join $body \n]
            close $out
            dict set cells $name [dict create ports $ports defaults $defaults \
                devices [netlist::read $file]]
            set name ""
        } elseif {$name ne ""} {
            lappend body $line
        }
    }
    return $cells
}

# MIM leaves below an instance's model, as a list of {width length}
proc dac::leaves {cells model} {
    if {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
        error "a MIM device must be read with its sizes"
    }
    if {![dict exists $cells $model]} {
        return {}
    }
    set sizes {}
    set devices [dict get $cells $model devices]
    dict for {name device} $devices {
        set inner [dict get $device model]
        if {$inner eq "sky130_fd_pr__cap_mim_m3_1"} {
            lappend sizes [netlist::size $devices $name]
        } else {
            lappend sizes {*}[leaves $cells $inner]
        }
    }
    return $sizes
}

# Bottom-plate net, top-plate net and unit count of every capacitor instance of the cell
proc dac::capacitors {cells cell} {
    set groups {}
    set devices [dict get $cells $cell devices]
    dict for {name device} $devices {
        set model [dict get $device model]
        lassign [dict get $device nodes] top bottom
        if {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
            set sizes [list [netlist::size $devices $name]]
        } else {
            set sizes [leaves $cells $model]
        }
        if {[llength $sizes] > 0} {
            lappend groups [list $name $top $bottom $sizes]
        }
    }
    return $groups
}

# A group switch flattened, its parameters set from the instance and its inner
# nets named as signoff flattens them (xs7_bb)
proc dac::flatten {cells instance device} {
    set cell [dict get $device model]
    set ports [dict get $cells $cell ports]
    set values [dict merge [dict get $cells $cell defaults] [dict get $device params]]
    set map [dict create]
    foreach port $ports node [dict get $device nodes] {
        dict set map $port $node
    }
    set flat [dict create]
    set switches {}
    dict for {name inner} [dict get $cells $cell devices] {
        set params [dict get $inner params]
        foreach key {w l} {
            set value [dict get $params $key]
            if {[regexp {^\{(\w+)\}$} $value -> parameter]} {
                dict set params $key [dict get $values [string tolower $parameter]]
            }
        }
        set nodes [lmap node [dict get $inner nodes] {
            expr {[dict exists $map $node] ? [dict get $map $node] : "${instance}_$node"}
        }]
        set flat_name ${instance}_$name
        dict set flat $flat_name [dict create nodes $nodes model [dict get $inner model] params $params]
        lappend switches $flat_name $nodes
    }
    return [list $flat $switches]
}

# PLACEMENT
# Labels of one row of the given counts, each label spread evenly along the row
proc dac::spread {counts length} {
    set placed [dict map {label count} $counts {expr {0}}]
    set row {}
    for {set position 0} {$position < $length} {incr position} {
        set best ""
        dict for {label count} $counts {
            set deficit [expr {double($count) * ($position + 1) / $length - [dict get $placed $label]}]
            if {[dict get $placed $label] < $count && ($best eq "" || $deficit > $best_deficit + 1e-9)} {
                set best $label
                set best_deficit $deficit
            }
        }
        lappend row $best
        dict incr placed $best
    }
    return $row
}

# Active array of 19 rows of 27 units. Labels are the switched groups 7 to 0, F for the
# fixed half and M for the half unit's upper capacitor. The outer rows and columns hold
# only fixed units: there the top-plate bus and the ring change a unit's wiring, and a
# fixed unit's weight sets no code. Each row below the middle has a mirror row above it,
# reversed, so every switched group is symmetric about the centre unit, which holds the
# LSB. A row holds eight MSB units and eight of one other group (four of group 3), so
# that the met2 tracks cross about the same number of straps for each unit they serve.
proc dac::pattern {} {
    set rows 19
    set columns 27
    set inner [expr {$columns - 2}]

    # Rows 1 to 8 from the bottom: the second group of the row and its count
    set extras {6 8 5 8 6 8 4 8 6 8 5 8 6 8 3 4}
    set pattern [list [lrepeat $columns F]]
    for {set r 1} {$r < 9} {incr r} {
        lassign [lrange $extras [expr {2 * $r - 2}] [expr {2 * $r - 1}]] extra count
        set counts [dict create 7 8 $extra $count]
        set fixed [expr {$inner - [tcl::mathop::+ {*}[dict values $counts]]}]
        set row [spread [dict merge [dict create F $fixed] $counts] $inner]
        lappend pattern [concat F $row F]
    }
    set mirror [lmap row [lreverse $pattern] {lreverse $row}]

    # The half unit's upper capacitor sits in the bottom row. It only shifts the
    # rounding, and its mirror stays fixed (XFD).
    lset pattern 0 13 M

    set middle [lrepeat $columns F]
    foreach {c label} {13 0 12 1 14 1 4 2 22 2 9 2 17 2} {
        lset middle $c $label
    }
    return [concat $pattern [list $middle] $mirror]
}

# Every group but F and M must have its centroid on the centre unit
proc dac::check_pattern {pattern counts} {
    set found [dict create]
    set moments [dict create]
    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set label [lindex $pattern $r $c]
            dict incr found $label
            dict lappend moments $label [list [expr {2 * $r - $rows + 1}] [expr {2 * $c - $columns + 1}]]
        }
    }
    foreach label [dict keys $counts] {
        set want [dict get $counts $label]
        set have [expr {[dict exists $found $label] ? [dict get $found $label] : 0}]
        if {$have != $want} {
            error "array is drawn for $have units of $label, netlist has $want"
        }
        if {$label in {F M}} {
            continue
        }
        set sum_r 0
        set sum_c 0
        foreach moment [dict get $moments $label] {
            incr sum_r [lindex $moment 0]
            incr sum_c [lindex $moment 1]
        }
        if {$sum_r != 0 || $sum_c != 0} {
            error "group $label is not centred"
        }
    }
    if {[dict size $found] != [dict size $counts]} {
        error "the array holds labels [lsort [dict keys $found]], the netlist [lsort [dict keys $counts]]"
    }
}

# ARRAY
# Units in slots of the plate's size plus 1.25 um, inside one ring of dummies whose
# plates are on VSS and joined in met3. Top plates are joined by a met4 strap over
# each column and a met4 bus in the gap under the top ring row, which leaves the array
# on the right. Bottom plates drop by via2 to met2 tracks under their row, which run
# left under the ring to one met3 collector a net. The top plate never crosses a
# bottom-plate wire, and the met2 tracks lie under the plates except in the gaps
# between columns, where no met4 runs. The half unit's upper capacitor gets a via
# down to met1 in place of a track. Returns the left end of the top bus, its lower
# and upper edges, the right edge of the ring and the place of that via.
proc dac::array {cell pattern nets x0 y0 drop_y} {
    variable track_offsets
    variable precedence
    variable strap
    lassign [lindex [place::shape $cell metal3] 0] lx1 ly1 lx2 ly2
    set fours [lsort -real -index 0 [place::shape $cell metal4]]
    lassign [lindex $fours 0] px1 py1 px2 py2
    lassign [lindex $fours 1] sx1 sy1 sx2 sy2
    set rows [llength $pattern]
    set columns [llength [lindex $pattern 0]]
    set pitch_x [expr {$lx2 - $lx1 + 1.25}]
    set pitch_y [expr {$ly2 - $ly1 + 1.25}]
    set via_x [expr {($px2 + $sx1) / 2.0}]

    # UNITS AND DUMMIES
    set track_end [dict create]
    for {set r 0} {$r < $rows + 2} {incr r} {
        for {set c 0} {$c < $columns + 2} {incr c} {
            set ox [place::grid [expr {$x0 + $c * $pitch_x - $lx1}]]
            set oy [place::grid [expr {$y0 + $r * $pitch_y - $ly1}]]
            place::instance $cell $ox $oy
            set ring [expr {$r == 0 || $c == 0 || $r == $rows + 1 || $c == $columns + 1}]
            if {$ring} {
                place::rect m4 [expr {$ox + $px2 - 0.1}] [expr {$oy - 1.0}] [expr {$ox + $sx1 + 0.1}] [expr {$oy + 1.0}]
                if {($r == 0 || $r == $rows + 1) && $c < $columns + 1} {
                    place::rect m3 [expr {$ox + $lx2 - 0.1}] [expr {$oy + $ly1}] \
                        [expr {$ox + $lx1 + $pitch_x + 0.1}] [expr {$oy + $ly2}]
                }
                if {($c == 0 || $c == $columns + 1) && $r < $rows + 1} {
                    place::rect m3 [expr {$ox + $lx1}] [expr {$oy + $ly2 - 0.1}] \
                        [expr {$ox + $lx2}] [expr {$oy + $ly1 + $pitch_y + 0.1}]
                }
                continue
            }
            set row [lindex $pattern [expr {$r - 1}]]
            set offsets [lmap label [lsort -unique $row] {dict get $track_offsets $label}]
            if {[llength [lsort -unique -real $offsets]] < [llength $offsets]} {
                error "row $r holds nets [lsort -unique $row] whose tracks coincide"
            }
            set label [lindex $row [expr {$c - 1}]]
            set y [expr {$oy + [dict get $track_offsets $label]}]
            place::centred [expr {$ox + $via_x}] $y 0.28 0.28
            sky130::via2_draw
            if {$label eq "M"} {
                place::via1 [expr {$ox + $via_x}] $y ns
                set middle [list [expr {$ox + $via_x}] $y]
                continue
            }
            dict set track_end $label,$y [expr {$ox + $via_x + 0.14}]
        }
    }

    # COLLECTORS
    # One met3 line a net, left of the ring, far enough from the dummies' plates
    # (capm.11), from its drop up to its highest track
    set collector_x [dict create]
    set index 0
    foreach label [lreverse $precedence] {
        dict set collector_x $label [expr {$x0 - 2.0 - $index * 1.0}]
        incr index
    }
    set highest [dict create]
    dict for {key end} $track_end {
        lassign [split $key ,] label y
        set x [dict get $collector_x $label]
        place::rect m2 [expr {$x - 0.14}] [expr {$y - 0.07}] $end [expr {$y + 0.07}]
        place::centred $x $y 0.28 0.28
        sky130::via2_draw
        if {![dict exists $highest $label] || $y > [dict get $highest $label]} {
            dict set highest $label $y
        }
    }
    set index 0
    foreach label $precedence {
        set x [dict get $collector_x $label]
        set y [expr {$drop_y - $index * 1.0}]
        place::rect m3 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {[dict get $highest $label] + 0.3}]
        place::drop [dict get $nets $label] $x $y m3
        incr index
    }

    # Ring to VSS by a met3 tab under its lower left dummy
    set tab_x [expr {$x0 + 0.5}]
    set y [expr {$drop_y - $index * 1.0}]
    place::rect m3 [expr {$tab_x - 0.3}] [expr {$y - 0.3}] [expr {$tab_x + 0.3}] [expr {$y0 + 0.5}]
    place::drop VSS $tab_x $y m3

    # TOP PLATE
    set bus_low [expr {$y0 + $rows * $pitch_y - $ly1 + $sy2 + 0.3}]
    set bus_high [expr {$y0 + ($rows + 1) * $pitch_y - $ly1 + $sy1 - 0.3}]
    set first_y [expr {$y0 + $pitch_y - $ly1 + $py1}]
    for {set c 1} {$c <= $columns} {incr c} {
        set ox [place::grid [expr {$x0 + $c * $pitch_x - $lx1}]]
        set centre [expr {$ox + ($px1 + $px2) / 2.0}]
        place::rect m4 [expr {$centre - $strap / 2.0}] $first_y [expr {$centre + $strap / 2.0}] $bus_high
    }
    set left [expr {$x0 + $pitch_x - $lx1 + $px1}]
    set ring_right [expr {$x0 + ($columns + 2) * $pitch_x - 1.25}]
    return [list $left $bus_low $bus_high $ring_right {*}$middle]
}

# A row right of the spines. place::finish runs a track from its left end to the
# spine, so each track is drawn here from its spine out to the row's right end, and
# finish is left the piece at the spine, where it places the via and extends the
# spine. The track of the net to skip is left out, and its right end returned.
proc dac::beside {cell body units x0 y0 skip} {
    set right $place::right
    set place::right 0
    set before [llength $place::tracks]
    place::row $cell $body $units $x0 $y0
    set row_right $place::right
    set place::right [expr {max($right, $row_right)}]
    set kept [lrange $place::tracks 0 [expr {$before - 1}]]
    set skipped {}
    foreach track [lrange $place::tracks $before end] {
        lassign $track net track_y track_x
        if {$net eq $skip} {
            set skipped [list [expr {$track_x + 0.3}] $track_y]
            continue
        }
        set spine [dict get $place::spine_x $net]
        place::rect m3 $spine [expr {$track_y - 0.25}] $row_right [expr {$track_y + 0.25}]
        lappend kept [list $net $track_y [expr {$spine - 0.45}]]
    }
    set place::tracks $kept
    return $skipped
}

# NETLIST
set cells [dac::subcircuits [file join $root cells dac.spice] [file join $out dac_cells netlist]]
set top [dict get $cells dac devices]

load dac -silent
place::begin dac [file join $out dac_cells]

# CAPACITOR GROUPS
# The array holds every unit whose upper plate is TOP. Units with both plates on VSS
# are the ring, and the half unit's lower capacitor is drawn on its own.
set counts [dict create]
set nets [dict create]
set ring_count 0
set unit_size ""
set lower ""
foreach group [dac::capacitors $cells dac] {
    lassign $group name upper bottom sizes
    if {$upper eq "VSS" && $bottom eq "VSS"} {
        incr ring_count [llength $sizes]
    } elseif {$upper eq "TOP"} {
        if {[regexp {^XG([0-7])$} $name -> bit]} {
            set label $bit
        } elseif {[string match XF* $name]} {
            set label F
        } elseif {$name eq "XH0"} {
            set label M
        } else {
            error "$name on TOP is in no group"
        }
        dict incr counts $label [llength $sizes]
        if {[dict exists $nets $label] && [dict get $nets $label] ne $bottom} {
            error "group $label has bottom plates on [dict get $nets $label] and $bottom"
        }
        dict set nets $label $bottom
    } else {
        if {$lower ne ""} {
            error "$name and $lower are both outside the array"
        }
        set lower $name
        continue
    }
    foreach size $sizes {
        if {$unit_size eq ""} {
            set unit_size $size
        } elseif {$size ne $unit_size} {
            error "$name has a unit of $size, the array's is $unit_size"
        }
    }
}
set pattern [dac::pattern]
dac::check_pattern $pattern $counts
set rows [llength $pattern]
set columns [llength [lindex $pattern 0]]
if {$ring_count != 2 * ($rows + $columns + 2)} {
    error "a ring around $rows x $columns units needs [expr {2 * ($rows + $columns + 2)}] dummies, netlist has $ring_count"
}

# SWITCHES BY GROUP
# Each group's switch and its gate logic, MSB first along every row. The rows start
# level with the array. The array's straps to the spines, the top switch and the half
# unit lie below them, so that no track of a row crosses the spines at their height.
set devices [dict create]
set all_switches {}
set spine_nets {}
foreach bit {7 6 5 4 3 2 1 0} {
    lassign [dac::flatten $cells XS$bit [netlist::device $top XS$bit]] flat switches
    set devices [dict merge $devices $flat]
    lappend all_switches {*}$switches
    foreach {name nodes} $switches {
        foreach node $nodes {
            if {$node ni $spine_nets} {lappend spine_nets $node}
        }
    }
}

# FIXED HALF, HALF UNIT AND PHASE LOGIC
set switches {}
dict for {name device} $top {
    set model [dict get $device model]
    if {[string match *fet_01v8 $model] && $name ni {XTS XMR}} {
        lappend switches $name [dict get $device nodes]
        foreach node [dict get $device nodes] {
            if {$node ni $spine_nets} {lappend spine_nets $node}
        }
    }
}
set devices [dict merge $devices $top]
place::switch_rows $devices [concat $all_switches $switches] 0

# SPINES
# Bottom-plate nets last, nearest the array. TOP and the half unit's middle node have
# no spine.
set ports {VX VREF VCMC SAMPLE B7 B6 B5 B4 B3 B2 B1 B0 VDD VSS}
set switched [lmap bit {7 6 5 4 3 2 1 0} {dict get $nets $bit}]
set lower_nets [dict get $top $lower nodes]
set plates [concat $switched [lindex $lower_nets 1] [dict get $nets F] VSS]
set middle_net [dict get $nets M]
set order {}
foreach net [concat $ports $spine_nets TOPON $plates] {
    if {$net ni $order && $net ni $plates} {lappend order $net}
}
foreach net $plates {
    if {$net ni $order} {lappend order $net}
}
set spine_right [place::spines $order]

# CAPACITOR ARRAY
set unit [place::mim {*}$unit_size]
set x [expr {$spine_right + 14}]
lassign [dac::array $unit $pattern $nets $x 1.0 -1.5] bus_left bus_low bus_high ring_right middle_x middle_y

# TOP SWITCH
# Below the array's right end, on the comparator's side. Its drain reaches the top
# bus in met4 up the right side, so TOP leaves no track toward the spines.
lassign [netlist::size $top XTS] width length
set cell [place::mos sky130_fd_pr__nfet_01v8 $width $length]
lassign [dict get $top XTS nodes] drain gate source body
lassign [dac::beside $cell $body [list [list $gate $source $drain]] [expr {$ring_right + 2.0}] -45 $drain] \
    drain_x drain_y
place::centred $drain_x $drain_y 0.6 0.6
paint m3
place::via3 $drain_x $drain_y
place::rect m4 $bus_left $bus_low [expr {$drain_x + 0.4}] $bus_high
place::rect m4 [expr {$drain_x - 0.4}] [expr {$drain_y - 0.4}] [expr {$drain_x + 0.4}] $bus_high
box values [place::um [expr {$drain_x - 0.4}]] [place::um $bus_low] [place::um [expr {$drain_x + 0.4}]] [place::um $bus_high]
label TOP c m4
port make [expr {[llength $ports] + 1}]

# HALF UNIT
# The middle node floats through the conversion, and its capacitance to anything but
# the two capacitors takes from the half unit's weight, which the lower capacitor is
# sized for. So it runs in met1 straight down from the upper capacitor to the lower
# one below the array, and in met4 on to its reset switch.
lassign [netlist::size $top $lower] width length
set lower_cell [place::mim $width $length]
lassign [lindex [place::shape $lower_cell metal3] 0] hx1 hy1 hx2 hy2
lassign [lindex [lsort -real -index 0 [place::shape $lower_cell metal4]] 0] hpx1 hpy1 hpx2 hpy2
set stack_y -2.0
set lower_x [place::grid [expr {$middle_x + 4.0}]]
set lower_y [place::grid [expr {$stack_y}]]
place::instance $lower_cell $lower_x $lower_y
place::rect m1 [expr {$middle_x - 0.15}] [expr {$stack_y - 0.15}] [expr {$middle_x + 0.15}] $middle_y
place::via1 $middle_x $stack_y ns
place::centred $middle_x $stack_y 0.6 0.6
paint m2
paint m3
place::via2 $middle_x $stack_y
place::via3 $middle_x $stack_y
place::rect m4 [expr {$middle_x - 0.3}] [expr {$stack_y - 0.2}] [expr {$lower_x + $hpx1 + 0.3}] [expr {$stack_y + 0.2}]

# Lower plate down to its strap, clear of the collectors' drops
set both_x [expr {$lower_x + $hx2 - 0.5}]
set both_y -24.0
place::rect m3 [expr {$both_x - 0.3}] [expr {$both_y - 0.3}] [expr {$both_x + 0.3}] [expr {$lower_y + $hy1 + 0.1}]
place::drop [lindex $lower_nets 1] $both_x $both_y m3

# Reset switch right under the middle node, above the top switch's tracks
lassign [netlist::size $top XMR] width length
set cell [place::mos sky130_fd_pr__nfet_01v8 $width $length]
lassign [dict get $top XMR nodes] drain gate source body
lassign [dac::beside $cell $body [list [list $gate $source $drain]] [expr {$middle_x - 3.0}] -21 $drain] \
    reset_x reset_y
place::centred $reset_x $reset_y 0.6 0.6
paint m3
place::via3 $reset_x $reset_y
place::rect m4 [expr {$middle_x - 0.3}] [expr {$reset_y - 0.3}] [expr {$middle_x + 0.3}] $stack_y
place::rect m4 [expr {min($middle_x, $reset_x) - 0.3}] [expr {$reset_y - 0.3}] \
    [expr {max($middle_x, $reset_x) + 0.3}] [expr {$reset_y + 0.3}]
box values [place::um [expr {$middle_x - 0.3}]] [place::um [expr {$stack_y - 6.0}]] [place::um [expr {$middle_x + 0.3}]] [place::um [expr {$stack_y - 5.0}]]
label $middle_net c m4

set inner {}
foreach net $plates {
    if {$net ne "VSS"} {lappend inner $net $net}
}
place::finish $ports $inner
gds write [file join $out dac.gds]
quit -noprompt
