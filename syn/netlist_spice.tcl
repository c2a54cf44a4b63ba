set root [file dirname [file dirname [file normalize [info script]]]]
set netlist_path $root/build/ctrl/ctrl.v
set spice_path $root/build/ctrl/ctrl.spice
set cells_path $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set script_name syn/netlist_spice.tcl

proc die {message} {
    puts stderr "netlist_spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        die "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# SUBCIRCUIT PORTS
# Verilog port bit, SPICE port, in the order of the shared interface.
set ports {
    clk CLK  rst_n RST_N  cmp CMP
    phi1 PHI1  phi1d PHI1D  phi2 PHI2  az AZ  sample SAMPLE
    trial[7] B7  trial[6] B6  trial[5] B5  trial[4] B4
    trial[3] B3  trial[2] B2  trial[1] B1  trial[0] B0
    code[7] CODE7  code[6] CODE6  code[5] CODE5  code[4] CODE4
    code[3] CODE3  code[2] CODE2  code[1] CODE1  code[0] CODE0
    done DONE
}
set supplies {VPWR VGND}
set expected_widths {clk 1 rst_n 1 cmp 1 phi1 1 phi1d 1 phi2 1 az 1 sample 1 trial 8 code 8 done 1}

# Power pins of the kit cells and the rail each one is tied to.
array set rail {VPWR VPWR VPB VPWR VGND VGND VNB VGND}

# Output pins that Yosys may leave unconnected.
set output_pins {Q Q_N X Y HI LO COUT SUM}

# KIT CELL PORT ORDER
array set cell_ports {}
set logical {}
foreach line [split [read_text $cells_path] \n] {
    if {[string match +* $line]} {
        append logical " [string range $line 1 end]"
        continue
    }
    lappend lines_joined $logical
    set logical $line
}
lappend lines_joined $logical
foreach line $lines_joined {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        set cell_ports($name) [regexp -all -inline {\S+} $pins]
    }
}
if {[array size cell_ports] == 0} {
    die "no .subckt found in $cells_path"
}

