# Linearity procedure tests

package require tcltest
namespace import ::tcltest::*

set testDirectory [file dirname [file normalize [info script]]]
source [file join $testDirectory .. tcl linearity.tcl]
set casesDirectory [file join $testDirectory cases]

# Compare number lists to 1e-9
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

proc load_case {name args} {
    global casesDirectory
    return [linearity::read_table [file join $casesDirectory $name] {*}$args]
}

proc largest_magnitude {values} {
    return [expr {abs([lindex [linearity::worst $values] 1])}]
}

proc count_near {values target} {
    set count 0
    foreach value $values {
        if {abs($value - $target) <= 1e-9} {
            incr count
        }
    }
    return $count
}

# Ideal table
test ideal-1 {ideal table reads every code} -body {
    dict size [load_case ideal.txt -full 1]
} -result 1024

test ideal-2 {ideal endpoint LSB is 1 uA} -body {
    expr {[linearity::endpoint_lsb [load_case ideal.txt]] * 1e6}
} -match approx -result 1.0

test ideal-3 {ideal DNL is zero everywhere} -body {
    set values [linearity::dnl [load_case ideal.txt -full 1]]
    list [llength $values] [largest_magnitude $values]
} -match approx -result {1023 0.0}

test ideal-4 {ideal INL is zero everywhere} -body {
    set values [linearity::inl [load_case ideal.txt -full 1]]
    list [llength $values] [largest_magnitude $values]
} -match approx -result {1024 0.0}

test ideal-5 {ideal carry is zero in both units} -body {
    set table [load_case ideal.txt]
    list [linearity::carry_endpoint $table] [linearity::carry_a1 $table]
} -match approx -result {0.0 0.0}

# Bit 5 weight doubled
# I(c) = c + 32*bit5(c) uA, so I(1023) = 1055 uA and the endpoint LSB is 1055/1023 uA.
test bit5-1 {doubled bit 5 raises the endpoint LSB} -body {
    expr {[linearity::endpoint_lsb [load_case bit5_double.txt]] * 1e6}
} -match approx -result [expr {1055.0 / 1023}]

test bit5-2 {doubled bit 5 DNL at plain, rising and falling steps} -body {
    set values [linearity::dnl [load_case bit5_double.txt -full 1]]
    list [lindex $values 0] [lindex $values 31] [lindex $values 63] \
        [lindex $values 511] [lindex $values 1022]
} -match approx -result [list [expr {-32.0 / 1055}] [expr {32704.0 / 1055}] \
    [expr {-32768.0 / 1055}] [expr {-32768.0 / 1055}] [expr {-32.0 / 1055}]]

test bit5-3 {doubled bit 5 has 16 rising and 15 falling steps} -body {
    set values [linearity::dnl [load_case bit5_double.txt -full 1]]
    list [count_near $values [expr {32704.0 / 1055}]] \
        [count_near $values [expr {-32768.0 / 1055}]] \
        [count_near $values [expr {-32.0 / 1055}]]
} -result {16 15 992}

# The 15 falling steps tie up to rounding, so any of them may be picked.
test bit5-4 {doubled bit 5 worst DNL is a falling step} -body {
    lassign [linearity::worst [linearity::dnl [load_case bit5_double.txt -full 1]]] index value
    list [expr {$index % 64}] $value
} -match approx -result [list 63 [expr {-32768.0 / 1055}]]

test bit5-5 {doubled bit 5 INL at chosen codes} -body {
    set values [linearity::inl [load_case bit5_double.txt -full 1]]
    list [lindex $values 0] [lindex $values 31] [lindex $values 32] \
        [lindex $values 991] [lindex $values 1023]
} -match approx -result [list 0.0 [expr {-992.0 / 1055}] [expr {31712.0 / 1055}] \
    [expr {-31712.0 / 1055}] 0.0]

test bit5-6 {doubled bit 5 carry in endpoint and A1 units} -body {
    set table [load_case bit5_double.txt]
    list [linearity::carry_endpoint $table] [linearity::carry_a1 $table]
} -match approx -result [list [expr {-32768.0 / 1055}] -32.0]

# Carry sign
test carry-1 {upper step 31.5 uA gives a negative carry} -body {
    set table [load_case carry_low.txt]
    list [linearity::carry_a1 $table] [linearity::carry_endpoint $table]
} -match approx -result [list -0.5 [expr {-992.0 / 2015}]]

test carry-2 {upper step 32.5 uA gives a positive carry} -body {
    set table [load_case carry_high.txt]
    list [linearity::carry_a1 $table] [linearity::carry_endpoint $table]
} -match approx -result [list 0.5 [expr {992.0 / 2077}]]

