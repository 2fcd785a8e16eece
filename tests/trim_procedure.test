# Production trim procedure tests

package require tcltest
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
source [file join $testDirectory .. tcl trim_procedure.tcl]
set trim_procedure::echo 0

proc approx {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

# Synthetic die
# The lower segment steps 1 uA per code over a 0.02 uA offset, and the upper segment steps
# 32 + carry + (k - 16) * step uA, so the A1 carry at code k is carry + (k - 16) * step.
proc die {parameters codes k} {
    global requests
    set model [dict merge {carry 0.0 step 0.25} $parameters]
    dict with model {}
    lappend requests [list $k $codes]
    set upper [expr {32.0 + $carry + ($k - 16) * $step}]
    set table {}
    foreach code $codes {
        dict set table $code [expr {(0.02 + ($code & 31) + ($code >> 5) * $upper) * 1e-6}]
    }
    return $table
}

proc trim_die {parameters} {
    global requests
    set requests {}
    return [trim_procedure::run synthetic [list die $parameters]]
}

proc applied {} {
    global requests
    return [lmap request $requests {lindex $request 0}]
}

proc summary {result} {
    return [list [dict get $result bin] [dict get $result code] [dict get $result rejected] [applied]]
}

proc carries {result} {
    return [list [dict get $result dnl_untrimmed] [dict get $result dnl_trimmed]]
}

# Passing dice
test pass-1 {die inside the residue keeps code 16 after one reading} -body {
    summary [trim_die {carry 0.05}]
} -result {PASS 16 0 16}

test pass-2 {die at +1.3 LSB needs one pass, to code 11} -body {
    summary [trim_die {carry 1.3}]
} -result {PASS 11 0 {16 11}}

test pass-3 {die at +1.3 LSB reads 1.3 untrimmed and 0.05 trimmed} -body {
    carries [trim_die {carry 1.3}]
} -match approx -result {1.3 0.05}

test pass-4 {die at -1.3 LSB needs one pass the other way, to code 21} -body {
    summary [trim_die {carry -1.3}]
} -result {PASS 21 0 {16 21}}

test pass-5 {die at -1.3 LSB reads -1.3 untrimmed and -0.05 trimmed} -body {
    carries [trim_die {carry -1.3}]
} -match approx -result {-1.3 -0.05}

test pass-6 {die with a 0.27 LSB step needs two passes, to code 9} -body {
    summary [trim_die {carry 2.0 step 0.27}]
} -result {PASS 9 0 {16 8 9}}

test pass-7 {die with a 0.27 LSB step ends at 0.11 LSB} -body {
    carries [trim_die {carry 2.0 step 0.27}]
} -match approx -result {2.0 0.11}

test pass-8 {every reading asks for codes 0, 31, 511 and 512} -body {
    trim_die {carry 2.0 step 0.27}
    lsort -unique [lmap request $requests {lindex $request 1}]
} -result {{0 31 511 512}}

# Trim span
test span-1 {die at -3.95 LSB needs code 31.8 and is rejected untrimmed} -body {
    set result [trim_die {carry -3.95}]
    list {*}[summary $result] [dict get $result reason]
} -result {REJECT_SPAN 16 1 16 {needed trim code 31.80 outside 0..31}}

test span-2 {die at +4.05 LSB needs code -0.2 and is rejected untrimmed} -body {
    summary [trim_die {carry 4.05}]
} -result {REJECT_SPAN 16 1 16}

test span-3 {die at +3.95 LSB is inside the span} -body {
    summary [trim_die {carry 3.95}]
} -result {PASS 0 0 {16 0}}

# Measured step
test step-1 {step of 0.15 LSB is rejected after the first pass} -body {
    set result [trim_die {carry 1.3 step 0.15}]
    list {*}[summary $result] [dict get $result reason]
} -result {REJECT_STEP 11 1 {16 11} {trim step 0.150 LSB outside 0.17..0.40 LSB}}

# A step of 0.35 LSB was rejected by the earlier 0.2 to 0.3 window. It lies inside 0.17 to 0.40,
# and the second pass lands at code 12 with a carry of -0.1 LSB.
test step-2 {step of 0.35 LSB is accepted and corrected in a second pass} -body {
    set result [trim_die {carry 1.3 step 0.35}]
    list {*}[summary $result] [format %.4f [dict get $result dnl_trimmed]]
} -result {PASS 12 0 {16 11 12} -0.1000}

test step-3 {trim of the wrong sign is rejected as a step} -body {
    set result [trim_die {carry 1.3 step -0.25}]
    list {*}[summary $result] [dict get $result reason]
} -result {REJECT_STEP 11 1 {16 11} {trim step -0.250 LSB outside 0.17..0.40 LSB}}

test step-4 {step of 0.16 LSB, just below the window, is rejected} -body {
    set result [trim_die {carry 1.3 step 0.16}]
    list {*}[summary $result] [dict get $result reason]
} -result {REJECT_STEP 11 1 {16 11} {trim step 0.160 LSB outside 0.17..0.40 LSB}}

test step-5 {step of 0.41 LSB, just above the window, is rejected} -body {
    set result [trim_die {carry 1.3 step 0.41}]
    list {*}[summary $result] [dict get $result reason]
} -result {REJECT_STEP 11 1 {16 11} {trim step 0.410 LSB outside 0.17..0.40 LSB}}

test step-6 {step of 0.17 LSB, the window's lower end, is accepted} -body {
    set result [trim_die {carry 1.3 step 0.17}]
    list {*}[summary $result] [format %.4f [dict get $result dnl_trimmed]]
} -result {PASS 8 0 {16 11 8} -0.0600}

test step-7 {step of 0.40 LSB, the window's upper end, is accepted} -body {
    set result [trim_die {carry 1.3 step 0.40}]
    list {*}[summary $result] [format %.4f [dict get $result dnl_trimmed]]
} -result {PASS 13 0 {16 11 13} 0.1000}

test step-8 {step of 0.324 LSB, the widest of the 200-seed run, is accepted} -body {
    set result [trim_die {carry 1.3 step 0.324}]
    list {*}[summary $result] [format %.4f [dict get $result dnl_trimmed]]
} -result {PASS 12 0 {16 11 12} 0.0040}

test step-9 {halved step of 0.125 LSB is rejected} -body {
    set result [trim_die {carry 1.3 step 0.125}]
    list {*}[summary $result] [dict get $result reason]
} -result {REJECT_STEP 11 1 {16 11} {trim step 0.125 LSB outside 0.17..0.40 LSB}}

test step-10 {doubled step of 0.5 LSB is rejected} -body {
    set result [trim_die {carry 1.3 step 0.5}]
    list {*}[summary $result] [dict get $result reason]
} -result {REJECT_STEP 11 1 {16 11} {trim step 0.500 LSB outside 0.17..0.40 LSB}}

# Final carry
test final-1 {die clamped at code 31 and left at -0.725 LSB is rejected} -body {
    set result [trim_die {carry -3.74 step 0.201}]
    list {*}[summary $result] [format %.4f [dict get $result dnl_trimmed]]
} -result {REJECT_FINAL 31 1 {16 31} -0.7250}

# Bad readings
proc missing_code {code codes k} {
    return [dict remove [die {carry 1.3} $codes $k] $code]
}

proc garbled_code {code codes k} {
    return [dict replace [die {carry 1.3} $codes $k] $code n/a]
}

proc failing_reading {codes k} {
    error "tester timeout"
}

proc late_failure {codes k} {
    if {$k != 16} {
        error "tester timeout"
    }
    return [die {carry 1.3} $codes $k]
}

test reading-1 {missing code 511 rejects the die untrimmed} -body {
    set result [trim_procedure::run synthetic {missing_code 511}]
    list [dict get $result bin] [dict get $result code] [dict get $result rejected] [carries $result]
} -result {REJECT_READING 16 1 {{} {}}}

test reading-2 {garbled current rejects the die} -body {
    set result [trim_procedure::run synthetic {garbled_code 512}]
    list [dict get $result bin] [dict get $result rejected] [dict get $result reason]
} -result {REJECT_READING 1 {pass 1 (code 16): code 512: current "n/a" is not a finite number}}

test reading-3 {callback error rejects the die} -body {
    set result [trim_procedure::run synthetic failing_reading]
    list [dict get $result bin] [dict get $result rejected] [dict get $result reason]
} -result {REJECT_READING 1 {pass 1 (code 16): tester timeout}}

test reading-4 {failure on the trimmed reading rejects the die at its new code} -body {
    set result [trim_procedure::run synthetic late_failure]
    list [dict get $result bin] [dict get $result code] [dict get $result rejected] [carries $result]
} -match glob -result {REJECT_READING 11 1 {1.3* {}}}

test reading-5 {reading that is not a table rejects the die} -body {
    set result [trim_procedure::run synthetic {list a b c}]
    list [dict get $result bin] [dict get $result rejected]
} -result {REJECT_READING 1}

# Figures
test figures-1 {figures give carry magnitudes to four places} -body {
    trim_procedure::figures [trim_die {carry -1.3}]
} -result {{trim_code = 21} {rejected = 0} {dnl_carry_untrimmed_lsb = 1.3000} {dnl_carry_trimmed_lsb = 0.0500}}

test figures-2 {a die without a reading gives no carry figure} -body {
    trim_procedure::figures [trim_procedure::run synthetic failing_reading]
} -result {{trim_code = 16} {rejected = 1}}

# Tester log
test log-1 {two-pass die logs each reading with its decision, then its bin} -body {
    join [dict get [trim_die {carry 2.0 step 0.27}] log] \n
} -result [join {
    {die synthetic pass 0 code 16: I0 0.0200 uA, I31 31.0200 uA, I511 541.0200 uA, I512 544.0200 uA, carry +2.0000 LSB1 -> apply code 8}
    {die synthetic pass 1 code 8: I0 0.0200 uA, I31 31.0200 uA, I511 508.6200 uA, I512 509.4600 uA, carry -0.1600 LSB1 -> apply code 9}
    {die synthetic pass 2 code 9: I0 0.0200 uA, I31 31.0200 uA, I511 512.6700 uA, I512 513.7800 uA, carry +0.1100 LSB1 -> accept}
    {die synthetic bin PASS code 9}
} \n]

test log-2 {rejected die logs its reason and bin} -body {
    join [dict get [trim_die {carry -3.95}] log] \n
} -result [join {
    {die synthetic pass 0 code 16: I0 0.0200 uA, I31 31.0200 uA, I511 451.7700 uA, I512 448.8200 uA, carry -3.9500 LSB1 -> reject (needed trim code 31.80 outside 0..31)}
    {die synthetic bin REJECT_SPAN code 16}
} \n]

test log-3 {garbled reading is logged as it was read} -body {
    lindex [dict get [trim_procedure::run synthetic {garbled_code 512}] log] 0
} -result {die synthetic pass 0 code 16: I0 0.0200 uA, I31 31.0200 uA, I511 530.5200 uA, I512 "n/a", carry unreadable (code 512: current "n/a" is not a finite number) -> reject}

cleanupTests
