# Results table tests

package require tcltest
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
source [file join $testDirectory .. tcl results.tcl]

proc write_log {name text} {
    return [makeFile $text $name]
}

set goodLog {ripple tt: output_ua=1023.7, error_lsb=0.23597, vss_error_lsb=0.22357
row supply_ripple, met on the schematic: 0.235968 LSB (at most 0.5) at tt
row vss_ripple, met on the schematic: 0.22357 LSB (at most 0.5) at tt
Not a sign-off. Schematic of pecarry_bias; runs in build/main/ripple/spec}

test read-1 {a log gives its figures and its rows with unit and limit} -body {
    lassign [results::read_log [write_log good.log $goodLog]] figures rows
    list [dict get $figures vss_error_lsb] [dict get $rows vss_ripple]
} -result {{ripple tt 0.22357} {0.22357 LSB {at most 0.5} tt {met on the schematic}}}

test read-2 {a lower limit and a range are kept as printed} -body {
    lassign [results::read_log [write_log limits.log "function tt: full_scale_ua=1023.7
row full_scale, met on the schematic: 1023.7 uA (972 to 1074) at tt
row ota_phase_margin, missed on the schematic: 41.5 deg (at least 55) at ss_cold"]] figures rows
    list [lindex [dict get $rows full_scale] 2] [dict get $rows ota_phase_margin]
} -result {{972 to 1074} {41.5 deg {at least 55} ss_cold {missed on the schematic}}}

test read-3 {a garbled row line fails} -body {
    results::read_log [write_log garbled.log "ripple tt: error_lsb=0.2\nrow supply_ripple, met: 0.2 LSB at tt"]
} -returnCodes error -match glob -result {*unreadable row line*}

test read-4 {a garbled figure fails} -body {
    results::read_log [write_log figure.log "ripple tt: error_lsb=0.2, peak"]
} -returnCodes error -match glob -result {*unreadable figure*}

test read-5 {a log without figures fails} -body {
    results::read_log [write_log empty.log "Not a sign-off."]
} -returnCodes error -match glob -result {*no figures were printed}

test unit-1 {units follow the ending of the name, the longer ending first} -body {
    list [results::unit sfdr_dbc] [results::unit sfdr_difference_db] [results::unit glitch_area_pvs] \
        [results::unit headroom_v] [results::unit trim_code]
} -result {dBc dB {pV s} V {}}

cleanupTests
