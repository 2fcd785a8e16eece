#!/usr/bin/env tclsh
# Current path headroom bench

source [file join [file dirname [info script]] .. tcl current_path.tcl]
source [file join [file dirname [info script]] .. tcl headroom.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($name)]} {
        puts stderr "headroom: $name is not set"
        exit 2
    }
}
set corner_vdd $::env(SIGNOFF_VDD)
set corner_temp $::env(SIGNOFF_TEMP)
set root [file normalize [file join [file dirname [info script]] ..]]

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

# Average a list of numbers
proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# List the devices from the netlist, with schematics for the blocks it lacks
if {[catch {
    set schematics [dict create]
    foreach block $headroom::blocks {
        set path [file join $root spice $block.spice]
        if {[file exists $path]} {
            dict set schematics $block [read_text $path]
        }
    }
    set devices [headroom::devices [read_text $::env(SIGNOFF_NETLIST)] $schematics \
        [read_text [file join $root spice pecarry_dac.spice]]]
} message]} {
    fail $message
}
set counts [dict create]
foreach device $devices {
    dict incr counts [dict get $device block]
}
puts "headroom: [llength $devices] devices ([join [lmap {block count} $counts {string cat $block " " $count}] {, }])"

# Find the A2 source nodes, reference and units
# The reference cascodes drain onto TOP2 and the unit cascodes onto the bit nodes, so the two kinds
# of source see different Vds. The offset is the mean Vds of the four reference sources less the
# mean over the 31 unit sources, which weights each bit by its current as the output does.
set referenceNodes {}
set referenceNets {}
set unitNodes {}
foreach device $devices {
    if {[dict get $device block] ne "pecarry_msb"} {
        continue
    }
    if {![regexp {\((\S+) (\S+) (\S+)\)$} [dict get $device label] -> drain gate source]} {
        fail "no terminals in \"[dict get $device label]\""
    }
    if {$gate ne "TOP2" || $source ne "VDD"} {
        continue
    }
    regsub {\.[^.]+$} [dict get $device name] ".$drain" node
    set node [string tolower $node]
    if {[regexp -nocase {^s_ref[0-9]+$} $drain]} {
        lappend referenceNodes $node
        lappend referenceNets $drain
    } elseif {[regexp -nocase {^s_b[0-9]+_[0-9]+$} $drain]} {
        lappend unitNodes $node
    }
}
if {[llength $referenceNodes] != 4 || [llength $unitNodes] != 31} {
    fail "found [llength $referenceNodes] A2 reference and [llength $unitNodes] A2 unit sources, not 4 and 31"
}

# Start ngspice on the current path
set deck [file join $::env(SIGNOFF_DIR) headroom.sp]
current_path::write_deck $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) headroom
if {[catch {current_path::start $deck [file join $::env(SIGNOFF_DIR) headroom.log]} message]} {
    fail $message
}

