# Whole circuit on transistors at 11 pressures, 100 to 130 kPa in 3 kPa steps, one
# pressure a frame in one run. Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set.

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require seacdc

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "transfer: $name is not set"
        exit 2
    }
}
set folder [file normalize $::env(SIGNOFF_DIR)]

proc corner_vref {} {
    if {[info exists ::env(SIGNOFF_VREF)] && [string is double -strict $::env(SIGNOFF_VREF)]} {
        return $::env(SIGNOFF_VREF)
    }
    set channel [open $::env(SIGNOFF_HEADER)]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\s*\.param\s+vref\s*=\s*(\S+)} $text -> value]} {
        error "no vref in $::env(SIGNOFF_HEADER)"
    }
    return $value
}
set pressures {100 103 106 109 112 115 118 121 124 127 130}
set bits {code7 code6 code5 code4 code3 code2 code1 code0}
set frame_us 64

# Frame k starts at r1 = 22 + 64 (k - 1) us, and its code is read at r8 of frame k + 1
# plus 1.5 us, while DONE is high.
proc frame_start {index} {
    return [expr {22 + $::frame_us * $index}]
}
proc reading_time {index} {
    return [expr {[frame_start $index] + $::frame_us + 29.5}]
}

# The top plate against VCMC 50 ns before that r8, with the LSB on trial
proc residue_time {index} {
    return [expr {[reading_time $index] - 1.55}]
}

# DAC DEVICES
# Each mismatch sample draws its own array, in netlist order from one seeded stream,
# so a deck with other devices ahead draws another. The whole-circuit deck therefore
# prints every DAC capacitance that it simulates, and the model takes its array from
# there. A print in the control section runs after the netlist has drawn its values.
set netlist [file normalize $::env(SIGNOFF_NETLIST)]
if {[catch {seacdc::model::dac_devices $netlist} dac_devices]} {
    puts stderr "transfer: $dac_devices"
    exit 1
}

# DECK
proc deck_text {} {
    global root bits pressures dac_devices
    set lines [list "* seacdc transfer, one pressure a frame"]
    lappend lines ".include \"[file normalize $::env(SIGNOFF_HEADER)]\""
    lappend lines ".include \"[file normalize $::env(SIGNOFF_NETLIST)]\""
    foreach file {cells/seacdc.spice benches/ctrl_cosim.sp benches/fixture.sp} {
        set path [file join $root $file]
        if {![file exists $path]} {
            error "missing $path"
        }
        lappend lines ".include \"$path\""
    }
    lappend lines ".model logic d_cosim simulation=\"ivlng\" sim_args=\[\"./ctrl.vvp\"\]"

    # sensor at the first pressure, then one 3 kPa step joined at each later frame
    set first [lindex $pressures 0]
    lappend lines "csensor exc sense \{5.19p + 55f*$first\}"
    for {set index 1} {$index < [llength $pressures]} {incr index} {
        set step [expr {[lindex $pressures $index] - [lindex $pressures [expr {$index - 1}]]}]
        set on [expr {[frame_start $index] + 0.5}]
        lappend lines "cstep$index exc step$index \{55f*$step\}"
        lappend lines "sstep$index step$index sense stepon$index 0 sensorstep"
        lappend lines "vstepon$index stepon$index 0 pwl(0 0 ${on}u 0 [expr {$on + 0.002}]u \{vdd\})"
    }

    set last [reading_time [expr {[llength $pressures] - 1}]]
    lappend lines ".control" "set num_threads=1" "set xtrtol=7"
    lappend lines "save v(vdd) v(done) v(xdut.top) v(xdut.vcmc) [join [lmap bit $bits {string cat v( $bit )}]]"
    lappend lines "tran 1u [expr {$last + 0.5}]u"
    lappend lines "rusage time"
    lappend lines {*}[seacdc::model::capacitance_lines xdut.xdac $dac_devices]
    for {set index 0} {$index < [llength $pressures]} {incr index} {
        set at [reading_time $index]u
        lappend lines "meas tran level_${index}_vdd find v(vdd) at=$at"
        lappend lines "meas tran level_${index}_done find v(done) at=$at"
        foreach node {top vcmc} {
            lappend lines "meas tran level_${index}_$node find v(xdut.$node) at=[residue_time $index]u"
        }
        foreach bit $bits {
            lappend lines "meas tran level_${index}_$bit find v($bit) at=$at"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# RUN
# Every deck is run in the run folder. A deck fails on an ngspice error, a missing
# analysis time or a failed measurement.
proc run_deck {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]} {
        puts stderr "transfer: ngspice failed on $name.sp: $message (see $log)"
        exit 1
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*(Error|ERROR|error:).*$} $text line]} {
        puts stderr "transfer: $name.sp: $line"
        exit 1
    }
    if {[regexp -line {^\s*(\S+)\s*=\s*failed} $text line]} {
        puts stderr "transfer: $name.sp: measurement failed: $line"
        exit 1
    }
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        puts stderr "transfer: no analysis time in $log"
        exit 1
    }
    return [list $text $seconds]
}

