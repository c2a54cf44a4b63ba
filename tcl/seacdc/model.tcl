namespace eval seacdc::model {}

# HELPERS
proc seacdc::model::require {values names} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no $name measured"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "$name is \"$value\", not a number"
        }
    }
}

# CAPACITORS FROM A NETLIST
# Sum of the plain capacitors inside one subcircuit between a net and any net not in
# the excluded list, in farads. MIM devices are not counted, only C lines.
proc seacdc::model::wiring {path cell net exclude} {
    if {[catch {open $path r} channel]} {
        error "cannot read netlist: $channel"
    }
    set text [read $channel]
    close $channel
    set exclude [lmap name [concat $net $exclude] {string tolower $name}]
    set total 0.0
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name $cell]
            incr found $inside
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {[regexp -nocase {^\s*C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            set first [string tolower $first]
            set second [string tolower $second]
            set other [expr {$first eq [string tolower $net] ? $second : $second eq [string tolower $net] ? $first : ""}]
            if {$other eq "" || $other in $exclude} {
                continue
            }
            set total [expr {$total + [spice_number $value]}]
        }
    }
    if {!$found} {
        error "no subcircuit $cell in $path"
    }
    return $total
}

proc seacdc::model::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "\"$text\" is not a SPICE number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$number * $scale}]
}

# PARAMETERS FROM BLOCK RUNS
# Capacitances are in pF and levels in V. The converter's times are those of the block
# run: r3 before PHI1 opens, f7 before AZ opens, r8 before PHI1D opens, f8 before
# PHI2 rises and r0 before SAMPLE falls. The autozero charge is taken from VX at r0,
# because the difference amplifier's op-amp is still settling from AZ by some mV
# well into the transfer. The DAC levels are taken 0.9 us into the first and second
# trial after the sample.
proc seacdc::model::derive {measured} {
    require $measured {
        vref vcm cf cref cvg sensor ca cb csum cvc_gain cvc_gain_100k sca_gain cmp_trip_mv
        vcm_r3 vcv_r3 vcv_f7 vx_f7 exc_r8 exc_f8 plate_r8 plate_f8 vcv_r0 vx_r0
        vcmc_first top_first ref_first vcmc_second top_second ref_second
    }
    foreach name {dac_array dac_frame dac_reference} {
        if {![dict exists $measured $name]} {
            error "no $name given"
        }
        if {[catch {dac_weights [dict get $measured $name]} weights]} {
            error "$name: $weights"
        }
        set weights_of($name) $weights
    }
    dict with measured {}
    foreach name {cvc_gain sca_gain} {
        if {[set $name] <= 0} {
            error "$name is [set $name], not positive"
        }
    }

    # converter
    set inverse_gain [expr {1.0 / $cvc_gain}]
    set total [expr {$sensor + $cref + $cf + $cvg}]
    set cvc_offset [expr {1e3 * ($vcv_r3 * (1.0 + $inverse_gain) - $vcm_r3)}]
    set reset_injection [expr {-1e3 * ($vcv_f7 - $vcv_r3) * ($cf + $total * $inverse_gain)}]
    set gbw [expr {$cvc_gain_100k * 1e5}]

    # difference amplifier
    set sca_inverse [expr {1.0 / $sca_gain}]
    set sum_total [expr {$ca + $cb + $csum}]
    set positive [expr {$vx_f7 * (1.0 + $sca_inverse)}]
    set sca_offset [expr {1e3 * ($positive - $vcm_r3)}]
    set held [expr {$sum_total * $vx_f7 - $ca * $vcv_f7 - $cb * $vref}]
    set az_injection [expr {1e3 * ($sum_total * $positive - $ca * $vcv_r0
                                   - $vx_r0 * ($cb + $sum_total * $sca_inverse) - $held)}]

    # DAC
    # Trials 240 and 242 on the frame run's DAC, and 0 and 1 on the one that samples
    # VREF, with the top plate near VCMC as at a decision. A trial step is the weight
    # of group 1 or group 0 of that DAC, so the levels are taken into mean units of
    # its own array. What its capacitors do not explain (the top switch's charge, the
    # half unit's middle node, the top plate's parasitic) is kept, and the array's
    # weights are those of the whole-circuit run, whose draw of mismatch differs.
    set frame $weights_of(dac_frame)
    set reference $weights_of(dac_reference)
    set array $weights_of(dac_array)
    set unit [expr {($top_first - $top_second) / [dict get $frame w1]}]
    set ref_unit [expr {($ref_first - $ref_second) / [dict get $reference w0]}]
    if {$unit <= 0 || $ref_unit <= 0} {
        error "a larger trial does not lower the top plate"
    }
    if {$vref - $vx_r0 <= 0.05 * $vref} {
        error "sampled VX $vx_r0 V leaves no input against VREF $vref V"
    }
    set half_excess [expr {($ref_first - $vcmc_first) / $ref_unit - [dict get $reference half]}]
    set frame_half [expr {[dict get $frame half] + $half_excess}]
    set frame_switched 0.0
    set trial_weight 0.0
    for {set bit 0} {$bit < 8} {incr bit} {
        set frame_switched [expr {$frame_switched + [dict get $frame w$bit]}]
        if {$bit >= 4} {
            set trial_weight [expr {$trial_weight + [dict get $frame w$bit]}]
        }
    }
    set level [expr {$trial_weight + ($top_first - $vcmc_first) / $unit}]
    set sampled [expr {($level - $frame_half) * $vref / ($vref - $vx_r0)}]
    set fixed_excess [expr {$sampled - $frame_switched - [dict get $frame fixed]}]
    set top_units [expr {$vref / $unit - $sampled - $frame_half}]

    set parameters {}
    for {set bit 0} {$bit < 8} {incr bit} {
        dict set parameters dac_w$bit [dict get $array w$bit]
    }

    dict set parameters vref_v $vref
    dict set parameters vcm_v $vcm
    dict set parameters cf_pf $cf
    dict set parameters cref_pf $cref
    dict set parameters cvg_pf $cvg
    dict set parameters cvc_opamp_gain $cvc_gain
    dict set parameters cvc_gbw_mhz [expr {1e-6 * $gbw}]
    dict set parameters cvc_offset_mv $cvc_offset
    dict set parameters reset_injection_fc $reset_injection
    dict set parameters exc_release_mv [expr {1e3 * ($exc_f8 - $exc_r8)}]
    dict set parameters plate_release_mv [expr {1e3 * ($plate_f8 - $plate_r8)}]
    dict set parameters ca_pf $ca
    dict set parameters cb_pf $cb
    dict set parameters csum_pf $csum
    dict set parameters sca_opamp_gain $sca_gain
    dict set parameters sca_offset_mv $sca_offset
    dict set parameters az_injection_fc $az_injection
    dict set parameters dac_fixed_units [expr {[dict get $array fixed] + $fixed_excess}]
    dict set parameters dac_half_units [expr {[dict get $array half] + $half_excess}]
    dict set parameters dac_top_units $top_units
    dict set parameters cmp_offset_mv $cmp_trip_mv
    return $parameters
}

