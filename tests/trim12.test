# Pecarry12 trim tests

package require tcltest
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
source [file join $testDirectory .. tcl trim12.tcl]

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

# Exact outcome, then numbers to 1e-9
proc approx2 {expected actual} {
    return [expr {[lindex $expected 0] eq [lindex $actual 0]
        && [approx [concat {*}[lrange $expected 1 end]] [concat {*}[lrange $actual 1 end]]]}]
}
customMatch approx2 approx2

# Synthetic 12-bit die
# Bits 0 to 7 are exact. Each A3 bit weighs one unit more than all the bits below it plus the
# error of its carry at the zero codes, keyed 255, 511, 1023 and 2047. TS adds (k - 16) times its
# step, scaled by the bit's binary weight, to every A3 bit, and T9, T10 and T11 add (k - zero)
# times their step to their own bit, so each A1 carry moves by exactly the step of every trim
# below or at it (down for T9 and T10 on the carries above their own).
proc die12 {parameters codes trims} {
    global applied requested
    set model [dict merge {255 0.0 511 0.0 1023 0.0 2047 0.0 TS 0.25 T9 0.25 T10 0.25 T11 0.25
        offset 0.3 unit 0.25e-6} $parameters]
    lappend applied $trims
    set requested $codes

    # Untrimmed weights
    set weights {}
    set below 0.0
    for {set bit 0} {$bit < 12} {incr bit} {
        set weight [expr {$bit < 8 ? double(1 << $bit)
            : $below + 1.0 + [dict get $model [expr {(1 << $bit) - 1}]]}]
        lappend weights $weight
        set below [expr {$below + $weight}]
    }

    # Trim offsets
    set scale [expr {([dict get $trims TS] - 16) * [dict get $model TS]}]
    for {set bit 8} {$bit < 12} {incr bit} {
        lset weights $bit [expr {[lindex $weights $bit] + $scale * (1 << ($bit - 8))}]
    }
    foreach {name bit zero} {T9 9 16 T10 10 16 T11 11 32} {
        set shift [expr {([dict get $trims $name] - $zero) * [dict get $model $name]}]
        lset weights $bit [expr {[lindex $weights $bit] + $shift}]
    }

    # Currents by superposition
    set table {}
    foreach code $codes {
        set units [dict get $model offset]
        for {set bit 0} {$bit < 12} {incr bit} {
            if {($code >> $bit) & 1} {
                set units [expr {$units + [lindex $weights $bit]}]
            }
        }
        dict set table $code [expr {$units * [dict get $model unit]}]
    }
    return $table
}

# Run the trim on a die and keep the applied trims
proc trim_die12 {parameters} {
    global applied
    set applied {}
    return [trim12::run [list die12 $parameters]]
}

proc outcome {result} {
    return [list [dict values [dict get $result codes]] [dict get $result rejected] \
        [dict get $result passes] [dict get $result reason]]
}

# Helpers
test helper-1 {zero codes of the four trims} -body {
    trim12::zero_codes
} -result {TS 16 T9 16 T10 16 T11 32}

test helper-2 {trim ranges and carries} -body {
    lmap name [trim12::names] {list $name [trim12::last $name] [trim12::carry $name]}
} -result {{TS 31 255} {T9 31 511} {T10 31 1023} {T11 63 2047}}

test helper-3 {needed code is unrounded and uses each zero} -body {
    list [trim12::needed_code TS 3.95] [trim12::needed_code T9 -3.7] [trim12::needed_code T11 7.95] \
        [trim12::needed_code T11 -7.7]
} -match approx -result {0.2 30.8 0.2 62.8}

test helper-4 {clamp to each span} -body {
    list [trim12::clamp TS 32] [trim12::clamp TS -1] [trim12::clamp T11 64] [trim12::clamp T11 40] \
        [trim12::clamp T10 31]
} -result {31 0 63 40 31}

test helper-5 {every reading asks for codes 0, 15 and the four carries} -body {
    trim12::read_codes
} -result {0 15 255 256 511 512 1023 1024 2047 2048}

test helper-6 {unknown trim is an error} -body {
    trim12::zero T12
} -returnCodes error -result {unknown trim "T12" (expected one of TS T9 T10 T11)}

# Trim pins
test bits-1 {pins of each trim, LSB first} -body {
    lmap name [trim12::names] {trim12::pins $name}
} -result {{T0 T1 T2 T3 T4} {T5 T6 T7 T8 T9} {T10 T11 T12 T13 T14} {T15 T16 T17 T18 T19 T20}}

