# Tone bench tests

package require tcltest
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
source [file join $testDirectory .. tcl tone.tcl]

# Compare number lists to a tolerance
proc within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch mean {within 1e-3}
customMatch approx {within 1e-9}

# Clock of the deck, 0 to vdd, at time t
proc clock_level {time vdd} {
    set phase [expr {fmod($time - $tone::clockDelay, $tone::period)}]
    if {$time < $tone::clockDelay} {
        return 0.0
    }
    if {$phase < $tone::edge} {
        return [expr {$vdd * $phase / $tone::edge}]
    }
    set high [expr {$tone::period / 2}]
    if {$phase < $high} {
        return $vdd
    }
    if {$phase < $high + $tone::edge} {
        return [expr {$vdd * (1.0 - ($phase - $high) / $tone::edge)}]
    }
    return 0.0
}

# Write a waveform of the deck's clock with an output that steps at given times
# steps is a list of {time value} in time order; the output holds each value from its time on,
# and moves to it over 1 fs. The points are spaced unevenly, as a simulator's are.
proc synthetic_wave {name stop steps {vdd 1.8}} {
    set times {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $tone::period / 2}]} {
        foreach offset {0 0.1e-9 0.3e-9 0.35e-9 2.5e-9} {
            lappend times [expr {$time + $offset}]
        }
    }
    for {set time $tone::clockDelay} {$time <= $stop} {set time [expr {$time + $tone::period / 2}]} {
        lappend times $time [expr {$time + $tone::edge}]
    }
    set steps [lmap step $steps {lassign $step time value; list [format %.10e $time] $value}]
    foreach step $steps {
        lassign $step time
        lappend times [expr {$time - 1e-15}] $time
    }
    set times [lsort -real -unique [lmap time $times {expr {$time <= $stop ? [format %.10e $time] : [continue]}}]]

    set lines {}
    set index 0
    set value 0.0
    foreach time $times {
        while {$index < [llength $steps] && [lindex $steps $index 0] <= $time} {
            set value [lindex $steps $index 1]
            incr index
        }
        lappend lines [format " %s  %.10e  %.10e" $time $value [clock_level $time $vdd]]
    }
    return [makeFile [join $lines \n] $name]
}

# Rising edge m of the deck's clock at half supply
proc edge_time {m} {
    return [expr {$tone::clockDelay + $tone::edge / 2 + $m * $tone::period}]
}

# Output of period m: 100 m for its first 3 ns, then 100 m + 10, a mean of 100 m + 7
proc period_steps {edges} {
    set steps {}
    for {set m 0} {$m < $edges} {incr m} {
        lappend steps [list [edge_time $m] [expr {100.0 * $m}]] \
            [list [expr {[edge_time $m] + 3e-9}] [expr {100.0 * $m + 10}]]
    }
    return $steps
}

# Codes
test codes-1 {known codes of the 13-cycle tone} -body {
    set codes [tone::codes 128 13]
    lmap index {0 1 2 32 64 96 127} {lindex $codes $index}
} -result {512 816 1001 1023 511 0 207}

test codes-2 {every code lies in 0..1023 and both ends are reached} -body {
    set codes [tone::codes 128 13 10]
    list [llength $codes] [tcl::mathfunc::min {*}$codes] [tcl::mathfunc::max {*}$codes] \
        [llength [lmap code $codes {expr {[string is integer -strict $code] && $code >= 0 && $code <= 1023 ? 1 : [continue]}}]]
} -result {138 0 1023 138}

test codes-3 {the warm-up comes first and repeats the end of the record} -body {
    set record [tone::codes 128 13]
    set played [tone::codes 128 13 10]
    list [expr {[lrange $played 10 end] eq $record}] [expr {[lrange $played 0 9] eq [lrange $record end-9 end]}] \
        [lrange $played 0 3]
} -result {1 1 {461 774 984 1008}}

test codes-4 {a count that is not a whole number fails} -body {
    tone::codes 128 13 -1
} -returnCodes error -result {tone: warmup "-1" is not a whole number}

# Data bits
test bits-1 {each bit changes 10 ns after the code before it and over 200 ps} -body {
    list [join [tone::bit_points {1 1 0 3} 0]] [join [tone::bit_points {1 1 0 3} 1]]
} -result {{0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 40n 0 40.2n {vdd}} {0 0 40n 0 40.2n {vdd}}}

test bits-2 {a code past 1023 fails} -body {
    tone::bit_points {5 1024} 0
} -returnCodes error -result {tone: code "1024" outside 0..1023}

# Deck
# Read the PWL of each bit back from the deck and take its level at each latching edge.
proc latched_codes {deck count} {
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set codes [lrepeat $count 0]
    for {set bit 0} {$bit < 10} {incr bit} {
        if {![regexp "\nvd$bit DS$bit 0 pwl\\((\[^)\]*)\\)" $text -> points]} {
            error "no source for bit $bit"
        }
        set points [string map {n e-9 "{vdd}" 1} $points]
        for {set j 0} {$j < $count} {incr j} {
            set level 0
            foreach {time value} $points {
                if {$time <= [edge_time [expr {$j + 1}]]} {
                    set level $value
                }
            }
            lset codes $j [expr {[lindex $codes $j] | ($level << $bit)}]
        }
    }
    return $codes
}

