# PHI1D switches at twice their width, against the design, at the slow and fast corners.
# The difference-amplifier output at r0 is read as an unquantised code by the span deck.
# Usage: tclsh benches/review/phi1d_width.tcl ?folder?

set root [file normalize [file join [file dirname [info script]] .. ..]]
set folder [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build review phi1d_width]}]]
file mkdir $folder
set corners {ss {1.62 0} ff {1.98 85}}
set limit 0.1

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# WIDER COPY
# XEXR takes EXC to VREF and XPLG the Cref plate to ground, both under PHI1D.
set wider {}
foreach line [split [read_file [file join $root cells cvc.spice]] \n] {
    if {[regexp {^(XEXR|XPLG) } $line]} {
        regexp {w=(\S+)} $line -> width
        set double [expr {2 * $width}]
        set line [regsub {w=\S+} $line "w=$double"]
        set line [regsub {as=\S+ ad=\S+ ps=\S+ pd=\S+} $line \
            "as=[expr {0.29 * $double}] ad=[expr {0.29 * $double}] ps=[expr {2 * $double + 0.58}] pd=[expr {2 * $double + 0.58}]"]
        set line [regsub {\$.*$} $line {$ twice the design width}]
    }
    lappend wider $line
}
write_file [file join $folder cvc_wider.spice] [join $wider \n]
if {[regexp -all {twice the design width} [join $wider \n]] != 2} {
    puts stderr "phi1d_width: XEXR and XPLG not found in cells/cvc.spice"
    exit 1
}

# RUNS
# ngspice writes its own files into the working folder
cd $folder
set span [read_file [file join $root benches span.sp]]
set worst 0
foreach {corner setting} $corners {
    lassign $setting vdd temp
    foreach variant {design wider} {
        set cvc [expr {$variant eq "design" ? [file join $root cells cvc.spice] : [file join $folder cvc_wider.spice]}]
        set deck [regsub -all {\.include cells/(\S+)} $span ".include [file join $root cells]/\\1"]
        set deck [string map [list "[file join $root cells]/cvc.spice" $cvc] $deck]
        set header ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner\n.temp $temp\n.param vdd=$vdd vref=0.9\n"
        set lines [split $deck \n]
        set deck [join [linsert $lines 1 $header] \n]
        set path [file join $folder ${corner}_$variant.sp]
        write_file $path $deck
        if {[catch {exec ngspice -b $path 2>@1} log]} {
            puts stderr "phi1d_width: ngspice failed at $corner $variant"
            exit 1
        }
        write_file [file join $folder ${corner}_$variant.log] $log
        foreach pressure {120 126} {
            if {![regexp -line "^code_real_$pressure = (\\S+)" $log -> code($corner,$variant,$pressure)]} {
                puts stderr "phi1d_width: no code_real_$pressure at $corner $variant"
                exit 1
            }
        }
    }
    foreach pressure {120 126} {
        set shift [expr {abs($code($corner,wider,$pressure) - $code($corner,design,$pressure))}]
        puts [format "shift_%s_%s_lsb = %.4f" $corner $pressure $shift]
        set worst [expr {max($worst, $shift)}]
    }
}
puts [format "phi1d_width_shift_lsb = %.4f" $worst]
if {$worst >= $limit} {
    puts "phi1d_width: the code moves by $worst LSB, at least $limit"
    exit 1
}