proc log_value {text name log} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        puts stderr "transfer: no $name in $log"
        exit 1
    }
    return $value
}

# ngspice lowers the case of a d_cosim path, so the logic is copied beside the deck
# and named relative to it.
set logic [file join $root build cosim ctrl.vvp]
if {![file exists $logic]} {
    puts stderr "transfer: $logic is missing, make views builds it"
    exit 2
}
file copy -force $logic [file join $folder ctrl.vvp]
cd $folder
lassign [run_deck transfer [deck_text]] text seconds
puts "analysis_s = $seconds"

# CODES
set codes {}
set residues {}
for {set index 0} {$index < [llength $pressures]} {incr index} {
    foreach name [list vdd done {*}$bits] {
        set value($name) [log_value $text level_${index}_$name transfer.log]
    }
    set pressure [lindex $pressures $index]
    if {$value(done) < 0.7 * $value(vdd)} {
        puts stderr "transfer: DONE is low when the $pressure kPa code is read"
        exit 1
    }
    set code [seacdc::transfer::code_from_bits [lmap bit $bits {set value($bit)}] $value(vdd)]
    lappend codes $code
    lappend residues [expr {[log_value $text level_${index}_top transfer.log]
        - [log_value $text level_${index}_vcmc transfer.log]}]
    puts "code_$pressure = $code"
}

set tenths [seacdc::transfer::inl_tenths [llength $pressures] $pressures $codes]
puts "inl_lsb = [seacdc::transfer::tenths_text $tenths]"
puts "min_step_lsb = [seacdc::transfer::min_step $codes]"

# BLOCK RUNS FOR THE MODEL
# Two decks at the corner. The first holds each op-amp in its amplify loop for its gain,
# the comparator at its trip point, and copies of the gain-setting capacitors. The
# second runs one frame of the converter at 130 kPa into the difference amplifier, its
# DAC and the comparator, with phases from sources, then trials each DAC bit alone.
set block_pressure 130
set fixture [file join $root benches fixture.sp]
set channel [open $fixture]
set fixture_text [read $channel]
close $channel
if {![regexp -line {^csensepad\s+sense\s+0\s+(\S+)} $fixture_text -> sense_pad]} {
    puts stderr "transfer: no SENSE pad in $fixture"
    exit 1
}
if {[catch {
    set sense_pad_pf [expr {1e12 * [seacdc::model::spice_number $sense_pad]}]
    set sense_wiring_pf [expr {1e12 * [seacdc::model::wiring $netlist cvc SENSE {VCV PLATE}]}]
    set sum_wiring_pf [expr {1e12 * [seacdc::model::wiring $netlist sca SUM {VCV PLATE}]}]
    set feedback [seacdc::model::capacitor_copies $netlist cvc SENSE VCV cf {SENSE cf_top VCV 0}]
    set reference [seacdc::model::capacitor_copies $netlist cvc SENSE PLATE cr {SENSE cr_top PLATE 0}]
    set input [seacdc::model::capacitor_copies $netlist sca SUM VCV ca {SUM ca_top VCV 0}]
    set back [seacdc::model::capacitor_copies $netlist sca SUM PLATE cb {SUM cb_top PLATE 0}]
    set amplify_input [seacdc::model::capacitor_copies $netlist sca SUM VCV am {SUM sum_am VCV vcm_am}]
    set amplify_back [seacdc::model::capacitor_copies $netlist sca SUM PLATE am {SUM sum_am PLATE vx_am}]
} message]} {
    puts stderr "transfer: $message"
    exit 1
}