test deck-1 {rising edge j + 1 latches played code j and the run ends after the last period} -setup {
    set netlist [makeFile ".subckt pecarry_bias\n.subckt pecarry_lsb\n.subckt pecarry_trim\n.subckt pecarry_ota\n.subckt pecarry_msb\n.subckt pecarry_switch\n.subckt pecarry_driver\n.subckt pecarry_latch\n.subckt pecarry_clkbuf\n" cells.spice]
    set deck [file join [temporaryDirectory] tone.sp]
} -body {
    set codes [tone::codes 16 3 4]
    tone::write_deck $deck header.spice $netlist tone $codes wave.txt
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    list [expr {[latched_codes $deck [llength $codes]] eq $codes}] [regexp {\ntran 20p 216n 0 100p\n} $text] \
        [regexp -all {\n\.ic } $text] [regexp {\necho compatibility \$ngbehavior\n} $text] \
        [expr {[tone::stop_time 20] > [edge_time 21] && [tone::stop_time 20] < [edge_time 22]}]
} -cleanup {
    removeFile cells.spice
    file delete $deck
} -result {1 1 10 1 1}

# Logs
set goodLog "Note: Compatibility modes selected: hs a\ncompatibility hsa\nTotal analysis time (seconds) = 612.5\ntone done\n"

test log-1 {a clean log gives the analysis time} -body {
    tone::check_log $goodLog
} -result 612.5

test log-2 {a run without the sign-off start-up file fails} -body {
    tone::check_log "Error: ngbehavior: no such variable.\ncompatibility\nTotal analysis time (seconds) = 1.0\ntone done\n"
} -returnCodes error -match glob -result {ngspice ran without compatibility mode hsa*}

test log-3 {another compatibility mode fails} -body {
    tone::check_log [string map {hsa lt} $goodLog]
} -returnCodes error -match glob -result {ngspice ran without compatibility mode hsa*}

test log-4 {a time step failure fails} -body {
    tone::check_log "compatibility hsa\ndoAnalyses: TRAN:  Timestep too small; time = 1e-07\ntone done\n"
} -returnCodes error -match glob -result {ngspice: *Timestep too small*}

test log-5 {a run that stops early fails} -body {
    tone::check_log [string map {"tone done" ""} $goodLog]
} -returnCodes error -result {the deck did not finish}

# Period averaging
test edges-1 {rising edges are found at half supply} -body {
    set times {0 4.9e-9 5.1e-9 9.9e-9 10.1e-9 14.9e-9 15.1e-9}
    set clock {0 0 1.8 1.8 0 0 1.8}
    tone::rising_edges $times $clock 0.9
} -match approx -result {5e-9 15e-9}

test average-1 {a ramp on uneven points averages to its value at the middle of each period} -body {
    set times {}
    set values {}
    set time 0.0
    set step 0
    while {$time < 50e-9} {
        lappend times $time
        lappend values [expr {1e9 * $time}]
        set time [expr {$time + ($step % 3 ? 0.05e-9 : 0.7e-9)}]
        incr step
    }
    tone::period_averages $times $values {5e-9 15e-9 25e-9 35e-9 45e-9} 1 3
} -match approx -result {20.0 30.0 40.0}

test average-2 {each kept sample is the mean over the period after the edge that latches it} -setup {
    set played 6
    set edges [tone::edge_count $played]
    set path [synthetic_wave wave.txt [tone::stop_time $played] [period_steps $edges]]
} -body {
    # warm-up 2: sample i is played code i + 2, latched by edge i + 3
    tone::record $path 1.8 $played 2 4
} -cleanup {
    removeFile wave.txt
} -match mean -result {307.0 407.0 507.0 607.0}

test average-3 {a record without warm-up starts after edge 1} -setup {
    set path [synthetic_wave wave.txt [tone::stop_time 4] [period_steps 6]]
} -body {
    tone::record $path 1.8 4 0 4
} -cleanup {
    removeFile wave.txt
} -match mean -result {107.0 207.0 307.0 407.0}

test average-4 {periods past the last edge fail} -body {
    tone::period_averages {0 10e-9 20e-9} {0 1 2} {5e-9 15e-9} 0 2
} -returnCodes error -result {the waveform holds 2 rising clock edges, 3 needed}

# Bad waveforms
proc wave_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test wave-1 {a waveform cut short of the last period fails} -setup {
    set path [synthetic_wave wave.txt [expr {[tone::stop_time 6] - 3e-9}] [period_steps 8]]
} -body {
    tone::record $path 1.8 6 2 4
} -cleanup {
    removeFile wave.txt
} -returnCodes error -match glob -result {*wave.txt: 7 rising clock edges where the deck makes 8}

