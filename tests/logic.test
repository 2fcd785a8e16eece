# Register logic runs and their figures

package require tcltest
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testDirectory]
set cases [file join $testDirectory cases logic]
source [file join $root tcl logic.tcl]

set names {failures output_checks timing_checks}
set good "logic_bench_tb: reset\nfailures = 3\noutput_checks = 616\ntiming_checks = 120\nlogic_bench_tb done"

# Run a testbench from the project root, where the model finds its parameters
proc run_bench {name sources} {
    global root
    set directory [file normalize [makeDirectory $name]]
    set here [pwd]
    cd $root
    try {
        return [logic::simulate $name $sources $directory]
    } finally {
        cd $here
    }
}

# Figures
test figures-1 {counts are read exactly} -body {
    logic::figures $good $names "logic_bench_tb done"
} -result {failures 3 output_checks 616 timing_checks 120}

test figures-2 {a run without its end marker fails} -body {
    logic::figures [string map {"logic_bench_tb done" ""} $good] $names "logic_bench_tb done"
} -returnCodes error -result {the testbench never printed 'logic_bench_tb done'}

test figures-3 {a garbled count fails} -body {
    logic::figures [string map {"failures = 3" "failures = x"} $good] $names "logic_bench_tb done"
} -returnCodes error -result {failures is not a count: 'x'}

test figures-4 {a negative count fails} -body {
    logic::figures [string map {"failures = 3" "failures = -3"} $good] $names "logic_bench_tb done"
} -returnCodes error -result {failures is not a count: '-3'}

test figures-5 {a missing count fails} -body {
    logic::figures [string map {"timing_checks = 120\n" ""} $good] $names "logic_bench_tb done"
} -returnCodes error -result {timing_checks is missing}

test figures-6 {a count printed twice fails} -body {
    logic::figures "failures = 0\n$good" $names "logic_bench_tb done"
} -returnCodes error -result {failures is printed twice}

test figures-7 {a count printed after the marker does not count} -body {
    logic::figures [string map {"timing_checks = 120\n" ""} $good]\ntiming_checks\ =\ 120 \
        $names "logic_bench_tb done"
} -returnCodes error -result {timing_checks is missing}

# Icarus runs
test simulate-1 {a source that does not compile fails} -body {
    run_bench syntax [list [file join $cases syntax_error.sv]]
} -returnCodes error -match glob -result {iverilog failed:*}

test simulate-2 {a testbench that stops on an error fails even after its marker} -body {
    run_bench fatal [list [file join $cases fatal_tb.sv]]
} -returnCodes error -match glob -result {vvp failed*}

# Reset test
test reset-1 {the register logic leaves no output unknown} -body {
    set output [run_bench reset_ctrl {rtl/pecarry_ctrl.sv benches/logic_reset_tb.sv}]
    list [logic::figures $output unknown_outputs "logic_reset_tb done"] \
        [regexp {reset_state_errors: 0} $output]
} -result {{unknown_outputs 0} 1}

test reset-2 {a trim path without reset leaves exactly the five T bits unknown} -body {
    set output [run_bench reset_unreset [list [file join $cases ctrl_trim_unreset.sv] benches/logic_reset_tb.sv]]
    logic::figures $output unknown_outputs "logic_reset_tb done"
} -result {unknown_outputs 5}

# Bench around the model
test bench-1 {the register logic passes every check} -body {
    set output [run_bench bench_ctrl {rtl/pecarry_ctrl.sv benches/logic_bench_tb.sv model/pecarry_dac.sv}]
    logic::figures $output $names "logic_bench_tb done"
} -result {failures 0 output_checks 616 timing_checks 438}

test bench-2 {a rising-edge launch is caught 0.3 ns after the edge and never before it} -body {
    set output [run_bench bench_rising [list [file join $cases ctrl_rising_launch.sv] \
        benches/logic_bench_tb.sv model/pecarry_dac.sv]]
    set figures [logic::figures $output $names "logic_bench_tb done"]
    set after [regexp -all {moved 0\.30 ns after the rising edge} $output]
    set before [regexp -all {before the rising edge} $output]
    list [expr {$after > 100}] $before [expr {[dict get $figures failures] >= $after}]
} -result {1 0 1}

cleanupTests
