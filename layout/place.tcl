namespace eval place {
    variable top ""
    variable folder ""
    variable cells [dict create]   ;# generator parameters to cell name
    variable shapes [dict create]  ;# cell name to its terminal shapes
    variable tracks {}             ;# net y x, met3 from x to the net's spine
    variable straps {}             ;# net y x, met2 from the net's spine to x
    variable spine_x [dict create]
    variable right 0               ;# right edge of the transistor rows
}

# GEOMETRY
proc place::grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc place::um {value} {
    return [format %.3fum [place::grid $value]]
}

proc place::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place::centred {x y width height} {
    set x [grid $x]
    set y [grid $y]
    set half_width [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    box values [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]] \
        [um [expr {$x + $half_width}]] [um [expr {$y + $half_height}]]
}

# Via1 with its extra metal1 enclosure along the terminal (ns or ew); metal2
# always runs north and south into a stub.
proc place::via1 {x y along} {
    centred $x $y 0.26 0.26
    paint via1
    box grow n 0.05um
    box grow s 0.05um
    paint m2
    box grow n -0.05um
    box grow s -0.05um
    if {$along eq "ns"} {
        box grow n 0.05um
        box grow s 0.05um
    } else {
        box grow e 0.05um
        box grow w 0.05um
    }
    paint m1
}

proc place::via2 {x y} {
    centred $x $y 0.28 0.28
    sky130::via2_draw
}

proc place::via3 {x y} {
    centred $x $y 0.32 0.32
    sky130::via3_draw
}

# Folder for the GDS and cell files, build/layout unless LAYOUT_OUT names another
proc place::output_folder {root} {
    if {[info exists ::env(LAYOUT_OUT)]} {
        set out $::env(LAYOUT_OUT)
    } else {
        set out [file join $root build layout]
    }
    file mkdir $out
    return $out
}

# DEVICE CELLS
proc place::begin {name path} {
    variable top $name
    variable folder $path
    file mkdir $path
    addpath $path
}

# Generator cell for these parameters, drawn once and saved so that its shapes can be read
proc place::generate {device args} {
    variable cells
    variable top
    variable folder
    set key [list $device {*}$args]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set name [magic::gencell_makecell sky130::$device {*}$args]
    load $name -silent
    save [file join $folder $name]
    load $top -silent
    dict set cells $key $name
    read_shapes $name [file join $folder $name.mag]
    return $name
}

proc place::mos {model width length} {
    return [generate $model w $width l $length nf 1 guard 1 viagt 100 topc 0]
}

proc place::resistor {width length} {
    set widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    foreach {value suffix} $widths {
        if {abs($width - $value) < 1e-6} {
            return [generate sky130_fd_pr__res_high_po_$suffix l $length guard 1 viagt 100]
        }
    }
    error "no res_high_po generator for w=$width"
}

proc place::mim {width length} {
    return [generate sky130_fd_pr__cap_mim_m3_1 w $width l $length]
}

# Rectangles of a saved cell in um, grouped into touching shapes for each metal
proc place::read_shapes {name path} {
    variable shapes
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set groups {metal1 {metal1 viali} metal3 {metal3 via3} metal4 {metal4 via3 mimcapcontact}}
    set rects [dict create]
    set layer ""
    set bbox {}
    foreach line $lines {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 200.0}}]
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set bbox [lmap value [list $x1 $y1 $x2 $y2] {expr {$value / 200.0}}]
        }
    }

    set result [dict create bbox $bbox]
    foreach {metal layers} $groups {
        set all {}
        foreach layer $layers {
            if {[dict exists $rects $layer]} {
                lappend all {*}[dict get $rects $layer]
            }
        }
        dict set result $metal [merge $all]
    }
    dict set shapes $name $result
}

