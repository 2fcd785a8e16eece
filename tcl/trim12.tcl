# Pecarry12 trim rules

source [file join [file dirname [info script]] linearity.tcl]

namespace eval ::trim12 {
    variable order {TS T9 T10 T11}
    variable trims {
        TS  {zero 16 last 31 width 5 carry 255 firstPin 0}
        T9  {zero 16 last 31 width 5 carry 511 firstPin 5}
        T10 {zero 16 last 31 width 5 carry 1023 firstPin 10}
        T11 {zero 32 last 63 width 6 carry 2047 firstPin 15}
    }
    variable bits 12
    variable segmentTop 15
    variable nominalStep 0.25
    variable stopResidue 0.125
    variable stepLow 0.1
    variable stepHigh 0.4
    variable rejectCarry 0.7
}

# Look up one trim
proc ::trim12::Spec {name} {
    variable trims
    if {![dict exists $trims $name]} {
        error "unknown trim \"$name\" (expected one of [dict keys $trims])"
    }
    return [dict get $trims $name]
}

proc ::trim12::names {} {
    variable order
    return $order
}

proc ::trim12::zero {name} {
    return [dict get [Spec $name] zero]
}

proc ::trim12::last {name} {
    return [dict get [Spec $name] last]
}

# Lower code of the carry a trim corrects
proc ::trim12::carry {name} {
    return [dict get [Spec $name] carry]
}

proc ::trim12::zero_codes {} {
    variable order
    set codes [dict create]
    foreach name $order {
        dict set codes $name [zero $name]
    }
    return $codes
}

# Pin names of a trim, LSB first
proc ::trim12::pins {name} {
    set spec [Spec $name]
    set first [dict get $spec firstPin]
    set pins {}
    for {set bit 0} {$bit < [dict get $spec width]} {incr bit} {
        lappend pins T[expr {$first + $bit}]
    }
    return $pins
}

# Pin levels of a trim code, LSB first
proc ::trim12::bits {name k} {
    set spec [Spec $name]
    set last [dict get $spec last]
    if {![string is integer -strict $k] || $k < 0 || $k > $last} {
        error "$name code \"$k\" outside 0..$last"
    }
    set levels {}
    for {set bit 0} {$bit < [dict get $spec width]} {incr bit} {
        lappend levels [expr {($k >> $bit) & 1}]
    }
    return $levels
}

# Unrounded code that would cancel a carry error
proc ::trim12::needed_code {name dnl} {
    variable nominalStep
    return [expr {[zero $name] - $dnl / $nominalStep}]
}

proc ::trim12::clamp {name k} {
    return [expr {min([last $name], max(0, $k))}]
}

# Codes every reading asks for
proc ::trim12::read_codes {} {
    variable order
    variable segmentTop
    set codes [list 0 $segmentTop]
    foreach name $order {
        set low [carry $name]
        lappend codes $low [expr {$low + 1}]
    }
    return $codes
}

# LSB1 and the four trimmed carries of one table, in A1 units
proc ::trim12::carries_a1 {table} {
    variable order
    variable segmentTop
    set zero [linearity::current $table 0]
    set lsb1 [expr {([linearity::current $table $segmentTop] - $zero) / double($segmentTop)}]
    if {!($lsb1 > 0)} {
        error "A1 LSB $lsb1 A is not positive (dead output or wrong polarity)"
    }
    set carries [dict create]
    foreach name $order {
        set low [carry $name]
        set step [expr {[linearity::current $table [expr {$low + 1}]] - [linearity::current $table $low]}]
        dict set carries $low [expr {$step / $lsb1 - 1.0}]
    }
    return [dict create lsb1 $lsb1 carries $carries]
}

# Every carry 2^n-1 -> 2^n against the endpoint line
# The weights are the single-bit currents above the code-0 current, so the offset cancels
# in every carry. It is still read, so a garbled offset fails like a garbled weight.
proc ::trim12::carries {weights offset} {
    variable bits
    if {[llength $weights] != $bits} {
        error "carries: expected $bits bit weights, got [llength $weights]"
    }

    # Check the inputs
    set table [dict create 0 $offset]
    set bit 0
    foreach weight $weights {
        dict set table [expr {1 << $bit}] $weight
        incr bit
    }
    set zero [linearity::current $table 0]
    set values {}
    set sum 0.0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set weight [linearity::current $table [expr {1 << $bit}]]
        lappend values $weight
        set sum [expr {$sum + $weight}]
    }

    # Endpoint LSB
    set full [expr {(1 << $bits) - 1}]
    set top [expr {$zero + $sum}]
    set lsb [expr {($top - $zero) / double($full)}]
    if {!($lsb > 0)} {
        error "endpoint LSB $lsb is not positive (dead output or wrong polarity)"
    }

    # Step across each carry
    set result [dict create]
    set below [expr {$zero + [lindex $values 0]}]
    for {set n 1} {$n < $bits} {incr n} {
        set weight [lindex $values $n]
        set upper [expr {$zero + $weight}]
        dict set result [expr {(1 << $n) - 1}] [expr {($upper - $below) / $lsb - 1.0}]
        set below [expr {$below + $weight}]
    }
    return $result
}

