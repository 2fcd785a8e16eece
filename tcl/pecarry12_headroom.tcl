# Pecarry12 current path headroom

source [file join [file dirname [info script]] headroom.tcl]
source [file join [file dirname [info script]] current_path12.tcl]

namespace eval ::pecarry12_headroom {
    variable coreBlocks {pecarry12_bias pecarry12_lsb pecarry12_mid pecarry12_trim pecarry12_msb pecarry_ota}
    variable steerBlocks {pecarry_switch}
    variable blocks [concat $coreBlocks $steerBlocks]

    # OTA devices on the current path
    variable keep {pecarry_ota {xtail xinp xinn}}
}

# List the placed blocks of one parent as {block path} pairs
proc ::pecarry12_headroom::instances {lines parent prefix blockNames} {
    set body [headroom::subckt_body $lines $parent]
    if {![llength $body]} {
        error "no subcircuit $parent in the top level"
    }
    set placed {}
    foreach line $body {
        set names [headroom::names [regexp -all -inline {\S+} $line]]
        set instance [string tolower [lindex $names 0]]
        if {[string index $instance 0] eq "x" && [lindex $names end] in $blockNames} {
            lappend placed [lindex $names end] "$prefix.$instance"
        }
    }
    return $placed
}

# Choose the current-path devices of one block body
proc ::pecarry12_headroom::chosen {block body} {
    variable keep
    set mosfets {}
    foreach line $body {
        set device [headroom::parse_mosfet $line]
        if {[dict size $device]} {
            lappend mosfets $device
        }
    }
    set chosen [headroom::select $mosfets]
    if {[dict exists $keep $block]} {
        set wanted [dict get $keep $block]
        set chosen [lmap device $chosen {
            if {[string tolower [dict get $device instance]] ni $wanted} continue
            set device
        }]
    }
    if {![llength $chosen]} {
        error "no device of the current path in $block"
    }
    return $chosen
}

# List the devices to read, each with its ngspice instance path and a label
# netlistText is searched first, and a block it lacks is read from its own schematic text in
# schematics (a dict of block and text). A switch also carries its bit and side, so that each code
# keeps only the switch that conducts.
proc ::pecarry12_headroom::devices {netlistText schematics topText} {
    variable blocks
    variable coreBlocks
    variable steerBlocks
    set netlistLines [headroom::logical_lines $netlistText]
    set topLines [headroom::logical_lines $topText]
    set placed [concat [instances $topLines pecarry12_core xcore $coreBlocks] \
        [instances $topLines pecarry12_steer xsteer $steerBlocks]]

    set placedBlocks [lsort -unique [lmap {block prefix} $placed {set block}]]
    set perBlock [dict create]
    foreach block $blocks {
        if {$block ni $placedBlocks} {
            error "the top level has no instance of $block"
        }
        set body [headroom::subckt_body $netlistLines $block]
        if {![llength $body] && [dict exists $schematics $block]} {
            set body [headroom::subckt_body [headroom::logical_lines [dict get $schematics $block]] $block]
        }
        if {![llength $body]} {
            error "no netlist of $block"
        }
        dict set perBlock $block [chosen $block $body]
    }

    set list {}
    foreach {block prefix} $placed {
        foreach device [dict get $perBlock $block] {
            dict with device {}
            set name "$prefix.[string tolower $instance]"
            set entry [dict create block $block name $name \
                path [string tolower "m.$name.m$model"] \
                label "$name ($drain $gate $source)"]
            if {$block eq "pecarry_switch"} {
                if {![regexp {\.xsw([0-9]+)$} $prefix -> bit]} {
                    error "switch instance $prefix names no bit"
                }
                switch -exact -- [string toupper $drain] {
                    OUTP {set side p}
                    OUTN {set side n}
                    default {error "switch $name drains onto $drain, not an output"}
                }
                dict set entry bit $bit
                dict set entry side $side
            }
            lappend list $entry
        }
    }
    return $list
}

# Turn readings of one code into margin entries, each bit with its conducting switch only
# A switch pair whose off side carries as much as its on side fails, because the code did not
# reach the switches.
proc ::pecarry12_headroom::margins {readings devices code} {
    set kept {}
    set pairs [dict create]
    foreach device $devices {
        if {![dict exists $device bit]} {
            lappend kept $device
            continue
        }
        set bit [dict get $device bit]
        set onSide [expr {($code >> $bit) & 1 ? "p" : "n"}]
        set current [expr {abs([dict get $readings [dict get $device path] id])}]
        if {[dict get $device side] eq $onSide} {
            lappend kept $device
            dict set pairs $bit on $current
        } else {
            dict set pairs $bit off $current
        }
    }
    dict for {bit pair} $pairs {
        if {![dict exists $pair on] || ![dict exists $pair off]} {
            error "switch pair of bit $bit is incomplete"
        }
        if {[dict get $pair on] <= [dict get $pair off]} {
            error "switch pair of bit $bit at code $code conducts on its off side"
        }
    }
    return [headroom::margins $readings $kept $code]
}