test bits-2 {pin levels, LSB first} -body {
    list [trim12::bits TS 16] [trim12::bits T9 1] [trim12::bits T10 22] [trim12::bits T11 32] \
        [trim12::bits T11 63]
} -result {{0 0 0 0 1} {1 0 0 0 0} {0 1 1 0 1} {0 0 0 0 0 1} {1 1 1 1 1 1}}

test bits-3 {TS code 32 is outside its five bits} -body {
    trim12::bits TS 32
} -returnCodes error -result {TS code "32" outside 0..31}

test bits-4 {T11 code 64 and negative codes are refused} -body {
    list [catch {trim12::bits T11 64} message] $message [catch {trim12::bits T9 -1}]
} -result {1 {T11 code "64" outside 0..63} 1}

# Span ends of each trim
# A trim at an end moves the carries above it, so those start with the opposite error.
test span-1 {TS needing 0.2 and 30.8 is accepted at 0 and 31} -body {
    set low [trim_die12 {255 3.95 511 4.0 1023 4.0 2047 4.0}]
    set high [trim_die12 {255 -3.7 511 -3.75 1023 -3.75 2047 -3.75}]
    list [outcome $low] [outcome $high]
} -result {{{0 16 16 32} 0 2 {}} {{31 16 16 32} 0 2 {}}}

test span-2 {TS needing -0.2 or 31.2 is rejected} -body {
    list [outcome [trim_die12 {255 4.05}]] [outcome [trim_die12 {255 -3.8}]]
} -result {{{16 16 16 32} 1 1 {TS needs code -0.20, outside 0..31}} {{16 16 16 32} 1 1 {TS needs code 31.20, outside 0..31}}}

test span-3 {T9 needing 0.2 and 30.8 is accepted at 0 and 31} -body {
    set low [trim_die12 {511 3.95 1023 -4.0 2047 -4.0}]
    set high [trim_die12 {511 -3.7 1023 3.75 2047 3.75}]
    list [outcome $low] [outcome $high]
} -result {{{16 0 16 32} 0 2 {}} {{16 31 16 32} 0 2 {}}}

test span-4 {T9 needing -0.2 or 31.2 is rejected} -body {
    list [outcome [trim_die12 {511 4.05}]] [outcome [trim_die12 {511 -3.8}]]
} -result {{{16 16 16 32} 1 1 {T9 needs code -0.20, outside 0..31}} {{16 16 16 32} 1 1 {T9 needs code 31.20, outside 0..31}}}

test span-5 {T10 needing 0.2 and 30.8 is accepted at 0 and 31} -body {
    set low [trim_die12 {1023 3.95 2047 -4.0}]
    set high [trim_die12 {1023 -3.7 2047 3.75}]
    list [outcome $low] [outcome $high]
} -result {{{16 16 0 32} 0 2 {}} {{16 16 31 32} 0 2 {}}}

test span-6 {T10 needing -0.2 or 31.2 is rejected} -body {
    list [outcome [trim_die12 {1023 4.05}]] [outcome [trim_die12 {1023 -3.8}]]
} -result {{{16 16 16 32} 1 1 {T10 needs code -0.20, outside 0..31}} {{16 16 16 32} 1 1 {T10 needs code 31.20, outside 0..31}}}

test span-7 {T11 needing 0.2 and 62.8 is accepted at 0 and 63} -body {
    list [outcome [trim_die12 {2047 7.95}]] [outcome [trim_die12 {2047 -7.7}]]
} -result {{{16 16 16 0} 0 2 {}} {{16 16 16 63} 0 2 {}}}

test span-8 {T11 needing -0.2 or 63.2 is rejected} -body {
    list [outcome [trim_die12 {2047 8.05}]] [outcome [trim_die12 {2047 -7.8}]]
} -result {{{16 16 16 32} 1 1 {T11 needs code -0.20, outside 0..63}} {{16 16 16 32} 1 1 {T11 needs code 63.20, outside 0..63}}}

test span-9 {span ends leave residues of 0.05 LSB} -body {
    set low [trim_die12 {255 3.95 511 4.0 1023 4.0 2047 4.0}]
    set high [trim_die12 {2047 -7.7}]
    list {*}[dict values [dict get $low trimmed]] {*}[dict values [dict get $high trimmed]]
} -match approx -result {-0.05 0.0 0.0 0.0 0.0 0.0 0.0 0.05}

