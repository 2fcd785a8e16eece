# Crossings page tests

package require tcltest
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
source [file join $testDirectory .. tcl crossings.tcl]

# Logs of real runs, in the form that the crossings target writes
# ota_stb.ss_cold_lo asks for a corner that does not exist. function.tt is a run of the project's
# own configuration, kept for its missed memory row.
set logDirectory [file join $testDirectory cases crossings]

proc case_log {name} {
    global logDirectory
    return [file join $logDirectory $name.log]
}

proc case_run {name} {
    return [crossings::read_run [case_log $name]]
}

# Write a made-up log in the scratch folder
proc scratch_log {name lines} {
    return [makeFile [join $lines \n] $name.log]
}

set sampleHeader {$ signoff sim benches/crossings.toml ota_stb --corner ss_cold_low}
set sampleSummary {ota_stb ss_cold_low: pair_margin_v=0.46436, tail_margin_v=0.26237, phase_margin_deg=75.357}
set sampleRow {row ota_phase_margin, met on the schematic: 75.3574 deg (at least 55) at ss_cold_low}
set sampleFooter {Not a sign-off. Schematic of pecarry_switch; runs in build/crossings/ota_stb.ss_cold_low/spec}

# Real logs
test read-1 {a passing run gives its bench, corner, figures and row} -body {
    set run [case_run ota_stb.ss_cold_low]
    set row [lindex [dict get $run rows] 0]
    list [dict get $run bench] [dict get $run corner] [dict get $run status] \
        [dict get $run figures] [dict get $row name] [dict get $row value] [dict get $row unit] \
        [dict get $row limit] [dict get $row status] [crossings::failed $run]
} -result {ota_stb ss_cold_low 0 {pair_margin_v 0.46436 tail_margin_v 0.26237 ugf_hz 5.0461e+06 phase_at_ugf -104.64 phase_margin_deg 75.357 loop_gain_db 47.51} ota_phase_margin 75.3574 deg {at least 55} {met on the schematic} 0}

test read-2 {linearity without mismatch has figures and no row} -body {
    set run [case_run linearity.ff_hot_1v62_low]
    list [dict get $run samples] [dict get $run figures] [llength [dict get $run rows]] [crossings::failed $run]
} -result {{--samples 0} {trim_code 16 rejected 0 dnl_carry_untrimmed_lsb 0.0966 dnl_carry_trimmed_lsb 0.0966} 0 0}

test read-3 {an unknown corner is a failed run with the error as its reason} -body {
    set run [case_run ota_stb.ss_cold_lo]
    list [dict get $run status] [dict get $run figures] [dict get $run fault] [crossings::failed $run]
} -result {2 {} {there is no corner ss_cold_lo; there are tt, ss_cold, ff_hot, ss_cold_low, ff_hot_1v62_low, ff_hot_1v62_high, ss_hot_1v62} 1}

test read-4 {a missed row keeps its value, limit and status} -body {
    set run [case_run function.tt]
    set rows {}
    foreach row [dict get $run rows] {
        lappend rows [list [dict get $row name] [dict get $row value] [dict get $row status]]
    }
    list [dict get $run status] $rows [crossings::failed $run]
} -result {1 {{function_tt 0.299965 {met on the schematic}} {function 0.299965 {met on the schematic}} {full_scale 1024.52 {met on the schematic}} {memory 0.489273 {missed on the schematic}}} 1}

test read-5 {a figure printed as a range is kept as printed} -body {
    lrange [dict get [case_run function.tt] figures] 0 1
} -result {sample -0.10251..0.1025}

test table-1 {one corner's runs give a known table} -body {
    set runs [lmap name {ota_stb.ss_cold_low linearity.ss_cold_low settling.ss_cold_low} {case_run $name}]
    join [crossings::corner_tables $runs] \n
} -result {| Run | Row | Value | Limit | Status |
|---|---|---|---|---|
| ota_stb | ota_phase_margin | 75.3574 deg | at least 55 | met on the schematic |
| linearity | none | | | no row at this corner |
| settling | settling | 4.07244 ns | at most 6 | met on the schematic |

| Run | Figures as printed | Exit status |
|---|---|---|
| ota_stb | pair_margin_v=0.46436, tail_margin_v=0.26237, ugf_hz=5.0461e+06, phase_at_ugf=-104.64, phase_margin_deg=75.357, loop_gain_db=47.51 | 0 |
| linearity | trim_code=16, rejected=0, dnl_carry_untrimmed_lsb=0.0156, dnl_carry_trimmed_lsb=0.0156 | 0 |
| settling | edge_rise=6.5e-08, edge_fall=1.65e-07, final_high=0.10255, final_low=-0.10255, settle_rise_ns=4.0708, settle_fall_ns=4.0724, settle_ns=4.0724 | 0 |}

