# Model parameters and model runs

source [file join [file dirname [info script]] linearity.tcl]
source [file join [file dirname [info script]] current_path.tcl]

namespace eval ::model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bits 10
    variable units {0 0 0 0 0 1 2 4 8 16}

    # step fit, in seconds and in fractions of the step
    variable tailEarly 5e-9
    variable tailLate 9e-9
    variable tailWindow 1e-9
    variable ringHigh 1e-2
    variable ringLow 1e-3
    variable tailFloor 1e-5
    variable tailShortest 1e-9
}

# Return a finite double or raise an error naming what was read
proc ::model::number {what value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || abs($number) == Inf} {
        error "$what: \"$value\" is not a finite number"
    }
    return $number
}

# Read "time value ..." rows written by wrdata; column picks the value
proc ::model::read_wave {path {column 1}} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set times {}
    set values {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] <= $column} {
            error "$path line $lineNumber: garbled line \"$line\""
        }
        set time [number "$path line $lineNumber" [lindex $fields 0]]
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path line $lineNumber: time $time does not increase"
        }
        lappend times $time
        lappend values [number "$path line $lineNumber" [lindex $fields $column]]
    }
    if {[llength $times] < 2} {
        error "$path: no waveform"
    }
    return [list $times $values]
}

# First time after start where the series crosses level going the way of the step
proc ::model::first_crossing {times values start level} {
    set previousTime ""
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$previousTime ne "" && $previousValue < $level && $value >= $level} {
            return [expr {$previousTime + ($time - $previousTime) * ($level - $previousValue) / ($value - $previousValue)}]
        }
        set previousTime $time
        set previousValue $value
    }
    error "the step never crosses [format %.2f $level] of its height"
}

# Mean of a series over a window
proc ::model::window_mean {times values from to} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no waveform points between $from and $to s"
    }
    return [expr {$sum / $count}]
}

# Last time at or after start where |residue| reaches level, with the residue there
proc ::model::last_above {times residues start level} {
    set found ""
    set previousTime ""
    foreach time $times residue $residues {
        if {$time < $start} {
            continue
        }
        if {abs($residue) >= $level} {
            set found [list $time $residue]
        } elseif {$previousTime ne "" && abs($previousResidue) >= $level} {
            # interpolate the exit from the band edge
            set fraction [expr {(abs($previousResidue) - $level) / (abs($previousResidue) - abs($residue))}]
            set found [list [expr {$previousTime + ($time - $previousTime) * $fraction}] \
                [expr {$previousResidue >= 0 ? $level : -$level}]]
        }
        set previousTime $time
        set previousResidue $residue
    }
    return $found
}

# Time after the delay at which the model's step reaches half its height
proc ::model::HalfTime {rise ringFraction ring tailFraction tail} {
    set low 0.0
    set high [expr {20.0 * max($rise, $ring)}]
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {($low + $high) / 2}]
        set residue [expr {(1.0 - $ringFraction - $tailFraction) * exp(-$middle / $rise)
            + $ringFraction * exp(-$middle / $ring) + $tailFraction * exp(-$middle / $tail)}]
        if {$residue > 0.5} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Fit the model's step response to one transistor step