# Six bits of T11
test t11-1 {die needing T11 near code 5} -body {
    set result [trim_die12 {2047 6.8}]
    list [outcome $result] [trim12::bits T11 [dict get $result codes T11]]
} -result {{{16 16 16 5} 0 2 {}} {1 0 1 0 0 0}}

test t11-2 {die needing T11 near code 60} -body {
    set result [trim_die12 {2047 -6.95}]
    list [outcome $result] [trim12::bits T11 [dict get $result codes T11]]
} -result {{{16 16 16 60} 0 2 {}} {0 0 1 1 1 1}}

test t11-3 {T11 at 5 and 60 ends within 0.05 LSB} -body {
    list [dict get [trim_die12 {2047 6.8}] trimmed 2047] [dict get [trim_die12 {2047 -6.95}] trimmed 2047]
} -match approx -result {0.05 0.05}

# Four codes in order
# TS takes 11 and leaves 511 at -0.70, T9 takes 19 and leaves 1023 at +1.02, T10 takes 12
# and leaves 2047 at -3.03, and T11 takes 44.
set fourCodes {255 1.3 511 0.55 1023 3.02 2047 -2.03}

test codes-1 {four codes land where the arithmetic says} -body {
    outcome [trim_die12 $fourCodes]
} -result {{11 19 12 44} 0 5 {}}

test codes-2 {each reading holds the earlier codes} -body {
    trim_die12 $fourCodes
    set applied
} -result {{TS 16 T9 16 T10 16 T11 32} {TS 11 T9 16 T10 16 T11 32} {TS 11 T9 19 T10 16 T11 32} {TS 11 T9 19 T10 12 T11 32} {TS 11 T9 19 T10 12 T11 44}}

test codes-3 {untrimmed carries are read at the zero codes} -body {
    dict get [trim_die12 $fourCodes] untrimmed
} -match approx -result {255 1.3 511 0.55 1023 3.02 2047 -2.03}

test codes-4 {trimmed carries come from the last reading} -body {
    dict get [trim_die12 $fourCodes] trimmed
} -match approx -result {255 0.05 511 0.05 1023 0.02 2047 -0.03}

test codes-5 {LSB1 is read from A1 in amperes} -body {
    expr {[dict get [trim_die12 $fourCodes] lsb1] * 1e6}
} -match approx -result 0.25

test codes-6 {the callback is asked for every carry} -body {
    trim_die12 $fourCodes
    set requested
} -result {0 15 255 256 511 512 1023 1024 2047 2048}

test codes-7 {log has one line per trim between the readings} -body {
    join [dict get [trim_die12 $fourCodes] log] \n
} -result {untrimmed: LSB1 0.250000 uA, carries 255 +1.300, 511 +0.550, 1023 +3.020, 2047 -2.030 LSB
TS carry 255: +1.300 LSB at 16, code 11 reads +0.050 LSB, held at 11
T9 carry 511: -0.700 LSB at 16, code 19 reads +0.050 LSB, held at 19
T10 carry 1023: +1.020 LSB at 16, code 12 reads +0.020 LSB, held at 12
T11 carry 2047: -3.030 LSB at 32, code 44 reads -0.030 LSB, held at 44
trimmed: carries 255 +0.050, 511 +0.050, 1023 +0.020, 2047 -0.030 LSB, accepted}

# Triangular order
test order-1 {a CS3 scale error is taken by TS alone} -body {
    set result [trim_die12 {255 1.3 511 1.3 1023 1.3 2047 1.3}]
    list [outcome $result] [dict values [dict get $result trimmed]]
} -match approx2 -result {{{11 16 16 32} 0 2 {}} {0.05 0.05 0.05 0.05}}

test order-2 {a bit 11 error leaves the lower trims at zero} -body {
    outcome [trim_die12 {2047 1.3}]
} -result {{16 16 16 27} 0 2 {}}

test order-3 {a small carry keeps its zero code without a second reading} -body {
    set result [trim_die12 {255 0.1 511 -0.12}]
    list [outcome $result] [llength $applied]
} -result {{{16 16 16 32} 0 1 {}} 1}

# Measured step
test step-1 {step of 0.19 LSB at code 15 is corrected in a second pass} -body {
    set result [trim_die12 {1023 0.36 2047 -0.38 T10 0.19}]
    list [outcome $result] [lmap trims $applied {dict get $trims T10}]
} -result {{{16 16 14 32} 0 3 {}} {16 15 14}}