# Carry of largest magnitude; the first one wins a tie
proc ::trim12::worst_carry {carries} {
    lassign [linearity::worst [dict values $carries]] index value
    return [list [lindex [dict keys $carries] $index] $value]
}

proc ::trim12::FormatCarries {carries} {
    set words {}
    dict for {low dnl} $carries {
        lappend words [format "%d %+.3f" $low $dnl]
    }
    return "[join $words ", "] LSB"
}

proc ::trim12::OneLine {text} {
    return [lindex [split [string trim $text] \n] 0]
}

# Take one reading at the held codes
# A failed reading leaves trimmed empty, so no stale carry can pass for a reading.
proc ::trim12::Read {measure resultName} {
    upvar 1 $resultName result
    dict incr result passes
    dict set result trimmed {}
    set trims [dict get $result codes]
    set failed [catch {{*}$measure [read_codes] $trims} table]
    if {!$failed} {
        set failed [catch {carries_a1 $table} table]
    }
    if {$failed} {
        throw {TRIM12 REJECT} "reading failed at pass [dict get $result passes] ($trims): [OneLine $table]"
    }
    dict set result trimmed [dict get $table carries]
    return $table
}

# Apply code k to one trim and return its carry
proc ::trim12::Apply {measure name k resultName} {
    upvar 1 $resultName result
    dict set result codes $name $k
    Read $measure result
    return [dict get $result trimmed [carry $name]]
}

# Trim one carry, holding every earlier code
proc ::trim12::Trim {measure name resultName} {
    variable nominalStep
    variable stopResidue
    variable stepLow
    variable stepHigh
    upvar 1 $resultName result
    set zero [zero $name]
    set last [last $name]
    set low [carry $name]
    set dnl0 [dict get $result trimmed $low]
    set words [list [format "%s carry %d: %+.3f LSB at %d" $name $low $dnl0 $zero]]

    try {
        # Reject a die the span cannot reach
        set needed [needed_code $name $dnl0]
        if {$needed < 0 || $needed > $last} {
            throw {TRIM12 REJECT} [format "%s needs code %.2f, outside 0..%d" $name $needed $last]
        }

        # Apply the nominal correction
        set k1 [expr {$zero - round($dnl0 / $nominalStep)}]
        if {$k1 != $zero} {
            set dnl1 [Apply $measure $name $k1 result]
            lappend words [format "code %d reads %+.3f LSB" $k1 $dnl1]

            # Correct again with the measured step
            if {abs($dnl1) > $stopResidue} {
                set step [expr {($dnl1 - $dnl0) / ($k1 - $zero)}]
                lappend words [format "step %.3f LSB" $step]
                if {!($step >= $stepLow && $step <= $stepHigh)} {
                    throw {TRIM12 REJECT} [format "%s step %.3f LSB outside %.1f..%.1f LSB" \
                        $name $step $stepLow $stepHigh]
                }
                set k2 [clamp $name [expr {$k1 - round($dnl1 / $step)}]]
                if {$k2 != $k1} {
                    set dnl2 [Apply $measure $name $k2 result]
                    lappend words [format "code %d reads %+.3f LSB" $k2 $dnl2]
                }
            }
        }
    } trap {TRIM12 REJECT} {reason options} {
        lappend words rejected
        dict lappend result log [join $words ", "]
        return -options $options $reason
    }

    lappend words "held at [dict get $result codes $name]"
    dict lappend result log [join $words ", "]
}

# Trim one die
# The callback is called as {*}$measure codes trims and returns a code/current dict in amperes.
proc ::trim12::run {measure} {
    variable order
    variable rejectCarry
    set result [dict create codes [zero_codes] rejected 0 reason "" passes 0 lsb1 "" \
        untrimmed {} trimmed {} log {}]

    try {
        # Read the untrimmed die
        set reading [Read $measure result]
        dict set result lsb1 [dict get $reading lsb1]
        dict set result untrimmed [dict get $reading carries]
        dict lappend result log [format "untrimmed: LSB1 %.6f uA, carries %s" \
            [expr {[dict get $reading lsb1] * 1e6}] [FormatCarries [dict get $reading carries]]]

        # Trim in order
        # Each trim moves only its own carry and those above it, so every earlier code is held.
        foreach name $order {
            Trim $measure $name result
        }

        # Check the final carries
        lassign [worst_carry [dict get $result trimmed]] low dnl
        if {abs($dnl) > $rejectCarry} {
            throw {TRIM12 REJECT} [format "final carry %d at %+.3f LSB exceeds %.1f LSB" \
                $low $dnl $rejectCarry]
        }
        dict lappend result log "trimmed: carries [FormatCarries [dict get $result trimmed]], accepted"
    } trap {TRIM12 REJECT} {reason} {
        dict set result rejected 1
        dict set result reason $reason
        dict lappend result log "rejected: $reason"
    }
    return $result
}