# Bounding boxes of the groups of touching rectangles
proc place::merge {rects} {
    set count [llength $rects]
    set owner {}
    for {set i 0} {$i < $count} {incr i} {
        lappend owner $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                set from [lindex $owner $j]
                set to [lindex $owner $i]
                set owner [lmap value $owner {expr {$value == $from ? $to : $value}}]
            }
        }
    }
    set boxes [dict create]
    foreach rect $rects group $owner {
        lassign $rect x1 y1 x2 y2
        if {[dict exists $boxes $group]} {
            lassign [dict get $boxes $group] bx1 by1 bx2 by2
            set rect [list [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}] \
                [expr {max($x2, $bx2)}] [expr {max($y2, $by2)}]]
        }
        dict set boxes $group $rect
    }
    return [dict values $boxes]
}

proc place::shape {cell key} {
    variable shapes
    return [dict get $shapes $cell $key]
}

# Metal1 of a MOS finger: the guard ring's top side, the gate contact below the
# channel, and the source and drain on the left and right
proc place::mos_terminals {cell} {
    set boxes [lsort -real -index 3 [shape $cell metal1]]
    if {[llength $boxes] != 4} {
        error "$cell: expected 4 metal1 shapes, found [llength $boxes]"
    }
    set ring [lindex $boxes end]
    set rest [lsort -real -index 1 [lrange $boxes 0 end-1]]
    set gate [lindex $rest 0]
    lassign [lsort -real -index 0 [lrange $rest 1 end]] source drain
    return [dict create ring $ring gate $gate source $source drain $drain]
}

proc place::resistor_terminals {cell} {
    set boxes [lsort -real -index 3 [shape $cell metal1]]
    if {[llength $boxes] != 3} {
        error "$cell: expected 3 metal1 shapes, found [llength $boxes]"
    }
    lassign $boxes bottom top ring
    return [dict create ring $ring bottom $bottom top $top]
}