#   s(t) = 1 - (1 - a_ring - a_tail) exp(-t/rise) - a_ring exp(-t/ring) - a_tail exp(-t/tail)
# with t counted from edge + delay. initial and final are the settled levels on either side.
proc ::model::fit_step {times values edge initial final} {
    variable tailEarly
    variable tailLate
    variable tailWindow
    variable ringHigh
    variable ringLow
    variable tailFloor
    variable tailShortest

    set step [expr {double($final) - $initial}]
    if {$step == 0.0} {
        error "no step between the settled levels"
    }
    if {[lindex $times end] < $edge + $tailLate + $tailWindow / 2} {
        error "record ends [format %.2f [expr {([lindex $times end] - $edge) * 1e9}]] ns after the edge, short of the tail window"
    }
    set fractions [lmap value $values {expr {($value - $initial) / $step}}]
    set residues [lmap fraction $fractions {expr {1.0 - $fraction}}]

    # delay and rise from the 20 and 80 % crossings
    set t20 [first_crossing $times $fractions $edge 0.2]
    set t80 [first_crossing $times $fractions $t20 0.8]
    set rise [expr {($t80 - $t20) / log(4.0)}]
    if {!($rise > 0)} {
        error "rise time constant is not positive"
    }
    set delay [expr {max(0.0, $t20 - $edge - $rise * log(1.25))}]

    # slow tail from two late windows
    set early [window_mean $times $residues [expr {$edge + $tailEarly - $tailWindow / 2}] [expr {$edge + $tailEarly + $tailWindow / 2}]]
    set late [window_mean $times $residues [expr {$edge + $tailLate - $tailWindow / 2}] [expr {$edge + $tailLate + $tailWindow / 2}]]
    set tailFraction 0.0
    set tail [expr {$tailLate - $tailEarly}]
    # A decay faster than tailShortest is left to the ring term, which fits it better.
    if {$early * $late > 0 && abs($early) > abs($late) && abs($early) > $tailFloor} {
        set decay [expr {($tailLate - $tailEarly) / log($early / $late)}]
        if {$decay >= $tailShortest} {
            set tail $decay
            set tailFraction [expr {$early * exp(($tailEarly - $delay) / $tail)}]
        }
    }

    # ringing or slow main settling from the last exits of two bands
    set start [expr {$edge + $delay}]
    set main [lmap time $times residue $residues {
        expr {$time < $start ? $residue : $residue - $tailFraction * exp(-($time - $start) / $tail)}
    }]
    set ringFraction 0.0
    set ring $rise
    set high [last_above $times $main $t20 $ringHigh]
    set low [last_above $times $main $t20 $ringLow]
    if {$high ne "" && $low ne ""} {
        lassign $high highTime highResidue
        lassign $low lowTime lowResidue
        if {$lowTime > $highTime} {
            set decay [expr {($lowTime - $highTime) / log(abs($highResidue / $lowResidue))}]
            if {$decay > 1.5 * $rise} {
                set ring $decay

                # Anchor the ring term to the late envelope, then move the delay until the model
                # crosses half the step when the transistors do. The two settle in a few rounds.
                set t50 [first_crossing $times $fractions $edge 0.5]
                for {set round 0} {$round < 8} {incr round} {
                    set ringFraction [expr {$highResidue * exp(($highTime - $start) / $ring)}]
                    set half [HalfTime $rise $ringFraction $ring $tailFraction $tail]
                    set delay [expr {max(0.0, $t50 - $edge - $half)}]
                    set start [expr {$edge + $delay}]
                }
                set ringFraction [expr {$highResidue * exp(($highTime - $start) / $ring)}]
            }
        }
    }

    return [dict create delay_ns [expr {$delay * 1e9}] rise_ns [expr {$rise * 1e9}] \
        ring_fraction $ringFraction ring_ns [expr {$ring * 1e9}] \
        tail_fraction $tailFraction tail_ns [expr {$tail * 1e9}]]
}

# Bit weights from single-bit codes, in uA, against code 0
proc ::model::bit_weights {table} {
    variable bits
    set zero [linearity::current $table 0]
    set weights {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend weights [expr {([linearity::current $table [expr {1 << $bit}]] - $zero) * 1e6}]
    }
    return $weights
}

# Trim step on one A2 unit, in uA, from full scale at two trim codes
# Codes 0 and 1023 swap all 31 A2 units between the outputs, so the span moves by 31 steps a code.
proc ::model::trim_step {untrimmed trimmed code} {
    if {$code == 16} {
        error "trim step needs a trim code other than 16"
    }
    set span16 [expr {[linearity::current $untrimmed 1023] - [linearity::current $untrimmed 0]}]
    set spanK [expr {[linearity::current $trimmed 1023] - [linearity::current $trimmed 0]}]
    return [expr {($spanK - $span16) / (31.0 * ($code - 16)) * 1e6}]
}

