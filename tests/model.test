# Model parameter and model run tests

package require tcltest
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
source [file join $testDirectory .. tcl linearity.tcl]
source [file join $testDirectory .. tcl model.tcl]
source [file join $testDirectory .. tcl spectrum.tcl]

# Build a step from the model's own equation on a 10 ps grid
proc synthetic_step {initial final delay rise ringFraction ring tailFraction tail {length 12e-9}} {
    set edge 2e-9
    set times {}
    set values {}
    set step [expr {$final - $initial}]
    for {set index 0} {$index * 10e-12 <= $length} {incr index} {
        set time [expr {$index * 10e-12}]
        set age [expr {$time - $edge - $delay}]
        if {$age < 0} {
            set value $initial
        } else {
            set residue [expr {(1.0 - $ringFraction - $tailFraction) * exp(-$age / $rise)
                + $ringFraction * exp(-$age / $ring) + $tailFraction * exp(-$age / $tail)}]
            set value [expr {$final - $step * $residue}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values $edge]
}

proc fit {initial final args} {
    lassign [synthetic_step $initial $final {*}$args] times values edge
    return [model::fit_step $times $values $edge $initial $final]
}

proc near {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

proc write_file {name text} {
    return [makeFile $text $name]
}

# Single exponential
test fit-1 {a single exponential gives its delay and rise, no ring and no tail} -body {
    set result [fit -100.0 400.0 0.7e-9 0.2e-9 0.0 0.2e-9 0.0 1e-9]
    list [near [dict get $result delay_ns] 0.7 0.005] [near [dict get $result rise_ns] 0.2 0.002] \
        [dict get $result ring_fraction] [dict get $result tail_fraction]
} -result {1 1 0.0 0.0}

test fit-2 {a falling single exponential gives the same fit} -body {
    set result [fit 400.0 -100.0 0.7e-9 0.2e-9 0.0 0.2e-9 0.0 1e-9]
    list [near [dict get $result delay_ns] 0.7 0.005] [near [dict get $result rise_ns] 0.2 0.002] \
        [dict get $result ring_fraction] [dict get $result tail_fraction]
} -result {1 1 0.0 0.0}

# Slow tail
test fit-3 {a tail of 1e-3 over 3 ns is found} -body {
    set result [fit -100.0 400.0 0.5e-9 0.1e-9 0.0 0.1e-9 1e-3 3e-9]
    list [near [dict get $result tail_ns] 3.0 0.05] [near [dict get $result tail_fraction] 1e-3 2e-5] \
        [dict get $result ring_fraction]
} -result {1 1 0.0}

test fit-4 {a tail of the other sign keeps its sign} -body {
    set result [fit -100.0 400.0 0.5e-9 0.1e-9 0.0 0.1e-9 -1e-3 3e-9]
    list [near [dict get $result tail_ns] 3.0 0.05] [near [dict get $result tail_fraction] -1e-3 2e-5]
} -result {1 1}

# Overshoot
test fit-5 {an overshoot reads as a negative ring fraction of its own time constant} -body {
    set result [fit -100.0 400.0 0.5e-9 0.1e-9 -0.1 0.3e-9 0.0 1e-9]
    list [near [dict get $result ring_ns] 0.3 0.03] [near [dict get $result ring_fraction] -0.1 0.03] \
        [dict get $result tail_fraction]
} -result {1 1 0.0}

test fit-6 {a falling overshoot gives the same fit} -body {
    set result [fit 400.0 -100.0 0.5e-9 0.1e-9 -0.1 0.3e-9 0.0 1e-9]
    list [near [dict get $result ring_ns] 0.3 0.03] [near [dict get $result ring_fraction] -0.1 0.03]
} -result {1 1}

test fit-7 {a slow second pole reads as a positive ring fraction} -body {
    set result [fit -100.0 400.0 0.5e-9 0.1e-9 0.2 0.6e-9 0.0 1e-9]
    list [near [dict get $result ring_ns] 0.6 0.06] [near [dict get $result ring_fraction] 0.2 0.04]
} -result {1 1}

# Bad records
test fit-8 {a record that ends before the tail windows fails} -body {
    fit -100.0 400.0 0.5e-9 0.1e-9 0.0 0.1e-9 0.0 1e-9 8e-9
} -returnCodes error -match glob -result {record ends *}

test fit-9 {equal settled levels fail} -body {
    lassign [synthetic_step -100.0 400.0 0.5e-9 0.1e-9 0.0 0.1e-9 0.0 1e-9] times values edge
    model::fit_step $times $values $edge 100.0 100.0
} -returnCodes error -result {no step between the settled levels}

test fit-10 {a step that never rises fails} -body {
    lassign [synthetic_step -100.0 400.0 0.5e-9 0.1e-9 0.0 0.1e-9 0.0 1e-9] times values edge
    model::fit_step $times [lmap value $values {expr {-100.0}}] $edge -100.0 400.0
} -returnCodes error -match glob -result {the step never crosses*}

test wave-1 {a wrdata file reads its chosen column} -body {
    set path [write_file wave.txt " 0.0 1.5 0.0 0.0\n 1e-9 2.5 1e-9 1.8\n"]
    model::read_wave $path 3
} -result {{0.0 1e-9} {0.0 1.8}}

test wave-2 {a garbled wrdata line fails} -body {
    set path [write_file wave.txt " 0.0 1.5 0.0 0.0\n 1e-9 nan 1e-9 1.8\n"]
    model::read_wave $path 1
} -returnCodes error -match glob -result {*not a finite number}

test wave-3 {a short wrdata line fails} -body {
    set path [write_file wave.txt " 0.0 1.5 0.0 0.0\n 1e-9 2.5\n"]
    model::read_wave $path 3
} -returnCodes error -match glob -result {*garbled line*}

test wave-4 {time that does not increase fails} -body {
    set path [write_file wave.txt " 1e-9 1.5\n 1e-9 2.5\n"]
    model::read_wave $path 1
} -returnCodes error -match glob -result {*does not increase}

# Parameters from operating points
proc ideal_table {offset unit} {
    set table [dict create]
    foreach code {0 1 2 4 8 16 32 64 128 256 512 1023} {
        dict set table $code [expr {$offset + $code * $unit}]
    }
    return $table
}

test weights-1 {bit weights of a table with a heavy bit 8} -body {
    set table [ideal_table -511e-6 1e-6]
    dict set table 256 [expr {-511e-6 + 257e-6}]
    lmap weight [model::bit_weights $table] {format %.6f $weight}
} -result {1.000000 2.000000 4.000000 8.000000 16.000000 32.000000 64.000000 128.000000 257.000000 512.000000}

test weights-2 {a missing single-bit code fails} -body {
    set table [ideal_table -511e-6 1e-6]
    dict unset table 64
    model::bit_weights $table
} -returnCodes error -match glob -result {*code 64 missing}

test step-1 {trim step from the span at two codes} -body {
    set untrimmed [ideal_table -511e-6 1e-6]
    set trimmed $untrimmed
    # code 20 adds 4 x 0.25 uA to each of the 31 A2 units
    dict set trimmed 1023 [expr {[dict get $untrimmed 1023] + 31 * 1.0e-6 / 2}]
    dict set trimmed 0 [expr {[dict get $untrimmed 0] - 31 * 1.0e-6 / 2}]
    format %.6f [model::trim_step $untrimmed $trimmed 20]
} -result 0.250000

test step-2 {trim step below code 16 keeps its sign} -body {
    set untrimmed [ideal_table -511e-6 1e-6]
    set trimmed $untrimmed
    dict set trimmed 1023 [expr {[dict get $untrimmed 1023] - 31 * 1.0e-6 / 2}]
    dict set trimmed 0 [expr {[dict get $untrimmed 0] + 31 * 1.0e-6 / 2}]
    format %.6f [model::trim_step $untrimmed $trimmed 12]
} -result 0.250000

test step-3 {trim step at code 16 itself fails} -body {
    set table [ideal_table -511e-6 1e-6]
    model::trim_step $table $table 16
} -returnCodes error -result {trim step needs a trim code other than 16}

# Model run in Icarus
proc ideal_params {path} {
    set weights {}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend weights [expr {double(1 << $bit)}]
    }
    set fit [dict create delay_ns 0.5 rise_ns 0.1 ring_fraction 0.0 ring_ns 0.1 tail_fraction 0.0 tail_ns 1.0]
    model::write_params $path $weights 0.25 [lrepeat 10 $fit]
}

test run-1 {the model at trim code 20 adds 1 uA to every A2 unit and none to A1} -body {
    set directory [makeDirectory model_run]
    set params [file join $directory model.params]
    ideal_params $params
    set tables [model::run $params 20 $directory]
    set trimmed [model::read_ua_table [dict get $tables trimmed]]
    set untrimmed [model::read_ua_table [dict get $tables untrimmed]]
    list [format %.4f [expr {([dict get $trimmed 32] - [dict get $trimmed 31]) * 1e6}]] \
        [format %.4f [expr {([dict get $trimmed 31] - [dict get $trimmed 30]) * 1e6}]] \
        [format %.4f [expr {([dict get $untrimmed 512] - [dict get $untrimmed 511]) * 1e6}]] \
        [format %.4f [expr {([dict get $trimmed 1023] - [dict get $trimmed 0]) * 1e6}]]
} -result {2.0000 1.0000 1.0000 1054.0000}

test run-2 {the tone record holds 1000 samples of a full-scale sine} -body {
    set directory [makeDirectory model_run]
    set tables [model::run [file join $directory model.params] 16 $directory]
    set tone [spectrum::read_record [dict get $tables tone] 1000]
    list [llength $tone] [expr {[tcl::mathfunc::max {*}$tone] > 500}] [expr {[tcl::mathfunc::min {*}$tone] < -500}]
} -result {1000 1 1}

test run-3 {a parameter file with a missing entry stops the model} -body {
    set directory [makeDirectory model_run]
    set params [write_file short.params "bit0_ua 1.0\ntrim_step_ua 0.25\n"]
    model::run $params 16 $directory
} -returnCodes error -match glob -result {*expected 71*}

test run-4 {comment lines in the parameter file are skipped and a duplicate counts} -body {
    set directory [makeDirectory model_run]
    set params [file join $directory model.params]
    ideal_params $params
    set channel [open $params r]
    set text [read $channel]
    close $channel
    model::run [write_file commented.params "# generated\n$text"] 16 $directory
    model::run [write_file doubled.params "$text[lindex [split $text \n] 0]\n"] 16 $directory
} -returnCodes error -match glob -result {*holds 72 parameters*}

test run-6 {an unknown field of a bit stops the model} -body {
    set directory [makeDirectory model_run]
    set params [file join $directory model.params]
    ideal_params $params
    set channel [open $params r]
    set text [read $channel]
    close $channel
    model::run [write_file unknown.params [string map {bit3_ring_ns bit3_ringing_ns} $text]] 16 $directory
} -returnCodes error -match glob -result {*unknown parameter bit3_ringing_ns*}

test params-1 {the parameter file holds the trim step and seven entries a bit} -body {
    set directory [makeDirectory model_run]
    set params [file join $directory model.params]
    ideal_params $params
    set channel [open $params r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines end]
} -result {71 {trim_step_ua 0.250000} {bit0_ua 1.000000} {bit9_tail_ns 1}}

test params-2 {weights and fits of unequal counts fail} -body {
    model::write_params [file join [makeDirectory model_run] model.params] {1 2 4} 0.25 [lrepeat 10 {}]
} -returnCodes error -match glob -result {expected 10 bit weights and fits*}

test run-5 {a trim code outside 0 to 31 stops the model} -body {
    set directory [makeDirectory model_run]
    model::run [file join $directory model.params] 40 $directory
} -returnCodes error -match glob -result {*outside 0..31*}


# Charge of a step
test area-1 {a delayed exponential step leaves its delay plus its time constant} -body {
    lassign [synthetic_step -100.0 400.0 0.7e-9 0.2e-9 0.0 0.2e-9 0.0 1e-9] times values edge
    format %.4f [expr {[model::residue_area $times $values $edge [expr {$edge + 9e-9}] -100.0 400.0] * 1e9}]
} -result 0.9000

test area-2 {an overshoot gives back charge, the same step falling leaves the same} -body {
    lassign [synthetic_step -100.0 400.0 0.5e-9 0.1e-9 -0.2 0.3e-9 0.0 1e-9] times values edge
    set rising [model::residue_area $times $values $edge [expr {$edge + 9e-9}] -100.0 400.0]
    lassign [synthetic_step 400.0 -100.0 0.5e-9 0.1e-9 -0.2 0.3e-9 0.0 1e-9] times values edge
    set falling [model::residue_area $times $values $edge [expr {$edge + 9e-9}] 400.0 -100.0]
    list [format %.3f [expr {$rising * 1e9}]] [format %.3f [expr {$falling * 1e9}]]
} -result {0.560 0.560}

test area-3 {the model's own lag matches the charge of its step} -body {
    set fit [dict create delay_ns 0.5 rise_ns 0.1 ring_fraction -0.2 ring_ns 0.3 tail_fraction 0.01 tail_ns 1.0]
    format %.4f [model::model_lag_ns $fit]
} -result 0.0690

test area-6 {the delay makes up the model's lag, and a lag shorter than the model's own starts at the edge} -body {
    set fit [dict create delay_ns 0.0 rise_ns 0.1 ring_fraction 0.0 ring_ns 0.1 tail_fraction 0.0 tail_ns 1.0]
    list [format %.3f [model::charge_delay_ns 0.65 $fit]] [model::charge_delay_ns 0.05 $fit]
} -output "model: a bit leaves 0.050 ns less charge than its model step can, so it starts at the edge\n" -result {0.550 0.0}

test area-4 {a record shorter than the period fails} -body {
    lassign [synthetic_step -100.0 400.0 0.5e-9 0.1e-9 0.0 0.1e-9 0.0 1e-9 8e-9] times values edge
    model::residue_area $times $values $edge [expr {$edge + 10e-9}] -100.0 400.0
} -returnCodes error -match glob -result {record ends before*}

test area-5 {equal levels fail} -body {
    lassign [synthetic_step -100.0 400.0 0.5e-9 0.1e-9 0.0 0.1e-9 0.0 1e-9] times values edge
    model::residue_area $times $values $edge [expr {$edge + 9e-9}] 100.0 100.0
} -returnCodes error -result {no step between the settled levels}

# Output pole
test pole-1 {a step through the pole reaches 1 - 1/e after one time constant} -body {
    set times {0.0}
    set values {0.0}
    for {set index 0} {$index <= 400} {incr index} {
        lappend times [expr {1e-15 + $index * 1e-12}]
        lappend values 1.0
    }
    set filtered [model::output_pole $times $values 56e-12]
    list [format %.3f [lindex $filtered 57]] [format %.3f [lindex $filtered 401]]
} -result {0.632 0.999}

test pole-2 {a ramp lags by exactly one time constant} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        lappend times [expr {$index * 5e-12}]
        lappend values [expr {$index * 5e-12 / 1e-9}]
    }
    set filtered [model::output_pole $times $values 50e-12]
    format %.4f [expr {[lindex $values end] - [lindex $filtered end]}]
} -result 0.0500

# Sensed drivers and switches of the step deck
test steer-1 {every switch pair is sensed on its own outputs} -body {
    set lines [split [model::SensedSteer] \n]
    list [llength [lsearch -all -regexp $lines {^vsp[0-9] OUTP[0-9] OUTP 0$}]] \
        [llength [lsearch -all -regexp $lines {pecarry_switchw? }]] \
        [llength [lsearch -all -regexp $lines {\mVSS\M}]] \
        [regexp -line {^xsw0 X0 GP0 GN0 OUTP0 OUTN0 0 pecarry_switch w=\S+$} [join $lines \n]] \
        [regexp -line {^xsw9 X9 GP9 GN9 OUTP9 OUTN9 VW 0 pecarry_switchw w=\S+$} [join $lines \n]]
} -result {10 10 0 1 1}

cleanupTests