proc place::instance {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# TRANSISTOR ROWS
# Fingers side by side with their guard rings shared. Each row has a channel of
# met3 tracks below for gates and one above for sources, drains and the well, each
# terminal reaching its track by a met2 stub. Units are {gate source drain}, or
# {bottom top} for a resistor. Returns the top of the row.
proc place::row {cell body units x0 y0} {
    variable tracks
    variable right
    lassign [shape $cell bbox] bx1 by1 bx2 by2
    set pitch [expr {$bx2 - $bx1}]
    set resistor [expr {[llength [lindex $units 0]] == 2}]
    if {$resistor} {
        set terminals [resistor_terminals $cell]
    } else {
        set terminals [mos_terminals $cell]
    }

    # Nets of each channel
    set below {}
    set above [list $body]
    foreach unit $units {
        if {$resistor} {
            lassign $unit bottom top
            set low [list $bottom]
            set high [list $top]
        } else {
            lassign $unit gate source drain
            set low [list $gate]
            set high [list $source $drain]
        }
        foreach net $low {
            if {$net ni $below} {lappend below $net}
        }
        foreach net $high {
            if {$net ni $above} {lappend above $net}
        }
    }

    set low_y [dict create]
    set index 0
    foreach net $below {
        dict set low_y $net [expr {$y0 + 0.75 + $index}]
        incr index
    }
    set device_bottom [expr {$y0 + [llength $below] + 1.5}]
    set cy [grid [expr {$device_bottom - $by1}]]
    set device_top [expr {$cy + $by2}]
    set high_y [dict create]
    set index 0
    foreach net $above {
        dict set high_y $net [expr {$device_top + 1.25 + $index}]
        incr index
    }
    set row_top [expr {$device_top + 1.25 + [llength $above] + 0.75}]

    set left [expr {$x0 + 1.5}]
    set reach [dict create]
    set i 0
    foreach unit $units {
        set ox [grid [expr {$left + $i * $pitch - $bx1}]]
        instance $cell $ox $cy
        if {$resistor} {
            lassign $unit bottom top
            set ups [list top $top]
            set downs [list bottom $bottom]
        } else {
            lassign $unit gate source drain
            set ups [list source $source drain $drain]
            set downs [list gate $gate]
        }
        foreach {terminal net} $ups {
            lassign [dict get $terminals $terminal] x1 y1 x2 y2
            set x [expr {$ox + ($x1 + $x2) / 2.0}]
            if {$resistor} {
                set y [expr {$cy + ($y1 + $y2) / 2.0}]
            } else {
                set y [expr {$cy + $y2 - 0.13}]
            }
            via1 $x $y ns
            set track [dict get $high_y $net]
            rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track
            via2 $x $track
            dict lappend reach $net $x
        }
        foreach {terminal net} $downs {
            lassign [dict get $terminals $terminal] x1 y1 x2 y2
            set x [expr {$ox + ($x1 + $x2) / 2.0}]
            if {$resistor} {
                set y [expr {$cy + ($y1 + $y2) / 2.0}]
                via1 $x $y ns
            } else {
                set y [expr {$cy + ($y1 + $y2) / 2.0 - 0.04}]
                via1 $x $y ew
            }
            set track [dict get $low_y $net]
            rect m2 [expr {$x - 0.13}] $track [expr {$x + 0.13}] $y
            via2 $x $track
            dict lappend reach $net,low $x
        }
        incr i
    }
    set row_right [expr {$left + [llength $units] * $pitch}]

    # Well or substrate ties along the top side of the rings, taken out at both ends
    lassign [dict get $terminals ring] x1 y1 x2 y2
    set ring_low [expr {$cy + $y1}]
    set ring_high [expr {$cy + $y2}]
    rect m1 [expr {$left - 1.3}] $ring_low [expr {$row_right + 1.3}] $ring_high
    foreach x [list [expr {$left - 0.9}] [expr {$row_right + 0.9}]] {
        set y [expr {($ring_low + $ring_high) / 2.0}]
        via1 $x $y ew
        set track [dict get $high_y $body]
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track
        via2 $x $track
        dict lappend reach $body $x
    }

    foreach net $above {
        lappend tracks [list $net [dict get $high_y $net] [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.3}]]
    }
    foreach net $below {
        lappend tracks [list $net [dict get $low_y $net] [expr {[tcl::mathfunc::min {*}[dict get $reach $net,low]] - 0.3}]]
    }
    set right [expr {max($right, $row_right + 1.5)}]
    return [grid [expr {$row_top + 1.0}]]
}

# Switches and small logic, nets as {drain gate source body} for each instance name.
# Fingers are at most 4 um, grouped into one row for each model, finger size and
# well. Returns the top of the last row.
proc place::switch_rows {devices switches y} {
    set groups [dict create]
    foreach {name nets} $switches {
        lassign [netlist::size $devices $name] width length
        set model [dict get [netlist::device $devices $name] model]
        set fingers [expr {max(1, int(ceil($width / 4.0 - 1e-9)))}]
        set finger [grid [expr {$width / $fingers}]]
        lassign $nets drain gate source body
        set key [list $model $finger $length $body]
        for {set i 0} {$i < $fingers} {incr i} {
            dict lappend groups $key [list $gate $source $drain]
        }
    }
    foreach key [lsort -index 3 [dict keys $groups]] {
        lassign $key model finger length body
        set cell [mos $model $finger $length]
        set y [row $cell $body [dict get $groups $key] 0 $y]
    }
    return $y
}

# A matched pair split into equal fingers and placed in rows by letter patterns,
# each letter standing for a unit {gate source drain}. Returns the top.
proc place::matched_rows {devices model first second fingers units patterns body y} {
    lassign [netlist::size $devices $first] width length
    if {[netlist::size $devices $second] ne [list $width $length]} {
        error "$first and $second differ in size"
    }
    set cell [mos $model [grid [expr {$width / $fingers}]] $length]
    foreach pattern $patterns {
        set fingers_in_row [lmap letter [split $pattern ""] {dict get $units $letter}]
        set y [row $cell $body $fingers_in_row 0 $y]
    }
    return $y
}

