# Model parameters and model runs

source [file join [file dirname [info script]] linearity.tcl]
source [file join [file dirname [info script]] current_path.tcl]

namespace eval ::model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bits 10
    variable units {0 0 0 0 0 1 2 4 8 16}

    # clock period over which a step's charge is counted
    variable period 10e-9

    # output load of the step deck, as in the macro
    variable loadOhms 100
    variable loadFarads 0.5e-12
    variable wireFarads 60e-15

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

# Write the parameter file: the trim step, then each bit's weight and step response
proc ::model::write_params {path weights step fits} {
    variable bits
    if {[llength $weights] != $bits || [llength $fits] != $bits} {
        error "expected $bits bit weights and fits, got [llength $weights] and [llength $fits]"
    }
    set channel [open $path w]
    puts $channel [format "trim_step_ua %.6f" $step]
    foreach weight $weights fit $fits bit [Range $bits] {
        puts $channel [format "bit%d_ua %.6f" $bit $weight]
        foreach name {delay_ns rise_ns ring_fraction ring_ns tail_fraction tail_ns} {
            puts $channel [format "bit%d_%s %.6g" $bit $name [dict get $fit $name]]
        }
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

# Step response of every bit from the step deck, as a list of fits
# Each bit's own current, through the output pole of the load, is its share of the output. Its rise
# comes from the 20 and 80 % crossings of that share, and its delay is set so that the model's step
# leaves the same charge behind over the clock period as the share does. A small bit's share keeps
# a slow part after its fast onset while its bit node recovers, and the charge, not the onset, is
# what the output carries over a period. The ring and the slow tail come from the whole output,
# because they belong to the shared nodes (VH, the bit nodes, the gate lines) that a full-scale
# step disturbs, not to the bit that happens to be small.
proc ::model::settling_parameters {directory header netlist label vdd weights} {
    variable loadOhms
    variable loadFarads
    variable wireFarads
    variable period
    set deck [file join $directory steps.sp]
    write_step_deck $deck $header $netlist $label
    lassign [run_steps $deck $vdd] times edge currents
    set tau [expr {$loadOhms * ($loadFarads + $wireFarads)}]

    # whole output first
    set shares [lmap current $currents {output_pole $times $current $tau}]
    set total [lindex $shares 0]
    foreach share [lrange $shares 1 end] {
        set total [lmap sum $total value $share {expr {$sum + $value}}]
    }
    set full [tcl::mathop::+ {*}$weights]
    set whole [fit_step $times $total $edge [expr {-$full}] $full]

    # then each bit's own rise and charge
    set fits {}
    foreach share $shares weight $weights bit [Range [llength $weights]] {
        if {[catch {
            set fit [fit_step $times $share $edge [expr {-$weight}] $weight]
            set lag [residue_area $times $share $edge [expr {$edge + $period}] [expr {-$weight}] $weight]
            set fit [dict merge $whole [dict filter $fit key rise_ns]]
            dict set fit delay_ns [charge_delay_ns [expr {$lag * 1e9}] $fit]
        } message]} {
            error "bit $bit: $message"
        }
        lappend fits $fit
    }
    return $fits
}

# Delay that gives the model's step a lag of lag ns
# A step can't start before its clock edge, so a bit whose current gives back more charge than the
# model's rise and ring leave behind (a 1 uA bit that overshoots for nanoseconds) starts at the
# edge, and the log says so.
proc ::model::charge_delay_ns {lag fit} {
    set delay [expr {$lag - [model_lag_ns $fit]}]
    if {$delay < 0} {
        puts [format "model: a bit leaves %.3f ns less charge than its model step can, so it starts at the edge" [expr {-$delay}]]
        return 0.0
    }
    return $delay
}

# Charge a step leaves behind, as the time integral of its residue from start to end, in seconds
proc ::model::residue_area {times values start end initial final} {
    set step [expr {double($final) - $initial}]
    if {$step == 0.0} {
        error "no step between the settled levels"
    }
    if {[lindex $times end] < $end} {
        error "record ends before [format %.2f [expr {$end * 1e9}]] ns"
    }
    set area 0.0
    set previousTime ""
    foreach time $times value $values {
        set residue [expr {($final - $value) / $step}]
        if {$previousTime ne "" && $time > $start && $previousTime < $end} {
            set from [expr {max($previousTime, $start)}]
            set to [expr {min($time, $end)}]
            set slope [expr {($residue - $previousResidue) / ($time - $previousTime)}]
            set first [expr {$previousResidue + $slope * ($from - $previousTime)}]
            set last [expr {$previousResidue + $slope * ($to - $previousTime)}]
            set area [expr {$area + ($first + $last) / 2.0 * ($to - $from)}]
        }
        set previousTime $time
        set previousResidue $residue
    }
    return $area
}

# Residue area of the model's step after its delay, in ns
proc ::model::model_lag_ns {fit} {
    dict with fit {
        return [expr {(1.0 - $ring_fraction - $tail_fraction) * $rise_ns + $ring_fraction * $ring_ns
            + $tail_fraction * $tail_ns}]
    }
}

# Extract every model parameter of one die at a corner into directory/model.params
# It runs its own ngspice sessions: operating points of the static current path at trim code 16,
# then the step transient.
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
    set fits [settling_parameters $directory $header $netlist $label $vdd [dict get $static weights]]
    set params [file join $directory model.params]
    write_params $params [dict get $static weights] [dict get $static trim_step] $fits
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

# Copy the drivers and switch pairs of pecarry_steer, with the outputs of bit b's pair on OUTPb and
# OUTNb, each joined to its output through a 0 V source that senses the bit's own current
proc ::model::SensedSteer {} {
    variable root
    variable bits
    set channel [open [file join $root spice pecarry_dac.spice] r]
    set text [read $channel]
    close $channel
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+pecarry_steer\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        error "no whole pecarry_steer in spice/pecarry_dac.spice"
    }
    set lines {}
    set sensed {}
    foreach line $body {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase {x*} [lindex $fields 0]] && ([lsearch -exact $fields pecarry_switch] == 7
                || [lsearch -exact $fields pecarry_switchw] == 8) && [regexp {^X([0-9]+)$} [lindex $fields 1] -> bit]} {
            set line [join [lreplace $fields 4 5 OUTP$bit OUTN$bit] " "]
            lappend lines "vsp$bit OUTP$bit OUTP 0" "vsn$bit OUTN$bit OUTN 0"
            lappend sensed $bit
        }
        lappend lines [regsub -all {\mVSS\M} $line 0]
    }
    if {[lsort -integer $sensed] ne [lsort -integer [Range $bits]]} {
        error "pecarry_steer holds switch pairs of bits [lsort -integer $sensed], not 0 to [expr {$bits - 1}]"
    }
    return [join $lines \n]
}