proc common_lines {title} {
    global root
    set lines [list "* $title"]
    lappend lines ".include \"[file normalize $::env(SIGNOFF_HEADER)]\""
    lappend lines ".include \"[file normalize $::env(SIGNOFF_NETLIST)]\"" ""
    return $lines
}

proc loop_deck_text {} {
    global block_pressure feedback reference input back amplify_input amplify_back
    set lines [common_lines "seacdc model: op-amp gains, comparator trip, capacitors"]
    lappend lines "vsupply vdd 0 {vdd}" "vvref vref_source 0 {vref}" "rvref vref_source vref 10"
    lappend lines "xbias vdd 0 vref vdd vcm vcmc ib_cvc ib_sca ib_cmp bias" ""

    lappend lines "* CONVERTER HELD IN TRANSFER"
    lappend lines "* Two noiseless 10 Gohm resistors hold the summing node and set VCV to 2 VCM - VSET."
    lappend lines "vphi1 phi1 0 0" "vphi1d phi1d 0 0" "vphi2 phi2 0 {vdd}"
    lappend lines "vcmac vcm_cvc vcm dc 0 ac 1"
    lappend lines "xcvc sense exc vcv vcv vcm_cvc vref phi1 phi1d phi2 ib_cvc vdd 0 cvc"
    lappend lines "csensor exc sense \{5.19p + 55f*$block_pressure\}" "cexcpad exc 0 2p" "csensepad sense 0 2p"
    lappend lines "rhold sense vcv 10g noisy=0" "rset sense vset 10g noisy=0" "vset vset 0 {vref/2 - 0.65}"
    lappend lines "xscaload vcv vx vx vcm vref vdd ib_sca vdd 0 sca" ""

    lappend lines "* DIFFERENCE AMPLIFIER IN AMPLIFY"
    lappend lines "* The held state cannot be set up inside the sca cell, so its loop is rebuilt from"
    lappend lines "* the op-amp and copies of Ca and Cb, with VX set by VSETAM, and the DAC as its load."
    lappend lines "xbiassca vdd 0 vref vdd vcm_sca_bias vcmc_sca_bias ib_unused1 ib_am ib_unused2 bias"
    lappend lines "xunused1 ib_unused1 ib_unused1 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58"
    lappend lines "xunused2 ib_unused2 ib_unused2 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=2 as=4.35 ad=4.35 ps=30.58 pd=30.58"
    lappend lines "vcmam vcm_am vcm dc 0 ac 1"
    lappend lines "xamp vcm_am sum_am vx_am ib_am vdd 0 opamp"
    lappend lines {*}$amplify_input {*}$amplify_back
    lappend lines "rfbam vx_am sum_am 10g noisy=0" "rsetam sum_am vsetam 10g noisy=0" "vsetam vsetam 0 {vref/2 - 0.7}"
    lappend lines "xdacam vx_am vref vcmc top_am vdd 0 0 0 0 0 0 0 0 vdd 0 dac" ""

    lappend lines "* COMPARATOR AT ITS TRIP POINT"
    lappend lines "* A servo through a 1 F filter holds OUT at VDD/2, so INP sits at the trip point."
    lappend lines "rcmpfilter cmp_out cmp_filtered 1g noisy=0" "ccmpfilter cmp_filtered 0 1"
    lappend lines "ecmpservo inp 0 vol='v(vcmc) + 0.01*(vdd/2 - v(cmp_filtered))'"
    lappend lines "xcmp inp vcmc cmp_out ib_cmp vdd 0 comparator"
    lappend lines "xcmpload cmp_out 0 0 vdd vdd cmp_load sky130_fd_sc_hd__buf_2" ""

    lappend lines "* CAPACITOR COPIES"
    lappend lines "vcf cf_top 0 dc 0 ac 1" "vcr cr_top 0 dc 0 ac 1" "vca ca_top 0 dc 0 ac 1" "vcb cb_top 0 dc 0 ac 1"
    lappend lines {*}$feedback {*}$reference {*}$input {*}$back ""

    lappend lines ".control" "set num_threads=1"
    lappend lines "* Each op-amp's gain is the slope between two held levels. The small-signal gain"
    lappend lines "* at one level reads about 3600 where the converter's transient steps follow a"
    lappend lines "* gain near 60000 at tt, so the levels of the large-signal solution are used."
    set vref [corner_vref]
    foreach {level cvc_level sca_level} {low 0.35 0.5 high 1.05 0.85} {
        lappend lines "alter vset dc = [expr {$vref / 2 - $cvc_level}]" "alter vsetam dc = [expr {$vref / 2 - $sca_level}]"
        lappend lines "op"
        foreach {name value} [list vcv_$level v(vcv) cvc_input_$level "v(vcm_cvc) - v(sense)" \
                                   vx_$level v(vx_am) sca_input_$level "v(vcm_am) - v(sum_am)"] {
            lappend lines "let $name = $value" "set $name = \$&$name"
        }
    }
    lappend lines "let cvc_gain = (\$vcv_high - \$vcv_low)/(\$cvc_input_high - \$cvc_input_low)"
    lappend lines "let sca_gain = (\$vx_high - \$vx_low)/(\$sca_input_high - \$sca_input_low)"
    foreach name {vcv_low vcv_high vx_low vx_high} {
        lappend lines "echo \"$name = \$$name\""
    }
    foreach name {cvc_gain sca_gain} {
        lappend lines "echo \"$name = \$&$name\""
    }
    lappend lines "alter vset dc = [expr {$vref / 2 - 0.65}]"
    lappend lines "op"
    lappend lines "let cmp_trip_mv = 1e3*(v(inp) - v(vcmc))" "echo \"cmp_trip_mv = \$&cmp_trip_mv\""
    lappend lines "ac lin 1 100k 100k"
    lappend lines "let cvc_gain_100k = abs(v(vcv)/(v(vcm_cvc) - v(sense)))" "echo \"cvc_gain_100k = \$&cvc_gain_100k\""
    foreach {name source} {cf_pf vcf cref_pf vcr ca_pf vca cb_pf vcb} {
        lappend lines "let $name = abs(imag(i($source)))/(2*pi*100e3)*1e12" "echo \"$name = \$&$name\""
    }
    lappend lines "rusage time" ".endc" ".end"
    return [join $lines \n]\n
}

