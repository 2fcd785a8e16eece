#!/usr/bin/env tclsh
# Pecarry12 current path headroom bench

source [file join [file dirname [info script]] .. .. tcl pecarry12_headroom.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($name)]} {
        puts stderr "headroom: $name is not set"
        exit 2
    }
}
set corner_vdd $::env(SIGNOFF_VDD)
set corner_temp $::env(SIGNOFF_TEMP)
set root [file normalize [file join [file dirname [info script]] .. ..]]

proc fail {message} {
    puts stderr "headroom: $message"
    current_path::stop
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# List the devices from the netlist, with schematics for the blocks it lacks
if {[catch {
    set schematics [dict create]
    foreach block $pecarry12_headroom::blocks {
        set path [file join $root spice $block.spice]
        if {[file exists $path]} {
            dict set schematics $block [read_text $path]
        }
    }
    set devices [pecarry12_headroom::devices [read_text $::env(SIGNOFF_NETLIST)] $schematics \
        [read_text [file join $root spice pecarry12_dac.spice]]]
} message]} {
    fail $message
}
set counts [dict create]
foreach device $devices {
    dict incr counts [dict get $device block]
}
puts "headroom: [llength $devices] devices ([join [lmap {block count} $counts {string cat $block " " $count}] {, }])"

# Start ngspice on the current path
set deck [file join $::env(SIGNOFF_DIR) headroom.sp]
current_path12::write_deck $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) headroom
if {[catch {current_path::start $deck [file join $::env(SIGNOFF_DIR) headroom.log]} message]} {
    fail $message
}
set current_path12::supply $corner_vdd

# Read every device at codes 0 and 4095
# The off level VH must stay above every bit node, so its distance to the highest one is printed too.
set bitNodes [lmap bit [current_path12::Bits] {string cat v(x $bit )}]
set entries {}
set offMargins {}
puts "headroom: trims at their zero codes at $corner_temp C, $corner_vdd V"
if {[catch {
    foreach code {0 4095} {
        # Reject a stepped operating point as well as a failed one. The 10-bit path once ended a
        # gmin-stepped run on a point that broke the current sum at a node by microamperes.
        set lines [current_path::send [concat [current_path12::code_commands $code] op]]
        foreach line $lines {
            if {[regexp -nocase {transient op|stepping|error|singular|no convergence} $line]} {
                error "operating point of code $code failed: $line"
            }
        }
        set lines [current_path::send [headroom::print_commands $devices]]
        set readings [headroom::parse_readings $lines $devices]
        set codeEntries [pecarry12_headroom::margins $readings $devices $code]
        lappend entries {*}$codeEntries

        set nodes [dict create]
        foreach line [current_path::send [list "print v(vh) [join $bitNodes]"]] {
            if {[regexp {^v\((\w+)\)\s*=\s*(\S+)$} [string trim $line] -> node value] && [headroom::finite $value]} {
                dict set nodes $node $value
            }
        }
        if {[dict size $nodes] != 13} {
            error "no reading of VH and the twelve bit nodes at code $code"
        }
        set highest [tcl::mathfunc::max {*}[lmap bit [current_path12::Bits] {dict get $nodes x$bit}]]
        lappend offMargins [expr {[dict get $nodes vh] - $highest}]
        current_path::send {{destroy all}}

        set worst [lindex [headroom::worst $codeEntries] 0]
        puts [format "headroom: code %d, VH %.4f V, highest bit node %.4f V, worst %s" \
            $code [dict get $nodes vh] $highest [headroom::describe $worst]]
    }
} message]} {
    fail $message
}
current_path::stop

# Report the worst device of each block, then the worst overall
if {[catch {
    foreach block $pecarry12_headroom::blocks {
        set blockEntries [lsearch -all -inline -exact -index 6 $entries $block]
        puts "headroom: worst in $block [headroom::describe [lindex [headroom::worst $blockEntries] 0]]"
    }
    # Rank the current path without the on switches
    # An on switch of a small bit runs inside triode at ff_hot while its cascode still sets the
    # current, as in the 10-bit, so the switches are printed as a figure of their own.
    set pathEntries [lsearch -all -inline -not -exact -index 6 $entries pecarry_switch]
    set switchEntries [lsearch -all -inline -exact -index 6 $entries pecarry_switch]
    set ranking [headroom::worst $pathEntries 8]
    set switchWorst [lindex [headroom::worst $switchEntries] 0]
} message]} {
    fail $message
}
puts "headroom: worst [headroom::describe [lindex $ranking 0]]"
foreach entry [lrange $ranking 1 end] {
    puts "headroom: next [headroom::describe $entry]"
}
puts [format "headroom_v = %.4f" [lindex $ranking 0 0]]
puts [format "on_switch_margin_v = %.4f" [lindex $switchWorst 0]]
puts [format "vh_over_bits_v = %.4f" [tcl::mathfunc::min {*}$offMargins]]
