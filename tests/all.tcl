# Run every test file

package require tcltest
namespace import ::tcltest::*

set passed 0
set failed 0
set finishedFiles {}

# Collect counts as each file finishes
# Sourced files keep adding to the same counters, so the last value seen is the running total.
proc ::tcltest::cleanupTestsHook {} {
    global passed failed finishedFiles
    variable ::tcltest::numTests
    set script [file tail [info script]]
    if {[file extension $script] ne ".test"} {
        return
    }
    set passed [expr {max($passed, $numTests(Passed))}]
    set failed [expr {max($failed, $numTests(Failed))}]
    lappend finishedFiles $script
}

set testDirectory [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pecarry-tests-[pid]]
file mkdir $scratch

configure -testdir $testDirectory -tmpdir $scratch -singleproc 1 -verbose {body pass error}
runAllTests

# Count a file that stopped before its cleanup as one failure
foreach file [glob -directory $testDirectory -tails *.test] {
    if {$file ni $finishedFiles} {
        puts "$file did not finish"
        incr failed
    }
}

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