# Times of the block frame in us, as in a frame of the whole circuit.
# The frame runs a frame later than the first after reset, because VCM is still
# settling by some tens of uV in the first, and the converter output moves by 14
# times that.
set edges {r3 94 f7 112 r8 114 f8 116 r0 146}

proc frame_deck_text {} {
    global block_pressure edges dac_devices
    dict with edges {}
    set lines [common_lines "seacdc model: one frame of the converter, difference amplifier, DAC and comparator"]
    lappend lines ".param tr = 2n"
    lappend lines "vsupply vdd 0 pwl(0 0 10u {vdd})" "vvref vref_source 0 pwl(0 0 10u {vref})" "rvref vref_source vref 10"
    lappend lines "vreset reset_source 0 pwl(0 0 21u 0 {21u+tr} {vdd})" "rreset reset_source rst_n 200"
    lappend lines "xbias vdd 0 vref rst_n vcm vcmc ib_cvc ib_sca ib_cmp bias" ""

    lappend lines "* PHASES"
    lappend lines "* Sources of 200 ohm with 2 ns edges. PHI1, PHI1D, AZ and SAMPLE start high as in reset."
    foreach {phase falls} [list phi1 $r3 phi1d $r8 az $f7 sample $r0] {
        lappend lines "v$phase ${phase}_source 0 pwl(0 0 10u {vdd} ${falls}u {vdd} {${falls}u+tr} 0)"
        lappend lines "r$phase ${phase}_source $phase 200"
    }
    lappend lines "vphi2 phi2_source 0 pwl(0 0 ${f8}u 0 {${f8}u+tr} {vdd})" "rphi2 phi2_source phi2 200"
    lappend lines "* The comparator's input is balanced only near the code, and the top plate's"
    lappend lines "* parasitic capacitance moves with it, so the trials are taken near the code: 240,"
    lappend lines "* then 242 from 1 us after the sample. The DAC that samples VREF tries 0, then 1."
    set before [expr {$r0 - 1}]
    set second [expr {$r0 + 1}]
    foreach bit {7 6 5 4} {
        lappend lines "vb$bit b${bit}_source 0 pwl(0 0 10u {vdd})" "rb$bit b${bit}_source b$bit 200"
    }
    foreach bit {3 2 0} {
        lappend lines "rb$bit b$bit 0 200"
    }
    lappend lines "vb1 b1_source 0 pwl(0 0 ${second}u 0 {${second}u+tr} {vdd})" "rb1 b1_source b1 200"
    lappend lines "vbref bref_source 0 pwl(0 0 ${second}u 0 {${second}u+tr} {vdd})" "rbref bref_source bref 200"
    lappend lines ""

    lappend lines "* CONVERTER AND ITS LOADS"
    lappend lines "csensor exc sense \{5.19p + 55f*$block_pressure\}" "cexcpad exc 0 2p" "csensepad sense 0 2p"
    lappend lines "xcvc sense exc vcv vcv vcm vref phi1 phi1d phi2 ib_cvc vdd 0 cvc"
    lappend lines "xsca vcv vx vx vcm vref az ib_sca vdd 0 sca"
    lappend lines "xdac vx vref vcmc top sample b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 dac"
    lappend lines "xcmp top vcmc cmp ib_cmp vdd 0 comparator"
    lappend lines "xcmpload cmp 0 0 vdd vdd cmp_load sky130_fd_sc_hd__buf_2" ""

    lappend lines "* DAC SAMPLING VREF"
    lappend lines "* Its top plate after the sample holds only the half unit and the top switch's charge."
    lappend lines "vvxref vxref_source 0 pwl(0 0 10u {vref})" "rvxref vxref_source vxref 200"
    lappend lines "xdacref vxref vref vcmc topref sample 0 0 0 0 0 0 0 bref vdd 0 dac" ""

    set last [expr {$r0 + 2.2}]
    lappend lines ".control" "set num_threads=1"
    lappend lines "save v(vcm) v(vcmc) v(vcv) v(vx) v(exc) v(xcvc.plate) v(top) v(topref)"
    lappend lines "tran 1u ${last}u"
    foreach {name node edge} {
        vcm_r3 vcm r3  vcv_r3 vcv r3  vcv_f7 vcv f7  vx_f7 vx f7
        exc_r8 exc r8  exc_f8 exc f8  plate_r8 xcvc.plate r8  plate_f8 xcvc.plate f8
        vcv_r0 vcv r0  vx_r0 vx r0
    } {
        lappend lines "meas tran $name find v($node) at=[expr {[dict get $edges $edge] - 0.1}]u"
    }
    foreach {suffix at} [list first [expr {$r0 + 0.9}] second [expr {$r0 + 1.9}]] {
        foreach {name node} {vcmc vcmc top top ref topref} {
            lappend lines "meas tran ${name}_$suffix find v($node) at=${at}u"
        }
    }
    lappend lines "rusage time"
    lappend lines {*}[seacdc::model::capacitance_lines xdac $dac_devices]
    lappend lines {*}[seacdc::model::capacitance_lines xdacref $dac_devices]
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

lassign [run_deck model_loops [loop_deck_text]] loop_text loop_seconds
lassign [run_deck model_frame [frame_deck_text]] frame_text frame_seconds
puts "block_analysis_s = [expr {$loop_seconds + $frame_seconds}]"

# The held levels show that each loop sits where it was meant to.
foreach {name low high} {vcv_low 0.3 0.4 vcv_high 1.0 1.1 vx_low 0.45 0.55 vx_high 0.8 0.9} {
    set level [log_value $loop_text $name model_loops.log]
    if {$level < $low || $level > $high} {
        puts stderr "transfer: $name is $level V, outside $low to $high V"
        exit 1
    }
}

# MODEL PARAMETERS
set measured [dict create vref [corner_vref] sensor [expr {5.19 + 0.055 * $block_pressure}] \
    cvg [expr {$sense_pad_pf + $sense_wiring_pf}] csum $sum_wiring_pf]
foreach {key name} {cf cf_pf cref cref_pf ca ca_pf cb cb_pf cvc_gain cvc_gain
                    cvc_gain_100k cvc_gain_100k sca_gain sca_gain cmp_trip_mv cmp_trip_mv} {
    dict set measured $key [log_value $loop_text $name model_loops.log]
}
foreach name {vcm_r3 vcv_r3 vcv_f7 vx_f7 exc_r8 exc_f8 plate_r8 plate_f8 vcv_r0 vx_r0
              vcmc_first top_first ref_first vcmc_second top_second ref_second} {
    dict set measured $name [log_value $frame_text $name model_frame.log]
}
dict set measured vcm [dict get $measured vcm_r3]
foreach {key log_text log instance} [list dac_array $text transfer.log xdut.xdac \
        dac_frame $frame_text model_frame.log xdac dac_reference $frame_text model_frame.log xdacref] {
    if {[catch {seacdc::model::dac_parts $log_text $instance $dac_devices} parts]} {
        puts stderr "transfer: $parts (see $log)"
        exit 1
    }
    dict set measured $key $parts
}
if {[catch {seacdc::model::derive $measured} parameters]} {
    puts stderr "transfer: model parameters: $parameters"
    exit 1
}
dict for {name figure} $parameters {
    puts [format "model_%s = %.6g" $name $figure]
}
puts [format "model_sca_gain = %.6f" [seacdc::model::sca_gain $parameters]]
set channel [open [file join $folder model_parameters.txt] w]
puts $channel [join [seacdc::model::plusargs $parameters] \n]
close $channel
puts [format "model_vcv_error_mv = %.3f" [seacdc::model::transfer_error_mv $measured $parameters]]

# MODEL RUN
# ctrl and the model over the same pressures, one a frame, in Icarus.
set harness [file join $folder model_harness.vvp]
set list [file join $folder model_pressures.txt]
set channel [open $list w]
puts $channel [join $pressures \n]
close $channel
set sources [lmap file {rtl/ctrl.sv model/seacdc_model.sv model/harness.sv} {file join $root $file}]
if {[catch {exec iverilog -g2012 -s seacdc_harness -o $harness {*}$sources 2>@1} message]} {
    puts stderr "transfer: the model harness does not compile: $message"
    exit 1
}
set model_log [file join $folder model.log]
if {[catch {exec vvp -N $harness +pressures=$list {*}[seacdc::model::plusargs $parameters] > $model_log 2>@1} message]} {
    puts stderr "transfer: the model run failed: $message (see $model_log)"
    exit 1
}
set channel [open $model_log]
set model_text [read $channel]
close $channel
foreach {name reader} {model_codes read_codes model_values read_values} {
    if {[catch {seacdc::model::$reader $model_text $pressures} $name]} {
        puts stderr "transfer: [set $name] (see $model_log)"
        exit 1
    }
}

set record [file join $folder transfer.txt]
set channel [open $record w]
puts $channel "# pressure_kpa code model_code model_value value"
set difference 0
foreach pressure $pressures code $codes model_code $model_codes model_value $model_values residue $residues {
    set unrounded [format %.4f [seacdc::model::unrounded_code $parameters $code $residue]]
    puts $channel "$pressure $code $model_code $model_value $unrounded"
    puts "value_$pressure = $unrounded"
    puts "model_code_$pressure = $model_code"
    puts "model_value_$pressure = $model_value"
    set difference [tcl::mathfunc::max $difference [expr {abs($code - $model_code)}]]
}
close $channel
puts "model_diff_lsb = $difference"
