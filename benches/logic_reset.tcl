#!/usr/bin/env tclsh
# Reset test of the register logic

source [file join [file dirname [info script]] .. tcl logic.tcl]

set directory [logic::run_directory logic_reset]
set sources {rtl/pecarry_ctrl.sv benches/logic_reset_tb.sv}
set names {unknown_outputs}

# Compile and run in Icarus
puts "logic_reset: [join $sources { }] in Icarus"
if {[catch {
    set output [logic::simulate logic_reset $sources $directory]
    set figures [logic::figures $output $names "logic_reset_tb done"]
} message]} {
    puts stderr "logic_reset: $message"
    exit 1
}
logic::echo $output $names

puts "unknown_outputs = [dict get $figures unknown_outputs]"
