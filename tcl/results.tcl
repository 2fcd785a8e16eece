# Results table from signoff sim logs

namespace eval ::results {
    # units by the ending of a figure's name
    variable units {
        _lsb LSB _ua uA _v V _ns ns _us us _dbc dBc _db dB _deg deg _mw mW _pvs {pV s} _hz Hz
    }
}

# Read one log: its figures as name {bench corner value} and its rows as name {value unit limit corner status}
proc ::results::read_log {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    set figures [dict create]
    set rows [dict create]
    foreach line [split $text \n] {
        # summary line "BENCH CORNER: name=value, ..."
        if {[regexp {^(\w+) (\w+): (\w+=.+)$} $line -> bench corner list]} {
            foreach pair [split $list ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                    error "$path: unreadable figure '$pair' in: $line"
                }
                dict set figures $name [list $bench $corner $value]
            }
            continue
        }

        # row line "row NAME, STATUS: VALUE UNIT (LIMIT) at CORNER ..."
        if {[string match "row *" $line]} {
            if {![regexp {^row (\w+), ([^:]+): (\S+) ([^(]*?) ?\(([^)]+)\) at (\S+(?: \w+=\S+)*)} $line -> name status value unit limit corner]} {
                error "$path: unreadable row line: $line"
            }
            dict set rows $name [list $value $unit $limit $corner $status]
        }
    }
    if {[dict size $figures] == 0} {
        error "$path: no figures were printed"
    }
    return [list $figures $rows]
}

# Unit of a figure from the ending of its name, or empty
proc ::results::unit {name} {
    variable units
    foreach {ending unit} $units {
        if {[string match *$ending $name]} {
            return $unit
        }
    }
    return ""
}

# Print the rows with their limits, then every figure with its unit
proc ::results::print {paths} {
    set rows {}
    set figures {}
    foreach path $paths {
        lassign [read_log $path] logFigures logRows
        dict for {name entry} $logRows {
            lappend rows [list $name {*}$entry]
        }
        dict for {name entry} $logFigures {
            lassign $entry bench corner value
            lappend figures [list $bench.$name $value [unit $name] $corner]
        }
    }

    puts [format "%-30s %12s %-6s %-18s %-12s %s" Row Value Unit Limit Corner Status]
    foreach row $rows {
        lassign $row name value unit limit corner status
        puts [format "%-30s %12s %-6s %-18s %-12s %s" $name $value $unit $limit $corner $status]
    }
    puts ""
    puts [format "%-40s %14s %-6s %s" Figure Value Unit Run]
    foreach figure $figures {
        lassign $figure name value unit corner
        puts [format "%-40s %14s %-6s %s" $name $value $unit "signoff sim, $corner, LSB core extracted"]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "results.tcl"} {
    results::print $argv
}
