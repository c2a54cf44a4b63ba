set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require seacdc

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "noise: $name is not set"
        exit 2
    }
}
set folder $::env(SIGNOFF_DIR)

set pressure 130
set sample_delay 34e-6
set boltzmann 1.380649e-23

# CORNER VALUES
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc header_value {pattern what} {
    set text [read_text $::env(SIGNOFF_HEADER)]
    if {![regexp -line -nocase $pattern $text -> value] || ![string is double -strict $value]} {
        error "no $what in $::env(SIGNOFF_HEADER)"
    }
    return $value
}

proc corner_value {name pattern} {
    if {[info exists ::env(SIGNOFF_$name)] && [string is double -strict $::env(SIGNOFF_$name)]} {
        return $::env(SIGNOFF_$name)
    }
    return [header_value $pattern [string tolower $name]]
}

set vdd [corner_value VDD {^\s*\.param\s+vdd\s*=\s*(\S+)}]
set vref [corner_value VREF {^\s*\.param\s+vref\s*=\s*(\S+)}]
set temperature [corner_value TEMP {^\s*\.temp\s+(\S+)}]

# CAPACITOR COPIES
# Each capacitor that sets a gain is copied from the netlist that is simulated, with
# its nodes renamed, so the measured values follow the cells. For a drawn block that
# is its extraction, whose wiring capacitance between the same two nets is copied too.
set netlist [file normalize $::env(SIGNOFF_NETLIST)]
set feedback [seacdc::model::capacitor_copies $netlist cvc SENSE VCV cf {SENSE cf_top VCV 0}]
set reference [seacdc::model::capacitor_copies $netlist cvc SENSE PLATE cr {SENSE cr_top PLATE 0}]
set input [seacdc::model::capacitor_copies $netlist sca SUM VCV ca {SUM ca_top VCV 0}]
set back [seacdc::model::capacitor_copies $netlist sca SUM PLATE cb {SUM cb_top PLATE 0}]

