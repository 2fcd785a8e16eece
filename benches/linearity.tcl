#!/usr/bin/env tclsh
# Carry linearity and trim bench

source [file join [file dirname [info script]] .. tcl trim_procedure.tcl]
source [file join [file dirname [info script]] .. tcl model.tcl]
source [file join [file dirname [info script]] .. tcl spectrum.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($name)]} {
        puts stderr "linearity: $name is not set"
        exit 2
    }
}
set corner_vdd $::env(SIGNOFF_VDD)
set corner_temp $::env(SIGNOFF_TEMP)

# Start ngspice on the current path
set deck [file join $::env(SIGNOFF_DIR) linearity.sp]
current_path::write_deck $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) linearity
current_path::start $deck [file join $::env(SIGNOFF_DIR) linearity.log]

proc fail {message} {
    puts stderr "linearity: $message"
    current_path::stop
    exit 1
}

# Read codes at trim code k and print them
proc measure {codes k} {
    set table [current_path::measure $codes $k]
    puts "  trim code $k: [current_path::format_table $table]"
    return $table
}

# Trim at 25 C and 1.8 V
puts "linearity: trim at 25 C, 1.8 V"
if {[catch {trim_procedure::simulate [trim_procedure::die_name]} result]} {
    fail "trim failed: $result"
}
if {[dict get $result bin] eq "REJECT_READING"} {
    fail [dict get $result reason]
}
set code [dict get $result code]
set rejected [dict get $result rejected]
puts "linearity: trim code $code, rejected $rejected [dict get $result reason]"

# Carry at the corner with the code held
puts "linearity: carry at $corner_temp C, $corner_vdd V"
if {[catch {
    current_path::set_conditions $corner_vdd $corner_temp
    set untrimmedTable [measure {0 511 512 1023} 16]
    set trimmedTable [measure {0 511 512 1023} $code]
    set untrimmed [linearity::carry_endpoint $untrimmedTable]
    set trimmed [linearity::carry_endpoint $trimmedTable]
} message]} {
    fail $message
}

# Bit weights, trim step and settling at the corner
puts "linearity: model parameters at $corner_temp C, $corner_vdd V"
if {[catch {
    set static [model::static_parameters measure $untrimmedTable $code $trimmedTable]
    current_path::stop
    set weights [dict get $static weights]
    set fits [model::settling_parameters $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        linearity $corner_vdd $weights]
} message]} {
    fail $message
}
set trimStep [dict get $static trim_step]
set params [file join $::env(SIGNOFF_DIR) model.params]
model::write_params $params $weights $trimStep $fits
puts [format "linearity: trim step %.4f uA a unit" $trimStep]
foreach weight $weights fit $fits bit {0 1 2 3 4 5 6 7 8 9} {
    dict with fit {
        puts [format "linearity: bit %d %.4f uA, delay %.3f ns, rise %.3f ns, ring %.4f over %.3f ns, tail %.5f over %.2f ns" \
            $bit $weight $delay_ns $rise_ns $ring_fraction $ring_ns $tail_fraction $tail_ns]
    }
}

# Model over every code and the tone, at the held trim code
puts "linearity: model run"
if {[catch {
    set tables [model::run $params $code $::env(SIGNOFF_DIR)]
    set modelInl [lindex [linearity::worst [linearity::inl [model::read_ua_table [dict get $tables trimmed]]]] 1]
    set modelCarry [linearity::carry_endpoint [model::read_ua_table [dict get $tables untrimmed]]]
    set tone [spectrum::read_record [dict get $tables tone] 1000]
    lassign [spectrum::sfdr $tone 99] sfdr spur
} message]} {
    fail $message
}
puts [format "linearity: model carry %.4f LSB against %.4f on the transistors, largest spur in bin %d" $modelCarry $untrimmed $spur]

puts "trim_code = $code"
puts "rejected = $rejected"
puts [format "dnl_carry_untrimmed_lsb = %.4f" [expr {abs($untrimmed)}]]
puts [format "dnl_carry_trimmed_lsb = %.4f" [expr {abs($trimmed)}]]
puts [format "inl_lsb = %.4f" [expr {abs($modelInl)}]]
puts [format "model_error_lsb = %.4f" [expr {abs($modelCarry - $untrimmed)}]]
puts [format "sfdr_dbc = %.2f" $sfdr]
