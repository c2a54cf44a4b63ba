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

proc record_inl {name} {
    set points [seacdc::transfer::read_record [case $name]]
    seacdc::transfer::inl_tenths [llength $points] \
        [lmap point $points {lindex $point 0}] [lmap point $points {lindex $point 1}]
}

set pressures {100 103 106 109 112 115 118 121 124 127 130}

# RAMP AND IDEAL TRANSFER
test transfer-1.1 {exactly linear ramp has no INL} {
    list [record_inl ramp.txt] [seacdc::transfer::min_step [record_codes ramp.txt]]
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
    set inl [record_inl ideal.txt]
    list $inl [seacdc::transfer::tenths_text $inl] [seacdc::transfer::min_step [record_codes ideal.txt]]
} {4 0.4 22}

# Codes 12 + 23 k with 174 at k = 7, one code above the line. The line
# interpolated in doubles, 12 (1 - 0.7) + 242 (0.7), puts that deviation at
# 1.0000000000000284.
test transfer-1.4 {INL of exactly 1.0 LSB stays 10 tenths} {
    set inl [record_inl inl_one.txt]
    list $inl [seacdc::transfer::tenths_text $inl]
} {10 1.0}

# Codes 15 + 8 (P - 100) at uneven pressures. Against list positions the same
# codes read 28.0 LSB.
test transfer-1.5 {uneven pressures with codes linear in them have no INL} {
    record_inl uneven.txt
} 0

test transfer-1.6 {uneven pressures read against positions are far off} {
    seacdc::transfer::inl_tenths 11 {0 1 2 3 4 5 6 7 8 9 10} [record_codes uneven.txt]
} 280

test transfer-1.7 {uneven pressures with one code above the line give 1.0 LSB} {
    set inl [record_inl uneven_one.txt]
    list $inl [seacdc::transfer::tenths_text $inl]
} {10 1.0}

# Lines through (0, 0) and (20 or 25, 1) put the middle point 0.05, 0.04, 0.15
# and 0.95 LSB from the line.
test transfer-1.8 {deviation rounds half a tenth away from zero} {
    lmap inputs {{0 1 20} {0 1 25} {0 3 20} {0 1 20}} codes {{0 0 1} {0 0 1} {0 0 1} {0 1 1}} {
        seacdc::transfer::inl_tenths 3 $inputs $codes
    }
} {1 0 2 10}

test transfer-1.9 {inputs in tenths and hundredths share one scale} {
    seacdc::transfer::inl_tenths 3 {0.5 1.25 2} {1 4 7}
} 0

# WORST IN BOTH ORDERS
test transfer-2.1 {largest deviation first} {
    seacdc::transfer::inl_tenths 11 $pressures {0 13 21 30 40 50 60 70 80 90 100}
} 30

test transfer-2.2 {largest deviation last} {
    seacdc::transfer::inl_tenths 11 $pressures {0 10 20 30 40 50 60 70 79 93 100}
} 30

test transfer-2.3 {largest deviation below the line} {
    seacdc::transfer::inl_tenths 11 $pressures {0 12 20 30 40 50 60 70 80 86 100}
} 40

