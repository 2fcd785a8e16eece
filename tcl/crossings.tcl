# Crossings page from signoff sim logs

namespace eval ::crossings {}

# Read a log as lines
proc ::crossings::read_lines {path} {
    if {![file isfile $path]} {
        error "$path: no such log"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# Split a figure list as printed, or return no pairs for a failure message
# signoff prints the figures as "name=value, name=value" and a failed run as plain words, so
# the first item decides which it is, and every later item must then be a figure too. A long
# list ends in "and N more", which names how many figures signoff left unprinted.
proc ::crossings::figure_pairs {path summary} {
    set items [split [string map {", " \x1f} $summary] \x1f]
    if {![regexp {^\w+=\S+$} [lindex $items 0]]} {
        return {}
    }
    set pairs {}
    set last [expr {[llength $items] - 1}]
    set index 0
    foreach item $items {
        if {$index == $last && [regexp {^(\w+)=(\S+) and ([0-9]+) more$} $item -> name value more]} {
            lappend pairs $name $value ... "$more more"
        } elseif {![regexp {^(\w+)=(\S+)$} $item -> name value]} {
            error "$path: unreadable figure '$item' in '$summary'"
        } else {
            lappend pairs $name $value
        }
        incr index
    }
    return $pairs
}

# Split a row result into value, unit, limit and place
proc ::crossings::row_result {path status text} {
    set result [dict create value "" unit "" limit "" where "" detail ""]
    if {$status eq "not measured"} {
        dict set result detail $text
        return $result
    }
    if {![regexp {^(\S+)(?: ([^\s(][^(]*?))? \(([^)]+)\) at (.+)$} $text -> value unit limit where]
            || ![string is double -strict $value]} {
        error "$path: unreadable row result '$text'"
    }
    return [dict create value $value unit $unit limit $limit where $where detail ""]
}

# Read one run: the command, what signoff printed, and the exit status
proc ::crossings::read_run {path} {
    set lines [read_lines $path]

    # Check the command and exit lines around the output
    if {![regexp {^\$ \S+ sim (\S+) (\w+) --corner (\w+)((?: --samples 0)?)$} [lindex $lines 0] \
            -> config bench corner samples]} {
        error "$path: the first line is not a signoff sim command: '[lindex $lines 0]'"
    }
    if {[llength $lines] < 2 || ![regexp {^exit (\d+)$} [lindex $lines end] -> status]} {
        error "$path: the last line is not the exit status, so the run was cut short"
    }
    set run [dict create path $path config $config bench $bench corner $corner \
        samples [string trim $samples] status $status printed 0 figures {} fault "" rows {}]

    # Sort each printed line by its form
    set number 1
    foreach line [lrange $lines 1 end-1] {
        incr number
        if {[regexp {^row ([\w.+-]+), (met|missed|measured|not measured)((?: on the schematic)?): (.*)$} \
                $line -> name word schematic text]} {
            set row [row_result $path $word $text]
            if {$word ne "not measured" && [lindex [split [dict get $row where] " ;"] 0] ne $corner} {
                error "$path line $number: row $name is at another corner than $corner"
            }
            dict set row name $name
            dict set row status "$word$schematic"
            dict lappend run rows $row
        } elseif {[regexp {^SIGNOFF ERROR: (.*)$} $line -> message]} {
            dict set run fault $message
        } elseif {[regexp {^(\w+) (\w+)((?: [\w.+-]+=\S+)*)( mismatch)?: (.*)$} $line \
                -> label_bench label_corner at mismatch summary]} {
            if {$label_bench ne $bench || $label_corner ne $corner || $at ne "" || $mismatch ne ""} {
                error "$path line $number: a run other than $bench at $corner: '$line'"
            }
            if {[dict get $run printed]} {
                error "$path line $number: a second summary of the same run"
            }
            dict set run printed 1
            set pairs [figure_pairs $path $summary]
            if {[llength $pairs] == 0} {
                dict set run fault $summary
            }
            dict set run figures $pairs
        } elseif {![string match "Not a sign-off. *" $line]} {
            error "$path line $number: unreadable line '$line'"
        }
    }

    # Trust no silent run
    # A zero exit with no summary line would otherwise look like a clean run with nothing to show.
    if {$status == 0 && ![dict get $run printed]} {
        error "$path: signoff exited 0 but printed no summary of the run"
    }
    if {$status != 0 && [dict get $run fault] eq "" && ![llength [dict get $run rows]]} {
        dict set run fault "signoff printed no reason"
    }
    return $run
}

# Tell a failed run or one without figures
proc ::crossings::failed {run} {
    return [expr {[dict get $run status] != 0 || [dict get $run fault] ne ""
        || [llength [dict get $run figures]] == 0}]
}

# Escape text for a table cell
proc ::crossings::cell {text} {
    return [string map {| \\| \n " "} $text]
}

# Write the rows and figures of one corner as two tables
proc ::crossings::corner_tables {runs} {
    set lines {}
    lappend lines "| Run | Row | Value | Limit | Status |" "|---|---|---|---|---|"
    foreach run $runs {
        set bench [dict get $run bench]
        foreach row [dict get $run rows] {
            set value [string trim "[dict get $row value] [dict get $row unit]"]
            set status [dict get $row status]
            if {[dict get $row detail] ne ""} {
                append status ": [dict get $row detail]"
            }
            lappend lines "| $bench | [dict get $row name] | $value | [cell [dict get $row limit]] | [cell $status] |"
        }
        if {[llength [dict get $run rows]] == 0} {
            set status "no row at this corner"
            if {[failed $run]} {
                set status "no figure"
            }
            lappend lines "| $bench | none | | | $status |"
        }
    }
    lappend lines "" "| Run | Figures as printed | Exit status |" "|---|---|---|"
    foreach run $runs {
        set words {}
        foreach {name value} [dict get $run figures] {
            if {$name eq "..."} {
                lappend words "and $value unprinted"
            } else {
                lappend words "$name=$value"
            }
        }
        set printed [join $words ", "]
        if {[dict get $run fault] ne ""} {
            set printed "failed: [dict get $run fault]"
        }
        lappend lines "| [dict get $run bench] | [cell $printed] | [dict get $run status] |"
    }
    return $lines
}

# Write the whole page
# commit is the source the runs were made on, as git describe names it, or empty when unknown
proc ::crossings::page {runs {commit ""}} {
    set corners {}
    set configs {}
    set nominal {}
    set failures 0
    set row_count 0
    set missed 0
    foreach run $runs {
        dict lappend corners [dict get $run corner] $run
        lappend configs [dict get $run config]
        if {[dict get $run samples] ne ""} {
            lappend nominal [dict get $run bench]
        }
        incr failures [failed $run]
        foreach row [dict get $run rows] {
            incr row_count
            if {[string match "missed*" [dict get $row status]] || [string match "not measured*" [dict get $row status]]} {
                incr missed
            }
        }
    }

    set configs [lsort -unique $configs]
    set command "`signoff sim [lindex $configs 0] BENCH --corner CORNER`"
    if {[llength $configs] > 1} {
        set command "`signoff sim CONFIG BENCH --corner CORNER` (CONFIG is [join $configs " or "])"
    }
    set lines [list "# Pecarry at the crossings" ""]
    lappend lines "`make crossings` generated this page from what `signoff sim` printed, and it is not\
        edited by hand. Run the target again after a change to the circuits."
    lappend lines ""
    set text "The crossings are corners outside the three locked ones (tt, ss_cold and ff_hot). CI also\
        runs ss_cold_low, the project's own fourth corner, and the others run only here. In a corner's\
        name, 1v62 is the 1.62 V supply, and a closing _low or _high is the corner of the resistors and\
        capacitors (both low or both high). Each table below holds one corner, and each line names its\
        bench in the Run column. Every figure was made by $command[CommitText $commit]."
    if {[llength $nominal]} {
        append text " Runs of [join [lsort -unique $nominal] " and "] used `--samples 0`, that is the\
            nominal die without mismatch."
    }
    append text " Limit and Status are given where signoff judged a row at that corner, as signoff\
        printed them. The LSB core runs from its extracted layout and every other block from its\
        schematic, and signoff calls such a run \"on the schematic\" while any block is one."
    lappend lines $text ""
    lappend lines "$failures of the [llength $runs] runs failed or printed no figure, and $missed of the\
        $row_count rows missed the limit or gave no value."
    dict for {corner corner_runs} $corners {
        lappend lines "" "## $corner" ""
        lappend lines {*}[corner_tables $corner_runs]
    }
    return "[join $lines \n]\n"
}

# Name the source of the runs
proc ::crossings::CommitText {commit} {
    if {$commit eq ""} {
        return ""
    }
    if {[regsub {[-+]dirty$} $commit "" clean]} {
        return " on commit $clean with uncommitted changes"
    }
    return " on commit $commit"
}

# Read every log, then write the page in one step
proc ::crossings::main {output paths {commit ""}} {
    if {[llength $paths] == 0} {
        error "no logs were given"
    }
    set runs {}
    foreach path $paths {
        set run [read_run $path]
        puts "read $path: [dict get $run bench] at [dict get $run corner],\
            [expr {[llength [dict get $run figures]] / 2}] figures, [llength [dict get $run rows]] rows,\
            exit [dict get $run status]"
        lappend runs $run
    }
    set partial $output.part
    set channel [open $partial w]
    puts -nonewline $channel [page $runs $commit]
    close $channel
    file rename -force $partial $output
    puts "wrote $output"
}

# Run from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set commit ""
    if {[lindex $argv 0] eq "--commit"} {
        set commit [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tcl/crossings.tcl \[--commit ID\] OUTPUT LOG..."
        exit 2
    }
    if {[catch {crossings::main [lindex $argv 0] [lrange $argv 1 end] $commit} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
