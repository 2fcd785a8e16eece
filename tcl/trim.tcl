# Major-carry trim decision

source [file join [file dirname [info script]] linearity.tcl]

namespace eval ::trim {
    variable centerCode 16
    variable lastCode 31
    variable nominalStep 0.25
    variable stopResidue 0.125

    # Step window
    # A move from code 16 to 15 swaps the top trim bit for the four lower bits, so the measured step
    # carries their mismatch (0.220 to 0.324 LSB over the dice of the 200-seed run). The window still
    # rejects a dead, reversed, halved or doubled step.
    variable stepLow 0.17
    variable stepHigh 0.40
    variable rejectCarry 0.7
}

# Unrounded code that would cancel a carry error
proc ::trim::needed_code {dnl} {
    variable centerCode
    variable nominalStep
    return [expr {$centerCode - $dnl / $nominalStep}]
}

proc ::trim::clamp {k} {
    variable lastCode
    return [expr {min($lastCode, max(0, $k))}]
}

# Apply code k and return the carry in A1 units
proc ::trim::Measure {measure k} {
    set table [{*}$measure $k]
    return [linearity::carry_a1 $table]
}

# Measure at k and record it as the current state
# Step, Reject and Finish use return -code return, so a rejection or a final
# result ends trim::run directly with the result dict.
proc ::trim::Step {measure k resultName} {
    upvar 1 $resultName result
    dict incr result passes
    dict set result code $k
    dict set result dnl_trimmed ""
    if {[catch {Measure $measure $k} dnl]} {
        dict set result rejected 1
        dict set result reason "pass [dict get $result passes] (code $k): $dnl"
        return -code return $result
    }
    dict set result dnl_trimmed $dnl
    return $dnl
}

proc ::trim::Reject {resultName reason} {
    upvar 1 $resultName result
    dict set result rejected 1
    dict set result reason $reason
    return -code return $result
}

proc ::trim::Finish {resultName} {
    variable rejectCarry
    upvar 1 $resultName result
    set dnl [dict get $result dnl_trimmed]
    if {abs($dnl) > $rejectCarry} {
        dict set result rejected 1
        dict set result reason [format "final carry %.3f LSB exceeds %.1f LSB" $dnl $rejectCarry]
    }
    return -code return $result
}

proc ::trim::run {measure} {
    variable centerCode
    variable lastCode
    variable nominalStep
    variable stopResidue
    variable stepLow
    variable stepHigh

    set result [dict create code $centerCode rejected 0 reason "" passes 0 \
        dnl_untrimmed "" dnl_trimmed ""]

    # Read the untrimmed carry
    set dnl0 [Step $measure $centerCode result]
    dict set result dnl_untrimmed $dnl0

    # Reject a die the trim span cannot reach
    set needed [needed_code $dnl0]
    if {$needed < 0 || $needed > $lastCode} {
        Reject result [format "needed trim code %.2f outside 0..%d" $needed $lastCode]
    }

    # Apply the nominal correction
    set k1 [expr {$centerCode - round($dnl0 / $nominalStep)}]
    if {$k1 == $centerCode} {
        Finish result
    }
    set dnl1 [Step $measure $k1 result]
    if {abs($dnl1) <= $stopResidue} {
        Finish result
    }

    # Correct again with the measured step
    set step [expr {($dnl1 - $dnl0) / ($k1 - $centerCode)}]
    if {$step < $stepLow || $step > $stepHigh} {
        Reject result [format "trim step %.3f LSB outside %.2f..%.2f LSB" $step $stepLow $stepHigh]
    }
    set k2 [clamp [expr {$k1 - round($dnl1 / $step)}]]
    # A clamped code equal to k1 would only repeat the last reading, so it is not measured again.
    if {$k2 != $k1} {
        Step $measure $k2 result
    }
    Finish result
}