# With four points the deviations are thirds (0.67 LSB reads 7 and 1.33 LSB
# reads 13), and with five they are quarters (0.75 LSB reads 8).
test transfer-2.4 {deviation rounds to the nearest tenth} {
    lmap codes {{0 1 2 2} {0 0 2 1} {0 1 1 1 1} {0 0 1}} {
        set count [llength $codes]
        seacdc::transfer::inl_tenths $count [lrange {0 1 2 3 4} 0 $count-1] $codes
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

# Line 2 (P - 100) through uneven pressures, deviations 2 and 1 LSB.
test transfer-2.8 {uneven pressures, larger deviation first} {
    seacdc::transfer::inl_tenths 5 {100 101.5 106 115 130} {0 5 12 31 60}
} 20

test transfer-2.9 {uneven pressures, larger deviation last} {
    seacdc::transfer::inl_tenths 5 {100 101.5 106 115 130} {0 4 12 32 60}
} 20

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

test transfer-4.6 {pressure in hex fails} -body {
    seacdc::transfer::read_record [case record_hex.txt]
} -returnCodes error -match glob -result {*record_hex.txt:6: pressure "0x70" is not a plain decimal number}

test transfer-4.7 {pressure with an exponent fails} -body {
    seacdc::transfer::read_record [case record_exponent.txt]
} -returnCodes error -match glob -result {*record_exponent.txt:8: pressure "1.15e2" is not a plain decimal number}

test transfer-4.8 {code in hex fails} -body {
    seacdc::transfer::read_record [case record_code_hex.txt]
} -returnCodes error -match glob -result {*record_code_hex.txt:9: code "0x97" *}

test transfer-4.9 {record without points fails} -body {
    seacdc::transfer::read_record [case record_empty.txt]
} -returnCodes error -match glob -result {*record_empty.txt: 0 points, at least 2 are needed}

test transfer-4.10 {fractional code fails} -body {
    seacdc::transfer::min_step {15 38.5 61}
} -returnCodes error -result {code 1: "38.5" is not an integer}

# COUNT AND NUMBER FORMS
test transfer-6.1 {count of one fails} -body {
    seacdc::transfer::inl_tenths 1 {100} {128}
} -returnCodes error -result {count must be an integer of at least 2}

test transfer-6.2 {count that is not decimal fails} -body {
    seacdc::transfer::inl_tenths 0xb $pressures {15 38 60 83 105 128 151 173 196 218 241}
} -returnCodes error -result {count must be an integer of at least 2}

test transfer-6.3 {one input short of the count fails} -body {
    seacdc::transfer::inl_tenths 11 [lrange $pressures 0 end-1] {15 38 60 83 105 128 151 173 196 218 241}
} -returnCodes error -result {10 inputs given, count is 11}

test transfer-6.4 {one code more than the count fails} -body {
    seacdc::transfer::inl_tenths 11 $pressures {15 38 60 83 105 128 151 173 196 218 241 255}
} -returnCodes error -result {12 codes given, count is 11}

test transfer-6.5 {lists agreeing with each other but not the count fail} -body {
    seacdc::transfer::inl_tenths 10 $pressures {15 38 60 83 105 128 151 173 196 218 241}
} -returnCodes error -result {11 inputs given, count is 10}

test transfer-6.6 {inputs that are not plain decimal fail} {
    lmap input {0x70 1e2 1.12e2 0o17 {} 112. .5 0b1 Inf 1_12} {
        catch {seacdc::transfer::inl_tenths 3 [list 100 $input 130] {15 105 241}} message
        set message
    }
} [lmap input {0x70 1e2 1.12e2 0o17 {} 112. .5 0b1 Inf 1_12} {
    format {input 1: "%s" is not a plain decimal number} $input
}]

test transfer-6.7 {codes that are not plain decimal fail} {
    lmap code {0x70 1e2 0o17 {} 105.0 0b1 +-1} {
        catch {seacdc::transfer::inl_tenths 3 {100 112 130} [list 15 $code 241]} message
        set message
    }
} [lmap code {0x70 1e2 0o17 {} 105.0 0b1 +-1} {
    format {code 1: "%s" is not an integer} $code
}]

test transfer-6.8 {leading zeros are decimal} {
    seacdc::transfer::inl_tenths 3 {0100 0115 0130} {010 020 030}
} 0

test transfer-6.9 {repeated input fails} -body {
    seacdc::transfer::inl_tenths 3 {100 115 115.0} {15 128 241}
} -returnCodes error -result {input 2 does not increase}

test transfer-6.10 {falling inputs fail} -body {
    seacdc::transfer::inl_tenths 3 {130 115 100} {241 128 15}
} -returnCodes error -result {input 1 does not increase}

# TEXT
test transfer-5.1 {tenths as text} {
    lmap count {0 4 10 123 -5} {seacdc::transfer::tenths_text $count}
} {0.0 0.4 1.0 12.3 -0.5}

test transfer-5.2 {leading zero is decimal} {
    seacdc::transfer::tenths_text 010
} 1.0

cleanupTests
