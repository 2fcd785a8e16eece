# Icarus runs of the register logic

namespace eval logic {}

# Pick the run folder
proc logic::run_directory {bench} {
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set directory $::env(SIGNOFF_DIR)
    } else {
        set directory [file join build $bench]
    }
    file mkdir $directory
    return $directory
}

# Compile with Icarus and run, returning what the simulation printed
proc logic::simulate {name sources directory} {
    set image [file join $directory $name.vvp]
    set log [file join $directory $name.log]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
        error "iverilog failed: $output"
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        set lines [lsearch -all -inline -regexp [split $output \n] {^(FATAL|ERROR)}]
        error "vvp failed, see $log: [lindex $lines 0]"
    }
    return $output
}

# Read integer figures printed as "name = value", each exactly once
# Everything before the end marker counts, and a run without the marker is an error,
# because a testbench that stopped early has made fewer checks than it reports.
proc logic::figures {text names marker} {
    set lines [split $text \n]
    set end [lsearch -exact $lines $marker]
    if {$end < 0} {
        error "the testbench never printed '$marker'"
    }
    set figures [dict create]
    foreach line [lrange $lines 0 $end] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "$name is printed twice"
        }
        if {![string is entier -strict $value] || $value < 0} {
            error "$name is not a count: '$value'"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$name is missing"
        }
    }
    return $figures
}

# Show the progress lines of a run, leaving out the figures the bench prints itself
proc logic::echo {text names} {
    foreach line [split [string trimright $text] \n] {
        if {[regexp {^\s*(\w+)\s*=} $line -> name] && $name in $names} {
            continue
        }
        puts "  $line"
    }
}
