set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout netlist.tcl]
source [file join $root layout place.tcl]

set out [place::output_folder $root]

set bias [netlist::read [file join $root cells bias.spice]]

# Generator cell shared by every named device, which must all have one size
proc unit_cell {devices kind model names} {
    set size [netlist::size $devices [lindex $names 0]]
    foreach name $names {
        if {[netlist::size $devices $name] ne $size} {
            error "$name differs from [lindex $names 0]"
        }
    }
    if {$kind eq "resistor"} {
        return [place::resistor {*}$size]
    }
    return [place::mos $model {*}$size]
}

# Resistor units {bottom top} of the named instances, in netlist order
proc resistor_units {devices names} {
    return [lmap name $names {lrange [dict get [netlist::device $devices $name] nodes] 0 1}]
}

load bias -silent
place::begin bias [file join $out bias_cells]

# RESET INVERTER AND SWITCHES
# Nets as drain gate source body, in SPICE node order.
set switches {
    XMIP {FAST RST_N VDD VDD}
    XMIN {FAST RST_N VSS VSS}
    XMCMD {CMB2 VDD VSS VSS}
    XMCMS {CMFB FAST VSS VSS}
    XMCMT {CMFA FAST VCM VSS}
    XMCCD {CCB1 VDD VSS VSS}
    XMCCS {CCFB FAST VSS VSS}
    XMCCT {CCFA FAST VCMC VSS}
}
set y [place::switch_rows $bias $switches 0]

# START-UP
# Rows of their own above the switches. With the X track next to the RST_N track of
# the inverter row, the release kicked X, and through the gate of XMS2 also VN, which
# moved the reference current by 2% at ss.
set startup {
    XMS1A {SU VSS VDD VDD}
    XMS1B {X VSS SU VDD}
    XMS2 {X VN VSS VSS}
    XMS3 {VP X VSS VSS}
}
set y [place::switch_rows $bias $startup $y]

# PMOS MIRROR
# Two fingers each, common centroid, a dummy at each end
set pmos_units {
    A {VP VDD VP}
    B {VP VDD VN}
    D {VDD VDD VDD}
}
set y [place::matched_rows $bias sky130_fd_pr__pfet_01v8 XM3 XM4 2 $pmos_units {DABBAD} VDD $y]

# NMOS MIRROR
# Every client's pair and the four copies of XM2 sit symmetric about XM1, so that
# each shares its centroid.
set names [concat XM1 [netlist::matching $bias XM2*] [netlist::matching $bias XMO*]]
set cell [unit_cell $bias mos sky130_fd_pr__nfet_01v8 $names]
set nmos_units {
    M1 {VN VSS VN}
    M2 {VN RS VP}
    O1 {VN VSS IB_CVC}
    O2 {VN VSS IB_SCA}
    O3 {VN VSS IB_CMP}
    D {VSS VSS VSS}
}
set pattern {D M2 M2 O1 O2 O3 M1 O3 O2 O1 M2 M2 D}
set counts [dict create M1 1 M2 [llength [netlist::matching $bias XM2*]] \
    O1 [llength [netlist::matching $bias XMO1*]] O2 [llength [netlist::matching $bias XMO2*]] \
    O3 [llength [netlist::matching $bias XMO3*]]]
dict for {key count} $counts {
    if {[llength [lsearch -all -exact $pattern $key]] != $count} {
        error "mirror row is drawn for another count of $key than the netlist's $count"
    }
}
set y [place::row $cell VSS [lmap key $pattern {dict get $nmos_units $key}] 0 $y]

# BETA-MULTIPLIER RESISTOR
# A dummy on each side, both ends on VSS
set cell [unit_cell $bias resistor "" XRS]
set y [place::row $cell VSS {{VSS VSS} {RS VSS} {VSS VSS}} 0 $y]

# DIVIDERS
# Slow and fast dividers of VCM and VCMC in one row of equal units, a dummy at each end
set names {}
foreach group {XRCMT* XRCMB* XRCMF* XRCCT* XRCCB* XRCCF*} {
    set found [netlist::matching $bias $group]
    if {[llength $found] == 0} {
        error "no resistor matches $group"
    }
    lappend names {*}$found
}
set cell [unit_cell $bias resistor "" $names]
set units [concat {{VSS VSS}} [resistor_units $bias $names] {{VSS VSS}}]
set y [place::row $cell VSS $units 0 $y]

# SPINES
set ports {VDD VSS VREF RST_N VCM VCMC IB_CVC IB_SCA IB_CMP}
set inner {}
foreach net {VN VP RS X SU FAST CMFA CMFB CCFA CCFB} {
    lappend inner $net $net
}
dict for {name device} $bias {
    foreach net [lrange [dict get $device nodes] 0 1] {
        if {[regexp {^C[MC][TB][0-9]+$} $net] && ![dict exists $inner $net]} {
            lappend inner $net $net
        }
    }
}
# RST_N and FAST swing rail to rail at release, so their spines are placed first, where
# no other net's track passes under them, with VSS beside them as a shield. X sits
# between quiet nets, because a kick on X reaches VN through the gate of XMS2.
set order [concat RST_N FAST VSS [lsearch -all -inline -not -regexp [concat $ports [dict keys $inner]] {^(RST_N|FAST|VSS)$}]]
set spine_right [place::spines $order]

# DECOUPLING
set x [expr {$spine_right + 6}]
set block_top [place::cap_block $bias [netlist::matching $bias XCCC*] VCMC VSS $x 0]
place::cap_block $bias [netlist::matching $bias XCCM*] VCM VSS $x [expr {$block_top + 12}]

place::finish $ports $inner
gds write [file join $out bias.gds]
quit -noprompt