# VERILOG TOKENS
# Each token is {kind text line}. Comments are dropped with their lines kept
# so that messages name the right line.
proc tokenize {text} {
    set tokens {}
    set line 1
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set char [string index $text $i]
        if {$char eq "\n"} {
            incr line
            incr i
            continue
        }
        if {[string is space $char]} {
            incr i
            continue
        }
        if {[string range $text $i [expr {$i + 1}]] eq "/*"} {
            set end [string first "*/" $text [expr {$i + 2}]]
            if {$end < 0} {
                die "line $line: unterminated comment"
            }
            incr line [regexp -all \n [string range $text $i $end]]
            set i [expr {$end + 2}]
            continue
        }
        if {[string range $text $i [expr {$i + 1}]] eq "//"} {
            set end [string first \n $text $i]
            if {$end < 0} {
                set end $length
            }
            set i $end
            continue
        }
        if {$char eq "\\"} {
            regexp {^\\(\S+)} [string range $text $i [expr {$i + 200}]] -> name
            lappend tokens [list id $name $line]
            incr i [expr {[string length $name] + 1}]
            continue
        }
        if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*} [string range $text $i [expr {$i + 200}]] word]} {
            lappend tokens [list id $word $line]
            incr i [string length $word]
            continue
        }
        if {[regexp {^[0-9]+('[sS]?[bodhBODH][0-9a-fA-FxXzZ_]+)?} [string range $text $i [expr {$i + 80}]] number]} {
            lappend tokens [list number $number $line]
            incr i [string length $number]
            continue
        }
        if {[string first $char "(),;.\[\]:"] >= 0} {
            lappend tokens [list punct $char $line]
            incr i
            continue
        }
        die "line $line: unexpected character '$char'"
    }
    return $tokens
}

set tokens [tokenize [read_text $netlist_path]]
set position 0

proc peek {} {
    global tokens position
    if {$position >= [llength $tokens]} {
        return {end {} 0}
    }
    return [lindex $tokens $position]
}

proc take {} {
    global position
    set token [peek]
    incr position
    return $token
}

proc expect {text} {
    lassign [take] kind value line
    if {$value ne $text} {
        die "line $line: expected '$text', found '$value'"
    }
}

proc take_id {what} {
    lassign [take] kind value line
    if {$kind ne "id"} {
        die "line $line: expected $what, found '$value'"
    }
    return $value
}

proc take_number {} {
    lassign [take] kind value line
    if {$kind ne "number" || ![string is digit -strict $value]} {
        die "line $line: expected a bit index, found '$value'"
    }
    return [scan $value %d]
}

# VERILOG NETLIST
set module_name ""
set module_ports {}
array set width {}
array set low_bit {}
array set direction {}
set instances {}

expect module
set module_name [take_id "module name"]
expect (
while 1 {
    lappend module_ports [take_id "port name"]
    lassign [take] kind value line
    if {$value eq ")"} {
        break
    }
    if {$value ne ","} {
        die "line $line: expected ',' or ')' in the port list, found '$value'"
    }
}
expect ";"

while 1 {
    lassign [peek] kind value line
    if {$kind eq "end"} {
        die "missing endmodule"
    }
    if {$value eq "endmodule"} {
        take
        break
    }
    if {$value in {input output wire}} {
        take
        set msb 0
        set lsb 0
        if {[lindex [peek] 1] eq "\["} {
            take
            set msb [take_number]
            expect :
            set lsb [take_number]
            expect "\]"
        }
        while 1 {
            set name [take_id "net name"]
            set width($name) [expr {abs($msb - $lsb) + 1}]
            set low_bit($name) [expr {min($msb, $lsb)}]
            if {$value ne "wire"} {
                set direction($name) $value
            }
            lassign [take] kind separator line
            if {$separator eq ";"} {
                break
            }
            if {$separator ne ","} {
                die "line $line: expected ',' or ';' in a declaration, found '$separator'"
            }
        }
        continue
    }
    if {$kind ne "id" || [string match *__* $value] == 0} {
        die "line $line: cannot translate statement starting with '$value'"
    }

    # Cell instance
    set cell [take_id "cell name"]
    set instance [take_id "instance name"]
    set connections {}
    expect (
    if {[lindex [peek] 1] ne ")"} {
        while 1 {
            expect .
            set pin [take_id "pin name"]
            expect (
            lassign [peek] kind net net_line
            if {$net eq ")"} {
                set net ""
            } elseif {$kind eq "id"} {
                take
                if {[lindex [peek] 1] eq "\["} {
                    take
                    set bit [take_number]
                    expect "\]"
                    if {![info exists width($net)]} {
                        die "line $net_line: net '$net' is not declared"
                    }
                    if {$bit < $low_bit($net) || $bit >= $low_bit($net) + $width($net)} {
                        die "line $net_line: bit $bit is outside '$net'"
                    }
                    set net "$net\[$bit\]"
                } elseif {![info exists width($net)]} {
                    die "line $net_line: net '$net' is not declared"
                } elseif {$width($net) != 1} {
                    die "line $net_line: bus '$net' on single pin $pin of $instance"
                }
            } else {
                die "line $net_line: pin $pin of $instance is tied to '$net', which is not a net (run hilomap)"
            }
            expect )
            if {[dict exists $connections $pin]} {
                die "line $line: pin $pin of $instance connected twice"
            }
            dict set connections $pin $net
            lassign [take] kind separator separator_line
            if {$separator eq ")"} {
                break
            }
            if {$separator ne ","} {
                die "line $separator_line: expected ',' or ')' in $instance, found '$separator'"
            }
        }
    } else {
        take
    }
    expect ";"
    lappend instances [list $cell $instance $connections $line]
}
if {[lindex [peek] 0] ne "end"} {
    lassign [peek] kind value line
    die "line $line: text after endmodule ('$value')"
}

# INTERFACE CHECK
if {$module_name ne "ctrl"} {
    die "module is '$module_name', expected ctrl"
}
if {[lsort $module_ports] ne [lsort [dict keys $expected_widths]]} {
    die "module ports are '$module_ports', expected '[dict keys $expected_widths]'"
}
dict for {name bits} $expected_widths {
    if {$width($name) != $bits || $low_bit($name) != 0} {
        die "port $name is $width($name) bits from $low_bit($name), expected $bits bits from 0"
    }
}

# NET NAMES
# Ports take their SPICE names. Other nets keep their Verilog names with
# brackets and odd characters turned into underscores, and a clash stops the run.
array set spice_net {}
array set verilog_of {}
foreach {bit name} $ports {
    set spice_net($bit) $name
    set verilog_of($name) $bit
}
foreach name $supplies {
    set verilog_of($name) "(supply)"
}
proc spice_name {net} {
    global spice_net verilog_of
    if {[info exists spice_net($net)]} {
        return $spice_net($net)
    }
    set name [regsub -all {[^A-Za-z0-9_]} $net _]
    if {![regexp {^[A-Za-z]} $name]} {
        set name n$name
    }
    if {[info exists verilog_of([string toupper $name])] || [info exists verilog_of($name)]} {
        die "net '$net' and '$verilog_of($name)' both map to SPICE node '$name'"
    }
    set spice_net($net) $name
    set verilog_of($name) $net
    set verilog_of([string toupper $name]) $net
    return $name
}

# INSTANCES
set body {}
array set used {}
array set instance_names {}
foreach entry $instances {
    lassign $entry cell instance connections line
    if {![info exists cell_ports($cell)]} {
        die "line $line: cell $cell of $instance is not in $cells_path"
    }
    set name X[regsub -all {[^A-Za-z0-9_]} $instance _]
    if {[info exists instance_names([string toupper $name])]} {
        die "line $line: instances '$instance' and '$instance_names([string toupper $name])' both map to $name"
    }
    set instance_names([string toupper $name]) $instance
    set nodes {}
    foreach pin $cell_ports($cell) {
        if {[info exists rail($pin)]} {
            if {[dict exists $connections $pin]} {
                die "line $line: power pin $pin of $instance is connected in the netlist"
            }
            lappend nodes $rail($pin)
            set used($rail($pin)) 1
            continue
        }
        if {![dict exists $connections $pin]} {
            die "line $line: pin $pin of $instance ($cell) has no connection"
        }
        set net [dict get $connections $pin]
        if {$net eq ""} {
            if {$pin ni $output_pins} {
                die "line $line: input pin $pin of $instance is left open"
            }
            set net "${instance}_${pin}_open"
        }
        set node [spice_name $net]
        lappend nodes $node
        set used($node) 1
        dict unset connections $pin
    }
    if {[dict size $connections] > 0} {
        die "line $line: $instance connects pins [dict keys $connections] that $cell does not have"
    }
    lappend body "$name [join $nodes] $cell"
}

set subckt_ports {}
foreach {bit name} $ports {
    lappend subckt_ports $name
}
lappend subckt_ports {*}$supplies
foreach name $subckt_ports {
    if {![info exists used($name)]} {
        die "port $name is not connected to any cell"
    }
}

# OUTPUT
set relative [string range $netlist_path [expr {[string length $root] + 1}] end]
if {[catch {open $spice_path w} channel]} {
    die "cannot write $spice_path: $channel"
}
puts $channel "* Generated by $script_name from $relative, do not edit"
puts $channel ".subckt ctrl [join $subckt_ports]"
foreach line $body {
    puts $channel $line
}
puts $channel ".ends ctrl"
close $channel
puts "netlist_spice: [llength $body] cells written to $spice_path"