# A wide device split into fingers of at most 13 um in one row. Returns the top.
proc place::fingered_row {devices model name body terminals y} {
    lassign [netlist::size $devices $name] width length
    set fingers [expr {int(ceil($width / 13.0 - 1e-9))}]
    set cell [mos $model [grid [expr {$width / $fingers}]] $length]
    return [row $cell $body [lrepeat $fingers $terminals] 0 $y]
}

# OP-AMP ROWS
# The rows of cells/opamp.spice below its input pair, as the cvc and sca draw them.
# Inner nets of the op-amp take the given prefix (XA_ in the sca).
proc place::opamp_rows {opamp prefix y} {
    set d1 ${prefix}D1
    set d2 ${prefix}D2
    set tail ${prefix}TAIL

    # output stage
    set y [fingered_row $opamp sky130_fd_pr__nfet_01v8 XM6 VSS [list $d2 VSS AOUT] $y]
    set y [fingered_row $opamp sky130_fd_pr__pfet_01v8 XM7 VDD {IB VDD AOUT} $y]

    # bias mirror
    set y [fingered_row $opamp sky130_fd_pr__pfet_01v8 XMB VDD {IB VDD IB} $y]
    set y [fingered_row $opamp sky130_fd_pr__pfet_01v8 XMT VDD [list IB VDD $tail] $y]

    # Mirror load in two fingers each, common centroid across two rows, a dummy at each end
    set units [list A [list $d1 VSS $d1] B [list $d1 VSS $d2] D {VSS VSS VSS}]
    set y [matched_rows $opamp sky130_fd_pr__nfet_01v8 XM3 XM4 2 $units {DABD DBAD} VSS $y]

    # nulling resistor
    lassign [netlist::size $opamp XRZ] width length
    return [row [resistor $width $length] VSS [list [list ${prefix}Z $d2]] 0 $y]
}

# SPINES
# One vertical met4 spine a net, right of the rows. Returns the right edge.
proc place::spines {nets} {
    variable spine_x
    variable right
    set x [expr {$right + 3.0}]
    foreach net $nets {
        dict set spine_x $net [grid $x]
        set x [expr {$x + 1.6}]
    }
    return $x
}

# A met2 strap from the net's spine to this point, which holds met3 or met4
proc place::drop {net x y layer} {
    variable straps
    if {$layer eq "m4"} {
        via3 $x $y
    }
    centred $x $y 0.6 0.6
    paint m3
    via2 $x $y
    lappend straps [list $net $y $x]
}

# CAPACITORS
# Equal MIM units in a near-square block. Top plates are joined by met4 over each
# column and a bus above; bottom plates by met3 across the gaps. Returns the top.
proc place::cap_block {devices names top_net bottom_net x0 y0} {
    set size [netlist::size $devices [lindex $names 0]]
    foreach name $names {
        if {[netlist::size $devices $name] ne $size} {
            error "$name differs from [lindex $names 0]"
        }
    }
    set cell [mim {*}$size]
    lassign [lindex [shape $cell metal3] 0] lx1 ly1 lx2 ly2
    lassign [lindex [lsort -real -index 0 [shape $cell metal4]] 0] px1 py1 px2 py2
    set count [llength $names]
    set columns [expr {int(ceil(sqrt($count)))}]
    set rows [expr {int(ceil(double($count) / $columns))}]
    set gap 1.2
    set pitch_x [expr {$lx2 - $lx1 + $gap}]
    set pitch_y [expr {$ly2 - $ly1 + $gap}]
    set centre [expr {($px1 + $px2) / 2.0}]

    set unit 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns && $unit < $count} {incr c} {
            set ox [grid [expr {$x0 + 1.0 + $c * $pitch_x - $lx1}]]
            set oy [grid [expr {$y0 + $r * $pitch_y - $ly1}]]
            instance $cell $ox $oy
            if {$c > 0} {
                rect m3 [expr {$ox + $lx1 - $gap - 0.1}] [expr {$oy - 1.5}] [expr {$ox + $lx1 + 0.1}] [expr {$oy + 1.5}]
            }
            if {$r > 0} {
                rect m3 [expr {$ox + $lx1 + 0.5}] [expr {$oy + $ly1 - $gap - 0.1}] \
                    [expr {$ox + $lx1 + 2.5}] [expr {$oy + $ly1 + 0.1}]
            }
            set top [expr {$oy + $ly2}]
            if {$r == 0 && $c == 0} {
                rect m3 [expr {$x0 - 1.5}] [expr {$oy - 1.0}] [expr {$ox + $lx1 + 0.1}] [expr {$oy + 0.0}]
                drop $bottom_net [expr {$x0 - 1.0}] [expr {$oy - 0.5}] m3
            }
            incr unit
        }
    }
    set bus [expr {$top + 1.0}]
    set unit 0
    for {set c 0} {$c < $columns} {incr c} {
        set ox [expr {$x0 + 1.0 + $c * $pitch_x - $lx1}]
        set oy [expr {$y0 - $ly1}]
        rect m4 [expr {$ox + $centre - 1.5}] [expr {$oy + $py1}] [expr {$ox + $centre + 1.5}] [expr {$bus + 1.0}]
    }
    rect m4 [expr {$x0 - 1.5}] $bus [expr {$x0 + 1.0 + ($columns - 1) * $pitch_x - $lx1 + $centre + 1.5}] [expr {$bus + 1.0}]
    drop $top_net [expr {$x0 - 1.0}] [expr {$bus + 0.5}] m4
    return [expr {$bus + 1.0}]
}

