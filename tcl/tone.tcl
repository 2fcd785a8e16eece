# Tone on the transistors

source [file join [file dirname [info script]] current_path.tcl]

namespace eval ::tone {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bits 10
    variable behavior hsa

    # clock and data timing, in seconds
    variable period 10e-9
    variable clockDelay 4.9e-9
    variable edge 0.2e-9
    variable margin 1e-9
}

# Codes of the coherent full-scale tone, samples -warmup to samples - 1
# The formula is the one of the model testbench, so both play the same codes.
proc ::tone::codes {samples cycles {warmup 0}} {
    foreach {name value} [list samples $samples cycles $cycles warmup $warmup] {
        if {![string is integer -strict $value] || $value < 0} {
            error "tone: $name \"$value\" is not a whole number"
        }
    }
    if {$samples < 1} {
        error "tone: no samples"
    }
    set pi [expr {acos(-1.0)}]
    set codes {}
    for {set index -$warmup} {$index < $samples} {incr index} {
        lappend codes [expr {int(floor(511.5 + 511.5 * sin(2.0 * $pi * $cycles * $index / $samples) + 0.5))}]
    }
    return $codes
}

# PWL points of one data bit
# The bit starts at code 0, as the latches do, and takes played code j on the falling clock edge
# at (j + 1) periods, so rising edge j + 1 (the first one at 5 ns being edge 0) latches it.
proc ::tone::bit_points {codes bit} {
    variable period
    variable edge
    set level 0
    set points [list 0 0]
    set index 0
    foreach code $codes {
        incr index
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "tone: code \"$code\" outside 0..1023"
        }
        set next [expr {($code >> $bit) & 1}]
        if {$next != $level} {
            set start [expr {$index * $period}]
            lappend points [Time $start] [Level $level] [Time [expr {$start + $edge}]] [Level $next]
            set level $next
        }
    }
    return $points
}

proc ::tone::Time {seconds} {
    return [format %.10gn [expr {$seconds * 1e9}]]
}

proc ::tone::Level {bit} {
    return [expr {$bit ? "{vdd}" : 0}]
}

# Length of the transient for a list of codes
# It ends a margin after the rising edge that closes the last code's period.
proc ::tone::stop_time {count} {
    variable period
    variable clockDelay
    variable edge
    variable margin
    return [expr {$clockDelay + $edge / 2 + ($count + 1) * $period + $margin}]
}

# Number of rising clock edges the transient holds
proc ::tone::edge_count {count} {
    return [expr {$count + 2}]
}

# Period means of the kept samples in the waveform of a deck that played a list of codes
# Played code j is latched by rising edge j + 1, counting from 0, and sample i is played code
# warmup + i.
proc ::tone::record {wave vdd played warmup samples} {
    lassign [read_wave $wave] times values clock
    set edges [rising_edges $times $clock [expr {$vdd / 2.0}]]
    if {[llength $edges] != [edge_count $played]} {
        error "$wave: [llength $edges] rising clock edges where the deck makes [edge_count $played]"
    }
    return [period_averages $times $values $edges [expr {$warmup + 1}] $samples]
}

