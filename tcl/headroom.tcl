# Saturation margin of the current path

namespace eval ::headroom {
    variable blocks {pecarry_bias pecarry_lsb pecarry_trim pecarry_msb}
    variable supplies {VDD VSS}
    variable quantities {vds vdsat id}
}

# Join continuation lines and drop comments
proc ::headroom::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        regsub {\$.*} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "continuation line with nothing to continue: \"$line\""
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Return the body lines of one subcircuit, or an empty list when the text lacks it
proc ::headroom::subckt_body {lines name} {
    set body {}
    set inside 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {!$inside && $keyword eq ".subckt" && [string equal -nocase [lindex $fields 1] $name]} {
            set inside 1
            continue
        }
        if {$inside && $keyword eq ".ends"} {
            return $body
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    return {}
}

# Drop the parameters of an instance line
proc ::headroom::names {fields} {
    set names {}
    foreach field $fields {
        if {[string first = $field] < 0} {
            lappend names $field
        }
    }
    return $names
}

# Split a kit MOSFET line into its instance, terminals and model
# Any other line (capacitor, resistor, parameter) gives an empty dict.
proc ::headroom::parse_mosfet {line} {
    set fields [regexp -all -inline {\S+} $line]
    if {[string tolower [string index [lindex $fields 0] 0]] ne "x"} {
        return {}
    }
    set names [names $fields]
    set model [lindex $names end]
    if {![regexp -nocase {^sky130_fd_pr__[np]fet_\w+$} $model]} {
        return {}
    }
    if {[llength $names] != 6} {
        error "MOSFET line with [expr {[llength $names] - 2}] terminals: \"$line\""
    }
    lassign $names instance drain gate source body
    return [dict create instance $instance drain $drain gate $gate source $source body $body model $model]
}

# Keep the sources, sinks and cascodes of the current path
# A diode-connected device is always saturated, so it is left out. So are dummies (drain on source,
# or every terminal on a supply), and the trim's inverters and steering, whose gates sit on a trim
# input or on the output of a device driven by one. The extraction names drain and source in
# either order, so a diode is a gate on either of them. The inner devices of a series stack on one
# gate (the trim's fractional bits) run in triode by design, and only the stack's last device must
# stay saturated.
proc ::headroom::select {devices} {
    variable supplies
    set digital {}
    set neighbours [dict create]
    foreach device $devices {
        dict with device {}
        if {[regexp {^T[0-9]+$} $gate]} {
            lappend digital $gate $drain
        }
        if {$gate ne $drain && $gate ne $source} {
            dict lappend neighbours "$gate $drain" $source
            dict lappend neighbours "$gate $source" $drain
        }
    }
    set chosen {}
    foreach device $devices {
        dict with device {}
        if {$drain eq $source} {
            continue
        }
        if {$drain in $supplies && $gate in $supplies && $source in $supplies} {
            continue
        }
        if {$gate eq $drain || $gate eq $source} {
            continue
        }
        if {$gate in $digital} {
            continue
        }
        set free 0
        foreach net [list $drain $source] {
            if {$net ni $supplies && [llength [lsort -unique [dict get $neighbours "$gate $net"]]] == 1} {
                set free 1
            }
        }
        if {!$free} {
            continue
        }
        lappend chosen $device
    }
    return $chosen
}

# Find the instance of each block inside pecarry_core
proc ::headroom::core_instances {lines} {
    set instances [dict create]
    foreach line [subckt_body $lines pecarry_core] {
        set names [names [regexp -all -inline {\S+} $line]]
        if {[string tolower [string index [lindex $names 0] 0]] eq "x"} {
            dict set instances [lindex $names end] [string tolower [lindex $names 0]]
        }
    }
    return $instances
}

# List the devices to read, each with its ngspice instance path and a label
# netlistText is searched first, and a block it lacks is read from its own schematic text in
# schematics (a dict of block and text).
proc ::headroom::devices {netlistText schematics topText} {
    variable blocks
    set netlistLines [logical_lines $netlistText]
    set instances [core_instances [logical_lines $topText]]
    set list {}
    foreach block $blocks {
        set body [subckt_body $netlistLines $block]
        if {![llength $body] && [dict exists $schematics $block]} {
            set body [subckt_body [logical_lines [dict get $schematics $block]] $block]
        }
        if {![llength $body]} {
            error "no netlist of $block"
        }
        if {![dict exists $instances $block]} {
            error "pecarry_core has no instance of $block"
        }
        set prefix "xcore.[dict get $instances $block]"
        set mosfets {}
        foreach line $body {
            set device [parse_mosfet $line]
            if {[dict size $device]} {
                lappend mosfets $device
            }
        }
        set chosen [select $mosfets]
        if {![llength $chosen]} {
            error "no device of the current path in $block"
        }
        foreach device $chosen {
            dict with device {}
            set name "$prefix.[string tolower $instance]"
            lappend list [dict create block $block name $name \
                path [string tolower "m.$name.m$model"] \
                label "$name ($drain $gate $source)"]
        }
    }
    return $list
}

# Print commands that read every device, one device a command
proc ::headroom::print_commands {devices} {
    variable quantities
    return [lmap device $devices {
        set path [dict get $device path]
        string cat print " " [join [lmap quantity $quantities {string cat @ $path \[ $quantity \]}]]
    }]
}

# Accept a finite number only
proc ::headroom::finite {value} {
    if {![string is double -strict $value] || [catch {expr {$value * 0.0}} zero]} {
        return 0
    }
    return [expr {$zero == 0.0}]
}

# Parse print output into a dict of instance path and {vds vdsat id}
# Every line but ngspice's prompt and its echo of a command must be one reading of a listed device,
# and every device must have all three. With TERM unset, ngspice prints each prompt bare ("ngspice 33
# ->" once trimmed) and echoes a long command as its scrolled tail behind a "<". Such a line is
# skipped only when it ends a command that was sent.
proc ::headroom::parse_readings {lines devices} {
    variable quantities
    set commands [print_commands $devices]
    set readings [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [regexp {^ngspice [0-9]+ ->(\s|$)} $line] || [is_echo $line $commands]} {
            continue
        }
        if {![regexp {^@(\S+)\[(\w+)\]\s*=\s*(\S+)$} $line -> path quantity value]} {
            error "unparsed line \"$line\""
        }
        if {$quantity ni $quantities} {
            error "unexpected quantity in \"$line\""
        }
        if {![finite $value]} {
            error "garbled value in \"$line\""
        }
        if {[dict exists $readings $path $quantity]} {
            error "second reading of $path $quantity"
        }
        dict set readings $path $quantity $value
    }
    foreach device $devices {
        set path [dict get $device path]
        foreach quantity $quantities {
            if {![dict exists $readings $path $quantity]} {
                error "no $quantity reading of [dict get $device name]"
            }
        }
    }
    if {[dict size $readings] != [llength $devices]} {
        error "[dict size $readings] devices read, [llength $devices] listed"
    }
    return $readings
}