# DECK
proc deck_text {} {
    global root vdd vref pressure feedback reference input back folder netlist
    set lines [list "* noise estimate"]
    lappend lines ".include \"$::env(SIGNOFF_HEADER)\""
    lappend lines ".include \"$::env(SIGNOFF_NETLIST)\""
    lappend lines ".include \"$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\""
    lappend lines ".option sparse" ""

    lappend lines "* SUPPLIES"
    lappend lines "* Sources with an AC value are the input references of the .noise runs only."
    lappend lines "vdd vdd 0 {vdd}" "vrefs vrefs 0 {vref}" "vcm vcm 0 dc {vref/4} ac 1" "vcmc vcmc 0 {vref/4}" ""

    lappend lines "* CONVERTER IN TRANSFER"
    lappend lines "* The summing node floats with the reset switch off, so a noiseless 10 Gohm"
    lappend lines "* resistor holds its DC level. VCM is ideal here because the bias run takes its"
    lappend lines "* noise, and the sca input loads VCV as two units to ground."
    lappend lines "vphi1 phi1 0 0" "vphi1d phi1d 0 0" "vphi2 phi2 0 {vdd}"
    lappend lines "icvc ib_cvc 0 5u" "rrefcvc vrefs vref_cvc 10"
    lappend lines "xcvc sense exc vcv vcv vcm vref_cvc phi1 phi1d phi2 ib_cvc vdd 0 cvc"
    lappend lines "csensor exc sense {5.19p + 55f*$pressure}" "cexcpad exc 0 2p" "csensepad sense 0 2p"
    lappend lines "rhold sense vcv 10g noisy=0"
    foreach line [seacdc::model::capacitor_copies $netlist sca SUM VCV load {SUM 0 VCV vcv}] {
        lappend lines $line
    }
    lappend lines ""

    lappend lines "* BIAS WITH CLIENT DIODES"
    lappend lines "vrefbias vrefs_bias 0 dc {vref} ac 1" "rrefbias vrefs_bias vref_bias 10"
    lappend lines "xbias vdd 0 vref_bias vdd vcm_bias vcmc_bias ib_client1 ib_client2 ib_client3 bias"
    foreach client {1 2 3} {
        lappend lines "xclient$client ib_client$client ib_client$client vdd vdd sky130_fd_pr__pfet_01v8\
                       w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58"
    }
    lappend lines ""

    lappend lines "* SCA IN AUTOZERO"
    lappend lines "icaz ib_az 0 5u" "rrefaz vrefs vref_az 10" "vcvaz vcv_az 0 {vref/4}"
    lappend lines "xscaaz vcv_az vx_az vx_az vcm vref_az vdd ib_az vdd 0 sca" ""

    lappend lines "* SCA IN AMPLIFY"
    lappend lines "* A held state cannot be set up in the sca cell, so the loop is rebuilt from the"
    lappend lines "* opamp and copies of Ca and Cb. Two noiseless 10 Gohm resistors set VX to 3/4 VREF,"
    lappend lines "* the middle of its range, and the DAC cell samples it."
    lappend lines "icam ib_am 0 5u" "rrefam vrefs vref_am 10" "vset vset 0 {-vref/4}"
    lappend lines "xamp vcm sum_am vx_am ib_am vdd 0 opamp"
    foreach line [concat [seacdc::model::capacitor_copies $netlist sca SUM VCV am {SUM sum_am VCV vcm}] \
                        [seacdc::model::capacitor_copies $netlist sca SUM PLATE am {SUM sum_am PLATE vx_am}]] {
        lappend lines $line
    }
    lappend lines "rfbam vx_am sum_am 10g noisy=0" "rsetam vset sum_am 10g noisy=0"
    lappend lines "xdacam vx_am vref_am vcmc top_am vdd 0 0 0 0 0 0 0 0 vdd 0 dac" ""

    lappend lines "* COMPARATOR AT ITS TRIP POINT"
    lappend lines "* A servo through a 1 F filter holds OUT at VDD/2, so INP sits at the trip point"
    lappend lines "* and the loop is open at every analysis frequency."
    lappend lines "icmp ib_cmp 0 5u"
    lappend lines "rcmpfilter cmp_out cmp_filtered 1g noisy=0" "ccmpfilter cmp_filtered 0 1"
    lappend lines "ecmpservo cmp_servo 0 vol='[expr {$vref / 4}] + 0.01*([expr {$vdd / 2}] - v(cmp_filtered))'"
    lappend lines "vinp inp cmp_servo dc 0 ac 1"
    lappend lines "xcmp inp vcmc cmp_out ib_cmp vdd 0 comparator"
    lappend lines "xcmpload cmp_out 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_1" ""

    lappend lines "* CAPACITANCE MEASUREMENT"
    lappend lines "vcf cf_top 0 dc 0 ac 1" "vcr cr_top 0 dc 0 ac 1" "vca ca_top 0 dc 0 ac 1" "vcb cb_top 0 dc 0 ac 1"
    foreach line [concat $feedback $reference $input $back] {
        lappend lines $line
    }
    lappend lines "* The DAC is measured twice in its sampling state: at VX, and at its top plate,"
    lappend lines "* whose capacitance is the one that the top switch samples."
    lappend lines "rrefvx vrefs vref_vx 10" "vxvx vx_vx 0 dc {3*vref/4} ac 1" "vcmcvx vcmc_vx 0 {vref/4}"
    lappend lines "xdacvx vx_vx vref_vx vcmc_vx top_vx vdd 0 0 0 0 0 0 0 0 vdd 0 dac"
    lappend lines "rreftop vrefs vref_top 10" "vxtop vx_top 0 {3*vref/4}" "vcmctop vcmc_top 0 dc {vref/4} ac 1"
    lappend lines "xdactop vx_top vref_top vcmc_top top_top vdd 0 0 0 0 0 0 0 0 vdd 0 dac" ""

    lappend lines ".control" "set num_threads=1" "set sqrnoise"
    lappend lines "op"
    foreach {name node} {vcv_dc_v vcv vcm_v vcm vx_amplify_v vx_am vcm_bias_v vcm_bias vcmc_bias_v vcmc_bias trip_v inp cmp_out_v cmp_out} {
        lappend lines "let $name = v($node)" "echo \"$name = \$&$name\""
    }

    lappend lines "ac lin 1 100k 100k"
    foreach {name source} {cf_pf vcf cref_pf vcr ca_pf vca cb_pf vcb c_vx_pf vxvx c_dac_pf vcmctop} {
        lappend lines "let $name = abs(imag(i($source)))/(2*pi*100e3)*1e12" "echo \"$name = \$&$name\""
    }

    foreach {spectrum node source stop} {
        cvc vcv vcm 1g
        vcm vcm_bias vrefbias 1g
        vcmc vcmc_bias vrefbias 1g
        autozero xscaaz.sum vcm 1g
        amplify vx_am vcm 1g
        comparator cmp_out vinp 100meg
    } {
        set vector [expr {$spectrum eq "comparator" ? "onoise_spectrum inoise_spectrum" : "onoise_spectrum"}]
        lappend lines "noise v($node) $source dec 20 1 $stop"
        lappend lines "setplot previous"
        lappend lines "wrdata [file join $folder noise_$spectrum.txt] $vector"
    }
    lappend lines "rusage time" ".endc" ".end"
    return [join $lines \n]\n
}

