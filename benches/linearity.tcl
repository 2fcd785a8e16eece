#!/usr/bin/env tclsh
# Carry linearity and trim bench

source [file join [file dirname [info script]] .. tcl trim.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($name)]} {
        puts stderr "linearity: $name is not set"
        exit 2
    }
}
set corner_vdd $::env(SIGNOFF_VDD)
set corner_temp $::env(SIGNOFF_TEMP)
set switch_widths {0.42 0.42 0.64 1.25 2.5 5 10 20 40 80}

# Write the deck
set deck [file join $::env(SIGNOFF_DIR) linearity.sp]
set out [open $deck w]
puts $out "* Pecarry static current path"
puts $out ".include $::env(SIGNOFF_HEADER)"
puts $out ".include $::env(SIGNOFF_NETLIST)"

# Add the schematic of every block the netlist lacks
# A configuration that lists one drawn block hands over only its extraction, so the rest of the
# current path comes from the project's schematics.
set channel [open $::env(SIGNOFF_NETLIST) r]
set netlist [read $channel]
close $channel
foreach block {pecarry_bias pecarry_lsb pecarry_trim pecarry_ota pecarry_msb pecarry_switch} {
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$block\\s" $netlist]} {
        puts "linearity: $block from its schematic"
        puts $out ".include [file normalize spice/$block.spice]"
    }
}
puts $out ".include [file normalize spice/pecarry_dac.spice]"
puts $out {
vdd VDD 0 {vdd}
iref VDD IREF 10u
rref IREF 0 20meg
cref IREF 0 0.5p

xcore VDD 0 IREF T0 T1 T2 T3 T4 VREG VREG VBPC VH X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 pecarry_core
rp OUTP 0 100
rn OUTN 0 100
.nodeset v(IREF)=0.89 v(xcore.VBP1)={vdd-1.0} v(VBPC)={vdd-1.25} v(xcore.TOP1)=0.7 v(xcore.TOP2)={vdd-1.0}
.nodeset v(xcore.DM1)=0.2 v(xcore.DM2)=0.2 v(VREG)=0.72 v(VH)=0.8
.options reltol=1e-6 vntol=1e-9 abstol=1e-13
}
puts $out "* Switch gates, each tied through 100 ohm to VSS (on) or to the off-level rail VH"
for {set bit 0} {$bit < 10} {incr bit} {
    puts $out "xsw$bit X$bit GP$bit GN$bit OUTP OUTN 0 pecarry_switch w=[lindex $switch_widths $bit]"
    puts $out "rgpon$bit GP$bit 0 100\nrgpoff$bit GP$bit VH 1e12"
    puts $out "rgnon$bit GN$bit 0 1e12\nrgnoff$bit GN$bit VH 100"
}
puts $out "* Trim inputs through 100 ohm"
for {set bit 0} {$bit < 5} {incr bit} {
    puts $out "rtlow$bit T$bit 0 100\nrthigh$bit T$bit VDD 1e12"
}
puts $out ".end"
close $out

# Start one ngspice for the whole sample
set spice [open [list |ngspice -p $deck 2>@1] r+]
fconfigure $spice -buffering line
set log [open [file join $::env(SIGNOFF_DIR) linearity.log] w]

proc spice {commands} {
    global spice log
    foreach command $commands {
        puts $spice $command
    }
    puts $spice "echo @@done"
    set lines {}
    while {[gets $spice line] >= 0} {
        puts $log $line
        if {[regexp {(^|> )@@done$} $line] && ![string match "*echo @@done*" $line]} {
            return $lines
        }
        if {[regexp {^Error|^ERROR|> Error} $line]} {
            error "ngspice: $line"
        }
        lappend lines $line
    }
    error "ngspice ended early"
}

proc set_code {code} {
    set commands {}
    for {set bit 0} {$bit < 10} {incr bit} {
        if {($code >> $bit) & 1} {
            lappend commands "alter rgpon$bit 100" "alter rgpoff$bit 1e12" "alter rgnon$bit 1e12" "alter rgnoff$bit 100"
        } else {
            lappend commands "alter rgpon$bit 1e12" "alter rgpoff$bit 100" "alter rgnon$bit 100" "alter rgnoff$bit 1e12"
        }
    }
    return $commands
}

proc set_trim {k} {
    set commands {}
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($k >> $bit) & 1} {
            lappend commands "alter rtlow$bit 1e12" "alter rthigh$bit 100"
        } else {
            lappend commands "alter rtlow$bit 100" "alter rthigh$bit 1e12"
        }
    }
    return $commands
}

# Read the differential output current of one code, in amperes
proc measure_code {code} {
    set lines [spice [concat [set_code $code] {op {print v(outp) v(outn)}}]]
    foreach line $lines {
        if {[regexp -nocase {transient op|stepping failed|error|singular} $line]} {
            error "operating point of code $code failed: $line"
        }
    }
    set outp {}
    set outn {}
    foreach line $lines {
        regexp {^v\(outp\) = (\S+)} $line -> outp
        regexp {^v\(outn\) = (\S+)} $line -> outn
    }
    if {![string is double -strict $outp] || ![string is double -strict $outn]} {
        error "no output reading for code $code"
    }
    return [expr {($outp - $outn) / 200.0}]
}

proc measure {codes k} {
    spice [set_trim $k]
    set table [dict create]
    foreach code $codes {
        dict set table $code [measure_code $code]
    }
    puts "  trim code $k: [join [lmap {code current} $table {format {%d:%.4f uA} $code [expr {$current * 1e6}]}] {, }]"
    return $table
}

proc set_conditions {vdd temp} {
    spice [list "alter vdd dc=$vdd" "alter rthigh0 1e12" "option temp=$temp"]
}

# Trim at 25 C and 1.8 V
puts "linearity: trim at 25 C, 1.8 V"
set_conditions 1.8 25
if {[catch {trim::run [list measure {0 31 511 512}]} result]} {
    puts stderr "linearity: trim failed: $result"
    exit 1
}
if {[string match "*operating point*" [dict get $result reason]]} {
    puts stderr "linearity: [dict get $result reason]"
    exit 1
}
set code [dict get $result code]
set rejected [dict get $result rejected]
puts "linearity: trim code $code, rejected $rejected [dict get $result reason]"

# Carry at the corner with the code held
puts "linearity: carry at $corner_temp C, $corner_vdd V"
set_conditions $corner_vdd $corner_temp
if {[catch {
    set untrimmed [linearity::carry_endpoint [measure {0 511 512 1023} 16]]
    set trimmed [linearity::carry_endpoint [measure {0 511 512 1023} $code]]
} message]} {
    puts stderr "linearity: $message"
    exit 1
}

puts $spice quit
catch {close $spice}
close $log

puts "trim_code = $code"
puts "rejected = $rejected"
puts [format "dnl_carry_untrimmed_lsb = %.4f" [expr {abs($untrimmed)}]]
puts [format "dnl_carry_trimmed_lsb = %.4f" [expr {abs($trimmed)}]]