test carry-3 {A1 carry needs only codes 0 31 511 512} -body {
    linearity::carry_a1 [dict create 0 0.0 31 31e-6 511 518.5e-6 512 520e-6]
} -match approx -result 0.5

test carry-4 {A1 carry rejects a dead lower segment} -body {
    linearity::carry_a1 [dict create 0 1e-6 31 1e-6 511 5e-4 512 5e-4]
} -returnCodes error -match glob -result {A1 LSB * not positive*}

test carry-5 {endpoint LSB rejects reversed polarity} -body {
    linearity::endpoint_lsb [dict create 0 1e-3 1023 0.0]
} -returnCodes error -match glob -result {endpoint LSB * not positive*}

# Worst entry
test worst-1 {negative entry second} -body {
    linearity::worst {0.3 -0.7}
} -result {1 -0.7}

test worst-2 {negative entry first} -body {
    linearity::worst {-0.7 0.3}
} -result {0 -0.7}

test worst-3 {positive entry first} -body {
    linearity::worst {0.5 -0.2}
} -result {0 0.5}

test worst-4 {positive entry second} -body {
    linearity::worst {-0.2 0.5}
} -result {1 0.5}

test worst-5 {empty list} -body {
    linearity::worst {}
} -returnCodes error -match glob -result {*empty*}

# Truncated and garbled files
test read-1 {truncated table fails a full read} -body {
    load_case truncated.txt -full 1
} -returnCodes error -match glob -result {*truncated.txt: truncated table: code 600 missing}

test read-2 {truncated table fails when a named code is missing} -body {
    load_case truncated.txt -codes {0 31 511 512 1023}
} -returnCodes error -match glob -result {*truncated.txt: truncated table: code 1023 missing}

test read-3 {truncated table still serves the carry codes} -body {
    linearity::carry_a1 [load_case truncated.txt -codes {0 31 511 512}]
} -match approx -result 0.0

test read-4 {DNL refuses a partial table} -body {
    linearity::dnl [load_case truncated.txt]
} -returnCodes error -match glob -result {truncated table: code 600 missing}

test read-5 {garbled table names file and line} -body {
    load_case garbled.txt
} -returnCodes error -match glob -result {*garbled.txt line 304: garbled line "300 ERR" (current "ERR" is not a finite number)}

# Malformed lines
proc read_text {text args} {
    set path [makeFile $text table.txt]
    try {
        return [linearity::read_table $path {*}$args]
    } finally {
        removeFile table.txt
    }
}

test read-6 {comments, blank lines and float formats} -body {
    read_text "# header\n\n0 0\n  1   1e-6  \n2 0.000002\n3 3.0E-06\n# tail"
} -match approx -result {0 0.0 1 1e-6 2 2e-6 3 3e-6}

test read-7 {three fields} -body {
    read_text "0 0.0\n1 1e-6 extra"
} -returnCodes error -match glob -result {*table.txt line 2: garbled line "1 1e-6 extra" (expected a code and a current)}

test read-8 {single field} -body {
    read_text "0 0.0\n1"
} -returnCodes error -match glob -result {*table.txt line 2: garbled line*}

test read-9 {non-integer code} -body {
    read_text "0 0.0\n1.5 1e-6"
} -returnCodes error -match glob -result {*table.txt line 2: garbled line "1.5 1e-6" (code "1.5" is not an integer)}

test read-10 {NaN current} -body {
    read_text "0 0.0\n1 NaN"
} -returnCodes error -match glob -result {*table.txt line 2: garbled line*not a finite number*}

test read-11 {infinite current} -body {
    read_text "0 0.0\n1 -inf"
} -returnCodes error -match glob -result {*table.txt line 2: garbled line*not a finite number*}

test read-12 {overflowing current} -body {
    read_text "0 0.0\n1 1e400"
} -returnCodes error -match glob -result {*table.txt line 2: garbled line*not a finite number*}

test read-13 {duplicate code} -body {
    read_text "0 0.0\n1 1e-6\n\n1 1e-6"
} -returnCodes error -match glob -result {*table.txt line 4: duplicate code 1}

test read-14 {code above 1023} -body {
    read_text "0 0.0\n1024 1e-3"
} -returnCodes error -match glob -result {*table.txt line 2: code 1024 outside 0..1023}

test read-15 {negative code} -body {
    read_text "-1 0.0"
} -returnCodes error -match glob -result {*table.txt line 1: code -1 outside 0..1023}

test read-16 {leading zeros are decimal} -body {
    dict keys [read_text "010 1e-5\n0 0"]
} -result {10 0}

cleanupTests
