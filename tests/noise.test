package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require seacdc

proc case {name} {
    return [file join $::here cases $name]
}

# Expected result is {value relative_tolerance}.
proc within {expected actual} {
    lassign $expected value tolerance
    if {![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($actual - $value) <= $tolerance * abs($value)}]
}
customMatch within within

proc spectrum_integral {name args} {
    lassign [seacdc::noise::read_spectrum [case $name] {*}$args] freqs densities
    return [seacdc::noise::integrate $freqs $densities]
}

# SPECTRUM INTEGRALS
test noise-1.1 {white 1e-12 V^2/Hz from 1 Hz to 1 MHz} -body {
    spectrum_integral white.txt
} -match within -result {1e-6 1e-3}

test noise-1.2 {second column pair holds four times the density} -body {
    spectrum_integral white.txt 3
} -match within -result {4e-6 1e-3}

# Trapezoids at 20 points a decade read k ln(f2/f1) 0.22% high.
test noise-1.3 {1/f spectrum gives k ln(f2/f1)} -body {
    spectrum_integral flicker.txt
} -match within -result [list [expr {1e-10 * log(1e4 / 1e1)}] 5e-3]

test noise-1.4 {spectrum keeps frequency and density apart} {
    lassign [seacdc::noise::read_spectrum [case flicker.txt]] freqs densities
    list [llength $freqs] [lindex $freqs 0] [lindex $densities 0]
} {61 1.00000000e+01 1.00000000e-11}

# COLUMN CHOICE
test noise-2.1 {density read as frequency fails} -body {
    seacdc::noise::read_spectrum [case white.txt] 0 1
} -returnCodes error -match glob -result {*white.txt:2: frequency 1.00000000e-12 does not increase}

test noise-2.2 {1/f density read as frequency fails} -body {
    seacdc::noise::read_spectrum [case flicker.txt] 0 1
} -returnCodes error -match glob -result {*flicker.txt:2: frequency * does not increase}

test noise-2.3 {frequency read as density is far off} -body {
    spectrum_integral white.txt 0
} -match within -result {5e11 1e-3}

test noise-2.4 {column beyond the file fails} -body {
    seacdc::noise::read_spectrum [case flicker.txt] 3
} -returnCodes error -match glob -result {*flicker.txt:1: 2 columns, column 3 was asked for}

# DOUBLE SAMPLING
set delay 34e-6

test noise-3.1 {CDS weight peaks at 4 at half the sample rate} -body {
    seacdc::noise::cds_weight $delay [expr {1.0 / (2 * $delay)}]
} -match within -result {4 1e-12}

test noise-3.2 {CDS weight nulls at the sample rate} {
    expr {[seacdc::noise::cds_weight $delay [expr {1.0 / $delay}]] < 1e-20}
} 1

test noise-3.3 {CDS weight is 1 at a sixth of the sample rate} -body {
    seacdc::noise::cds_weight $delay [expr {1.0 / (6 * $delay)}]
} -match within -result {1 1e-12}

# Over whole periods of the weight the mean of 4 sin^2 is 2, and trapezoids
# at ten points a period are exact for it.
test noise-3.4 {white spectrum through CDS doubles} -body {
    lassign [seacdc::noise::read_spectrum [case white_linear.txt]] freqs densities
    seacdc::noise::integrate $freqs $densities {seacdc::noise::cds_weight 1e-5}
} -match within -result {4e-7 1e-9}

test noise-3.5 {weight that is not a number fails} -body {
    seacdc::noise::integrate {1 2 3} {1 1 1} {string cat high}
} -returnCodes error -result {weight at 1 Hz is "high1", not a number}

test noise-3.6 {unequal lists fail} -body {
    seacdc::noise::integrate {1 2 3} {1 1}
} -returnCodes error -result {3 frequencies against 2 densities}

# A white density on a 20 point a decade grid, where sampled weights alias.
proc log_grid {low decades points} {
    set freqs {}
    for {set index 0} {$index <= $decades * $points} {incr index} {
        lappend freqs [expr {$low * 10 ** (double($index) / $points)}]
    }
    return $freqs
}

test noise-3.7 {white density through CDS on a log grid} -body {
    set freqs [log_grid 1.0 6 20]
    set psd [lrepeat [llength $freqs] 1e-12]
    seacdc::noise::integrate_cds $freqs $psd $delay
} -match within -result [list [expr {1e-12 * (2 * (1e6 - 1.0)
    - (sin(2 * acos(-1) * $delay * 1e6) - sin(2 * acos(-1) * $delay)) / (acos(-1) * $delay))}] 1e-6]

