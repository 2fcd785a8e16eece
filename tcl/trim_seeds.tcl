#!/usr/bin/env tclsh
# Trim seeds page from trim procedure logs

source [file join [file dirname [info script]] trim.tcl]

namespace eval ::trim_seeds {
    variable bins {PASS REJECT_SPAN REJECT_STEP REJECT_FINAL REJECT_READING}
    variable marks [list 0.5 $::trim::rejectCarry]
}

# Read one die's command log
proc ::trim_seeds::read_log {path} {
    variable bins
    if {![file isfile $path]} {
        error "$path: no such log"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set die [dict create path $path name "" corner "" seed "" conditions "" bin "" code "" \
        passes {} figures {} notes {}]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set where "$path line $number"
        if {[regexp {^die (\S+) at (\S+ C, \S+ V)$} $line -> name conditions]} {
            Name die $name $where
            dict set die conditions $conditions
        } elseif {[regexp {^die (\S+) pass (\d+) code (\d+): (.*) -> (.+)$} $line \
                -> name pass code readings decision]} {
            Name die $name $where
            if {$pass != [llength [dict get $die passes]]} {
                error "$where: pass $pass out of order"
            }
            set carry ""
            if {![regexp {, carry ([+-][0-9.]+) LSB1$} $readings -> carry]
                    && ![regexp {reading failed|carry unreadable} $readings]} {
                error "$where: no carry on the line"
            }
            dict lappend die passes [dict create pass $pass code $code carry $carry \
                readings $readings decision $decision]
        } elseif {[regexp {^die (\S+) bin (\S+) code (\d+)$} $line -> name bin code]} {
            Name die $name $where
            if {$bin ni $bins} {
                error "$where: unknown bin $bin"
            }
            if {[dict get $die bin] ne ""} {
                error "$where: a second bin line"
            }
            dict set die bin $bin
            dict set die code $code
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$where: figure $name is not a number: '$value'"
            }
            dict set die figures $name $value
        } elseif {[regexp {^trim_procedure: (.*)$} $line -> note]} {
            dict lappend die notes $note
        } else {
            error "$where: unreadable line '$line'"
        }
    }

    Check $die
    return $die
}

# Take the die name, which must not change within a log
proc ::trim_seeds::Name {dieName name where} {
    upvar 1 $dieName die
    if {[dict get $die name] eq ""} {
        if {![regexp {^(\w+?)_seed_(\d+)$} $name -> corner seed]} {
            error "$where: die name '$name' has no corner and seed"
        }
        dict set die name $name
        dict set die corner $corner
        dict set die seed $seed
    } elseif {[dict get $die name] ne $name} {
        error "$where: die $name in the log of die [dict get $die name]"
    }
}

# Check that a log tells a whole story
proc ::trim_seeds::Check {die} {
    set path [dict get $die path]
    if {[dict get $die name] eq "" || [dict get $die conditions] eq ""} {
        error "$path: no die line with the test conditions"
    }
    if {[dict get $die bin] eq ""} {
        error "$path: no bin line, so the run was cut short"
    }
    if {![llength [dict get $die passes]]} {
        error "$path: no reading"
    }
    set figures [dict get $die figures]
    set required {trim_code rejected}
    if {[dict get $die bin] ne "REJECT_READING"} {
        lappend required dnl_carry_untrimmed_lsb dnl_carry_trimmed_lsb
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "$path: no figure $name"
        }
    }
    if {[dict get $figures trim_code] != [dict get $die code]} {
        error "$path: trim_code [dict get $figures trim_code] differs from the bin line"
    }
    if {[dict get $figures rejected] != ([dict get $die bin] ne "PASS")} {
        error "$path: rejected [dict get $figures rejected] does not fit bin [dict get $die bin]"
    }
}

# Figure of a die, or empty
proc ::trim_seeds::figure {die name} {
    set figures [dict get $die figures]
    if {![dict exists $figures $name]} {
        return ""
    }
    return [dict get $figures $name]
}