proc ::model::Range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# Write the step deck: the whole current path with the clock buffer, the ten latches, drivers and
# switch pairs and the output loads, stepping from code 0 to 1023 at 2 ns
proc ::model::write_step_deck {deck header netlist label} {
    variable bits
    variable loadOhms
    variable loadFarads
    variable wireFarads

    set out [open $deck w]
    puts $out "* Pecarry bit steps"
    current_path::write_includes $out $header $netlist $current_path::clockedBlocks $label
    current_path::write_core $out
    puts $out [SensedSteer]
    set d [lmap bit [Range $bits] {string cat D $bit}]
    set q [lmap bit [Range $bits] {string cat Q $bit}]
    set qb [lmap bit [Range $bits] {string cat QB $bit}]
    puts $out "xretime VDD 0 CLK $d $q $qb pecarry_retime"

    # data through 100 ohm, every latch starting at code 0
    foreach bit [Range $bits] {
        puts $out "rd$bit DS D$bit 100"
        puts $out ".ic v(xretime.xlat$bit.slave)=0 v(xretime.xlat$bit.slaveb)={vdd} v(Q$bit)=0 v(QB$bit)={vdd}"
    }

    set currents [join [lmap bit [Range $bits] {string cat "i(vsp$bit) i(vsn$bit)"}] " "]
    puts $out [string map [list @WAVE@ [file join [file dirname [file normalize $deck]] steps.txt] \
        @CURRENTS@ $currents @R@ $loadOhms @C@ $loadFarads @W@ $wireFarads] {
* Trim code 16
rt0 T0 0 100
rt1 T1 0 100
rt2 T2 0 100
rt3 T3 0 100
rt4 T4 VDD 100

* Clock rising at 2 ns, data high from the start
vclk CLKS 0 pulse(0 {vdd} 1.9n 0.2n 0.2n 4.8n 10n)
rclk CLKS CLK 100
vd DS 0 dc {vdd}

* Output loads
rp OUTP 0 @R@
cp OUTP 0 @C@
rn OUTN 0 @R@
cn OUTN 0 @C@
cwop OUTP 0 @W@
cwon OUTN 0 @W@

.options reltol=1e-4

.control
set num_threads=1
echo compatibility $ngbehavior
save v(CLK) @CURRENTS@
tran 20p 12.5n 0 20p
wrdata @WAVE@ v(CLK) @CURRENTS@
echo steps done
.endc
.end}]
    close $out
}

# Run the step deck; return the times, the clock edge and each bit's differential current in uA
proc ::model::run_steps {deck vdd} {
    variable bits
    set directory [file dirname $deck]
    set wave [file join $directory steps.txt]
    set logPath [file join $directory steps.log]
    file delete $wave
    catch {exec ngspice -b $deck > $logPath 2>@1}
    set channel [open $logPath r]
    set log [read $channel]
    close $channel
    if {![regexp -line {^compatibility hsa$} $log]} {
        error "step run without compatibility mode hsa, see $logPath"
    }
    if {![string match "*steps done*" $log] || [regexp -line {^Error|^ERROR|Timestep too small} $log]} {
        error "step run failed, see $logPath"
    }

    # wrdata writes a time column before every vector
    lassign [read_wave $wave 1] times clock
    set edge [first_crossing $times [lmap value $clock {expr {$value / $vdd}}] 1e-9 0.5]
    set currents {}
    foreach bit [Range $bits] {
        lassign [read_wave $wave [expr {4 * $bit + 3}]] -> positive
        lassign [read_wave $wave [expr {4 * $bit + 5}]] -> negative
        lappend currents [lmap p $positive n $negative {expr {($p - $n) * 1e6}}]
    }
    return [list $times $edge $currents]
}

# Filter a record through the output pole, exactly for a record linear between its points
proc ::model::output_pole {times values tau} {
    set filtered [list [lindex $values 0]]
    set output [lindex $values 0]
    for {set index 1} {$index < [llength $times]} {incr index} {
        set step [expr {[lindex $times $index] - [lindex $times $index-1]}]
        set from [lindex $values $index-1]
        set to [lindex $values $index]
        set decay [expr {exp(-$step / $tau)}]
        set output [expr {$to - ($to - $from) * $tau / $step * (1.0 - $decay) + ($output - $from) * $decay}]
        lappend filtered $output
    }
    return $filtered
}