# ROUTES AND LABELS
# Ports are numbered in the order given. Inner nets get plain labels, named as
# signoff flattens them, so that a bench can probe them even when a fault breaks LVS.
proc place::finish {ports inner} {
    variable tracks
    variable straps
    variable spine_x
    set reach [dict create]
    foreach track $tracks {
        lassign $track net y x
        set spine [dict get $spine_x $net]
        rect m3 $x [expr {$y - 0.25}] [expr {$spine + 0.45}] [expr {$y + 0.25}]
        via3 $spine $y
        dict lappend reach $net $y
    }
    # A strap's met3 pad at its spine would short a track that passes at the same
    # height, so the strap jogs in met2 beside the capacitors to a free height.
    set taken [lmap track $tracks {lindex $track 1}]
    foreach strap $straps {
        lassign $strap net cap_y x
        set y $cap_y
        for {set step 0} {$step < 400} {incr step} {
            set y [expr {$cap_y + ($step % 2 ? 1 : -1) * ($step / 2) * 0.5}]
            set free 1
            foreach other $taken {
                if {abs($other - $y) < 1.0} {set free 0}
            }
            if {$free} {break}
        }
        if {!$free} {
            error "no free height for the $net strap near $cap_y"
        }
        lappend taken $y
        rect m2 [expr {$x - 0.3}] [expr {min($y, $cap_y) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $cap_y) + 0.3}]
        set spine [dict get $spine_x $net]
        rect m2 [expr {$spine - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        centred $spine $y 0.6 0.6
        paint m3
        via2 $spine $y
        via3 $spine $y
        dict lappend reach $net $y
    }
    set index 1
    dict for {net ys} $reach {
        set spine [dict get $spine_x $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        rect m4 [expr {$spine - 0.4}] $low [expr {$spine + 0.4}] $high
    }
    foreach net $ports {
        if {![dict exists $reach $net]} {
            error "port $net is not connected"
        }
        set spine [dict get $spine_x $net]
        set high [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.5}]
        rect m4 [expr {$spine - 0.4}] [expr {$high - 1.0}] [expr {$spine + 0.4}] $high
        label $net c m4
        port make $index
        incr index
    }
    foreach {net name} $inner {
        set spine [dict get $spine_x $net]
        set high [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.5}]
        rect m4 [expr {$spine - 0.4}] [expr {$high - 1.0}] [expr {$spine + 0.4}] $high
        label $name c m4
    }
}
