# Static current path under ngspice

namespace eval ::current_path {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable switchWidths {0.42 0.42 0.64 1.25 2.5 5 10 20 40 80}
    variable blocks {pecarry_bias pecarry_lsb pecarry_trim pecarry_ota pecarry_msb pecarry_switch}
    variable spice ""
    variable log ""
}

# Include the models, the netlist and the schematic of every block the netlist lacks
# A configuration that lists one drawn block hands over only its extraction, so the rest of the
# current path comes from the project's schematics.
proc ::current_path::write_includes {out header netlist blocks label} {
    variable root
    puts $out ".include $header"
    puts $out ".include $netlist"
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    foreach block $blocks {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$block\\s" $text]} {
            puts "$label: $block from its schematic"
            puts $out ".include [file join $root spice $block.spice]"
        }
    }
    puts $out ".include [file join $root spice pecarry_dac.spice]"
}

# Write the supply, the reference and the analog core, with nodesets near the solution
# The core comes first in every deck, so that under mismatch each deck draws the same devices.
proc ::current_path::write_core {out} {
    puts $out {
vdd VDD 0 {vdd}
iref VDD IREF 10u
rref IREF 0 20meg
cref IREF 0 0.5p

xcore VDD 0 IREF T0 T1 T2 T3 T4 VREG VREG VBPC VH X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 pecarry_core
.nodeset v(IREF)=0.89 v(xcore.VBP1)={vdd-1.0} v(VBPC)={vdd-1.25} v(xcore.TOP1)=0.7 v(xcore.TOP2)={vdd-1.0}
.nodeset v(xcore.DM1)=0.2 v(xcore.DM2)=0.2 v(VREG)=0.72 v(VH)=0.8}
}

# Write the deck of one die
proc ::current_path::write_deck {deck header netlist label} {
    variable switchWidths
    variable blocks

    set out [open $deck w]
    puts $out "* Pecarry static current path"
    write_includes $out $header $netlist $blocks $label
    write_core $out
    puts $out {rp OUTP 0 100
rn OUTN 0 100
.options reltol=1e-6 vntol=1e-9 abstol=1e-13
}

    # Tie each switch gate through 100 ohm
    puts $out "* Switch gates, each tied through 100 ohm to VSS (on) or to the off-level rail VH"
    for {set bit 0} {$bit < 10} {incr bit} {
        puts $out "xsw$bit X$bit GP$bit GN$bit OUTP OUTN 0 pecarry_switch w=[lindex $switchWidths $bit]"
        puts $out "rgpon$bit GP$bit 0 100\nrgpoff$bit GP$bit VH 1e12"
        puts $out "rgnon$bit GN$bit 0 1e12\nrgnoff$bit GN$bit VH 100"
    }

    # Tie the trim inputs
    puts $out "* Trim inputs through 100 ohm"
    for {set bit 0} {$bit < 5} {incr bit} {
        puts $out "rtlow$bit T$bit 0 100\nrthigh$bit T$bit VDD 1e12"
    }
    puts $out ".end"
    close $out
}

# Start one ngspice on a deck
proc ::current_path::start {deck logPath} {
    variable spice
    variable log
    set spice [open [list |ngspice -p $deck 2>@1] r+]
    fconfigure $spice -buffering line
    set log [open $logPath w]
}

# Stop ngspice and close its log
proc ::current_path::stop {} {
    variable spice
    variable log
    if {$spice ne ""} {
        catch {puts $spice quit}
        catch {close $spice}
        set spice ""
    }
    if {$log ne ""} {
        close $log
        set log ""
    }
}

# Send commands and collect the output up to a marker
proc ::current_path::send {commands} {
    variable spice
    variable log
    if {$spice eq ""} {
        error "ngspice is not running"
    }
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

# Steer each bit of a code
proc ::current_path::code_commands {code} {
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

# Drive the trim inputs with code k
proc ::current_path::trim_commands {k} {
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
proc ::current_path::measure_code {code} {
    set lines [send [concat [code_commands $code] {op {print v(outp) v(outn)}}]]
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

# Apply trim code k and read each code, as a code/current dict
proc ::current_path::measure {codes k} {
    send [trim_commands $k]
    set table [dict create]
    foreach code $codes {
        dict set table $code [measure_code $code]
    }
    return $table
}

# Set supply and temperature
proc ::current_path::set_conditions {vdd temp} {
    send [list "alter vdd dc=$vdd" "alter rthigh0 1e12" "option temp=$temp"]
}

# Format a table in microamperes
proc ::current_path::format_table {table} {
    set items {}
    dict for {code current} $table {
        if {[string is double -strict $current]} {
            lappend items [format {%d:%.4f uA} $code [expr {$current * 1e6}]]
        } else {
            lappend items "$code:$current"
        }
    }
    return [join $items {, }]
}