test step-2 {step of 0.19 LSB leaves 0.02 LSB} -body {
    set result [trim_die12 {1023 0.36 2047 -0.38 T10 0.19}]
    lindex [dict get $result log] 3
} -result {T10 carry 1023: +0.360 LSB at 16, code 15 reads +0.170 LSB, step 0.190 LSB, code 14 reads -0.020 LSB, held at 14}

test step-3 {reversed T9 step is rejected} -body {
    outcome [trim_die12 {511 1.3 T9 -0.25}]
} -result {{16 11 16 32} 1 2 {T9 step -0.250 LSB outside 0.1..0.4 LSB}}

test step-4 {dead T11 step is rejected} -body {
    set result [trim_die12 {2047 -1.3 T11 0.0}]
    list {*}[lrange [outcome $result] 0 2] [regexp {^T11 step -?0\.000 LSB outside 0\.1\.\.0\.4 LSB$} \
        [dict get $result reason]]
} -result {{16 16 16 37} 1 2 1}

test step-5 {steps of 0.11 and 0.38 LSB are inside the window} -body {
    set slow [trim_die12 {255 1.3 511 1.32 1023 1.32 2047 1.32 TS 0.11}]
    set fast [trim_die12 {255 1.3 511 1.14 1023 1.14 2047 1.14 TS 0.38}]
    list [outcome $slow] [outcome $fast]
} -result {{{4 16 16 32} 0 3 {}} {{13 16 16 32} 0 3 {}}}

test step-6 {steps of 0.09 and 0.42 LSB are outside the window} -body {
    list [outcome [trim_die12 {255 1.3 TS 0.09}]] [outcome [trim_die12 {255 1.3 TS 0.42}]]
} -result {{{11 16 16 32} 1 2 {TS step 0.090 LSB outside 0.1..0.4 LSB}} {{11 16 16 32} 1 2 {TS step 0.420 LSB outside 0.1..0.4 LSB}}}

test step-7 {halved step is accepted and doubled step is rejected} -body {
    set halved [trim_die12 {255 1.3 511 1.25 1023 1.25 2047 1.25 TS 0.125}]
    set doubled [trim_die12 {255 1.3 TS 0.5}]
    list [outcome $halved] [outcome $doubled]
} -result {{{6 16 16 32} 0 3 {}} {{11 16 16 32} 1 2 {TS step 0.500 LSB outside 0.1..0.4 LSB}}}

# Clamped second pass
test clamp-1 {second pass wanting -1 is clamped to 0 and read} -body {
    set result [trim_die12 {255 3.5 511 3.36 1023 3.36 2047 3.36 TS 0.21}]
    list [outcome $result] [lmap trims $applied {dict get $trims TS}] [dict get $result trimmed 255]
} -match approx2 -result {{{0 16 16 32} 0 3 {}} {16 2 0} 0.14}

test clamp-2 {clamp onto the applied code skips the reading and fails the final check} -body {
    set result [trim_die12 {2047 -7.74 T11 0.2}]
    list [outcome $result] [lmap trims $applied {dict get $trims T11}]
} -result {{{16 16 16 63} 1 2 {final carry 2047 at -1.540 LSB exceeds 0.7 LSB}} {32 63}}

test clamp-3 {final carries of -0.694 and -0.719 LSB fall either side of 0.7 LSB} -body {
    set inside [trim_die12 {2047 -7.7 T11 0.226}]
    set outside [trim_die12 {2047 -7.7 T11 0.2252}]
    list [outcome $inside] [outcome $outside]
} -result {{{16 16 16 63} 0 2 {}} {{16 16 16 63} 1 2 {final carry 2047 at -0.719 LSB exceeds 0.7 LSB}}}

# Bad readings
proc missing_code12 {code codes trims} {
    return [dict remove [die12 {2047 1.3} $codes $trims] $code]
}

proc garbled_code12 {code codes trims} {
    return [dict replace [die12 {2047 1.3} $codes $trims] $code n/a]
}

# Fail once T11 leaves its zero code
proc late_failure12 {codes trims} {
    if {[dict get $trims T11] != 32} {
        error "tester timeout"
    }
    return [die12 {2047 1.3} $codes $trims]
}

proc dead_a1 {codes trims} {
    return [dict replace [die12 {} $codes $trims] 15 [expr {0.3 * 0.25e-6}]]
}

proc bad_fields {result} {
    return [list [dict get $result rejected] [dict get $result passes] [dict get $result reason] \
        [dict get $result lsb1] [dict get $result untrimmed] [dict get $result trimmed]]
}

