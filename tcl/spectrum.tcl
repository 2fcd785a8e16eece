# Tone spectrum and SFDR

namespace eval ::spectrum {}

# Return a finite double, or empty for anything else
proc ::spectrum::finite {field} {
    if {![string is double -strict $field]} {
        return ""
    }
    # NaN makes expr throw rather than return a value.
    if {[catch {expr {double($field)}} value] || abs($value) == Inf} {
        return ""
    }
    return $value
}

# Check a record before any arithmetic on it
proc ::spectrum::CheckRecord {samples} {
    set count [llength $samples]
    if {$count < 4 || $count % 2} {
        error "record of $count samples (an even length of at least 4 is needed)"
    }
    set index 0
    foreach sample $samples {
        if {[finite $sample] eq ""} {
            error "sample $index \"$sample\" is not a finite number"
        }
        incr index
    }
    return $count
}

# Power of bins 0 to N/2 of a real record
# The bins are one-sided and scaled so that they add up to the mean square of the record, so a
# sine of amplitude A reads A*A/2 in its bin. A plain DFT of 1000 samples takes about 0.3 s.
proc ::spectrum::power {samples} {
    set count [CheckRecord $samples]
    set half [expr {$count / 2}]

    # Tabulate the twiddles once
    set pi [expr {acos(-1.0)}]
    set cosines {}
    set sines {}
    for {set m 0} {$m < $count} {incr m} {
        lappend cosines [expr {cos(2.0 * $pi * $m / $count)}]
        lappend sines [expr {sin(2.0 * $pi * $m / $count)}]
    }

    # Sum each bin, stepping the twiddle index by the bin number
    set powers {}
    for {set bin 0} {$bin <= $half} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set m 0
        foreach sample $samples {
            set real [expr {$real + $sample * [lindex $cosines $m]}]
            set imaginary [expr {$imaginary - $sample * [lindex $sines $m]}]
            if {[incr m $bin] >= $count} {
                incr m -$count
            }
        }
        set binPower [expr {($real * $real + $imaginary * $imaginary) / (double($count) * $count)}]
        if {$bin > 0 && $bin < $half} {
            set binPower [expr {2.0 * $binPower}]
        }
        lappend powers $binPower
    }
    return $powers
}

# Power of a record's bins and of its signal bin, refusing a signal at the rounding floor
# Rounding leaves near -290 dB in every bin of a flat record, which would read as a random SFDR.
proc ::spectrum::SignalPowers {samples signal_bin} {
    set count [CheckRecord $samples]
    set half [expr {$count / 2}]
    if {![string is integer -strict $signal_bin] || $signal_bin < 1 || $signal_bin >= $half} {
        error "signal bin \"$signal_bin\" outside 1..[expr {$half - 1}] for a record of $count samples"
    }
    set powers [power $samples]
    set signal [lindex $powers $signal_bin]
    if {!($signal > 1e-20 * [tcl::mathop::+ {*}$powers])} {
        error "no signal in bin $signal_bin"
    }
    return [list $powers $signal]
}

# Largest bin of 1 to N/2 but the signal bin, as power and bin
# DC is left out because the output carries an offset. The lowest bin wins a tie.
proc ::spectrum::LargestSpur {powers signal_bin} {
    set spurBin 0
    set spur -1.0
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        if {$bin != $signal_bin && [lindex $powers $bin] > $spur} {
            set spurBin $bin
            set spur [lindex $powers $bin]
        }
    }
    return [list $spur $spurBin]
}

# Signal over the largest spur in bins 1 to N/2, in dB, and that spur's bin
proc ::spectrum::sfdr {samples signal_bin} {
    lassign [SignalPowers $samples $signal_bin] powers signal
    lassign [LargestSpur $powers $signal_bin] spur spurBin

    # Report an exactly clean record as Inf rather than fail on log10 of zero
    if {$spur == 0} {
        return [list Inf $spurBin]
    }
    return [list [expr {10.0 * log10($signal / $spur)}] $spurBin]
}

# Read a record of "index value" lines, indices 0 to length - 1, each exactly once
# Blank lines and lines starting with # are skipped.
proc ::spectrum::read_record {path length} {
    if {![string is integer -strict $length] || $length < 1} {
        error "read_record: length \"$length\" is not a positive integer"
    }

    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path line $lineNumber"

        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$where: garbled line \"$line\" (expected an index and a value)"
        }
        lassign $fields indexField valueField
        if {![regexp {^[0-9]+$} $indexField]} {
            error "$where: garbled line \"$line\" (index \"$indexField\" is not a whole number)"
        }
        set index [scan $indexField %d]
        if {$index >= $length} {
            error "$where: index $index past the end of a $length-sample record"
        }
        if {[dict exists $values $index]} {
            error "$where: duplicate index $index"
        }
        set value [finite $valueField]
        if {$value eq ""} {
            error "$where: garbled line \"$line\" (value \"$valueField\" is not a finite number)"
        }
        dict set values $index $value
    }

    # Check that every index is there
    if {[dict size $values] == 0} {
        error "$path: empty record"
    }
    set samples {}
    for {set index 0} {$index < $length} {incr index} {
        if {![dict exists $values $index]} {
            error "$path: sample $index missing ([dict size $values] of $length read)"
        }
        lappend samples [dict get $values $index]
    }
    return $samples
}

# Least-squares gain and offset that carry a reference record onto a record
proc ::spectrum::fit_line {reference samples} {
    set count [CheckRecord $samples]
    if {[CheckRecord $reference] != $count} {
        error "reference of [llength $reference] samples against a record of $count"
    }
    set referenceMean [expr {[tcl::mathop::+ {*}$reference] / double($count)}]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set covariance 0.0
    set variance 0.0
    foreach x $reference y $samples {
        set covariance [expr {$covariance + ($x - $referenceMean) * ($y - $mean)}]
        set variance [expr {$variance + ($x - $referenceMean) * ($x - $referenceMean)}]
    }
    if {!($variance > 0)} {
        error "the reference record is flat"
    }
    set gain [expr {$covariance / $variance}]
    return [list $gain [expr {$mean - $gain * $referenceMean}]]
}

# Largest spur of a residue in bins 1 to N/2, in dB against the signal of a record, and its bin
# The signal bin is left out of the residue as well as DC. An exactly zero residue reads -Inf.
proc ::spectrum::residue_spur {samples residue signal_bin} {
    set count [CheckRecord $samples]
    if {[CheckRecord $residue] != $count} {
        error "residue of [llength $residue] samples against a record of $count"
    }
    lassign [SignalPowers $samples $signal_bin] powers signal
    lassign [LargestSpur [power $residue] $signal_bin] spur spurBin
    if {$spur == 0} {
        return [list -Inf $spurBin]
    }
    return [list [expr {10.0 * log10($spur / $signal)}] $spurBin]
}

# Largest spur of a record less a reference fitted to it, with the fitted gain and offset
# The reference takes the least-squares gain and offset onto the record first, so that a scale or
# offset between the two leaves nothing in the residue but what differs in shape.
proc ::spectrum::dynamic_spur {samples reference signal_bin} {
    lassign [fit_line $reference $samples] gain offset
    set residue [lmap y $samples x $reference {expr {$y - ($gain * $x + $offset)}}]
    lassign [residue_spur $samples $residue $signal_bin] spur spurBin
    return [list $spur $spurBin $gain $offset]
}
