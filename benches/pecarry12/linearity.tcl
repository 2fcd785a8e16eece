#!/usr/bin/env tclsh
# Pecarry12 carry linearity and trim bench

source [file join [file dirname [info script]] .. .. tcl current_path12.tcl]
source [file join [file dirname [info script]] .. .. tcl trim12.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($name)]} {
        puts stderr "linearity: $name is not set"
        exit 2
    }
}
set cornerVdd $::env(SIGNOFF_VDD)
set cornerTemp $::env(SIGNOFF_TEMP)

proc fail {message} {
    puts stderr "linearity: $message"
    current_path::stop
    exit 1
}

# Level of every trim pin for a set of trim codes
proc pin_levels {codes} {
    set levels {}
    foreach name {TS T9 T10 T11} {
        lappend levels {*}[trim12::bits $name [dict get $codes $name]]
    }
    return $levels
}

# Read codes at a set of trim codes, for the trim rules
proc tester_reading {codes trims} {
    set table [current_path12::measure $codes [pin_levels $trims]]
    puts "  trims [dict values $trims]: [current_path::format_table $table]"
    return $table
}

# Print every carry of one die
proc carry_table {label carries} {
    set items {}
    dict for {carry dnl} $carries {
        lappend items [format {%d:%+.3f} $carry $dnl]
    }
    puts "linearity: $label carries (LSB12, lower code) [join $items {, }]"
}

# Start ngspice on the current path
set deck [file join $::env(SIGNOFF_DIR) linearity.sp]
current_path12::write_deck $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) linearity
if {[catch {current_path::start $deck [file join $::env(SIGNOFF_DIR) linearity.log]} message]} {
    fail $message
}

# Trim at 25 C and 1.8 V
puts "linearity: trim at 25 C, 1.8 V"
set zeroCodes [trim12::zero_codes]
if {[catch {
    current_path12::set_conditions 1.8 25 [pin_levels $zeroCodes]
    set result [trim12::run tester_reading]
} message]} {
    fail "trim failed: $message"
}
foreach line [dict get $result log] {
    puts "  $line"
}
set trimCodes [dict get $result codes]
set rejected [dict get $result rejected]
puts "linearity: trim codes [dict values $trimCodes], rejected $rejected [dict get $result reason]"
if {$rejected && [string match "*reading*" [dict get $result reason]]} {
    fail [dict get $result reason]
}

# Bit weights at the corner, untrimmed and with the codes held
puts "linearity: bit weights at $cornerTemp C, $cornerVdd V"
if {[catch {
    current_path12::set_conditions $cornerVdd $cornerTemp [pin_levels $zeroCodes]
    lassign [current_path12::bit_currents [pin_levels $zeroCodes]] zero weights
    set untrimmed [trim12::carries $weights $zero]
    lassign [current_path12::bit_currents [pin_levels $trimCodes]] zero weights
    set trimmed [trim12::carries $weights $zero]
} message]} {
    fail $message
}
current_path::stop
puts [format "linearity: full scale %.2f uA" [expr {[tcl::mathop::+ {*}$weights] * 1e6}]]
carry_table untrimmed $untrimmed
carry_table trimmed $trimmed
lassign [trim12::worst_carry $untrimmed] worstUntrimmedCarry worstUntrimmed
lassign [trim12::worst_carry $trimmed] worstTrimmedCarry worstTrimmed
puts [format "linearity: worst carry %d to %d, %+.4f LSB12 before trim and %d to %d, %+.4f after" \
    $worstUntrimmedCarry [expr {$worstUntrimmedCarry + 1}] $worstUntrimmed \
    $worstTrimmedCarry [expr {$worstTrimmedCarry + 1}] $worstTrimmed]

puts "trim_code_ts = [dict get $trimCodes TS]"
puts "trim_code_t9 = [dict get $trimCodes T9]"
puts "trim_code_t10 = [dict get $trimCodes T10]"
puts "trim_code_t11 = [dict get $trimCodes T11]"
puts "rejected = $rejected"
puts [format "dnl_carry_untrimmed_lsb = %.4f" [expr {abs([dict get $untrimmed 2047])}]]
puts [format "dnl_carry_trimmed_lsb = %.4f" [expr {abs([dict get $trimmed 2047])}]]
puts [format "carries_untrimmed_lsb = %.4f" [expr {abs($worstUntrimmed)}]]
puts [format "carries_trimmed_lsb = %.4f" [expr {abs($worstTrimmed)}]]