test reading-1 {garbled current is rejected with its reason} -body {
    bad_fields [trim12::run {garbled_code12 2048}]
} -result {1 1 {reading failed at pass 1 (TS 16 T9 16 T10 16 T11 32): code 2048: current "n/a" is not a finite number} {} {} {}}

test reading-2 {missing code is rejected with its reason} -body {
    bad_fields [trim12::run {missing_code12 15}]
} -result {1 1 {reading failed at pass 1 (TS 16 T9 16 T10 16 T11 32): truncated table: code 15 missing} {} {} {}}

test reading-3 {failure on a trimmed reading is rejected and leaves no trimmed carries} -body {
    set result [trim12::run late_failure12]
    list [outcome $result] [dict get $result trimmed] [llength [dict get $result untrimmed]]
} -result {{{16 16 16 27} 1 2 {reading failed at pass 2 (TS 16 T9 16 T10 16 T11 27): tester timeout}} {} 8}

test reading-4 {reading that is not a dict is rejected} -body {
    lrange [bad_fields [trim12::run {list 0 1 2}]] 0 1
} -result {1 1}

test reading-5 {dead A1 is rejected} -body {
    dict get [trim12::run dead_a1] reason
} -result {reading failed at pass 1 (TS 16 T9 16 T10 16 T11 32): A1 LSB 0.0 A is not positive (dead output or wrong polarity)}

test reading-6 {rejection is logged} -body {
    lindex [dict get [trim12::run {missing_code12 15}] log] end
} -result {rejected: reading failed at pass 1 (TS 16 T9 16 T10 16 T11 32): truncated table: code 15 missing}

# Carries against the endpoint line
set idealWeights {1 2 4 8 16 32 64 128 256 512 1024 2048}

test carries-1 {ideal weights have no carry error} -body {
    dict values [trim12::carries [lmap weight $idealWeights {expr {$weight * 0.25e-6}}] 2e-6]
} -match approx -result {0 0 0 0 0 0 0 0 0 0 0}

test carries-2 {carries are keyed by the lower code} -body {
    dict keys [trim12::carries $idealWeights 0.0]
} -result {1 3 7 15 31 63 127 255 511 1023 2047}

test carries-3 {bit 3 doubled, bit 11 short by 8} -body {
    dict values [trim12::carries {1 2 4 16 16 32 64 128 256 512 1024 2040} 0.0]
} -match approx -result {0 0 8 -8 -8 -8 -8 -8 -8 -8 -16}

test carries-4 {bit 11 doubled stretches the endpoint LSB} -body {
    dict values [trim12::carries {1 2 4 8 16 32 64 128 256 512 1024 4096} 0.0]
} -match approx -result [concat [lrepeat 10 [expr {-2048.0 / 6143}]] [expr {2049.0 * 4095 / 6143 - 1}]]

test carries-5 {carry 1023 of the wrong sign} -body {
    dict values [trim12::carries {1 2 4 8 16 32 64 128 256 512 1026 2046} 0.0]
} -match approx -result {0 0 0 0 0 0 0 0 0 2 -4}

test carries-6 {offset cancels} -body {
    set weights {1 2 4 16 16 32 64 128 256 512 1024 2040}
    dict values [trim12::carries $weights 37.5]
} -match approx -result {0 0 8 -8 -8 -8 -8 -8 -8 -8 -16}

test carries-7 {eleven weights are refused} -body {
    trim12::carries [lrange $idealWeights 0 end-1] 0.0
} -returnCodes error -result {carries: expected 12 bit weights, got 11}

test carries-8 {garbled weight is refused} -body {
    trim12::carries [lreplace $idealWeights 9 9 n/a] 0.0
} -returnCodes error -result {code 512: current "n/a" is not a finite number}

# Worst carry
test worst-1 {larger magnitude second} -body {
    trim12::worst_carry {255 0.3 511 -0.5}
} -result {511 -0.5}

test worst-2 {larger magnitude first} -body {
    trim12::worst_carry {255 -0.5 511 0.3}
} -result {255 -0.5}

test worst-3 {first wins a tie} -body {
    trim12::worst_carry {255 0.4 511 -0.4}
} -result {255 0.4}

test worst-4 {worst of a weight set} -body {
    trim12::worst_carry [trim12::carries {1 2 4 8 16 32 64 128 256 512 1026 2046} 0.0]
} -match approx -result {2047 -4}

test worst-5 {empty set is an error} -body {
    trim12::worst_carry {}
} -returnCodes error -result {worst: empty list}

cleanupTests