# Read every device at codes 0 and 1023
# The off level VH must stay above every bit node, so its distance to the highest one is printed too.
set bitNodes [lmap bit [current_path::Bits] {string cat v(x $bit )}]
set entries {}
set offMargins {}
set referenceOffsets {}
puts "headroom: trim code 16 at $corner_temp C, $corner_vdd V"
if {[catch {
    current_path::set_conditions $corner_vdd $corner_temp
    foreach code {0 1023} {
        # Reject a stepped operating point as well as a failed one. This path converges directly, and a
        # gmin-stepped run once ended on a point that broke the current sum at a node by microamperes.
        set lines [current_path::send [concat [current_path::code_commands $code] op]]
        foreach line $lines {
            if {[regexp -nocase {transient op|stepping|error|singular|no convergence} $line]} {
                error "operating point of code $code failed: $line"
            }
        }
        set lines [current_path::send [headroom::print_commands $devices]]
        set readings [headroom::parse_readings $lines $devices]
        set codeEntries [headroom::margins $readings $devices $code]
        lappend entries {*}$codeEntries

        set nodes [dict create]
        foreach line [current_path::send [list "print v(vh) [join $bitNodes]"]] {
            if {[regexp {^v\((\w+)\)\s*=\s*(\S+)$} [string trim $line] -> node value] && [headroom::finite $value]} {
                dict set nodes $node $value
            }
        }
        if {[dict size $nodes] != 11} {
            error "no reading of VH and the ten bit nodes at code $code"
        }
        set highest [tcl::mathfunc::max {*}[lmap bit [current_path::Bits] {dict get $nodes x$bit}]]
        set offMargin [expr {[dict get $nodes vh] - $highest}]
        lappend offMargins $offMargin

        # Read the A2 source nodes
        # Every unit conducts at both codes, so the offset is read at each and the larger is printed.
        set sourceNodes [concat $referenceNodes $unitNodes]
        set command "print [join [lmap node $sourceNodes {string cat v( $node )}]]"
        set sources [dict create]
        foreach line [current_path::send [list $command]] {
            set line [string trim $line]
            if {$line eq "" || [regexp {^ngspice [0-9]+ ->(\s|$)} $line] || [headroom::is_echo $line [list $command]]} {
                continue
            }
            if {![regexp {^v\((\S+)\)\s*=\s*(\S+)$} $line -> node value] || ![headroom::finite $value]} {
                error "unparsed source reading \"$line\" at code $code"
            }
            if {$node ni $sourceNodes || [dict exists $sources $node]} {
                error "unexpected source reading \"$line\" at code $code"
            }
            dict set sources $node $value
        }
        if {[dict size $sources] != [llength $sourceNodes]} {
            error "[dict size $sources] of [llength $sourceNodes] A2 source nodes read at code $code"
        }
        set referenceVds [expr {$corner_vdd - [mean [lmap node $referenceNodes {dict get $sources $node}]]}]
        set unitVds [expr {$corner_vdd - [mean [lmap node $unitNodes {dict get $sources $node}]]}]
        set offset [expr {($referenceVds - $unitVds) * 1e3}]
        lappend referenceOffsets $offset
        puts [format "headroom: code %d, A2 reference sources %.4f V, unit sources %.4f V, offset %+.2f mV" \
            $code $referenceVds $unitVds $offset]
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
    foreach block $headroom::blocks {
        set blockEntries [lsearch -all -inline -exact -index 6 $entries $block]
        puts "headroom: worst in $block [headroom::describe [lindex [headroom::worst $blockEntries] 0]]"
    }
    set ranking [headroom::worst $entries 8]

    # Pick out the cascodes on the A2 reference sources, at both codes
    # A drawn cascode of 180 um is extracted as its fingers, so each source node must have at least
    # one cascode reading at each code rather than exactly one.
    set cascodeEntries {}
    set covered [dict create]
    foreach entry $entries {
        if {[lindex $entry 6] eq "pecarry_msb" && [regexp {\((\S+) (\S+) (\S+)\)$} [lindex $entry 1] -> drain gate source]
                && $gate ne "TOP2" && ($source in $referenceNets || $drain in $referenceNets)} {
            lappend cascodeEntries $entry
            set net [expr {$source in $referenceNets ? $source : $drain}]
            dict set covered $net,[lindex $entry 2] 1
        }
    }
    foreach net $referenceNets {
        foreach code {0 1023} {
            if {![dict exists $covered $net,$code]} {
                error "no reading of the A2 reference cascode on $net at code $code"
            }
        }
    }
    set referenceCascode [lindex [headroom::worst $cascodeEntries] 0]
} message]} {
    fail $message
}
puts "headroom: worst A2 reference cascode [headroom::describe $referenceCascode]"
puts "headroom: worst [headroom::describe [lindex $ranking 0]]"
foreach entry [lrange $ranking 1 end] {
    puts "headroom: next [headroom::describe $entry]"
}
puts [format "headroom_v = %.4f" [lindex $ranking 0 0]]
puts [format "vh_over_bits_v = %.4f" [tcl::mathfunc::min {*}$offMargins]]
set offset [lindex $referenceOffsets 0]
foreach other $referenceOffsets {
    if {abs($other) > abs($offset)} {
        set offset $other
    }
}
puts [format "a2_reference_vds_offset_mv = %.2f" $offset]
