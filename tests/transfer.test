package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require seacdc

proc case {name} {
    return [file join $::here cases $name]
}

proc record_codes {name} {
    return [lmap point [seacdc::transfer::read_record [case $name]] {lindex $point 1}]
}

# RAMP AND IDEAL TRANSFER
test transfer-1.1 {exactly linear ramp has no INL} {
    set codes [record_codes ramp.txt]
    list [seacdc::transfer::inl_tenths $codes] [seacdc::transfer::min_step $codes]
} {0 23}

test transfer-1.2 {record keeps pressures and codes} {
    lrange [seacdc::transfer::read_record [case ideal.txt]] 4 6
} {{112 105} {115 128} {118 151}}

# Ideal codes round(256*55*(P-98)/1870), 7.5294 codes a kPa:
#   P     100   103   106   109    112    115    118    121    124    127    130
#   ideal 15.06 37.65 60.24 82.82 105.41 128.00 150.59 173.18 195.76 218.35 240.94
#   code  15    38    60    83    105    128    151    173    196    218    241
# Endpoint line 15 + 22.6 k gives deviations 0 +.4 -.2 +.2 -.4 0 +.4 -.2 +.2 -.4 0,
# so the INL is 0.4 LSB and the smallest step 22.
test transfer-1.3 {ideal converter transfer has 0.4 LSB of INL} {
    set codes [record_codes ideal.txt]
    set inl [seacdc::transfer::inl_tenths $codes]
    list $inl [seacdc::transfer::tenths_text $inl] [seacdc::transfer::min_step $codes]
} {4 0.4 22}

# Codes 12 + 23 k with 174 at k = 7, one code above the line. The line
# interpolated in doubles, 12 (1 - 0.7) + 242 (0.7), puts that deviation at
# 1.0000000000000284.
test transfer-1.4 {INL of exactly 1.0 LSB stays 10 tenths} {
    set inl [seacdc::transfer::inl_tenths [record_codes inl_one.txt]]
    list $inl [seacdc::transfer::tenths_text $inl]
} {10 1.0}

# WORST IN BOTH ORDERS
test transfer-2.1 {largest deviation first} {
    seacdc::transfer::inl_tenths {0 13 21 30 40 50 60 70 80 90 100}
} 30

test transfer-2.2 {largest deviation last} {
    seacdc::transfer::inl_tenths {0 10 20 30 40 50 60 70 79 93 100}
} 30

test transfer-2.3 {largest deviation below the line} {
    seacdc::transfer::inl_tenths {0 12 20 30 40 50 60 70 80 86 100}
} 40

# With four points the deviations are thirds (0.67 LSB reads 7 and 1.33 LSB
# reads 13), and with five they are quarters (0.75 LSB reads 8).
test transfer-2.4 {deviation rounds to the nearest tenth} {
    lmap codes {{0 1 2 2} {0 0 2 1} {0 1 1 1 1} {0 0 1}} {
        seacdc::transfer::inl_tenths $codes
    }
} {7 13 8 5}

test transfer-2.5 {smallest step first} {
    seacdc::transfer::min_step {0 5 15 25 35}
} 5

test transfer-2.6 {smallest step last} {
    seacdc::transfer::min_step {0 10 20 30 35}
} 5

test transfer-2.7 {missing code gives a negative step} {
    seacdc::transfer::min_step {0 10 8 20}
} -2

# BIT ORDER
set high 1.79
set low 0.02
set levels_178 [list $high $low $high $high $low $low $high $low]

test transfer-3.1 {MSB-first levels of 0b10110010} {
    seacdc::transfer::code_from_bits $levels_178 1.8
} 178

test transfer-3.2 {LSB-first list reads as another code} {
    seacdc::transfer::code_from_bits [lreverse $levels_178] 1.8
} 77

test transfer-3.3 {levels at the slow corner supply} {
    seacdc::transfer::code_from_bits {1.6 0.01 0.01 0.01 0.01 0.01 0.01 1.6} 1.62
} 129

test transfer-3.4 {levels just outside 0.3 and 0.7 of the supply} {
    seacdc::transfer::code_from_bits {1.3 0.5 1.3 0.5 1.3 0.5 1.3 0.5} 1.8
} 170

test transfer-3.5 {level just above 0.3 of the supply fails} -body {
    seacdc::transfer::code_from_bits {1.79 0.02 0.6 0.02 0.02 0.02 0.02 0.02} 1.8
} -returnCodes error -match glob -result {bit 5 level 0.6 V lies between*}

test transfer-3.6 {level just below 0.7 of the supply fails} -body {
    seacdc::transfer::code_from_bits {1.79 0.02 0.02 0.02 0.02 0.02 0.02 1.2} 1.8
} -returnCodes error -match glob -result {bit 0 level 1.2 V lies between*}

test transfer-3.7 {seven levels fail} -body {
    seacdc::transfer::code_from_bits [lrange $levels_178 1 end] 1.8
} -returnCodes error -match glob -result {7 bit levels given*}

test transfer-3.8 {level that is not a number fails} -body {
    seacdc::transfer::code_from_bits [lreplace $levels_178 2 2 high] 1.8
} -returnCodes error -match glob -result {bit 5 level "high" is not a number}

test transfer-3.9 {zero supply fails} -body {
    seacdc::transfer::code_from_bits $levels_178 0
} -returnCodes error -match glob -result {supply "0" is not a positive number}

# BAD RECORDS
test transfer-4.1 {letter in a code fails} -body {
    seacdc::transfer::read_record [case record_letter.txt]
} -returnCodes error -match glob -result {*record_letter.txt:5: code "8B" *}

test transfer-4.2 {code 256 fails} -body {
    seacdc::transfer::read_record [case record_code256.txt]
} -returnCodes error -match glob -result {*record_code256.txt:12: code "256" *}

test transfer-4.3 {missing column fails} -body {
    seacdc::transfer::read_record [case record_column.txt]
} -returnCodes error -match glob -result {*record_column.txt:6: expected "pressure code"*}

test transfer-4.4 {repeated pressure fails} -body {
    seacdc::transfer::read_record [case record_order.txt]
} -returnCodes error -match glob -result {*record_order.txt:7: pressure 112 does not increase}

test transfer-4.5 {missing record fails} -body {
    seacdc::transfer::read_record [case no_such_record.txt]
} -returnCodes error -match glob -result {cannot read record: *no_such_record.txt*}

test transfer-4.6 {single code fails} -body {
    seacdc::transfer::inl_tenths {128}
} -returnCodes error -result {1 codes given, at least 2 are needed}

test transfer-4.7 {fractional code fails} -body {
    seacdc::transfer::min_step {15 38.5 61}
} -returnCodes error -result {code 1: "38.5" is not an integer}

# TEXT
test transfer-5.1 {tenths as text} {
    lmap count {0 4 10 123 -5} {seacdc::transfer::tenths_text $count}
} {0.0 0.4 1.0 12.3 -0.5}

test transfer-5.2 {leading zero is decimal} {
    seacdc::transfer::tenths_text 010
} 1.0

cleanupTests
