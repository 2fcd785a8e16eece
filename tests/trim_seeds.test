# Trim seeds page tests

package require tcltest
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
source [file join $testDirectory .. tcl trim_procedure.tcl]
source [file join $testDirectory .. tcl trim_seeds.tcl]
set trim_procedure::echo 0
set caseDirectory [file join $testDirectory cases trim_seeds]

proc approx {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > 1e-9} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

# Synthetic die, as in the trim procedure tests
proc die {parameters codes k} {
    set model [dict merge {carry 0.0 step 0.25} $parameters]
    dict with model {}
    set upper [expr {32.0 + $carry + ($k - 16) * $step}]
    set table {}
    foreach code $codes {
        dict set table $code [expr {(0.02 + ($code & 31) + ($code >> 5) * $upper) * 1e-6}]
    }
    return $table
}

proc failing_reading {codes k} {
    error "tester timeout"
}

# Write the log that the procedure would print for one seed
proc seed_log {seed measure} {
    set die tt_seed_$seed
    set result [trim_procedure::run $die $measure]
    set lines [list "die $die at 25 C, 1.8 V" {*}[dict get $result log]]
    lappend lines "trim_procedure: bin [dict get $result bin], trim code [dict get $result code]"
    lappend lines {*}[trim_procedure::figures $result]
    return [join $lines \n]\n
}