# Write the deck of the macro playing a list of codes
proc ::tone::write_deck {deck header netlist label codes wave} {
    variable root
    variable bits
    variable period
    variable clockDelay
    variable edge

    set out [open $deck w]
    puts $out "* Pecarry tone at 100 MS/s"
    current_path::write_includes $out $header $netlist $current_path::clockedBlocks $label
    puts $out ".include [file join $root benches macro.spice]"

    puts $out {
* Supply and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u
rref IREF 0 20meg
cref IREF 0 0.5p}

    puts $out "\n* Clock"
    puts $out "vclk CLKS 0 pulse(0 {vdd} [Time $clockDelay] [Time $edge] [Time $edge]\
        [Time [expr {$period / 2 - $edge}]] [Time $period])"
    puts $out "rclk CLKS CLK 100"

    puts $out "\n* Codes, changing on the falling edges"
    for {set bit 0} {$bit < $bits} {incr bit} {
        set pairs [lmap {time level} [bit_points $codes $bit] {string cat $time " " $level}]
        set lines {}
        for {set start 0} {$start < [llength $pairs]} {incr start 8} {
            lappend lines [join [lrange $pairs $start [expr {$start + 7}]]]
        }
        puts $out "vd$bit DS$bit 0 pwl([join $lines "\n+ "])"
        puts $out "rd$bit DS$bit DIN$bit 100"
    }

    # Start the latches at code 0, because the operating point left free can put them at 1023
    puts $out "\n* Start every latch at code 0"
    for {set bit 0} {$bit < $bits} {incr bit} {
        puts $out ".ic v(xdac.xretime.xlat$bit.slave)=0 v(xdac.xretime.xlat$bit.slaveb)={vdd} v(xdac.Q$bit)=0 v(xdac.QB$bit)={vdd}"
    }

    puts $out [string map [list @STOP@ [Time [stop_time [llength $codes]]] @WAVE@ $wave] {
.options reltol=1e-4

.control
set num_threads=1

* Report the compatibility mode, because a rerun without signoff's start-up file draws another die
echo compatibility $ngbehavior

save v(OUTP) v(OUTN) v(CLK)
tran 20p @STOP@ 0 100p
rusage time

* Write the output current and the clock pin
let output_ua = (v(OUTP) - v(OUTN)) / 200 * 1e6
set wr_singlescale
wrdata @WAVE@ output_ua v(CLK)
echo tone done
.endc
.end}]
    close $out
}

# Check the log of a deck run, and return its analysis CPU time in seconds
# A deck run without the sign-off start-up file draws another die, so a missing mode fails too.
proc ::tone::check_log {text} {
    variable behavior
    if {![regexp -line "^compatibility $behavior\\s*\$" $text]} {
        error "ngspice ran without compatibility mode $behavior, so its die would differ from the sign-off run"
    }
    if {[regexp -line {^(Error|ERROR).*$|^.*[Tt]imestep too small.*$|^.*simulation\(s\) aborted.*$} $text line]} {
        error "ngspice: $line"
    }
    if {![regexp -line {^tone done\s*$} $text]} {
        error "the deck did not finish"
    }
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $text -> seconds]
            || ![string is double -strict $seconds]} {
        error "the log gives no analysis time"
    }
    return $seconds
}

# Run a deck in batch and return the analysis CPU time in seconds
proc ::tone::run_deck {deck log wave} {
    file delete $wave $log
    set failed [catch {exec ngspice -b $deck >& $log} message]
    if {![file exists $log]} {
        error "ngspice failed: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[catch {check_log $text} seconds]} {
        error "$seconds (see $log)"
    }
    if {$failed} {
        error "ngspice failed: $message (see $log)"
    }
    if {![file exists $wave]} {
        error "ngspice wrote no waveform (see $log)"
    }
    return $seconds
}

# Read "time output clock" rows written by wrdata
proc ::tone::read_wave {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set times {}
    set values {}
    set clock {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 3} {
            error "$path line $lineNumber: garbled line \"$line\" (expected time, output and clock)"
        }
        set numbers {}
        foreach field $fields {
            if {![string is double -strict $field] || [catch {expr {double($field)}} number]
                    || abs($number) == Inf} {
                error "$path line $lineNumber: \"$field\" is not a finite number"
            }
            lappend numbers $number
        }
        lassign $numbers time value level
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path line $lineNumber: time $time does not increase"
        }
        lappend times $time
        lappend values $value
        lappend clock $level
    }
    if {[llength $times] < 2} {
        error "$path: no waveform"
    }
    return [list $times $values $clock]
}

