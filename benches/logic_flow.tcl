#!/usr/bin/env tclsh
# Register logic through the stock OpenROAD flow

package require json

set work [file normalize build/flow]
set config [file normalize flow/config.mk]
set sdc [file normalize flow/pecarry_ctrl.sdc]
set slack_script [file normalize flow/slack.tcl]
set cores 2
set results [file join $work results sky130hd pecarry_ctrl base]
set logs [file join $work logs sky130hd pecarry_ctrl base]
set library_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rcx_dir [file join $::env(PDK_ROOT) sky130A libs.tech openlane]
set corners [dict create \
    slow [list $library_dir/sky130_fd_sc_hd__ss_100C_1v60.lib $rcx_dir/rules.openrcx.sky130A.max.calibre] \
    fast [list $library_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib $rcx_dir/rules.openrcx.sky130A.min.calibre]]

proc fail {message} {
    puts stderr "logic_flow: $message"
    exit 1
}

# Start from an empty work folder
file delete -force $work
file mkdir $work
set start [clock milliseconds]

# Run the flow, showing each stage as it starts
puts "logic_flow: ORFS on sky130hd into $work, $cores cores"
set flow_log [file join $work flow.log]
set log [open $flow_log w]
set make [open [list | make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$cores 2>@1] r]
while {[gets $make line] >= 0} {
    puts $log $line
    if {[regexp {^Running \S+, stage (\S+)} $line -> stage]} {
        puts "  $stage"
    }
}
close $log
if {[catch {close $make} message]} {
    fail "the flow failed, see $flow_log"
}
set flow_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts [format "logic_flow: flow finished in %.0f s" $flow_seconds]

# Read the routing violations left after detailed routing
# The flow ends with a GDS and exit 0 even when violations remain, so only the metric counts.
set metrics_path [file join $logs 5_2_route.json]
if {[catch {
    set channel [open $metrics_path]
    set metrics [json::json2dict [read $channel]]
    close $channel
} message]} {
    fail "cannot read $metrics_path: $message"
}
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    fail "$metrics_path has no detailedroute__route__drc_errors"
}
set route_violations [dict get $metrics detailedroute__route__drc_errors]
if {![string is entier -strict $route_violations] || $route_violations < 0} {
    fail "unreadable routing violation count '$route_violations'"
}

# Time the routed design at each corner with its own Liberty and extraction
set odb [file join $results 6_final.odb]
if {![file exists $odb]} {
    fail "$odb is missing"
}
foreach corner {slow fast} {
    lassign [dict get $corners $corner] library rules
    puts "logic_flow: slack at the $corner corner"
    set ::env(SLACK_CORNER) $corner
    set ::env(SLACK_ODB) $odb
    set ::env(SLACK_SDC) $sdc
    set ::env(SLACK_LIB) $library
    set ::env(SLACK_RCX) $rules
    set slack_log [file join $work slack_$corner.log]
    if {[catch {exec openroad -no_init -exit -threads $cores $slack_script > $slack_log 2>@1}]} {
        fail "openroad failed at the $corner corner, see $slack_log"
    }
    set channel [open $slack_log]
    set text [read $channel]
    close $channel
    foreach check {setup hold} {
        if {![regexp -line "^slack $corner: ${check}_slack_ns = (\\S+)\$" $text -> value]
                || ![string is double -strict $value] || abs($value) > 1e3} {
            fail "no $check slack at the $corner corner in $slack_log"
        }
        dict set slack $corner $check $value
        puts [format "  %s slack %.3f ns" $check $value]
    }
}

# Report
puts "route_violations = $route_violations"
foreach corner {slow fast} {
    set worst [expr {min([dict get $slack $corner setup], [dict get $slack $corner hold])}]
    puts [format "slack_%s_ns = %.3f" $corner $worst]
}
puts [format "logic_flow: done in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
