# DAC static linearity

namespace eval ::linearity {
    variable lastCode 1023
    variable carryLow 511
    variable carryHigh 512
    variable segmentTop 31
}

# Parse a code/current table into a dict
proc ::linearity::read_table {path args} {
    variable lastCode
    set required {}
    set full 0
    if {[llength $args] % 2} {
        error "read_table: option \"[lindex $args end]\" has no value"
    }
    foreach {option value} $args {
        switch -- $option {
            -codes { set required $value }
            -full { set full $value }
            default { error "read_table: unknown option \"$option\"" }
        }
    }

    set channel [open $path r]
    set text [read $channel]
    close $channel

    set table [dict create]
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
            error "$where: garbled line \"$line\" (expected a code and a current)"
        }
        lassign $fields codeField currentField

        if {![regexp {^([+-]?)0*([0-9]+)$} $codeField -> sign digits]} {
            error "$where: garbled line \"$line\" (code \"$codeField\" is not an integer)"
        }
        set code [expr "$sign$digits"]
        if {$code < 0 || $code > $lastCode} {
            error "$where: code $code outside 0..$lastCode"
        }
        if {[dict exists $table $code]} {
            error "$where: duplicate code $code"
        }

        set current [ToCurrent $currentField]
        if {$current eq ""} {
            error "$where: garbled line \"$line\" (current \"$currentField\" is not a finite number)"
        }
        dict set table $code $current
    }

    # Check completeness
    if {$full} {
        for {set code 0} {$code <= $lastCode} {incr code} {
            lappend required $code
        }
    }
    foreach code $required {
        if {![dict exists $table $code]} {
            error "$path: truncated table: code $code missing"
        }
    }
    return $table
}

# Return a finite double, or empty for anything else
proc ::linearity::ToCurrent {field} {
    if {![string is double -strict $field]} {
        return ""
    }
    # NaN makes expr throw rather than return a value.
    if {[catch {expr {double($field)}} value] || abs($value) == Inf} {
        return ""
    }
    return $value
}

# Fetch one current, checked
proc ::linearity::current {table code} {
    if {![dict exists $table $code]} {
        error "truncated table: code $code missing"
    }
    set value [ToCurrent [dict get $table $code]]
    if {$value eq ""} {
        error "code $code: current \"[dict get $table $code]\" is not a finite number"
    }
    return $value
}

proc ::linearity::RequireFull {table} {
    variable lastCode
    for {set code 0} {$code <= $lastCode} {incr code} {
        lappend currents [current $table $code]
    }
    return $currents
}

proc ::linearity::endpoint_lsb {table} {
    variable lastCode
    set lsb [expr {([current $table $lastCode] - [current $table 0]) / double($lastCode)}]
    if {!($lsb > 0)} {
        error "endpoint LSB $lsb A is not positive (dead output or wrong polarity)"
    }
    return $lsb
}

proc ::linearity::dnl {table} {
    set currents [RequireFull $table]
    set lsb [endpoint_lsb $table]
    set values {}
    foreach lower [lrange $currents 0 end-1] upper [lrange $currents 1 end] {
        lappend values [expr {($upper - $lower) / $lsb - 1.0}]
    }
    return $values
}

proc ::linearity::inl {table} {
    set currents [RequireFull $table]
    set lsb [endpoint_lsb $table]
    set zero [lindex $currents 0]
    set values {}
    set code 0
    foreach current $currents {
        lappend values [expr {($current - $zero) / $lsb - $code}]
        incr code
    }
    return $values
}

# Pick the entry of largest magnitude; the first one wins a tie
proc ::linearity::worst {values} {
    if {[llength $values] == 0} {
        error "worst: empty list"
    }
    set bestIndex 0
    set bestValue [lindex $values 0]
    set index 0
    foreach value $values {
        if {abs($value) > abs($bestValue)} {
            set bestIndex $index
            set bestValue $value
        }
        incr index
    }
    return [list $bestIndex $bestValue]
}

proc ::linearity::carry_endpoint {table} {
    variable carryLow
    variable carryHigh
    set lsb [endpoint_lsb $table]
    set step [expr {[current $table $carryHigh] - [current $table $carryLow]}]
    return [expr {$step / $lsb - 1.0}]
}

# Carry in units of the lower segment step
proc ::linearity::carry_a1 {table} {
    variable carryLow
    variable carryHigh
    variable segmentTop
    set lsb1 [expr {([current $table $segmentTop] - [current $table 0]) / double($segmentTop)}]
    if {!($lsb1 > 0)} {
        error "A1 LSB $lsb1 A is not positive (dead output or wrong polarity)"
    }
    set step [expr {[current $table $carryHigh] - [current $table $carryLow]}]
    return [expr {$step / $lsb1 - 1.0}]
}