test table-2 {a run that printed no figure is a line of its table} -body {
    join [crossings::corner_tables [list [case_run ota_stb.ss_cold_lo]]] \n
} -result {| Run | Row | Value | Limit | Status |
|---|---|---|---|---|
| ota_stb | none | | | no figure |

| Run | Figures as printed | Exit status |
|---|---|---|
| ota_stb | failed: there is no corner ss_cold_lo; there are tt, ss_cold, ff_hot, ss_cold_low, ff_hot_1v62_low, ff_hot_1v62_high, ss_hot_1v62 | 2 |}

test table-3 {a missed row shows its limit and status as printed} -body {
    lindex [crossings::corner_tables [list [case_run function.tt]]] 5
} -result {| function | memory | 0.489273 LSB | at most 0.1 | missed on the schematic |}

test page-1 {the page says how it was made and counts the failures} -body {
    set names {ota_stb.ss_cold_low linearity.ss_cold_low settling.ss_cold_low ota_stb.ff_hot_1v62_low
        linearity.ff_hot_1v62_low ota_stb.ss_cold_lo function.tt}
    set lines [split [crossings::page [lmap name $names {case_run $name}]] \n]
    list [lindex $lines 0] [string range [lindex $lines 2] 0 65] [lindex $lines 6] \
        [lsearch -all -inline -glob $lines "## *"]
} -result {{# Pecarry at the crossings} {`make crossings` generated this page from what `signoff sim` print} {2 of the 7 runs failed or printed no figure, and 1 of the 7 rows missed the limit or gave no value.} {{## ss_cold_low} {## ff_hot_1v62_low} {## ss_cold_lo} {## tt}}}

test page-2 {the script writes the page from logs} -setup {
    set output [file join [temporaryDirectory] crossings.md]
    file delete $output
} -body {
    exec tclsh [file join $testDirectory .. tcl crossings.tcl] $output \
        [case_log ota_stb.ss_cold_low] [case_log linearity.ss_cold_low]
    set channel [open $output]
    set text [read $channel]
    close $channel
    list [string match "*| ota_stb | ota_phase_margin | 75.3574 deg | at least 55 | met on the schematic |*" $text] \
        [string match "*0 of the 2 runs failed*" $text]
} -cleanup {
    file delete $output
} -result {1 1}

test page-3 {the page names the commit of its runs and says what the corner names mean} -body {
    set runs [list [case_run ota_stb.ss_cold_low]]
    set clean [crossings::page $runs 5f7ed69]
    set dirty [crossings::page $runs 5f7ed69-dirty]
    list [string match "*made by `signoff sim * on commit 5f7ed69.*" $clean] \
        [string match "*on commit 5f7ed69 with uncommitted changes.*" $dirty] \
        [string match "*on commit*" [crossings::page $runs]] \
        [string match "*CI also runs ss_cold_low*_low or _high is the corner of the resistors*" $clean]
} -result {1 1 0 1}

test page-4 {the script takes the commit before its output} -setup {
    set output [file join [temporaryDirectory] crossings.md]
    file delete $output
} -body {
    exec tclsh [file join $testDirectory .. tcl crossings.tcl] --commit abc1234 $output \
        [case_log ota_stb.ss_cold_low]
    set channel [open $output]
    set text [read $channel]
    close $channel
    string match "*on commit abc1234.*" $text
} -cleanup {
    file delete $output
} -result 1

test pairs-1 {a list that signoff cut short keeps its printed figures and the count it left out} -body {
    crossings::figure_pairs test.log "edge=5.5e-08, glitch_area_pvs=0.084948, delay_b7_rise_ps=721.3 and 6 more"
} -result {edge 5.5e-08 glitch_area_pvs 0.084948 delay_b7_rise_ps 721.3 ... {6 more}}

test pairs-2 {a cut short list anywhere but at its end fails} -body {
    crossings::figure_pairs test.log "edge=5.5e-08, glitch_area_pvs=0.084948 and 6 more, glitch_peak_lsb=17.4"
} -returnCodes error -match glob -result {*unreadable figure 'glitch_area_pvs=0.084948 and 6 more'*}

test result-1 {a unit of two words is read whole} -body {
    crossings::row_result test.log met "0.434728 pV s (at most 1) at ff_hot_1v62_high"
} -result {value 0.434728 unit {pV s} limit {at most 1} where ff_hot_1v62_high detail {}}

# Missing and garbled output
test garbled-1 {a missing log is an error} -body {
    crossings::read_run [file join $logDirectory settling.nowhere.log]
} -returnCodes error -match glob -result {*no such log}

test garbled-2 {no logs at all is an error} -body {
    crossings::main [file join [temporaryDirectory] crossings.md] {}
} -returnCodes error -result {no logs were given}

test garbled-3 {output without its command is an error} -body {
    crossings::read_run [scratch_log no_command [list $sampleSummary $sampleRow $sampleFooter {exit 0}]]
} -returnCodes error -match glob -result {*first line is not a signoff sim command*}

test garbled-4 {a log cut short before the exit status is an error} -body {
    crossings::read_run [scratch_log cut_short [list $sampleHeader $sampleSummary]]
} -returnCodes error -match glob -result {*cut short}

test garbled-5 {an unknown line is an error} -body {
    crossings::read_run [scratch_log unknown_line [list $sampleHeader {Traceback (most recent call last):} $sampleSummary $sampleRow $sampleFooter {exit 1}]]
} -returnCodes error -match glob -result {*line 2: unreadable line 'Traceback*}

test garbled-6 {a clean exit with no summary is an error, not an empty pass} -body {
    crossings::read_run [scratch_log silent [list $sampleHeader $sampleFooter {exit 0}]]
} -returnCodes error -match glob -result {*exited 0 but printed no summary*}

test garbled-7 {a summary of another corner is an error} -body {
    crossings::read_run [scratch_log other_corner [list $sampleHeader [string map {ss_cold_low tt} $sampleSummary] $sampleFooter {exit 0}]]
} -returnCodes error -match glob -result {*a run other than ota_stb at ss_cold_low*}

test garbled-8 {a broken figure list is an error} -body {
    crossings::read_run [scratch_log broken_figure [list $sampleHeader {ota_stb ss_cold_low: pair_margin_v=0.46436, tail margin 0.26} $sampleFooter {exit 0}]]
} -returnCodes error -match glob -result {*unreadable figure 'tail margin 0.26'*}

test garbled-9 {a row without a number is an error} -body {
    crossings::read_run [scratch_log broken_row [list $sampleHeader $sampleSummary {row ota_phase_margin, met on the schematic: about 75 deg} $sampleFooter {exit 0}]]
} -returnCodes error -match glob -result {*unreadable row result 'about 75 deg'}

test garbled-10 {a row of another corner is an error} -body {
    crossings::read_run [scratch_log row_corner [list $sampleHeader $sampleSummary [string map {"at ss_cold_low" "at tt"} $sampleRow] $sampleFooter {exit 0}]]
} -returnCodes error -match glob -result {*row ota_phase_margin is at another corner*}

test garbled-11 {a run that printed nothing and failed is a failed line, not a pass} -body {
    set run [crossings::read_run [scratch_log killed [list $sampleHeader {exit 137}]]]
    list [crossings::failed $run] [lindex [crossings::corner_tables [list $run]] 2] \
        [lindex [crossings::corner_tables [list $run]] end]
} -result {1 {| ota_stb | none | | | no figure |} {| ota_stb | failed: signoff printed no reason | 137 |}}

test garbled-12 {a garbled log leaves no page behind} -setup {
    set output [file join [temporaryDirectory] crossings.md]
    file delete $output
} -body {
    set code [catch {crossings::main $output [list [case_log ota_stb.ss_cold_low] [scratch_log cut [list $sampleHeader]]]}]
    list $code [file exists $output] [file exists $output.part]
} -result {1 0 0}

test garbled-13 {the script exits non-zero on a garbled log} -body {
    set log [scratch_log garbled_script [list $sampleHeader $sampleSummary]]
    catch {exec tclsh [file join $testDirectory .. tcl crossings.tcl] [file join [temporaryDirectory] page.md] $log} message options
    list [dict get $options -code] [string match "*cut short*" $message] [file exists [file join [temporaryDirectory] page.md]]
} -result {1 1 0}

cleanupTests
