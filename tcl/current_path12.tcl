# Pecarry12 static current path

source [file join [file dirname [info script]] current_path.tcl]

namespace eval ::current_path12 {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable blocks {pecarry12_bias pecarry12_lsb pecarry12_mid pecarry12_trim pecarry12_msb pecarry_ota pecarry_switch pecarry_driver}
    variable bitCount 12
    variable trimPins 21
    variable supply ""
}

proc ::current_path12::Bits {} {
    variable bitCount
    set bits {}
    for {set bit 0} {$bit < $bitCount} {incr bit} {
        lappend bits $bit
    }
    return $bits
}

proc ::current_path12::Names {prefix count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

# Write the deck of one die
# The core comes first, so that under mismatch every deck of a run draws the same devices. Each
# driver's Q and QB and each trim pin come from a bench source through 100 ohm.
proc ::current_path12::write_deck {deck header netlist label} {
    variable root
    variable blocks
    variable bitCount
    variable trimPins

    set out [open $deck w]
    puts $out "* Pecarry12 static current path"
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    puts $out ".include $header"
    puts $out ".include $netlist"
    foreach block $blocks {
        if {![regexp -nocase -line "^\\s*\\.subckt\\s+$block\\s" $text]} {
            puts "$label: $block from its schematic"
            puts $out ".include [file join $root spice $block.spice]"
        }
    }
    puts $out ".include [file join $root spice pecarry12_dac.spice]"

    # supply, reference and core
    set t [Names T $trimPins]
    set x [Names X $bitCount]
    puts $out "
vdd VDD 0 {vdd}
iref VDD IREF 10u
rref IREF 0 20meg
cref IREF 0 0.5p
xcore VDD 0 IREF $t VREG1 VREG1 VREG2 VREG2 VBPC VH $x pecarry12_core
.nodeset v(IREF)=0.89 v(xcore.VBP1)={vdd-1.0} v(VBPC)={vdd-1.23} v(xcore.TOP1)=0.72 v(xcore.TOP2)={vdd-1.05}
.nodeset v(xcore.TOP3)=0.72 v(xcore.TOP4)={vdd-1.05} v(xcore.DM1)=0.165 v(xcore.DM2)=0.165
.nodeset v(xcore.DM3)=0.165 v(xcore.DM4)=0.165 v(VREG1)=0.72 v(VREG2)=0.73 v(VH)=0.9
.nodeset v(X0)=0.45 v(X1)=0.45 v(X2)=0.45 v(X3)=0.45 v(X4)=0.7 v(X5)=0.7 v(X6)=0.7 v(X7)=0.7 v(X8)=0.7 v(X9)=0.7 v(X10)=0.7 v(X11)=0.7
rp OUTP 0 100
rn OUTN 0 100
.options reltol=1e-6 vntol=1e-9 abstol=1e-13
"

    # drivers and switches of the macro
    puts $out "xsteer VDD 0 VH [Names Q $bitCount] [Names QB $bitCount] $x OUTP OUTN pecarry12_steer"

    # driver inputs at code 0
    puts $out "* Driver inputs"
    foreach bit [Bits] {
        puts $out "vq$bit QS$bit 0 dc 0\nrq$bit QS$bit Q$bit 100"
        puts $out "vqb$bit QBS$bit 0 dc {vdd}\nrqb$bit QBS$bit QB$bit 100"
    }

    # trim pins at the zero codes
    puts $out "* Trim inputs"
    for {set pin 0} {$pin < $trimPins} {incr pin} {
        set high [expr {$pin in {4 9 14 20}}]
        puts $out "vt$pin TS$pin 0 dc [expr {$high ? "{vdd}" : 0}]\nrt$pin TS$pin T$pin 100"
    }
    puts $out ".end"
    close $out
}

# Steer each bit of a code
proc ::current_path12::code_commands {code} {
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

# Drive the trim pins from a list of 0/1 levels, T0 first
proc ::current_path12::pin_commands {levels} {
    variable supply
    variable trimPins
    if {[llength $levels] != $trimPins} {
        error "expected $trimPins trim levels, got [llength $levels]"
    }
    set commands {}
    set pin 0
    foreach level $levels {
        lappend commands "alter vt$pin dc=[expr {$level ? $supply : 0}]"
        incr pin
    }
    return $commands
}

# Read the differential output current of one code, in amperes
proc ::current_path12::measure_code {code} {
    return [current_path::read_output [code_commands $code] $code]
}

# Apply trim pin levels and read each code, as a code/current dict
proc ::current_path12::measure {codes levels} {
    current_path::send [pin_commands $levels]
    set table [dict create]
    foreach code $codes {
        dict set table $code [measure_code $code]
    }
    return $table
}

# Read code 0 and each bit alone
proc ::current_path12::bit_currents {levels} {
    set codes [list 0]
    foreach bit [Bits] {
        lappend codes [expr {1 << $bit}]
    }
    set table [measure $codes $levels]
    set zero [dict get $table 0]
    set weights {}
    foreach bit [Bits] {
        lappend weights [expr {[dict get $table [expr {1 << $bit}]] - $zero}]
    }
    return [list $zero $weights]
}

# Set supply and temperature, keeping the trim levels
proc ::current_path12::set_conditions {vdd temp levels} {
    variable supply
    set supply $vdd
    current_path::send [concat [list "alter vdd dc=$vdd" "option temp=$temp"] [pin_commands $levels]]
}
