# Results table from signoff sim logs

proc read_figures {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    # find the summary line "BENCH CORNER: name=value, ..."
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) (\w+): (.+)$} $line -> bench corner list]} {
            continue
        }
        foreach pair [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                error "$path: unreadable figure '$pair' in: $line"
            }
            dict set figures $name [list $bench $corner $value]
        }
    }
    if {[dict size $figures] == 0} {
        error "$path: no figures were printed"
    }
    return $figures
}

set rows {}
foreach path $argv {
    dict for {name entry} [read_figures $path] {
        lassign $entry bench corner value
        lappend rows [list $bench.$name $value $corner]
    }
}

puts [format "%-40s %14s  %s" Figure Value Run]
foreach row $rows {
    lassign $row name value corner
    puts [format "%-40s %14s  %s" $name $value "signoff sim, $corner, LSB core extracted"]
}