# S = c f up to 2.5/delay, where the weight ends on a null of its cosine,
# integrates to c F^2 + 4 c / omega^2.
test noise-3.8 {rising density through CDS} -body {
    set top [expr {2.5 / $delay}]
    set freqs [lmap index {0 1 2 3 4} {expr {$top * $index / 4.0}}]
    set psd [lmap freq $freqs {expr {1e-15 * $freq}}]
    seacdc::noise::integrate_cds $freqs $psd $delay
} -match within -result [list [expr {1e-15 * ((2.5 / $delay) ** 2
    + 4 / (2 * acos(-1) * $delay) ** 2)}] 1e-9]

test noise-3.9 {CDS of a linear grid agrees with sampled weights} -body {
    lassign [seacdc::noise::read_spectrum [case white_linear.txt]] freqs densities
    seacdc::noise::integrate_cds $freqs $densities 1e-5
} -match within -result {4e-7 1e-9}

test noise-3.10 {CDS delay that is not positive fails} -body {
    seacdc::noise::integrate_cds {1 2 3} {1 1 1} 0
} -returnCodes error -result {delay "0" must be a positive number}

test noise-3.11 {CDS with unequal lists fails} -body {
    seacdc::noise::integrate_cds {1 2 3} {1 1} $delay
} -returnCodes error -result {3 frequencies against 2 densities}

# Two samples of a first-order low-pass spectrum differ by 2 sigma^2 (1 - exp(-delay/tau)).
proc first_order {corner} {
    set freqs [log_grid 1.0 9 20]
    set psd [lmap freq $freqs {expr {1e-16 / (1 + ($freq / $corner) ** 2)}}]
    expr {[seacdc::noise::integrate_cds $freqs $psd 4e-6] / [seacdc::noise::integrate $freqs $psd]}
}

test noise-3.12 {samples 4 us apart with tau 0.28 us count twice} -body {
    first_order 5.6e5
} -match within -result {2 1e-3}

test noise-3.13 {samples 4 us apart with tau 160 us nearly cancel} -body {
    first_order 1e3
} -match within -result [list [expr {2 * (1 - exp(-2 * acos(-1) * 1e3 * 4e-6))}] 1e-2]

# SUMMARY
test noise-4.1 {root sum of squares} {
    seacdc::noise::rss {3 4}
} 5.0

test noise-4.2 {root sum of squares of the budget} -body {
    seacdc::noise::rss {0.71 0.30 0.20 0.55 0.16 0.30}
} -match within -result {1.0258 1e-4}

test noise-4.3 {worst found last} {
    seacdc::noise::worst {sca 0.55 cvc 0.71}
} {cvc 0.71}

test noise-4.4 {worst found first} {
    seacdc::noise::worst {cvc 0.71 sca 0.55}
} {cvc 0.71}

test noise-4.5 {odd list fails} -body {
    seacdc::noise::worst {cvc 0.71 sca}
} -returnCodes error -result {expected name value pairs, got 3 elements}

test noise-4.6 {value that is not a number fails} -body {
    seacdc::noise::worst {cvc 0.71 sca n/a}
} -returnCodes error -result {value of sca is "n/a", not a number}

test noise-4.7 {repeated name fails} -body {
    seacdc::noise::worst {cvc 0.71 cvc 0.30}
} -returnCodes error -result {name "cvc" is given twice}

# BAD SPECTRA
test noise-5.1 {letter in a density fails} -body {
    seacdc::noise::read_spectrum [case spectrum_letter.txt]
} -returnCodes error -match glob -result {*spectrum_letter.txt:3: "1.00000000e-l2" is not a number}

test noise-5.2 {missing column fails} -body {
    seacdc::noise::read_spectrum [case spectrum_column.txt]
} -returnCodes error -match glob -result {*spectrum_column.txt:3: 1 columns, expected 2}

test noise-5.3 {decreasing frequency fails} -body {
    seacdc::noise::read_spectrum [case spectrum_decreasing.txt]
} -returnCodes error -match glob -result {*spectrum_decreasing.txt:2: frequency 1.00000000e+02 does not increase}

test noise-5.4 {missing spectrum fails} -body {
    seacdc::noise::read_spectrum [case no_such_spectrum.txt]
} -returnCodes error -match glob -result {cannot read spectrum: *no_such_spectrum.txt*}

cleanupTests
