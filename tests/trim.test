# Trim decision tests

package require tcltest
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
source [file join $testDirectory .. tcl trim.tcl]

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
# The lower segment steps 1 unit per code and the upper segment steps
# 32 + carry + (k - 16) * step units, so the A1 carry equals carry + (k - 16) * step.
proc die {parameters k} {
    global applied
    set model [dict merge {carry 0.0 step 0.25 offset 0.02 unit 1e-6} $parameters]
    dict with model {}
    lappend applied $k
    set upper [expr {32.0 + $carry + ($k - 16) * $step}]
    set table {}
    foreach code {0 31 511 512 1023} {
        set units [expr {$offset + ($code & 31) + ($code >> 5) * $upper}]
        dict set table $code [expr {$units * $unit}]
    }
    return $table
}

# Run the trim on a die and keep the applied codes
proc trim_die {parameters} {
    global applied
    set applied {}
    return [trim::run [list die $parameters]]
}

proc summary {result} {
    return [list [dict get $result code] [dict get $result rejected] [dict get $result passes]]
}

# Helpers
test helper-1 {needed code is unrounded} -body {
    list [trim::needed_code -3.95] [trim::needed_code 0.05] [trim::needed_code 0.0]
} -match approx -result {31.8 15.8 16.0}

test helper-2 {clamp to the trim span} -body {
    list [trim::clamp 32] [trim::clamp -1] [trim::clamp 7] [trim::clamp 0] [trim::clamp 31]
} -result {31 0 7 0 31}

# Accepted dice
test accept-1 {die at +0.05 LSB keeps code 16 after one measurement} -body {
    set result [trim_die {carry 0.05}]
    list {*}[summary $result] $applied [dict get $result reason]
} -result {16 0 1 16 {}}

test accept-2 {die at +0.05 LSB reports the same carry untrimmed and trimmed} -body {
    set result [trim_die {carry 0.05}]
    list [dict get $result dnl_untrimmed] [dict get $result dnl_trimmed]
} -match approx -result {0.05 0.05}

test accept-3 {die at +1.3 LSB with nominal step trims in one correction} -body {
    set result [trim_die {carry 1.3 step 0.25}]
    list {*}[summary $result] $applied
} -result {11 0 2 {16 11}}

test accept-4 {die at +1.3 LSB ends inside 0.125 LSB} -body {
    set result [trim_die {carry 1.3 step 0.25}]
    list [dict get $result dnl_untrimmed] [dict get $result dnl_trimmed]
} -match approx -result {1.3 0.05}

test accept-5 {die with a 0.27 LSB step needs a second correction} -body {
    set result [trim_die {carry 2.0 step 0.27}]
    list {*}[summary $result] $applied
} -result {9 0 3 {16 8 9}}

test accept-6 {die with a 0.27 LSB step ends inside 0.125 LSB} -body {
    dict get [trim_die {carry 2.0 step 0.27}] dnl_trimmed
} -match approx -result 0.11

test accept-7 {half steps round away from zero} -body {
    set positive [trim_die {carry 0.375 offset 0.0 unit 1.0}]
    set negative [trim_die {carry -0.375 offset 0.0 unit 1.0}]
    list {*}[summary $positive] {*}[summary $negative]
} -result {14 0 2 18 0 2}

# Clamped second correction
test clamp-1 {second correction wanting 32 is clamped to 31} -body {
    set result [trim_die {carry -3.5 step 0.21}]
    list {*}[summary $result] $applied
} -result {31 0 3 {16 30 31}}

test clamp-2 {clamped die at 31 keeps its residue} -body {
    dict get [trim_die {carry -3.5 step 0.21}] dnl_trimmed
} -match approx -result -0.35

test clamp-3 {second correction wanting -1 is clamped to 0} -body {
    set result [trim_die {carry 3.5 step 0.21}]
    list {*}[summary $result] $applied
} -result {0 0 3 {16 2 0}}

test clamp-4 {clamped die at 0 keeps its residue} -body {
    dict get [trim_die {carry 3.5 step 0.21}] dnl_trimmed
} -match approx -result 0.14

test clamp-5 {clamp back onto the applied code skips the repeat reading} -body {
    set result [trim_die {carry -3.7 step 0.21}]
    list {*}[summary $result] $applied
} -result {31 0 2 {16 31}}

# Rejected dice
test reject-1 {die at -3.95 LSB is out of trim range} -body {
    set result [trim_die {carry -3.95}]
    list {*}[summary $result] $applied [dict get $result reason]
} -result {16 1 1 16 {needed trim code 31.80 outside 0..31}}

test reject-2 {die at +4.05 LSB is out of trim range} -body {
    set result [trim_die {carry 4.05}]
    list {*}[summary $result] [dict get $result reason]
} -result {16 1 1 {needed trim code -0.20 outside 0..31}}

test reject-3 {measured step of 0.15 LSB is rejected} -body {
    set result [trim_die {carry 1.3 step 0.15}]
    list {*}[summary $result] $applied [dict get $result reason]
} -result {11 1 2 {16 11} {trim step 0.150 LSB outside 0.17..0.40 LSB}}

test reject-4 {final carry above 0.7 LSB is rejected} -body {
    set result [trim_die {carry -3.74 step 0.201}]
    list {*}[summary $result] [dict get $result reason]
} -match glob -result {31 1 2 {final carry -0.72* LSB exceeds 0.7 LSB}}

# Bad readings
proc missing_code {code k} {
    return [dict remove [die {carry 1.3} $k] $code]
}

proc garbled_code {code k} {
    return [dict replace [die {carry 1.3} $k] $code n/a]
}

proc failing_reading {k} {
    error "tester timeout"
}

# Fail only after the first reading
proc late_failure {k} {
    if {$k != 16} {
        error "tester timeout"
    }
    return [die {carry 1.3} $k]
}

test reading-1 {missing code is rejected with its reason} -body {
    set result [trim::run {missing_code 511}]
    list {*}[summary $result] [dict get $result reason] [dict get $result dnl_untrimmed]
} -result {16 1 1 {pass 1 (code 16): truncated table: code 511 missing} {}}

test reading-2 {non-numeric current is rejected} -body {
    set result [trim::run {garbled_code 31}]
    list {*}[summary $result] [dict get $result reason]
} -result {16 1 1 {pass 1 (code 16): code 31: current "n/a" is not a finite number}}

test reading-3 {measurement error is rejected, not raised} -body {
    set result [trim::run failing_reading]
    list {*}[summary $result] [dict get $result reason]
} -result {16 1 1 {pass 1 (code 16): tester timeout}}

test reading-4 {failure on the trimmed reading is rejected} -body {
    set result [trim::run late_failure]
    list {*}[summary $result] [dict get $result reason] [dict get $result dnl_trimmed]
} -result {11 1 2 {pass 2 (code 11): tester timeout} {}}

test reading-5 {reading that is not a dict is rejected} -body {
    set result [trim::run {list 0 1}]
    list {*}[summary $result]
} -result {16 1 1}

cleanupTests