proc ::model::write_params {path weights step fit} {
    variable bits
    if {[llength $weights] != $bits} {
        error "expected $bits bit weights, got [llength $weights]"
    }
    set channel [open $path w]
    for {set bit 0} {$bit < $bits} {incr bit} {
        puts $channel [format "bit%d_ua %.6f" $bit [lindex $weights $bit]]
    }
    puts $channel [format "trim_step_ua %.6f" $step]
    foreach name {delay_ns rise_ns ring_fraction ring_ns tail_fraction tail_ns} {
        puts $channel [format "%s %.6g" $name [dict get $fit $name]]
    }
    close $channel
}

# Run the model over every code and a tone; return the paths of its three tables
# The tone is coherent, cycles in samples, played after warmup samples that settle the output, and
# each sample is the output averaged over its clock period.
proc ::model::run {params trim directory {samples 1000} {cycles 99} {warmup 16}} {
    variable root
    set binary [file join $directory model_tb.vvp]
    set tables [dict create trimmed [file join $directory model_static.txt] \
        untrimmed [file join $directory model_static_untrimmed.txt] \
        tone [file join $directory model_tone.txt]]
    foreach path [dict values $tables] {
        file delete $path
    }
    exec iverilog -g2012 -o $binary -Pmodel_tb.TONE_SAMPLES=$samples -Pmodel_tb.TONE_CYCLES=$cycles \
        -Pmodel_tb.TONE_SETTLE=$warmup [file join $root model pecarry_dac.sv] [file join $root benches model_tb.sv] 2>@1
    set output [exec vvp -n $binary +pecarry_params=$params +trim=$trim \
        +trimmed=[dict get $tables trimmed] +untrimmed=[dict get $tables untrimmed] \
        +tone=[dict get $tables tone] 2>@1]
    if {![string match "*model_tb: done*" $output] || [regexp -nocase {fatal|error} $output]} {
        error "model run failed: $output"
    }
    return $tables
}

# Bit weights and trim step from an open current-path session
# measure reads a list of codes at a trim code, as current_path::measure does. The trim step is read
# between code 16 and the held code, whose full scale the caller may already have, or code 17 for a
# die held at 16, so that the model is exact at the held code.
proc ::model::static_parameters {measure untrimmed {code 16} {trimmed {}}} {
    set singles [dict merge $untrimmed [{*}$measure {1 2 4 8 16 32 64 128 256} 16]]
    if {$code == 16} {
        set code 17
        set trimmed {}
    }
    if {![dict exists $trimmed 0] || ![dict exists $trimmed 1023]} {
        set trimmed [{*}$measure {0 1023} $code]
    }
    return [dict create weights [bit_weights $singles] trim_step [trim_step $untrimmed $trimmed $code]]
}

# Settling from the slice deck, fitted against the settled levels of the static table
proc ::model::settling_parameters {directory header netlist label vdd untrimmed} {
    set deck [file join $directory slice.sp]
    write_slice_deck $deck $header $netlist $label
    lassign [run_slice $deck $vdd] times values edge
    return [fit_step $times $values $edge \
        [expr {[linearity::current $untrimmed 0] * 1e6}] [expr {[linearity::current $untrimmed 512] * 1e6}]]
}

# Extract every model parameter of one die at a corner into directory/model.params
# It runs its own ngspice sessions: operating points of the static current path at trim code 16,
# then the slice transient.
proc ::model::extract {directory header netlist label vdd temp} {
    current_path::write_deck [file join $directory model_static.sp] $header $netlist $label
    current_path::start [file join $directory model_static.sp] [file join $directory model_static.log]
    if {[catch {
        current_path::set_conditions $vdd $temp
        set untrimmed [current_path::measure {0 511 512 1023} 16]
        set static [static_parameters current_path::measure $untrimmed]
    } message]} {
        current_path::stop
        error $message
    }
    current_path::stop
    set fit [settling_parameters $directory $header $netlist $label $vdd $untrimmed]
    set params [file join $directory model.params]
    write_params $params [dict get $static weights] [dict get $static trim_step] $fit
    return $params
}

