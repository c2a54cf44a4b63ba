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
# PHI2 rises and r0 before SAMPLE falls. dac_groups holds the unit count of each
# switched group, LSB first. The autozero charge is taken from VX at r0,
# because the difference amplifier's op-amp is still settling from AZ by some mV
# well into the transfer. The DAC levels are taken 0.9 us into the first and second
# trial after the sample.
proc seacdc::model::derive {measured} {
    require $measured {
        vref vcm cf cref cvg sensor ca cb csum cvc_gain cvc_gain_100k sca_gain cmp_trip_mv
        vcm_r3 vcv_r3 vcv_f7 vx_f7 exc_r8 exc_f8 plate_r8 plate_f8 vcv_r0 vx_r0
        vcmc_first top_first ref_first vcmc_second top_second ref_second
    }
    if {![dict exists $measured dac_groups]} {
        error "no dac_groups given"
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
    # Trials 240 and 242 on the converter's DAC, and 0 and 1 on the one that samples
    # VREF, with the top plate near VCMC as at a decision. The group weights are the
    # unit counts of the cell.
    if {[llength $dac_groups] != 8} {
        error "[llength $dac_groups] DAC groups given, expected 8 (LSB first)"
    }
    foreach count $dac_groups {
        if {![string is integer -strict $count] || $count < 1} {
            error "DAC group of \"$count\" units"
        }
    }
    set unit [expr {($top_first - $top_second) / 2.0}]
    set ref_unit [expr {$ref_first - $ref_second}]
    if {$unit <= 0 || $ref_unit <= 0} {
        error "a larger trial does not lower the top plate"
    }
    set parameters {}
    set switched 0.0
    for {set bit 0} {$bit < 8} {incr bit} {
        set weight [lindex $dac_groups $bit]
        set switched [expr {$switched + $weight}]
        dict set parameters dac_w$bit $weight
    }
    if {$vref - $vx_r0 <= 0.05 * $vref} {
        error "sampled VX $vx_r0 V leaves no input against VREF $vref V"
    }
    set half [expr {($ref_first - $vcmc_first) / $ref_unit}]
    set level [expr {240 + ($top_first - $vcmc_first) / $unit}]
    set sampled [expr {($level - $half) * $vref / ($vref - $vx_r0)}]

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
    dict set parameters dac_fixed_units [expr {$sampled - $switched}]
    dict set parameters dac_half_units $half
    dict set parameters dac_top_units [expr {$vref / $unit - $sampled - $half}]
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

# DAC GROUPS
# Unit count of each switched group of the dac cell, LSB first, from its instances
# XG0 to XG7 of the unit arrays dac_uN.
proc seacdc::model::dac_groups {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read netlist: $channel"
    }
    set text [read $channel]
    close $channel
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name dac]
        } elseif {$inside && [regexp -nocase {^\s*XG([0-7])\s+\S+\s+\S+\s+dac_u([0-9]+)\s*$} $line -> bit count]} {
            set groups($bit) [scan $count %d]
        }
    }
    set counts {}
    for {set bit 0} {$bit < 8} {incr bit} {
        if {![info exists groups($bit)]} {
            error "no group XG$bit in the dac cell of $path"
        }
        lappend counts $groups($bit)
    }
    return $counts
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