# Times at which the clock rises through level
proc ::tone::rising_edges {times clock level} {
    set edges {}
    set previousTime ""
    foreach time $times value $clock {
        if {$previousTime ne "" && $previousValue < $level && $value >= $level} {
            lappend edges [expr {$previousTime + ($time - $previousTime) * ($level - $previousValue) / ($value - $previousValue)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $edges
}

# Mean of the output over each period between rising edges first + k and first + k + 1
# The waveform is integrated as the straight lines between its points, because the simulator's
# time steps are far from even.
proc ::tone::period_averages {times values edges first count} {
    if {[llength $edges] < $first + $count + 1} {
        error "the waveform holds [llength $edges] rising clock edges, [expr {$first + $count + 1}] needed"
    }
    set bounds [lrange $edges $first [expr {$first + $count}]]
    if {[lindex $bounds 0] < [lindex $times 0] || [lindex $bounds end] > [lindex $times end]} {
        error "the periods reach outside the waveform"
    }

    # Integrate up to each bound in one pass
    set integrals {}
    set bound 0
    set total 0.0
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        while {$bound < [llength $bounds] && [lindex $bounds $bound] <= $time} {
            set at [lindex $bounds $bound]
            set slope [expr {($value - $previousValue) / ($time - $previousTime)}]
            set there [expr {$previousValue + $slope * ($at - $previousTime)}]
            lappend integrals [expr {$total + ($at - $previousTime) * ($previousValue + $there) / 2}]
            incr bound
        }
        set total [expr {$total + ($time - $previousTime) * ($previousValue + $value) / 2}]
        set previousTime $time
        set previousValue $value
    }
    if {$bound < [llength $bounds]} {
        error "the periods reach outside the waveform"
    }

    set averages {}
    for {set index 0} {$index < $count} {incr index} {
        set from [lindex $bounds $index]
        set to [lindex $bounds $index+1]
        if {!($to > $from)} {
            error "rising clock edges [expr {$first + $index}] and [expr {$first + $index + 1}] do not follow each other"
        }
        lappend averages [expr {([lindex $integrals $index+1] - [lindex $integrals $index]) / ($to - $from)}]
    }
    return $averages
}

# Bit weights in uA, bit 0 first, from the bitN_ua lines of a model parameter file
proc ::tone::read_weights {path} {
    variable bits
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set weights [dict create]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp {^bit([0-9]+)_ua$} [lindex $fields 0] -> bit]} {
            continue
        }
        set bit [scan $bit %d]
        if {[llength $fields] != 2 || $bit >= $bits} {
            error "$path line $lineNumber: garbled line \"$line\""
        }
        if {[dict exists $weights $bit]} {
            error "$path line $lineNumber: bit $bit given twice"
        }
        set value [lindex $fields 1]
        if {![string is double -strict $value] || [catch {expr {double($value)}} number]
                || abs($number) == Inf} {
            error "$path line $lineNumber: weight \"$value\" is not a finite number"
        }
        dict set weights $bit $number
    }
    set list {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {![dict exists $weights $bit]} {
            error "$path: no weight for bit $bit"
        }
        lappend list [dict get $weights $bit]
    }
    return $list
}

# Static output of each code, the sum of the weights of its set bits
proc ::tone::static_record {codes weights} {
    variable bits
    if {[llength $weights] != $bits} {
        error "[llength $weights] bit weights where $bits are needed"
    }
    set record {}
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
            error "tone: code \"$code\" outside 0..[expr {(1 << $bits) - 1}]"
        }
        set sum 0.0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {($code >> $bit) & 1} {
                set sum [expr {$sum + [lindex $weights $bit]}]
            }
        }
        lappend record $sum
    }
    return $record
}

# Write a record as "index value" lines
proc ::tone::write_record {path samples} {
    set channel [open $path w]
    set index 0
    foreach sample $samples {
        puts $channel [format "%d %.6f" $index $sample]
        incr index
    }
    close $channel
}