# RUN
set deck [file join $folder noise.sp]
set log [file join $folder noise.log]
set channel [open $deck w]
puts -nonewline $channel [deck_text]
close $channel
foreach spectrum {cvc vcm vcmc autozero amplify comparator} {
    file delete [file join $folder noise_$spectrum.txt]
}
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    puts stderr "noise: ngspice failed: $message (see $log)"
    exit 1
}
set text [read_text $log]
if {[regexp -line {^\s*(Error|ERROR|error:).*$} $text line]} {
    puts stderr "noise: ngspice: $line"
    exit 1
}
foreach name {vcv_dc_v vcm_v vx_amplify_v vcm_bias_v vcmc_bias_v cf_pf cref_pf ca_pf cb_pf c_vx_pf c_dac_pf trip_v cmp_out_v} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value($name)]
            || ![seacdc::noise::is_number $value($name)]} {
        puts stderr "noise: no $name in $log"
        exit 1
    }
}

proc spectrum {name {column 1}} {
    return [seacdc::noise::read_spectrum [file join $::folder noise_$name.txt] $column]
}

proc require {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        puts stderr "noise: $message"
        exit 1
    }
}

# OPERATING POINTS
require {abs($value(vcv_dc_v) - $value(vcm_v)) < 0.05} \
    "converter output sits at $value(vcv_dc_v) V, not near VCM"
require {abs($value(vx_amplify_v) - 0.75 * $vref) < 0.05} \
    "amplify loop output sits at $value(vx_amplify_v) V, not near 3/4 VREF"
require {$value(cmp_out_v) > 0.25 * $vdd && $value(cmp_out_v) < 0.75 * $vdd} \
    "comparator output sits at $value(cmp_out_v) V at its trip point"
foreach name {cf_pf cref_pf ca_pf cb_pf c_vx_pf c_dac_pf} {
    require {$value($name) > 0.1} "$name is $value($name)"
}

# SENSITIVITY
set sensor [expr {5.19e-12 + 55e-15 * $pressure}]
set feedback_c [expr {$value(cf_pf) * 1e-12}]
set volts_per_ff [expr {$vref / $feedback_c * 1e-15}]
set noise_gain [expr {($sensor + $value(cref_pf) * 1e-12 + 2e-12 + $feedback_c) / $feedback_c}]
set sca_gain [expr {($value(ca_pf) + $value(cb_pf)) / $value(cb_pf)}]
set kelvin [expr {$temperature + 273.15}]

