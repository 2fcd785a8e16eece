#!/usr/bin/env tclsh
# Register logic around the macro model

source [file join [file dirname [info script]] .. tcl logic.tcl]

set directory [logic::run_directory logic_bench]
set sources {rtl/pecarry_ctrl.sv benches/logic_bench_tb.sv model/pecarry_dac.sv}
set names {failures output_checks timing_checks}

# Least checks the sequence makes
# The testbench runs 308 checked periods with two output checks each. The walking codes,
# full-scale steps, trim sweep and joint loads move D at least 60 times, and each move is
# checked once against the edge before it and once against the edge after it.
set minimum_output_checks 616
set minimum_timing_checks 120

# Compile and run in Icarus
foreach path [concat $sources model/pecarry_tt.params] {
    if {![file exists $path]} {
        puts stderr "logic_bench: $path is missing"
        exit 1
    }
}
puts "logic_bench: [join $sources { }] in Icarus"
if {[catch {
    set output [logic::simulate logic_bench $sources $directory]
    set figures [logic::figures $output $names "logic_bench_tb done"]
} message]} {
    puts stderr "logic_bench: $message"
    exit 1
}
logic::echo $output $names
dict with figures {}

puts "failures = $failures"
puts "output_checks = $output_checks"
puts "timing_checks = $timing_checks"
puts "checks = [expr {$output_checks + $timing_checks}]"

# Fail a run that made fewer checks than its sequence
if {$output_checks < $minimum_output_checks || $timing_checks < $minimum_timing_checks} {
    puts stderr "logic_bench: too few checks ($output_checks output, $timing_checks timing;\
        expected at least $minimum_output_checks and $minimum_timing_checks)"
    exit 1
}