# Match the scrolled tail of a sent command
proc ::headroom::is_echo {line commands} {
    if {[string index $line 0] ne "<" || [string length $line] < 2} {
        return 0
    }
    set tail [string range $line 1 end]
    foreach command $commands {
        if {[string range $command end-[expr {[string length $tail] - 1}] end] eq $tail} {
            return 1
        }
    }
    return 0
}

# Turn readings into margin entries {margin label code vds vdsat id block}
proc ::headroom::margins {readings devices code} {
    set entries {}
    foreach device $devices {
        dict with readings [dict get $device path] {}
        lappend entries [list [expr {abs($vds) - abs($vdsat)}] [dict get $device label] $code $vds $vdsat $id [dict get $device block]]
    }
    return $entries
}

# Sort entries from the smallest margin, each label once at its own worst
proc ::headroom::worst {entries {count 1}} {
    if {![llength $entries]} {
        error "no margin to judge"
    }
    foreach entry $entries {
        if {![string is double -strict [lindex $entry 0]]} {
            error "margin \"[lindex $entry 0]\" is not a number"
        }
    }
    set seen {}
    set result {}
    foreach entry [lsort -real -increasing -index 0 $entries] {
        set label [lindex $entry 1]
        if {[dict exists $seen $label]} {
            continue
        }
        dict set seen $label 1
        lappend result $entry
        if {[llength $result] == $count} {
            break
        }
    }
    return $result
}

# Format one entry for the log
proc ::headroom::describe {entry} {
    lassign $entry margin label code vds vdsat id
    return [format "%+.4f V on %s at code %d (vds %.4f V, vdsat %.4f V, %.3f uA)" \
        $margin $label $code $vds $vdsat [expr {$id * 1e6}]]
}