test wave-2 {a waveform cut in the middle of a line fails} -setup {
    set text [wave_text [synthetic_wave wave.txt [tone::stop_time 6] [period_steps 8]]]
    set path [makeFile [string range $text 0 [expr {[string last " " [string trimright $text]] - 1}]] cut.txt]
} -body {
    tone::record $path 1.8 6 2 4
} -cleanup {
    removeFile wave.txt
    removeFile cut.txt
} -returnCodes error -match glob -result {*cut.txt line *: garbled line *(expected time, output and clock)}

test wave-3 {a garbled value fails} -setup {
    set lines [split [wave_text [synthetic_wave wave.txt [tone::stop_time 6] [period_steps 8]]] \n]
    lset lines 40 [regsub {(\S+)\s+\S+\s+(\S+)} [lindex $lines 40] {\1 nan \2}]
    set path [makeFile [join $lines \n] garbled.txt]
} -body {
    tone::record $path 1.8 6 2 4
} -cleanup {
    removeFile wave.txt
    removeFile garbled.txt
} -returnCodes error -match glob -result {*garbled.txt line 41: "nan" is not a finite number}

test wave-4 {time that does not increase fails} -body {
    tone::read_wave [makeFile " 0 0 0\n 1e-9 1 0\n 1e-9 2 0\n" repeated.txt]
} -cleanup {
    removeFile repeated.txt
} -returnCodes error -match glob -result {*repeated.txt line 3: time 1e-*9 does not increase}

test wave-5 {an empty waveform fails} -body {
    tone::read_wave [makeFile "" empty.txt]
} -cleanup {
    removeFile empty.txt
} -returnCodes error -match glob -result {*empty.txt: no waveform}

test wave-6 {a missing waveform fails} -body {
    tone::read_wave [file join [temporaryDirectory] no_such_wave.txt]
} -returnCodes error -match glob -result {couldn't open*no_such_wave.txt*}

test wave-7 {a spurious clock edge fails} -setup {
    set text [wave_text [synthetic_wave wave.txt [tone::stop_time 6] [period_steps 8]]]
    set lines {}
    foreach line [split $text \n] {
        lassign $line time value level
        if {$time > 40.2e-9 && $time < 40.4e-9} {
            set level 1.8
        }
        lappend lines [format " %s  %s  %s" $time $value $level]
    }
    set path [makeFile [join $lines \n] glitch.txt]
} -body {
    tone::record $path 1.8 6 2 4
} -cleanup {
    removeFile wave.txt
    removeFile glitch.txt
} -returnCodes error -match glob -result {*glitch.txt: 9 rising clock edges where the deck makes 8}

# Static record from bit weights
set casesDirectory [file join $testDirectory cases]

test weights-1 {bit weights come from the bitN_ua lines alone} -body {
    tone::read_weights [file join $casesDirectory tone_model.params]
} -match approx -result {1.0 2.001 4.002 8.003 16.004 32.005 64.006 128.007 256.008 512.009}

test weights-2 {a missing bit fails} -body {
    tone::read_weights [makeFile [join [lmap bit {0 1 2 3 4 5 6 7 9} {string cat bit $bit "_ua 1.0"}] \n] short.params]
} -cleanup {
    removeFile short.params
} -returnCodes error -match glob -result {*short.params: no weight for bit 8}

test weights-3 {a bit given twice fails} -body {
    tone::read_weights [makeFile "bit0_ua 1.0\nbit1_ua 2.0\nbit0_ua 1.5\n" twice.params]
} -cleanup {
    removeFile twice.params
} -returnCodes error -match glob -result {*twice.params line 3: bit 0 given twice}

test weights-4 {a weight that is not a number fails} -body {
    tone::read_weights [makeFile "bit0_ua 1.0\nbit1_ua nan\n" nan.params]
} -cleanup {
    removeFile nan.params
} -returnCodes error -match glob -result {*nan.params line 2: weight "nan" is not a finite number}

test weights-5 {a bit past 9 fails} -body {
    tone::read_weights [makeFile "bit10_ua 1.0\n" wide.params]
} -cleanup {
    removeFile wide.params
} -returnCodes error -match glob -result {*wide.params line 1: garbled line "bit10_ua 1.0"}

test weights-6 {a missing file fails} -body {
    tone::read_weights [file join $casesDirectory no_such.params]
} -returnCodes error -match glob -result {couldn't open*no_such.params*}

test static-1 {each code sums the weights of its set bits} -body {
    tone::static_record {0 1 512 513 1023} [tone::read_weights [file join $casesDirectory tone_model.params]]
} -match approx -result {0.0 1.0 512.009 513.009 1023.045}

test static-2 {a code past 1023 fails} -body {
    tone::static_record {0 1024} [lrepeat 10 1.0]
} -returnCodes error -result {tone: code "1024" outside 0..1023}

test static-3 {a short weight list fails} -body {
    tone::static_record {0 1} [lrepeat 9 1.0]
} -returnCodes error -result {9 bit weights where 10 are needed}

# Records
test write-1 {a record is written as index and value lines} -body {
    set path [file join [temporaryDirectory] record.txt]
    tone::write_record $path {1.5 -2.25}
    wave_text $path
} -cleanup {
    file delete $path
} -result "0 1.500000\n1 -2.250000\n"

cleanupTests