# Lay out logs as signoff does, one folder a sample
proc make_run {name logs} {
    set folder [makeDirectory $name]
    file delete -force $folder
    set sample 0
    foreach text $logs {
        incr sample
        set directory [file join $folder spec trim_procedure tt_sample_$sample]
        file mkdir $directory
        set channel [open [file join $directory command.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

proc log_file {name text} {
    return [makeFile $text $name]
}

set passing [seed_log 1 {die {carry 1.3}}]
set twoPass [seed_log 2 {die {carry 2.0 step 0.27}}]
set outside [seed_log 3 {die {carry -3.95}}]
set noReading [seed_log 4 failing_reading]

# Reading logs
test read-1 {real log gives seed, bin, code, figures and passes} -body {
    set die [trim_seeds::read_log [file join $caseDirectory tt_seed_2.log]]
    list [dict get $die corner] [dict get $die seed] [dict get $die bin] [dict get $die code] \
        [dict get $die figures] [lmap pass [dict get $die passes] {dict get $pass code}] \
        [lmap pass [dict get $die passes] {dict get $pass carry}]
} -result {tt 2 PASS 17 {trim_code 17 rejected 0 dnl_carry_untrimmed_lsb 0.1883 dnl_carry_trimmed_lsb 0.0507} {16 17} {-0.1883 +0.0507}}

test read-2 {two-pass log keeps the carry of every pass} -body {
    set die [trim_seeds::read_log [log_file two.log $twoPass]]
    lmap pass [dict get $die passes] {dict get $pass carry}
} -match approx -result {2.0 -0.16 0.11}

test read-3 {rejected reading has a bin and no carry figures} -body {
    set die [trim_seeds::read_log [log_file none.log $noReading]]
    list [dict get $die bin] [dict get $die code] [trim_seeds::figure $die dnl_carry_trimmed_lsb]
} -result {REJECT_READING 16 {}}

test read-4 {garbled figure fails} -body {
    trim_seeds::read_log [log_file garbled.log [string map {"dnl_carry_trimmed_lsb = 0.0500" "dnl_carry_trimmed_lsb = n/a"} $passing]]
} -returnCodes error -match glob -result {*figure dnl_carry_trimmed_lsb is not a number*}

test read-5 {log cut before its bin line fails} -body {
    trim_seeds::read_log [log_file cut.log [join [lrange [split $twoPass \n] 0 2] \n]]
} -returnCodes error -match glob -result {*no bin line*}

test read-6 {unknown line fails} -body {
    trim_seeds::read_log [log_file stray.log "$passing    while executing\n"]
} -returnCodes error -match glob -result {*unreadable line*}

test read-7 {missing log fails} -body {
    trim_seeds::read_log [file join $caseDirectory no_such.log]
} -returnCodes error -match glob -result {*no such log}

test read-8 {figures that contradict the bin line fail} -body {
    trim_seeds::read_log [log_file contradict.log [string map {"rejected = 0" "rejected = 1"} $passing]]
} -returnCodes error -match glob -result {*does not fit bin PASS}

test read-9 {log of another die in the middle fails} -body {
    trim_seeds::read_log [log_file mixed.log [string map {"die tt_seed_2 pass 1" "die tt_seed_5 pass 1"} $twoPass]]
} -returnCodes error -match glob -result {*die tt_seed_5 in the log of die tt_seed_2}

test read-10 {log without its test conditions fails} -body {
    trim_seeds::read_log [log_file bare.log [join [lrange [split $passing \n] 1 end] \n]]
} -returnCodes error -match glob -result {*no die line with the test conditions}

# Spread
proc fake_die {seed trimmed} {
    return [dict create seed $seed bin PASS figures [dict create dnl_carry_trimmed_lsb $trimmed]]
}

test spread-1 {worst is found with the larger value second} -body {
    set spread [trim_seeds::spread [list [fake_die 1 0.3] [fake_die 2 0.6]] dnl_carry_trimmed_lsb]
    list [dict get $spread worst] [dict get $spread seed]
} -result {0.6 2}

test spread-2 {worst is found with the larger value first} -body {
    set spread [trim_seeds::spread [list [fake_die 1 0.6] [fake_die 2 0.3]] dnl_carry_trimmed_lsb]
    list [dict get $spread worst] [dict get $spread seed]
} -result {0.6 1}

test spread-3 {counts above 0.5 and 0.7 LSB skip dice without a figure} -body {
    set dice [list [fake_die 1 0.45] [fake_die 2 0.55] [fake_die 3 0.75] \
        [dict create seed 4 bin REJECT_READING figures {}] [fake_die 5 0.5]]
    set spread [trim_seeds::spread $dice dnl_carry_trimmed_lsb]
    list [dict get $spread counted] [dict get $spread above]
} -result {4 {2 1}}

test misses-1 {rejected dice and passing dice above 0.7 LSB are listed} -body {
    set dice [list [fake_die 1 0.2] [fake_die 2 0.71] [dict create seed 3 bin REJECT_SPAN figures {dnl_carry_trimmed_lsb 0.1}]]
    lmap die [trim_seeds::misses $dice] {dict get $die seed}
} -result {2 3}

test steps-1 {trim step is taken between the first two readings of each die} -body {
    set dice [lmap text [list $passing $twoPass $outside $noReading] {
        trim_seeds::read_log [log_file step.log $text]
    }]
    trim_seeds::steps $dice
} -match approx -result {0.25 0.27}

# Collecting a run
test collect-1 {logs are read and sorted by seed} -body {
    set folder [make_run sorted [list $outside $passing $twoPass]]
    lmap die [trim_seeds::collect $folder 3] {dict get $die seed}
} -result {1 2 3}

test collect-2 {fewer logs than samples fail} -body {
    trim_seeds::collect [make_run short [list $passing $twoPass]] 3
} -returnCodes error -match glob -result {*2 logs found, 3 expected}

test collect-3 {one seed twice fails} -body {
    trim_seeds::collect [make_run twice [list $passing $passing]] 2
} -returnCodes error -match glob -result {*seed 1 appears twice}

# Writing the page
set command "signoff sim benches/trim_seeds.toml trim_procedure --corner tt --samples 4"

test write-1 {short run writes no page} -body {
    set page [file join [temporaryDirectory] short.md]
    file delete -force $page
    set code [catch {trim_seeds::write $page [make_run short [list $passing $twoPass]] $command 3}]
    list $code [file exists $page]
} -output {} -result {1 0}

test write-2 {garbled log writes no page} -body {
    set page [file join [temporaryDirectory] garbled.md]
    file delete -force $page
    set broken [string map {"trim_code = 9" "trim_code = nine"} $twoPass]
    set code [catch {trim_seeds::write $page [make_run broken [list $passing $broken]] $command 2}]
    list $code [file exists $page]
} -output {} -result {1 0}

test page-1 {page starts by naming its generator} -body {
    set dice [trim_seeds::collect [make_run all [list $passing $twoPass $outside $noReading]] 4]
    lindex [split [trim_seeds::page $dice $command] \n] 0
} -match glob -result {`make trim-seeds` generates this page with tcl/trim_seeds.tcl*}

test page-2 {page counts each bin} -body {
    set text [trim_seeds::page $dice $command]
    regexp -all -inline -line {^\| (PASS|REJECT_\w+) \| \d+ \|$} $text
} -result {{| PASS | 2 |} PASS {| REJECT_SPAN | 1 |} REJECT_SPAN {| REJECT_STEP | 0 |} REJECT_STEP {| REJECT_FINAL | 0 |} REJECT_FINAL {| REJECT_READING | 1 |} REJECT_READING}

test page-3 {page gives the worst carries and the counts above 0.5 and 0.7 LSB} -body {
    set text [trim_seeds::page $dice $command]
    regexp -all -inline -line {^\| (Untrimmed|Trimmed) \|.*$} $text
} -result {{| Untrimmed | 3 | 3.9500 LSB | 3 | 3 | 3 |} Untrimmed {| Trimmed | 3 | 3.9500 LSB | 3 | 1 | 1 |} Trimmed}

test page-4 {page lists the rejected seeds with their passes} -body {
    set text [trim_seeds::page $dice $command]
    regexp -all -inline -line {^\| [34] \|.*$} $text
} -result {{| 3 | REJECT_SPAN | 16 | 3.9500 | 3.9500 | code 16 at -3.9500 LSB1 | reject (needed trim code 31.80 outside 0..31) |} {| 4 | REJECT_READING | 16 | none | none | code 16 with no reading | reject |}}

test page-5 {page of passing seeds says that none is listed} -body {
    set goodDice [trim_seeds::collect [make_run good [list $passing $twoPass]] 2]
    set text [trim_seeds::page $goodDice $command]
    list [string match "*No seed was rejected, and every trimmed carry is within 0.7 LSB.*" $text] \
        [string match "*| Seed | Bin |*" $text]
} -result {1 0}

test page-6 {page tells how many passes the passing dice took} -body {
    set text [trim_seeds::page $dice $command]
    string match "*Of the 2 dice that passed, 0 dice kept code 16, 1 die needed one trim pass and 1 die needed two. Their trim codes run from 9 to 11.*" $text
} -result 1

test page-7 {page gives the range of the measured trim step} -body {
    set text [trim_seeds::page $dice $command]
    string match "*ran from 0.250 to 0.270 LSB1 a code over the 2 dice that took a pass.*" $text
} -result 1

test page-8 {page gives the command and the seed range} -body {
    set text [trim_seeds::page $dice $command]
    list [string match "*\n    $command\n*" $text] [string match "*The seeds are 1 to 4,*" $text]
} -result {1 1}

test page-9 {dice trimmed under other conditions fail} -body {
    set hot [string map {"at 25 C, 1.8 V" "at 110 C, 1.62 V"} $outside]
    set mixed [lmap text [list $passing $hot] {trim_seeds::read_log [log_file mixed.log $text]}]
    trim_seeds::page $mixed $command
} -returnCodes error -match glob -result {dice were trimmed under different conditions*}

test commit-1 {the page names the commit of its runs, and a dirty tree as such} -body {
    list [string match "*runs were made on commit 5f7ed69 with this command*" [trim_seeds::page $goodDice $command 5f7ed69]] \
        [string match "*made on commit 5f7ed69 with uncommitted changes with this command*" [trim_seeds::page $goodDice $command 5f7ed69-dirty]] \
        [string match "*on commit*" [trim_seeds::page $goodDice $command]]
} -result {1 1 0}

cleanupTests