# Read a "code current_ua" table into a dict of amperes
proc ::model::read_ua_table {path} {
    set table [linearity::read_table $path -full 1]
    dict for {code value} $table {
        dict set table $code [expr {$value * 1e-6}]
    }
    return $table
}

# Write the deck of one bit slice: clock buffer and the ten latches, drivers and switches on the
# whole current path, with bit 9 stepping and the output loads
proc ::model::write_slice_deck {deck header netlist label} {
    set blocks [concat $current_path::blocks {pecarry_latch pecarry_clkbuf}]

    set out [open $deck w]
    puts $out "* Pecarry bit-9 slice"
    current_path::write_includes $out $header $netlist $blocks $label
    current_path::write_core $out
    set bits {0 1 2 3 4 5 6 7 8 9}
    set d [lmap bit $bits {string cat D $bit}]
    set q [lmap bit $bits {string cat Q $bit}]
    set qb [lmap bit $bits {string cat QB $bit}]
    set x [lmap bit $bits {string cat X $bit}]
    puts $out "xsteer VDD 0 VH $q $qb $x OUTP OUTN pecarry_steer"
    puts $out "xretime VDD 0 CLK $d $q $qb pecarry_retime"
    foreach bit [lrange $bits 0 8] {
        puts $out "rd$bit D$bit 0 100"
    }

    # start every latch at code 0
    foreach bit $bits {
        puts $out ".ic v(xretime.xlat$bit.slave)=0 v(xretime.xlat$bit.slaveb)={vdd} v(Q$bit)=0 v(QB$bit)={vdd}"
    }
    puts $out [string map [list @WAVE@ [file join [file dirname [file normalize $deck]] slice.txt]] {
* Trim code 16
rt0 T0 0 100
rt1 T1 0 100
rt2 T2 0 100
rt3 T3 0 100
rt4 T4 VDD 100

* Clock rising at 2 ns, D9 high from the start
vclk CLKS 0 pulse(0 {vdd} 1.9n 0.2n 0.2n 4.8n 10n)
rclk CLKS CLK 100
vd DS 0 dc {vdd}
rd9 DS D9 100

* Output loads
rp OUTP 0 100
cp OUTP 0 0.5p
rn OUTN 0 100
cn OUTN 0 0.5p
cwop OUTP 0 60f
cwon OUTN 0 60f

.options reltol=1e-4

.control
set num_threads=1
save v(OUTP) v(OUTN) v(CLK)
tran 20p 12n 0 20p
let output_ua = (v(OUTP) - v(OUTN)) / 200 * 1e6
wrdata @WAVE@ output_ua v(CLK)
echo slice done
.endc
.end}]
    close $out
}

# Run the slice and return its waveform: times, output in uA, and the clock edge
proc ::model::run_slice {deck vdd} {
    set directory [file dirname $deck]
    set wave [file join $directory slice.txt]
    file delete $wave
    if {[catch {exec ngspice -b $deck > [file join $directory slice.log] 2>@1} message]
            && ![file exists $wave]} {
        error "slice run failed: $message"
    }
    set channel [open [file join $directory slice.log] r]
    set log [read $channel]
    close $channel
    if {![string match "*slice done*" $log] || [regexp -line {^Error|^ERROR|Timestep too small} $log]} {
        error "slice run failed, see [file join $directory slice.log]"
    }
    lassign [read_wave $wave 1] times values
    lassign [read_wave $wave 3] clockTimes clock
    set edge [first_crossing $clockTimes [lmap value $clock {expr {$value / $vdd}}] 1e-9 0.5]
    return [list $times $values $edge]
}