proc seacdc::model::plusargs {parameters} {
    return [lmap {name value} $parameters {format +%s=%.9g $name $value}]
}

# TRANSFER AGAINST THE BLOCK
# VCV at the end of transfer less the model's, the charge step through Cf with the
# op-amp's finite gain, in mV.
proc seacdc::model::transfer_error_mv {measured parameters} {
    require $measured {sensor vcv_f7 vcv_r0}
    dict with measured {}
    dict with parameters {}
    set total [expr {$sensor + $cref_pf + $cf_pf + $cvg_pf}]
    set step [expr {$vref_v * ($sensor - $cref_pf) / ($cf_pf + $total / $cvc_opamp_gain)}]
    return [expr {1e3 * ($vcv_r0 - $vcv_f7 - $step)}]
}

# CLOSED-LOOP GAIN OF THE DIFFERENCE AMPLIFIER
proc seacdc::model::sca_gain {parameters} {
    dict with parameters {}
    return [expr {$ca_pf / ($cb_pf + ($ca_pf + $cb_pf + $csum_pf) / $sca_opamp_gain)}]
}

# HARNESS OUTPUT
# Lines "code PRESSURE CODE" in order, one for every pressure asked for.
proc seacdc::model::read_codes {text pressures} {
    set codes {}
    foreach line [split $text \n] {
        if {![regexp {^code\s+(\S+)\s+(\S+)\s*$} $line -> pressure code]} {
            continue
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "model code \"$code\" is not an integer from 0 to 255"
        }
        set index [llength $codes]
        if {$index >= [llength $pressures]} {
            error "model gave more codes than the [llength $pressures] pressures"
        }
        if {![string is double -strict $pressure] || abs($pressure - [lindex $pressures $index]) > 1e-3} {
            error "model code $index is for pressure $pressure, expected [lindex $pressures $index]"
        }
        lappend codes [scan $code %d]
    }
    if {[llength $codes] != [llength $pressures]} {
        error "model gave [llength $codes] codes for [llength $pressures] pressures"
    }
    return $codes
}

# DAC PARTS
# Every MIM device of the dac cell, as a list of part and instance path below the dac
# instance. The parts follow the cell: g0 to g7 are the switched groups XG0 to XG7,
# fixed is the fixed half (XF...), and half_top and half_bottom are the two
# capacitors of the half unit (XH0 and XH1). The dummy ring (XRING...) has both
# plates on VSS and is left out.
proc seacdc::model::dac_devices {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read netlist: $channel"
    }
    set text [read $channel]
    close $channel
    set cell ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set cell [string tolower $name]
            set body($cell) {}
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set cell ""
        } elseif {$cell ne "" && [regexp -nocase {^\s*(X\S+)\s+(.*)$} $line -> name rest]} {
            set words [regexp -all -inline {\S+} [lindex [split $rest \$] 0]]
            set model ""
            foreach word $words {
                if {[string first = $word] < 0} {
                    set model [string tolower $word]
                }
            }
            lappend body($cell) [string tolower $name] $model
        }
    }
    if {![info exists body(dac)]} {
        error "no subcircuit dac in $path"
    }
    set devices {}
    foreach {name model} $body(dac) {
        set leaves [mim_leaves body $model $name]
        if {[llength $leaves] == 0 || [string match xring* $name]} {
            continue
        }
        if {[regexp {^xg([0-7])$} $name -> bit]} {
            set part g$bit
        } elseif {[regexp {^xf} $name]} {
            set part fixed
        } elseif {$name eq "xh0"} {
            set part half_top
        } elseif {$name eq "xh1"} {
            set part half_bottom
        } else {
            error "MIM device [lindex $leaves 0] of the dac cell is in no part"
        }
        foreach leaf $leaves {
            lappend devices $part $leaf
        }
    }
    foreach part [dac_part_names] {
        if {$part ni [dict keys $devices]} {
            error "the dac cell of $path has no part $part"
        }
    }
    return $devices
}

