namespace eval netlist {}

# Instances of one SPICE file, keyed by upper-case instance name. Each entry holds
# the nodes, the model or subcircuit and the parameters in lower case.
proc netlist::read {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # JOIN CONTINUATIONS
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set devices [dict create]
    foreach line $lines {
        regsub {\$.*$} $line {} line
        regsub {;.*$} $line {} line
        if {$line eq "" || [string index $line 0] in {* .}} {
            continue
        }
        set words [regexp -all -inline {\S+} [string map {" = " = "= " = " =" =} $line]]
        set name [string toupper [lindex $words 0]]
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        if {[dict exists $devices $name]} {
            error "$path: instance $name appears twice"
        }
        dict set devices $name [dict create \
            nodes [lrange $nodes 0 end-1] model [lindex $nodes end] params $params]
    }
    return $devices
}

# SPICE number with an optional scale suffix, in the file's units
proc netlist::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} \
            $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc netlist::device {devices name} {
    set name [string toupper $name]
    if {![dict exists $devices $name]} {
        error "device $name is not in the netlist"
    }
    return [dict get $devices $name]
}

# Width and length in um of a MOS, resistor or MIM instance
proc netlist::size {devices name} {
    set params [dict get [netlist::device $devices $name] params]
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "device $name has no $key"
        }
    }
    return [list [netlist::number [dict get $params w]] [netlist::number [dict get $params l]]]
}

# Instance names that match a glob, such as XCF*, in dictionary order
proc netlist::matching {devices pattern} {
    set names [lsearch -all -inline -glob [dict keys $devices] [string toupper $pattern]]
    return [lsort -dictionary $names]
}
