set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require seacdc

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Rows of numbers, comments skipped, each row at least `columns` wide
proc read_rows {path columns} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] < $columns} {
            fail "$path: \"$line\" has fewer than $columns columns"
        }
        foreach value [lrange $line 0 [expr {$columns - 1}]] {
            if {![seacdc::noise::is_number $value]} {
                fail "$path: \"$value\" is not a number"
            }
        }
        lappend rows [lrange $line 0 [expr {$columns - 1}]]
    }
    if {[llength $rows] < 2} {
        fail "$path holds [llength $rows] rows"
    }
    return $rows
}

# name = value lines printed by a command bench
proc printed {folder name} {
    set text [read_text [file join $folder command.log]]
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![seacdc::noise::is_number $value]} {
        fail "no $name in [file join $folder command.log]"
    }
    return $value
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc gnuplot {png data script {size 640,400}} {
    set base [file rootname $png]
    set scratch [file join $::env(TMPDIR) seacdc-plots-[pid]]
    file mkdir $scratch
    set data_path [file join $scratch [file tail $base].dat]
    set script_path [file join $scratch [file tail $base].gp]
    write_file $data_path $data
    set header "set terminal pngcairo size $size font 'Sans,10'\nset output '$png'\nset grid\n"
    write_file $script_path $header[string map [list @DATA@ $data_path] $script]
    if {[catch {exec gnuplot $script_path 2>@1} message]} {
        fail "gnuplot: $message"
    }
    file delete -force $scratch
    if {![file exists $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
}

# TRANSFER
# Transistor codes and model codes at the 11 pressures, with the ideal transfer
# round(256 (Cs - Cref)/Cf) of the nominal capacitors.
proc plot_transfer {folder png} {
    set rows [read_rows [file join $folder transfer.txt] 3]
    set data ""
    foreach row $rows {
        lassign $row pressure code model
        set ideal [expr {256 * (5.19 + 0.055 * $pressure - 10.58) / 1.87}]
        append data "$pressure $code $model $ideal\n"
    }
    gnuplot $png $data {
set xlabel 'pressure (kPa)'
set ylabel 'code'
set key top left
set xrange [98:132]
set yrange [0:255]
plot '@DATA@' using 1:4 with lines dashtype 2 linecolor 'gray40' title 'ideal, nominal capacitors', \
     '' using 1:2 with points pointtype 7 pointsize 1.2 linecolor 'blue' title 'transistors, extracted converter', \
     '' using 1:3 with points pointtype 6 pointsize 2 linecolor 'red' title 'model, block runs at the corner'
}
}

# LINEARITY
# DNL and INL of the model over every code, with the nominal array and with the array
# of each mismatch sample of the transfer bench.
proc plot_linearity {folder png} {
    set labels [list nominal]
    foreach path [lsort -dictionary [glob -nocomplain -directory $folder codes_sample_*.txt]] {
        lappend labels [string range [file rootname [file tail $path]] 6 end]
    }
    foreach label $labels {
        set rows($label) [read_rows [file join $folder codes_$label.txt] 3]
        if {[lmap row $rows($label) {lindex $row 0}] ne [lmap row $rows(nominal) {lindex $row 0}]} {
            fail "codes_$label.txt holds other codes than codes_nominal.txt"
        }
    }
    set data ""
    for {set index 0} {$index < [llength $rows(nominal)]} {incr index} {
        set line [lindex $rows(nominal) $index 0]
        foreach label $labels {
            lappend line {*}[lrange [lindex $rows($label) $index] 1 2]
        }
        append data "$line\n"
    }
    set colours {nominal black sample_1 blue sample_2 red sample_3 forest-green}
    foreach {quantity offset} {dnl 2 inl 3} {
        set curves {}
        foreach label $labels {
            set column [expr {$offset + 2 * [lsearch $labels $label]}]
            set colour [expr {[dict exists $colours $label] ? [dict get $colours $label] : "gray40"}]
            set title [string map {_ " "} $label]
            lappend curves "'@DATA@' using 1:$column with steps linecolor '$colour' title '$title'"
        }
        set plot($quantity) "plot [join $curves {, }]"
    }
    gnuplot $png $data [string cat {
set multiplot layout 2,1
set key top right horizontal
set xrange [0:255]
set yrange [-0.1:0.1]
set ylabel 'DNL (LSB)'
set label 1 'model, 1 Pa steps (0.0075 LSB), DAC array of each transfer run at tt' at graph 0.02, 0.08
} $plot(dnl) {
unset label 1
set xlabel 'code'
set ylabel 'INL (LSB), endpoint line'
} $plot(inl) {
unset multiplot
}] 640,560
}

# NOISE
# Input-referred densities of the largest terms. The converter's own terms are
# weighted by the double sample 34 us apart, whose weight 4 sin^2(pi f T) is drawn
# at its mean of 2 above 1/(4T), where the grid cannot follow it.
proc plot_noise {folder png} {
    set delay 34e-6
    set volts_per_ff [expr {[printed $folder sensitivity_mv_per_ff] * 1e-3}]
    set noise_gain [printed $folder noise_gain]
    set comparator_gain [expr {10 ** ([printed $folder cmp_gain_db] / 10.0)}]

    foreach {name column} {cvc 1 vcm 1 amplify 1 comparator 1} {
        set path [file join $folder noise_$name.txt]
        if {[catch {seacdc::noise::read_spectrum $path $column} spectrum]} {
            fail $spectrum
        }
        lassign $spectrum freqs($name) psd($name)
    }
    foreach name {vcm amplify comparator} {
        if {$freqs($name) ne $freqs(cvc)} {
            set last [expr {min([llength $freqs($name)], [llength $freqs(cvc)])}]
            if {[lrange $freqs($name) 0 $last-1] ne [lrange $freqs(cvc) 0 $last-1]} {
                fail "the $name spectrum has another frequency grid"
            }
        }
    }

    set data ""
    foreach f $freqs(cvc) cvc $psd(cvc) vcm $psd(vcm) amplify $psd(amplify) comparator $psd(comparator) {
        if {$f eq "" || $amplify eq "" || $comparator eq ""} {
            break
        }
        set weight [expr {$f < 0.25 / $delay ? [seacdc::noise::cds_weight $delay $f] : 2.0}]
        set line [list $f]
        lappend line [expr {sqrt($cvc * $weight) / $volts_per_ff}]
        lappend line [expr {$noise_gain * sqrt($vcm * $weight) / $volts_per_ff}]
        lappend line [expr {2 * sqrt($amplify) / $volts_per_ff}]
        lappend line [expr {2 * sqrt($comparator / $comparator_gain) / $volts_per_ff}]
        append data "[join $line { }]\n"
    }
    gnuplot $png $data {
set logscale xy
set format x '10^{%T}'
set format y '10^{%T}'
set xlabel 'frequency (Hz)'
set ylabel 'input-referred density (fF/sqrt(Hz))'
set yrange [1e-7:0.1]
set key bottom left
plot '@DATA@' using 1:2 with lines linewidth 2 title 'converter op-amp, after double sampling', \
     '' using 1:3 with lines title 'VCM divider, after double sampling', \
     '' using 1:4 with lines title 'difference amplifier, amplify phase', \
     '' using 1:5 with lines title 'comparator'
}
}

# MAIN
if {![info exists ::env(TMPDIR)] || $::env(TMPDIR) eq ""} {
    set ::env(TMPDIR) /tmp
}
if {[llength $argv] != 3} {
    fail "usage: plots.tcl transfer|linearity|noise INPUT PNG"
}
lassign $argv kind input png
switch -- $kind {
    transfer  { plot_transfer $input $png }
    linearity { plot_linearity $input $png }
    noise     { plot_noise $input $png }
    default   { fail "unknown plot \"$kind\"" }
}