proc seacdc::model::dac_part_names {} {
    return {g0 g1 g2 g3 g4 g5 g6 g7 fixed half_top half_bottom}
}

# Paths of the MIM devices below one instance of the given subcircuit.
proc seacdc::model::mim_leaves {bodyName model path} {
    upvar 1 $bodyName body
    if {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
        return [list $path]
    }
    if {![info exists body($model)]} {
        return {}
    }
    set leaves {}
    foreach {name inner} $body($model) {
        lappend leaves {*}[mim_leaves body $inner $path.$name]
    }
    return $leaves
}

# ngspice lines that print each device's capacitance after an analysis, for a dac
# instance at the given path of the deck (xdut.xdac). The kit's MIM subcircuit holds
# its value in the capacitor c1.
proc seacdc::model::capacitance_lines {instance devices} {
    set lines {}
    foreach {part path} $devices {
        lappend lines "echo \"capacitance $instance.$path = \$&@c.$instance.$path.c1\[capacitance\]\""
    }
    return $lines
}

# Capacitance of each part in fF, summed from the lines that capacitance_lines
# printed in a log. Every device must be there exactly once, with a positive value.
proc seacdc::model::dac_parts {text instance devices} {
    foreach {line name value} [regexp -all -line -inline {^capacitance (\S+) = (\S+)\s*$} $text] {
        if {[info exists printed($name)]} {
            error "capacitance of $name printed twice"
        }
        set printed($name) $value
    }
    set parts {}
    foreach part [dac_part_names] {
        dict set parts $part 0.0
    }
    foreach {part path} $devices {
        set name $instance.$path
        if {![info exists printed($name)]} {
            error "no capacitance printed for $name"
        }
        set value $printed($name)
        if {![string is double -strict $value] || !($value > 0 && $value < 1e-9)} {
            error "capacitance of $name is \"$value\", not a capacitance in farads"
        }
        dict set parts $part [expr {[dict get $parts $part] + 1e15 * $value}]
    }
    return $parts
}

# Weights of a DAC in units of its mean array unit, the 512 units of the switched
# groups and the fixed half. The half unit is its two capacitors in series.
proc seacdc::model::dac_weights {parts} {
    foreach part [dac_part_names] {
        if {![dict exists $parts $part] || ![string is double -strict [dict get $parts $part]]
                || [dict get $parts $part] <= 0} {
            error "DAC part $part is missing or not a positive capacitance"
        }
    }
    dict with parts {}
    set unit [expr {($g0 + $g1 + $g2 + $g3 + $g4 + $g5 + $g6 + $g7 + $fixed) / 512.0}]
    set weights {}
    for {set bit 0} {$bit < 8} {incr bit} {
        dict set weights w$bit [expr {[set g$bit] / $unit}]
    }
    dict set weights fixed [expr {$fixed / $unit}]
    dict set weights half [expr {$half_top * $half_bottom / ($half_top + $half_bottom) / $unit}]
    dict set weights unit_ff $unit
    return $weights
}

# CAPACITOR COPIES
# MIM devices between two nets of a subcircuit, and plain capacitors between the same
# two nets, as lines with the nets renamed, so that a deck can measure them apart.
proc seacdc::model::capacitor_copies {path cell from to prefix renames} {
    if {[catch {open $path r} channel]} {
        error "cannot read netlist: $channel"
    }
    set text [read $channel]
    close $channel
    set copies {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name $cell]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {[regexp -nocase {^\s*(X\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__cap_mim_m3_1\s+[^$]*)} \
                $line -> name top bottom rest]} {
            if {[string equal -nocase $top $from] && [string equal -nocase $bottom $to]} {
                lappend copies "X$prefix$name [dict get $renames $from] [dict get $renames $to] [string trim $rest]"
            }
        } elseif {[regexp -nocase {^\s*(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name first second value]} {
            if {[string equal -nocase "$first $second" "$from $to"] || [string equal -nocase "$second $first" "$from $to"]} {
                lappend copies "C$prefix$name [dict get $renames $from] [dict get $renames $to] $value"
            }
        }
    }
    if {[llength $copies] == 0} {
        error "no MIM capacitor from $from to $to in $cell of $path"
    }
    return $copies
}
