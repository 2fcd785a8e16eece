# Spectrum and SFDR tests

package require tcltest
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
source [file join $testDirectory .. tcl spectrum.tcl]
set casesDirectory [file join $testDirectory cases]
set pi [expr {acos(-1.0)}]

# Compare number lists to a tolerance
proc within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($want - $got) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch dB {within 0.01}
customMatch approx {within 1e-9}

# Build a record from {bin amplitude phase} sines
# A term at bin N/2 is the alternating sequence A cos(phase) (-1)^n.
proc tone {count terms {offset 0.0}} {
    global pi
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach {bin amplitude phase} $terms {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# Amplitude of a sine at a level in dBc below a carrier of amplitude 1
proc below {dbc} {
    return [expr {pow(10.0, $dbc / 20.0)}]
}

# Bin powers
test power-1 {a sine of amplitude 2 reads 2 in its bin and DC reads its square} -body {
    set powers [spectrum::power [tone 1000 {99 2.0 0.3} 3.0]]
    list [llength $powers] [lindex $powers 0] [lindex $powers 99] [lindex $powers 98] [lindex $powers 100]
} -match approx -result {501 9.0 2.0 0.0 0.0}

test power-2 {the Nyquist bin holds the mean square of an alternating record} -body {
    set samples {}
    for {set n 0} {$n < 8} {incr n} {
        lappend samples [expr {$n % 2 ? -0.5 : 0.5}]
    }
    spectrum::power $samples
} -match approx -result {0.0 0.0 0.0 0.0 0.25}

test power-3 {bins add up to the mean square of the record} -body {
    set samples [tone 1000 {99 1.0 0.0 198 0.01 1.0 433 0.002 2.0} 0.4]
    set total 0.0
    foreach binPower [spectrum::power $samples] {
        set total [expr {$total + $binPower}]
    }
    set square 0.0
    foreach sample $samples {
        set square [expr {$square + $sample * $sample}]
    }
    list $total [expr {$square / 1000}]
} -match approx -result [list [expr {0.16 + 0.5 + 0.5e-4 + 2e-6}] [expr {0.16 + 0.5 + 0.5e-4 + 2e-6}]]

# Record and window
# A pure tone read above 100 dBc shows that 99 cycles in 1000 samples leave no leakage with
# the rectangular window. The same 9.9 MHz tone in 1024 samples leaks far above the 60 dBc row.
test window-1 {pure tone at bin 99 of 1000 reads above 100 dBc} -body {
    set samples [tone 1000 {99 1.0 0.0} 0.25]
    set microseconds [lindex [time {lassign [spectrum::sfdr $samples 99] sfdr}] 0]
    puts "  pure tone: [format %.1f $sfdr] dBc in [format %.2f [expr {$microseconds * 1e-6}]] s"
    expr {$sfdr > 100}
} -result 1

test window-2 {the same tone over 1024 samples leaks below 60 dBc} -body {
    set samples {}
    for {set n 0} {$n < 1024} {incr n} {
        lappend samples [expr {sin(2.0 * $pi * 9.9e6 * $n / 100e6)}]
    }
    lassign [spectrum::sfdr $samples 101] sfdr
    puts "  non-coherent tone: [format %.1f $sfdr] dBc"
    expr {$sfdr < 60}
} -result 1

# Known spurs
test spur-1 {a -70.00 dBc spur at bin 198} -body {
    spectrum::sfdr [tone 1000 [list 99 1.0 0.0 198 [below -70.0] 0.7] 0.1] 99
} -match dB -result {70.0 198}

# A Nyquist term of amplitude a has power a^2, against 1/2 for the carrier.
test spur-2 {a -70.00 dBc spur at bin 500} -body {
    set amplitude [expr {sqrt(0.5 * pow(10.0, -7.0))}]
    spectrum::sfdr [tone 1000 [list 99 1.0 0.0 500 $amplitude [expr {$pi / 2}]] 0.1] 99
} -match dB -result {70.0 500}

test spur-3 {a spur of the opposite sign reads the same} -body {
    spectrum::sfdr [tone 1000 [list 99 1.0 0.0 198 [expr {-[below -70.0]}] 0.7]] 99
} -match dB -result {70.0 198}

test spur-4 {a spur twice as large reads 6.02 dB less} -body {
    lassign [spectrum::sfdr [tone 1000 [list 99 1.0 0.0 297 [below -70.0] 0.0]] 99] single
    lassign [spectrum::sfdr [tone 1000 [list 99 1.0 0.0 297 [expr {2 * [below -70.0]}] 0.0]] 99] double
    list $double [expr {$single - $double}]
} -match dB -result {63.98 6.02}

test spur-5 {a carrier of amplitude 1000 scales out} -body {
    spectrum::sfdr [tone 1000 [list 99 1000.0 0.0 198 [expr {1000 * [below -70.0]}] 0.0]] 99
} -match dB -result {70.0 198}

# Worst spur in both orders
test worst-1 {larger spur at the lower bin} -body {
    spectrum::sfdr [tone 1000 [list 99 1.0 0.0 198 [below -70.0] 0.0 297 [below -80.0] 0.0]] 99
} -match dB -result {70.0 198}

test worst-2 {larger spur at the higher bin} -body {
    spectrum::sfdr [tone 1000 [list 99 1.0 0.0 198 [below -80.0] 0.0 297 [below -70.0] 0.0]] 99
} -match dB -result {70.0 297}

test worst-3 {a spur below the carrier bin counts} -body {
    spectrum::sfdr [tone 1000 [list 99 1.0 0.0 3 [below -75.0] 0.0 401 [below -76.0] 0.0]] 99
} -match dB -result {75.0 3}

test worst-4 {DC is left out} -body {
    spectrum::sfdr [tone 1000 [list 99 1.0 0.0 198 [below -70.0] 0.0] 5.0] 99
} -match dB -result {70.0 198}

test worst-5 {a wrong signal bin reads a negative SFDR} -body {
    spectrum::sfdr [tone 1000 [list 99 1.0 0.0 198 [below -70.0] 0.0]] 198
} -match dB -result {-70.0 99}

test worst-6 {an exactly clean record reads Inf} -body {
    spectrum::sfdr {1.0 0.0 -1.0 0.0} 1
} -result {Inf 2}

# Quantised tone
# numpy.fft.rfft of the same 1000 codes gives 76.8714 dBc at bin 417, with 77.32 dBc at bin 491
# next. As a rough check, 10-bit quantisation (61.96 dB SNR) spread over 499 bins puts the mean
# bin at -88.9 dBc, and the largest of 499 such bins lies about 8 dB above the mean.
test quantised-1 {ideal 10-bit full-scale tone} -body {
    set samples [spectrum::read_record [file join $casesDirectory tone_quantised.txt] 1000]
    set result [spectrum::sfdr $samples 99]
    puts "  quantised tone: [format %.4f [lindex $result 0]] dBc at bin [lindex $result 1]"
    set result
} -match dB -result {76.8714 417}

test quantised-2 {the quantised tone spans every code} -body {
    set samples [spectrum::read_record [file join $casesDirectory tone_quantised.txt] 1000]
    list [tcl::mathfunc::min {*}$samples] [tcl::mathfunc::max {*}$samples]
} -match approx -result {-511.5 511.5}

# Fit of a reference record
test fit-1 {gain and offset of a scaled and shifted copy} -body {
    set reference [tone 128 {13 1.0 0.0 39 0.01 0.4}]
    spectrum::fit_line $reference [lmap x $reference {expr {2.5 * $x - 0.75}}]
} -match approx -result {2.5 -0.75}

test fit-2 {a quadrature term leaves the fitted gain alone} -body {
    set reference [tone 128 {13 1.0 0.0}]
    set samples [tone 128 [list 13 1.0 0.0 13 0.2 [expr {$pi / 2}]] 3.0]
    spectrum::fit_line $reference $samples
} -match approx -result {1.0 3.0}

test fit-3 {a flat reference fails} -body {
    spectrum::fit_line [tone 8 {} 1.0] [tone 8 {1 1.0 0.0}]
} -returnCodes error -result {the reference record is flat}

test fit-4 {records of different lengths fail} -body {
    spectrum::fit_line [tone 8 {1 1.0 0.0}] [tone 16 {1 1.0 0.0}]
} -returnCodes error -result {reference of 8 samples against a record of 16}

test fit-5 {a NaN in the reference fails} -body {
    spectrum::fit_line [lreplace [tone 8 {1 1.0 0.0}] 2 2 NaN] [tone 8 {1 1.0 0.0}]
} -returnCodes error -result {sample 2 "NaN" is not a finite number}

# Spur of the residue against a reference
# The record is a reference of another scale and offset plus a quadrature third harmonic, as the
# bit-node charge of a switch near triode adds one.
test dynamic-1 {a -70.00 dBc quadrature third harmonic over a scaled reference} -body {
    set reference [tone 128 [list 13 500.0 0.0 39 [expr {500 * [below -75.0]}] 0.0]]
    set samples [tone 128 [list 13 250.0 0.0 39 [expr {250 * [below -75.0]}] 0.0 \
        39 [expr {250 * [below -70.0]}] [expr {$pi / 2}]] 12.0]
    lassign [spectrum::dynamic_spur $samples $reference 13] spur bin gain offset
    list $spur $bin $gain $offset
} -match dB -result {-70.0 39 0.5 12.0}

# The quadrature term raises the record's signal by 0.04 dB.
test dynamic-2 {the signal bin of the residue is left out} -body {
    set reference [tone 128 {13 1.0 0.0}]
    set samples [tone 128 [list 13 1.0 0.0 13 [below -20.0] [expr {$pi / 2}] 5 [below -80.0] 0.0]]
    lrange [spectrum::dynamic_spur $samples $reference 13] 0 1
} -match dB -result {-80.04 5}

test dynamic-3 {the spur is read against the record's signal, not the reference's} -body {
    set reference [tone 128 {13 1.0 0.0}]
    set samples [tone 128 [list 13 4.0 0.0 39 [expr {4 * [below -70.0]}] 0.0]]
    lrange [spectrum::dynamic_spur $samples $reference 13] 0 1
} -match dB -result {-70.0 39}

test dynamic-4 {a residue of exactly zero reads -Inf} -body {
    spectrum::residue_spur {1.0 0.0 -1.0 0.0} {0.0 0.0 0.0 0.0} 1
} -result {-Inf 2}

test dynamic-5 {a record without signal fails} -body {
    spectrum::residue_spur [tone 8 {} 1.0] [tone 8 {2 1.0 0.0}] 1
} -returnCodes error -result {no signal in bin 1}

test dynamic-6 {a residue of another length fails} -body {
    spectrum::residue_spur [tone 8 {1 1.0 0.0}] [tone 6 {1 1.0 0.0}] 1
} -returnCodes error -result {residue of 6 samples against a record of 8}

test dynamic-7 {a signal bin outside the record fails} -body {
    spectrum::residue_spur [tone 8 {1 1.0 0.0}] [tone 8 {2 1.0 0.0}] 4
} -returnCodes error -result {signal bin "4" outside 1..3 for a record of 8 samples}

test dynamic-8 {an ideal 10-bit tone over its own static record leaves nothing} -body {
    set samples [spectrum::read_record [file join $casesDirectory tone_quantised.txt] 1000]
    lassign [spectrum::dynamic_spur $samples [lmap x $samples {expr {$x + 511.5}}] 99] spur
    expr {$spur < -250}
} -result 1

# Signal bin
test bin-1 {signal bin 0} -body {
    spectrum::sfdr [tone 1000 {99 1.0 0.0}] 0
} -returnCodes error -result {signal bin "0" outside 1..499 for a record of 1000 samples}

test bin-2 {signal bin at N/2} -body {
    spectrum::sfdr [tone 1000 {99 1.0 0.0}] 500
} -returnCodes error -match glob -result {signal bin "500" outside 1..499*}

test bin-3 {signal bin above N/2} -body {
    spectrum::sfdr [tone 1000 {99 1.0 0.0}] 501
} -returnCodes error -match glob -result {signal bin "501" outside 1..499*}

test bin-4 {signal bin not an integer} -body {
    spectrum::sfdr [tone 1000 {99 1.0 0.0}] 99.5
} -returnCodes error -match glob -result {signal bin "99.5" outside*}

test bin-5 {a flat record has no signal} -body {
    spectrum::sfdr [tone 1000 {} 1.0] 99
} -returnCodes error -result {no signal in bin 99}

test bin-6 {an all-zero record has no signal} -body {
    spectrum::sfdr [tone 1000 {}] 99
} -returnCodes error -result {no signal in bin 99}

# Bad records in memory
test record-1 {empty list} -body {
    spectrum::sfdr {} 1
} -returnCodes error -match glob -result {record of 0 samples*}

test record-2 {odd length} -body {
    spectrum::power {1.0 2.0 3.0 4.0 5.0}
} -returnCodes error -match glob -result {record of 5 samples*}

test record-3 {non-numeric sample} -body {
    spectrum::power {0.0 1.0 x 1.0}
} -returnCodes error -result {sample 2 "x" is not a finite number}

test record-4 {NaN sample} -body {
    spectrum::sfdr [lreplace [tone 8 {1 1.0 0.0}] 5 5 NaN] 1
} -returnCodes error -result {sample 5 "NaN" is not a finite number}

# Record files
proc case_record {name {length 1000}} {
    global casesDirectory
    return [spectrum::read_record [file join $casesDirectory $name] $length]
}

test file-1 {empty record} -body {
    case_record tone_empty.txt
} -returnCodes error -match glob -result {*tone_empty.txt: empty record}

test file-2 {truncated record} -body {
    case_record tone_truncated.txt
} -returnCodes error -match glob -result {*tone_truncated.txt: sample 600 missing (600 of 1000 read)}

test file-3 {garbled record names the file and line} -body {
    case_record tone_garbled.txt
} -returnCodes error -match glob -result {*tone_garbled.txt line 304: garbled line "300 ERR" (value "ERR" is not a finite number)}

test file-4 {a record longer than asked for} -body {
    case_record tone_quantised.txt 999
} -returnCodes error -match glob -result {*tone_quantised.txt line 1003: index 999 past the end of a 999-sample record}

# Malformed lines
proc read_text {text length} {
    set path [makeFile $text record.txt]
    try {
        return [spectrum::read_record $path $length]
    } finally {
        removeFile record.txt
    }
}

test line-1 {comments, blank lines, any order and float formats} -body {
    read_text "# header\n\n2 -3.5e-1\n  0   1  \n3 2.0E+00\n1 0.25\n# tail" 4
} -match approx -result {1.0 0.25 -0.35 2.0}

test line-2 {duplicated index} -body {
    read_text "0 0.0\n1 1.0\n1 1.5\n2 2.0" 3
} -returnCodes error -match glob -result {*record.txt line 3: duplicate index 1}

test line-3 {missing index in the middle} -body {
    read_text "0 0.0\n1 1.0\n3 3.0" 4
} -returnCodes error -match glob -result {*record.txt: sample 2 missing (3 of 4 read)}

test line-4 {infinite value} -body {
    read_text "0 0.0\n1 -Inf" 2
} -returnCodes error -match glob -result {*record.txt line 2: garbled line "1 -Inf" (value "-Inf" is not a finite number)}

test line-5 {NaN value} -body {
    read_text "0 NaN\n1 1.0" 2
} -returnCodes error -match glob -result {*record.txt line 1: garbled line*not a finite number)}

test line-6 {value alone} -body {
    read_text "0 0.0\n1.0" 2
} -returnCodes error -match glob -result {*record.txt line 2: garbled line "1.0" (expected an index and a value)}

test line-7 {three fields} -body {
    read_text "0 0.0 0.0\n1 1.0" 2
} -returnCodes error -match glob -result {*record.txt line 1: garbled line "0 0.0 0.0" (expected an index and a value)}

test line-8 {negative index} -body {
    read_text "-1 0.0\n0 1.0" 2
} -returnCodes error -match glob -result {*record.txt line 1: garbled line "-1 0.0" (index "-1" is not a whole number)}

test line-9 {fractional index} -body {
    read_text "0 0.0\n1.0 1.0" 2
} -returnCodes error -match glob -result {*record.txt line 2: garbled line "1.0 1.0" (index "1.0" is not a whole number)}

test line-10 {huge index} -body {
    read_text "0 0.0\n99999999999999999999999 1.0" 2
} -returnCodes error -match glob -result {*record.txt line 2: index * past the end of a 2-sample record}

test line-11 {length that is not a count} -body {
    read_text "0 0.0" 0
} -returnCodes error -result {read_record: length "0" is not a positive integer}

test line-12 {missing file} -body {
    spectrum::read_record [file join $casesDirectory no_such_record.txt] 1000
} -returnCodes error -match glob -result {couldn't open*no_such_record.txt*}

cleanupTests
