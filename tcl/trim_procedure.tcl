#!/usr/bin/env tclsh
# Production trim procedure

source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] current_path.tcl]

namespace eval ::trim_procedure {
    variable testVdd 1.8
    variable testTemp 25
    variable codes [list 0 $::linearity::segmentTop $::linearity::carryLow $::linearity::carryHigh]
    variable state {}
    variable echo 1
}

# Trim one die with a measuring callback
# The callback is called as {*}$measure codes k and returns a code/current dict in amperes.
proc ::trim_procedure::run {die measure} {
    variable state
    set state [dict create die $die measure $measure pass -1 line "" readingFailed 0 log {}]

    set result [trim::run ::trim_procedure::Read]

    # Close the last line with its decision
    # A failed reading already shows its message on the line.
    set bin [Bin $result]
    if {$bin eq "PASS"} {
        Decide accept
    } elseif {$bin eq "REJECT_READING"} {
        Decide reject
    } else {
        Decide "reject ([dict get $result reason])"
    }

    dict set result die $die
    dict set result bin $bin
    Log "die $die bin $bin code [dict get $result code]"
    dict set result log [dict get $state log]
    return $result
}

# Read one trim code for trim::run
# Each line waits for the decision taken on its reading, which is known only when trim::run
# applies the next code or returns.
proc ::trim_procedure::Read {k} {
    variable state
    variable codes
    Decide "apply code $k"
    dict incr state pass
    set line "die [dict get $state die] pass [dict get $state pass] code $k:"

    # Take the readings
    if {[catch {{*}[dict get $state measure] $codes $k} table]} {
        dict set state readingFailed 1
        dict set state line "$line reading failed ([OneLine $table])"
        error $table
    }

    # Log the carry as trim::run will see it
    if {[catch {linearity::carry_a1 $table} carry]} {
        dict set state readingFailed 1
        dict set state line "$line [Readings $table], carry unreadable ([OneLine $carry])"
    } else {
        dict set state line "$line [Readings $table], carry [format %+.4f $carry] LSB1"
    }
    return $table
}

# Log the waiting line with its decision
proc ::trim_procedure::Decide {decision} {
    variable state
    if {[dict get $state line] ne ""} {
        Log "[dict get $state line] -> $decision"
        dict set state line ""
    }
}

# Format the readings in the order asked
proc ::trim_procedure::Readings {table} {
    variable codes
    if {[catch {dict size $table}]} {
        return "readings not a table ([OneLine $table])"
    }
    set items {}
    foreach code $codes {
        if {![dict exists $table $code]} {
            lappend items "I$code missing"
        } elseif {[string is double -strict [dict get $table $code]]} {
            lappend items [format "I%d %.4f uA" $code [expr {[dict get $table $code] * 1e6}]]
        } else {
            lappend items "I$code \"[OneLine [dict get $table $code]]\""
        }
    }
    return [join $items ", "]
}

# Keep a message on one line
proc ::trim_procedure::OneLine {text} {
    return [string map {\n " "} $text]
}

# Print and keep one log line
proc ::trim_procedure::Log {line} {
    variable state
    variable echo
    dict lappend state log $line
    if {$echo} {
        puts $line
        flush stdout
    }
}

# Sort a result into its bin
proc ::trim_procedure::Bin {result} {
    variable state
    set rejected [dict get $result rejected]
    set reason [dict get $result reason]
    if {[dict get $state readingFailed]} {
        if {!$rejected} {
            error "die [dict get $state die]: a reading failed but the die was not rejected"
        }
        return REJECT_READING
    }
    if {!$rejected} {
        return PASS
    }
    foreach {pattern bin} {
        "needed trim code *" REJECT_SPAN
        "trim step *" REJECT_STEP
        "final carry *" REJECT_FINAL
    } {
        if {[string match $pattern $reason]} {
            return $bin
        }
    }
    error "die [dict get $state die]: rejection not understood: $reason"
}

# Give the figure lines, carries as magnitudes in A1 LSB
proc ::trim_procedure::figures {result} {
    set lines [list "trim_code = [dict get $result code]" "rejected = [dict get $result rejected]"]
    foreach {key name} {dnl_untrimmed dnl_carry_untrimmed_lsb dnl_trimmed dnl_carry_trimmed_lsb} {
        set value [dict get $result $key]
        if {$value ne ""} {
            lappend lines [format "%s = %.4f" $name [expr {abs($value)}]]
        }
    }
    return $lines
}

# Trim the die simulated by the running ngspice
proc ::trim_procedure::simulate {die} {
    variable testVdd
    variable testTemp
    Log "die $die at $testTemp C, $testVdd V"
    current_path::set_conditions $testVdd $testTemp
    return [run $die current_path::measure]
}

# Name the die after its signoff corner and seed
proc ::trim_procedure::die_name {} {
    set die die
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        set die $::env(SIGNOFF_CORNER)
    }
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        append die _seed_$::env(SIGNOFF_SEED)
    }
    return $die
}

# Run on one signoff sample
proc ::trim_procedure::main {arguments} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            puts stderr "trim_procedure: $name is not set"
            exit 2
        }
    }

    set die [die_name]
    if {[llength $arguments]} {
        set die [lindex $arguments 0]
    }

    set deck [file join $::env(SIGNOFF_DIR) trim_procedure.sp]
    current_path::write_deck $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) trim_procedure
    current_path::start $deck [file join $::env(SIGNOFF_DIR) trim_procedure.log]
    if {[catch {simulate $die} result]} {
        puts stderr "trim_procedure: $result"
        current_path::stop
        exit 1
    }
    current_path::stop

    puts "trim_procedure: bin [dict get $result bin], trim code [dict get $result code]"
    puts [join [figures $result] \n]

    # A failed reading here is a failed simulation
    if {[dict get $result bin] eq "REJECT_READING"} {
        puts stderr "trim_procedure: die $die has no complete reading: [dict get $result reason]"
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    trim_procedure::main $::argv
}
