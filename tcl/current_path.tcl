# Static current path under ngspice

namespace eval ::current_path {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable blocks {pecarry_bias pecarry_lsb pecarry_trim pecarry_ota pecarry_msb pecarry_switch pecarry_switchw pecarry_driver}
    variable clockedBlocks [concat $blocks {pecarry_latch pecarry_clkbuf}]
    variable spice ""
    variable log ""
    variable supply ""
    variable behavior hsa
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
# Each driver's Q and QB and each trim input come from a bench source through 100 ohm, which the
# readings alter between VSS and the supply.
proc ::current_path::write_deck {deck header netlist label} {
    variable blocks

    set out [open $deck w]
    puts $out "* Pecarry static current path"
    write_includes $out $header $netlist $blocks $label
    write_core $out
    puts $out {rp OUTP 0 100
rn OUTN 0 100
.options reltol=1e-6 vntol=1e-9 abstol=1e-13
}

    # drivers and switches of the macro
    set q [lmap bit [Bits] {string cat Q $bit}]
    set qb [lmap bit [Bits] {string cat QB $bit}]
    set x [lmap bit [Bits] {string cat X $bit}]
    puts $out "xsteer VDD 0 VH $q $qb $x OUTP OUTN pecarry_steer"
    puts $out ".nodeset v(xsteer.VW)={vdd-0.7}"

    # driver inputs at code 0
    puts $out "* Driver inputs"
    foreach bit [Bits] {
        puts $out "vq$bit QS$bit 0 dc 0\nrq$bit QS$bit Q$bit 100"
        puts $out "vqb$bit QBS$bit 0 dc {vdd}\nrqb$bit QBS$bit QB$bit 100"
    }

    # trim inputs at code 16
    puts $out "* Trim inputs"
    for {set bit 0} {$bit < 5} {incr bit} {
        puts $out "vt$bit TS$bit 0 dc [expr {$bit == 4 ? "{vdd}" : 0}]\nrt$bit TS$bit T$bit 100"
    }
    puts $out ".end"
    close $out
}

proc ::current_path::Bits {} {
    return {0 1 2 3 4 5 6 7 8 9}
}

# Start one ngspice on a deck
proc ::current_path::start {deck logPath} {
    variable spice
    variable log
    set spice [open [list |ngspice -p $deck 2>@1] r+]
    fconfigure $spice -buffering line
    set log [open $logPath w]

    # Check the start-up file of the sign-off run
    # Without it ngspice reads the kit's mismatch in another mode and draws another die.
    variable behavior
    set lines [send [list "echo compatibility \$ngbehavior"]]
    if {[lsearch -regexp $lines "^compatibility $behavior\$"] < 0} {
        stop
        error "ngspice runs without compatibility mode $behavior, so its die would differ from the sign-off run"
    }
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
    variable supply
    if {$supply eq ""} {
        error "the supply is not set"
    }
    set commands {}
    foreach bit [Bits] {
        set high [expr {($code >> $bit) & 1}]
        lappend commands "alter vq$bit dc=[expr {$high ? $supply : 0}]" "alter vqb$bit dc=[expr {$high ? 0 : $supply}]"
    }
    return $commands
}

# Drive the trim inputs with code k
proc ::current_path::trim_commands {k} {
    variable supply
    set commands {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend commands "alter vt$bit dc=[expr {($k >> $bit) & 1 ? $supply : 0}]"
    }
    return $commands
}

# Read the differential output current of one code, in amperes
proc ::current_path::measure_code {code} {
    return [read_output [code_commands $code] $code]
}

# Apply the commands of one code and read the differential output current
proc ::current_path::read_output {commands code} {
    set lines [send [concat $commands {op {print v(outp) v(outn)} {destroy all}}]]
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
# The trim inputs follow the new supply at the code they held.
proc ::current_path::set_conditions {vdd temp {k 16}} {
    variable supply
    set supply $vdd
    send [concat [list "alter vdd dc=$vdd" "option temp=$temp"] [trim_commands $k]]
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
