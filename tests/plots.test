# Datasheet plot input tests

package require tcltest
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
source [file join $testDirectory .. tcl plots.tcl]

customMatch near {apply {{expected actual} {
    expr {[string is double -strict $actual] && abs($expected - $actual) <= 1e-3}
}}}

# Build an exponential step error on a 20 ps grid
# The error 10 exp(-t / 1 ns) crosses 0.5 LSB at ln(20) ns, 2.9957 ns.
proc decay {scale} {
    set times {}
    set errors {}
    for {set n 0} {$n <= 3000} {incr n} {
        set time [expr {$n * 0.02}]
        lappend times $time
        lappend errors [expr {$scale * exp(-$time)}]
    }
    return [list $times $errors]
}

# Settling time
test settle-1 {a rising error crosses the band at ln(20) ns} -body {
    lassign [decay 10.0] times errors
    plots::settle_time $times $errors 0.5
} -match near -result [expr {log(20.0)}]

test settle-2 {a falling error crosses at the same time} -body {
    lassign [decay -10.0] times errors
    plots::settle_time $times $errors 0.5
} -match near -result [expr {log(20.0)}]

test settle-3 {twice the error takes ln(2) ns longer} -body {
    lassign [decay 20.0] times errors
    plots::settle_time $times $errors 0.5
} -match near -result [expr {log(40.0)}]

test settle-4 {a late excursion sets the time} -body {
    lassign [decay 10.0] times errors
    plots::settle_time $times [lreplace $errors 500 500 -0.8] 0.5
} -match near -result [expr {10.0 + 0.02 * 0.3 / (0.8 - 10.0 * exp(-10.02))}]

test settle-5 {an error that never enters the band fails} -body {
    plots::settle_time {0.0 1.0 2.0} {3.0 2.0 1.0} 0.5
} -returnCodes error -match glob -result {*never*band}

test settle-6 {a dead output never leaves the band and fails} -body {
    plots::settle_time {0.0 1.0 2.0} {0.0 0.0 0.0} 0.5
} -returnCodes error -match glob -result {*never*band}

# Step files
proc step_file {lines} {
    return [makeFile [join $lines \n] step.txt]
}

proc step_lines {count} {
    set lines {}
    for {set n 0} {$n < $count} {incr n} {
        lappend lines [format "%.10e %.10e %.10e" [expr {$n * 20e-12}] 102.3 [expr {10.0 * exp(-$n * 0.02)}]]
    }
    return $lines
}

test step-1 {a step file reads as ns and LSB} -body {
    lassign [plots::read_step [step_file [step_lines 200]]] times errors
    list [llength $times] [lindex $times 50] [lindex $errors 0]
} -result {200 1.0 1.0000000000e+01}

test step-2 {a garbled step line fails} -body {
    plots::read_step [step_file [lreplace [step_lines 200] 7 7 "1.4e-10 102.3"]]
} -returnCodes error -match glob -result {*step.txt line 8: expected time, output and error*}

test step-3 {a NaN in a step fails} -body {
    plots::read_step [step_file [lreplace [step_lines 200] 9 9 "1.8e-10 nan 0.1"]]
} -returnCodes error -match glob -result {*step.txt line 10: "nan" is not a finite number}

test step-4 {a short step fails} -body {
    plots::read_step [step_file [step_lines 20]]
} -returnCodes error -match glob -result {*step.txt: 20 points, too few*}

test step-5 {an empty step fails} -body {
    plots::read_step [step_file {}]
} -returnCodes error -match glob -result {*step.txt: 0 points, too few*}

# Printed figures
proc log_file {text} {
    return [makeFile $text run.log]
}

test figure-1 {the last printed value is taken} -body {
    plots::figure [log_file "trim_code = 15\nnoise\ntrim_code = 17\n"] trim_code
} -result 17

test figure-2 {meas lines with trailing words read} -body {
    plots::figure [log_file "final_high          =  1.023718e-01 from=  1.239000e-07 to=  1.249020e-07"] final_high
} -result 1.023718e-01

test figure-3 {a missing figure fails} -body {
    plots::figure [log_file "trim_code = 17\n"] sfdr_dbc
} -returnCodes error -match glob -result {*run.log: no sfdr_dbc printed}

test figure-4 {a non-numeric figure fails} -body {
    plots::figure [log_file "sfdr_dbc = nan\n"] sfdr_dbc
} -returnCodes error -match glob -result {*run.log: sfdr_dbc = nan is not a finite number}

# Run folders
test folder-1 {one run folder is found} -setup {
    file mkdir [file join [temporaryDirectory] runs linearity spec linearity tt_sample_1]
} -body {
    file tail [plots::run_folder [file join [temporaryDirectory] runs] linearity]
} -cleanup {
    file delete -force [file join [temporaryDirectory] runs]
} -result tt_sample_1

test folder-2 {of two mismatch samples, sample 1 at the corner itself is taken} -setup {
    file mkdir [file join [temporaryDirectory] runs linearity spec linearity tt_sample_2]
    file mkdir [file join [temporaryDirectory] runs linearity spec linearity tt_temp_110_vdd_1.62_sample_1]
    file mkdir [file join [temporaryDirectory] runs linearity spec linearity tt_sample_1]
} -body {
    file tail [plots::run_folder [file join [temporaryDirectory] runs] linearity]
} -cleanup {
    file delete -force [file join [temporaryDirectory] runs]
} -result tt_sample_1

test folder-2b {two run folders without sample 1 fail} -setup {
    file mkdir [file join [temporaryDirectory] runs linearity spec linearity tt_sample_2]
    file mkdir [file join [temporaryDirectory] runs linearity spec linearity tt_sample_3]
} -body {
    plots::run_folder [file join [temporaryDirectory] runs] linearity
} -cleanup {
    file delete -force [file join [temporaryDirectory] runs]
} -returnCodes error -match glob -result {*expected one run folder, found 0}

test folder-3 {no run fails} -body {
    plots::run_folder [file join [temporaryDirectory] runs] settling
} -returnCodes error -match glob -result {*expected one run folder, found 0}

test folder-4 {a missing run file fails} -setup {
    file mkdir [file join [temporaryDirectory] runs]
} -body {
    plots::require_file [file join [temporaryDirectory] runs] model_tone.txt
} -cleanup {
    file delete -force [file join [temporaryDirectory] runs]
} -returnCodes error -match glob -result {*model_tone.txt: missing, so the run did not write it}

cleanupTests