proc to_ff {variance scale} {
    return [expr {$scale * sqrt($variance) / $::volts_per_ff}]
}

# TERMS
catch {
    lassign [spectrum cvc] freqs psd
    set term(cvc) [to_ff [seacdc::noise::integrate_cds $freqs $psd $sample_delay] 1]

    lassign [spectrum vcm] freqs psd
    set term(vcm) [to_ff [expr {$noise_gain ** 2 * [seacdc::noise::integrate_cds $freqs $psd $sample_delay]}] 1]

    # The autozero sample is the summing node when the switch opens, so the switch's
    # own kT/C is in it. VX carries half of V2 - V1, so VX terms count twice at VCV.
    lassign [spectrum autozero] freqs psd
    set autozero [expr {$sca_gain ** 2 * [seacdc::noise::integrate $freqs $psd]}]
    lassign [spectrum amplify] freqs psd
    set amplify [seacdc::noise::integrate $freqs $psd]
    set term(sca) [to_ff [expr {$autozero + $amplify}] 2]

    set term(dac) [to_ff [expr {$boltzmann * $kelvin / ($value(c_dac_pf) * 1e-12)}] 2]

    # Referred to INP point by point, the spectrum rises where the chain has no gain
    # left. The output noise is divided by the low-frequency gain instead, which is
    # taken from the ratio of the two spectra at 1 Hz and must be flat to 10 Hz.
    lassign [spectrum comparator] freqs psd
    lassign [spectrum comparator 3] -> referred
    set gain_squared [expr {[lindex $psd 0] / [lindex $referred 0]}]
    set index [lsearch -real -sorted -bisect $freqs 10.0]
    set gain_ten [expr {[lindex $psd $index] / [lindex $referred $index]}]
    if {abs($gain_ten / $gain_squared - 1) > 0.25} {
        error "comparator gain is not flat below 10 Hz"
    }
    set term(cmp) [to_ff [expr {[seacdc::noise::integrate $freqs $psd] / $gain_squared}] 2]

    # The top plate holds VCMC as sampled at r0, and the comparator meets VCMC again
    # 4 to 32 us later, so the term is the difference of two samples. The divider's
    # corner near 0.5 MHz (tau 0.3 us) leaves them uncorrelated, and the variance counts
    # twice. Any correlation of this low-pass spectrum could only lower the figure.
    lassign [spectrum vcmc] freqs psd
    set term(vcmc) [to_ff [expr {2 * [seacdc::noise::integrate $freqs $psd]}] 2]
} message
foreach name {cvc vcm sca dac cmp vcmc} {
    if {![info exists term($name)] || ![seacdc::noise::is_number $term($name)]} {
        puts stderr "noise: no $name term: $message"
        exit 1
    }
}

# REPORT
puts "note: estimate from .noise and sampled kT/C"
puts "temperature_c = $temperature"
puts "vcv_dc_v = $value(vcv_dc_v)"
puts "cf_pf = [format %.4f $value(cf_pf)]"
puts "cref_pf = [format %.4f $value(cref_pf)]"
puts "c_vx_pf = [format %.4f $value(c_vx_pf)]"
puts "c_dac_pf = [format %.4f $value(c_dac_pf)]"
puts "sensitivity_mv_per_ff = [format %.4f [expr {$volts_per_ff * 1e3}]]"
puts "noise_gain = [format %.3f $noise_gain]"
puts "trip_v = $value(trip_v)"
puts "cmp_gain_db = [format %.1f [expr {10 * log10($gain_squared)}]]"
set values {}
foreach name {cvc vcm sca dac cmp vcmc} {
    puts "${name}_ff = [format %.4f $term($name)]"
    lappend values $term($name)
}
puts "noise_ff = [format %.4f [seacdc::noise::rss $values]]"
