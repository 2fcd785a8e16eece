#!/usr/bin/env tclsh
# Tone SFDR on the transistors and on the model

source [file join [file dirname [info script]] .. tcl tone.tcl]
source [file join [file dirname [info script]] .. tcl model.tcl]
source [file join [file dirname [info script]] .. tcl spectrum.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($name)]} {
        puts stderr "tone: $name is not set"
        exit 2
    }
}
set directory $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set vdd $::env(SIGNOFF_VDD)
set temp $::env(SIGNOFF_TEMP)

# 13 cycles in 128 samples, 10.16 MHz at 100 MS/s
set samples 128
set cycles 13
set signalBin $cycles

# Ten warm-up samples, about one period of the tone, are played first and dropped. They carry the
# tone's own codes, so the first kept sample follows the same code history as every other.
set warmup 10

proc fail {message} {
    puts stderr "tone: $message"
    exit 1
}

proc finite_sfdr {what result} {
    lassign $result sfdr spur
    if {![string is double -strict $sfdr] || abs($sfdr) == Inf} {
        error "$what SFDR \"$sfdr\" is not a finite number"
    }
    return $result
}

# Extract the model of this die and play the tone on it
# The model goes first because it takes seconds and catches a broken tool before the long deck.
puts "tone: model parameters at $temp C, $vdd V"
if {[catch {
    set params [model::extract $directory $header $netlist tone $vdd $temp]
    puts "tone: model run"
    set tables [model::run $params 16 $directory $samples $cycles $warmup]
    set modelRecord [spectrum::read_record [dict get $tables tone] $samples]
    lassign [finite_sfdr model [spectrum::sfdr $modelRecord $signalBin]] modelSfdr modelSpur

    # Build the static record of the kept codes from the bit weights of the same die
    set codes [tone::codes $samples $cycles $warmup]
    set staticRecord [tone::static_record [lrange $codes $warmup end] [tone::read_weights $params]]
} message]} {
    fail $message
}
puts [format "tone: model %.2f dBc" $modelSfdr]

# Play the same codes on the transistors
set deck [file join $directory tone.sp]
set wave [file join $directory tone_wave.txt]
puts [format "tone: transistor deck of %d codes over %.0f ns" [llength $codes] [expr {[tone::stop_time [llength $codes]] * 1e9}]]
if {[catch {
    tone::write_deck $deck $header $netlist tone $codes $wave
    set started [clock milliseconds]
    set cpu [tone::run_deck $deck [file join $directory tone.log] $wave]
    set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "tone: deck took %.0f s of analysis CPU time, %.0f s in all" $cpu $elapsed]

    # Average each clock period and take the spectrum
    set record [tone::record $wave $vdd [llength $codes] $warmup $samples]
    tone::write_record [file join $directory tone_transistor.txt] $record
    lassign [finite_sfdr transistor [spectrum::sfdr $record $signalBin]] sfdr spur

    # Fit the static record to the transistor record and take the spur of what is left
    # The static record carries a least-squares gain and offset onto the transistor record's uA,
    # which leaves its SFDR as it was and keeps scale and offset out of the residue.
    lassign [spectrum::dynamic_spur $record $staticRecord $signalBin] dynamicSpur dynamicBin gain offset
    if {![string is double -strict $dynamicSpur] || abs($dynamicSpur) == Inf} {
        error "dynamic spur \"$dynamicSpur\" is not a finite number"
    }
    set scaled [lmap value $staticRecord {expr {$gain * $value + $offset}}]
    tone::write_record [file join $directory tone_static.txt] $scaled
    lassign [finite_sfdr static [spectrum::sfdr $scaled $signalBin]] staticSfdr staticSpur
} message]} {
    fail $message
}

puts [format "tone: largest spur in bin %d on the transistors, in bin %d on the model and in bin %d on the static record" \
    $spur $modelSpur $staticSpur]
puts [format "tone: static record fitted with gain %.6f and offset %.4f uA" $gain $offset]
puts [format "tone: transistors less static record, largest spur in bin %d" $dynamicBin]
puts [format "sfdr_transistor_dbc = %.2f" $sfdr]
puts [format "sfdr_model_dbc = %.2f" $modelSfdr]
puts [format "sfdr_difference_db = %.2f" [expr {abs($modelSfdr - $sfdr)}]]
puts [format "sfdr_static_dbc = %.2f" $staticSfdr]
puts [format "dynamic_spur_dbc = %.2f" $dynamicSpur]