# Read every log of a run folder, sorted by seed
proc ::trim_seeds::collect {folder count} {
    set paths [glob -nocomplain -directory $folder -- spec/trim_procedure/*/command.log]
    if {[llength $paths] != $count} {
        error "$folder: [llength $paths] logs found, $count expected"
    }
    set dice {}
    set seeds {}
    foreach path $paths {
        set die [read_log $path]
        if {[dict get $die seed] in $seeds} {
            error "$path: seed [dict get $die seed] appears twice"
        }
        lappend seeds [dict get $die seed]
        lappend dice $die
    }
    return [lsort -command CompareSeeds $dice]
}

# Order dice by seed
proc ::trim_seeds::CompareSeeds {first second} {
    return [expr {[dict get $first seed] - [dict get $second seed]}]
}

# Worst magnitude of a figure, its seed, and the counts above each mark
# The first die wins a tie.
proc ::trim_seeds::spread {dice name} {
    variable marks
    set worst ""
    set worstSeed ""
    set counted 0
    set above [lrepeat [llength $marks] 0]
    foreach die $dice {
        set value [figure $die $name]
        if {$value eq ""} {
            continue
        }
        incr counted
        if {$worst eq "" || abs($value) > $worst} {
            set worst [expr {abs($value)}]
            set worstSeed [dict get $die seed]
        }
        set index 0
        foreach mark $marks {
            if {abs($value) > $mark} {
                lset above $index [expr {[lindex $above $index] + 1}]
            }
            incr index
        }
    }
    return [dict create worst $worst seed $worstSeed counted $counted above $above]
}

# Dice to list by seed, rejected or left above the reject limit
proc ::trim_seeds::misses {dice} {
    set listed {}
    foreach die $dice {
        set trimmed [figure $die dnl_carry_trimmed_lsb]
        if {[dict get $die bin] ne "PASS" || $trimmed eq "" || $trimmed > $::trim::rejectCarry} {
            lappend listed $die
        }
    }
    return $listed
}

# Count dice in words
proc ::trim_seeds::Dice {count} {
    return [expr {$count == 1 ? "1 die" : "$count dice"}]
}

# Format a carry magnitude for a table
proc ::trim_seeds::Magnitude {value} {
    if {$value eq ""} {
        return none
    }
    return [format "%.4f" $value]
}

# Escape text for a table cell
proc ::trim_seeds::Cell {text} {
    return [string map {| \\| \n " "} $text]
}

# List the code and carry of each pass
proc ::trim_seeds::PassText {die} {
    set items {}
    foreach pass [dict get $die passes] {
        set carry [dict get $pass carry]
        lappend items "code [dict get $pass code] [expr {$carry eq "" ? "with no reading" : "at $carry LSB1"}]"
    }
    return [join $items ", "]
}

# Build the page
# commit is the source the runs were made on, as git describe names it, or empty when unknown
proc ::trim_seeds::page {dice command {commit ""}} {
    variable bins
    variable marks
    set total [llength $dice]
    set corners [lsort -unique [lmap die $dice {dict get $die corner}]]
    set seeds [lmap die $dice {dict get $die seed}]
    set conditions [lsort -unique [lmap die $dice {dict get $die conditions}]]
    if {[llength $conditions] != 1} {
        error "dice were trimmed under different conditions: [join $conditions {; }]"
    }
    set conditions [string map {", " " and "} [lindex $conditions 0]]

    lappend lines "`make trim-seeds` generates this page with tcl/trim_seeds.tcl from the logs of its runs, and you should not edit it by hand."
    lappend lines ""
    lappend lines "# Production trim over $total seeds"
    lappend lines ""
    lappend lines "The production trim procedure (tcl/trim_procedure.tcl) ran on $total mismatch seeds of the static current path at the [join $corners {, }] corner. Each die was trimmed at $conditions in a separate ngspice run. The LSB core and the A2 array are simulated from their extracted layouts, because the configuration gives their layouts, and every other block from its schematic. The seeds are [lindex $seeds 0] to [lindex $seeds end], one for each signoff sample, and the runs were made[CommitText $commit] with this command:"
    lappend lines ""
    lappend lines "    $command"
    lappend lines ""
    lappend lines "The configuration benches/trim_seeds.toml includes signoff/pecarry.toml and adds the trim_procedure bench, which lists the cells of the linearity bench. The carries below are the procedure's own readings at $conditions, in LSB of array A1 (LSB1, that is (I31 - I0)/31), given as magnitudes. The untrimmed carry is read at trim code 16 and the trimmed carry after the last pass."
    lappend lines ""

    # Bins
    lappend lines "## Bins" ""
    lappend lines "| Bin | Dice |" "|---|---|"
    foreach bin $bins {
        set count [llength [lsearch -all -exact [lmap die $dice {dict get $die bin}] $bin]]
        lappend lines "| $bin | $count |"
    }
    lappend lines ""
    lappend lines [PassSentence $dice]
    set steps [lsort -real [steps $dice]]
    if {[llength $steps]} {
        lappend lines ""
        lappend lines [format "The trim step measured between the first two readings ran from %.3f to %.3f LSB1 a code over the %s that took a pass." \
            [lindex $steps 0] [lindex $steps end] [Dice [llength $steps]]]
    }
    lappend lines ""

    # Distribution
    lappend lines "## Carry" ""
    set limit $::trim::rejectCarry
    lappend lines "| Carry | Dice read | Worst | Seed of the worst | [join [lmap mark $marks {string cat "Above $mark LSB"}] { | }] |"
    lappend lines "|---|---|---|---|[string repeat ---| [llength $marks]]"
    foreach {label name} {Untrimmed dnl_carry_untrimmed_lsb Trimmed dnl_carry_trimmed_lsb} {
        set spread [spread $dice $name]
        set worst [expr {[dict get $spread worst] eq "" ? "none" : [format "%.4f LSB" [dict get $spread worst]]}]
        set cells [list $label [dict get $spread counted] $worst [dict get $spread seed] {*}[dict get $spread above]]
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines ""

    # Listed seeds
    lappend lines "## Seeds rejected or above $limit LSB" ""
    set listed [misses $dice]
    if {![llength $listed]} {
        lappend lines "No seed was rejected, and every trimmed carry is within $limit LSB."
    } else {
        lappend lines "Each seed that was rejected, or whose trimmed carry exceeds $limit LSB, is listed with the code and carry of every pass."
        lappend lines ""
        lappend lines "| Seed | Bin | Trim code | Untrimmed | Trimmed | Passes | Decision |" "|---|---|---|---|---|---|---|"
        foreach die $listed {
            set last [lindex [dict get $die passes] end]
            lappend lines [format "| %s | %s | %s | %s | %s | %s | %s |" [dict get $die seed] [dict get $die bin] \
                [dict get $die code] [Magnitude [figure $die dnl_carry_untrimmed_lsb]] \
                [Magnitude [figure $die dnl_carry_trimmed_lsb]] [Cell [PassText $die]] [Cell [dict get $last decision]]]
        }
    }
    return [join $lines \n]\n
}

# Trim step measured between the first two readings of each die, in LSB1 a code
proc ::trim_seeds::steps {dice} {
    set steps {}
    foreach die $dice {
        lassign [dict get $die passes] first second
        if {$second eq "" || [dict get $first carry] eq "" || [dict get $second carry] eq ""} {
            continue
        }
        lappend steps [expr {([dict get $second carry] - [dict get $first carry])
            / ([dict get $second code] - [dict get $first code])}]
    }
    return $steps
}

# Tell how many trim passes the passing dice took
proc ::trim_seeds::PassSentence {dice} {
    set passing {}
    foreach die $dice {
        if {[dict get $die bin] eq "PASS"} {
            lappend passing $die
        }
    }
    if {![llength $passing]} {
        return "No die passed."
    }
    set counts {0 0 0}
    foreach die $passing {
        set index [expr {[llength [dict get $die passes]] - 1}]
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    set codes [lsort -integer [lmap die $passing {dict get $die code}]]
    lassign $counts none one two
    return "Of the [Dice [llength $passing]] that passed, [Dice $none] kept code 16, [Dice $one] needed one trim pass and [Dice $two] needed two. Their trim codes run from [lindex $codes 0] to [lindex $codes end]."
}

# Name the source of the runs
proc ::trim_seeds::CommitText {commit} {
    if {$commit eq ""} {
        return ""
    }
    if {[regsub {[-+]dirty$} $commit "" clean]} {
        return " on commit $clean with uncommitted changes"
    }
    return " on commit $commit"
}

# Write the page only once every log has been read
proc ::trim_seeds::write {pagePath folder command count {commit ""}} {
    set dice [collect $folder $count]
    puts "trim_seeds: read [llength $dice] logs from $folder"
    set text [page $dice $command $commit]
    set channel [open $pagePath.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $pagePath.part $pagePath
    puts "trim_seeds: wrote $pagePath"

    # Print the seeds rejected or missed as a list
    set seeds [lmap die [misses $dice] {dict get $die seed}]
    puts "trim_seeds: seeds rejected or above $::trim::rejectCarry LSB: [expr {[llength $seeds] ? $seeds : {none}}]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set commit ""
    if {[lindex $::argv 0] eq "--commit"} {
        set commit [lindex $::argv 1]
        set ::argv [lrange $::argv 2 end]
    }
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh tcl/trim_seeds.tcl \[--commit ID\] PAGE RUN_FOLDER COMMAND"
        exit 2
    }
    if {[catch {trim_seeds::write {*}$::argv 200 $commit} message]} {
        puts stderr "trim_seeds: $message"
        exit 1
    }
}
