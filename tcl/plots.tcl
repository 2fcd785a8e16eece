# Datasheet plots

set scriptDirectory [file dirname [file normalize [info script]]]
source [file join $scriptDirectory linearity.tcl]
source [file join $scriptDirectory spectrum.tcl]

namespace eval ::plots {
    variable toneLength 1000
    variable toneBin 99
    variable sampleRate 100e6
    variable settleBand 0.5
    variable width 640
    variable height 400
    variable layoutWidth 1280
    variable terminal ""
}

# Find the run folder of a bench under its --out folder, taking sample 1 of a mismatch run
proc ::plots::run_folder {runs bench} {
    set folders [glob -nocomplain -types d -directory [file join $runs $bench spec $bench] *]
    # A row held at another supply or temperature adds folders such as tt_temp_110_vdd_1.62_sample_1.
    if {[llength $folders] > 1} {
        set folders [lmap folder $folders {
            expr {[regexp {^[a-z_]+_sample_1$} [file tail $folder]] ? $folder : [continue]}
        }]
    }
    if {[llength $folders] != 1} {
        error "[file join $runs $bench spec $bench]: expected one run folder, found [llength $folders]"
    }
    return [lindex $folders 0]
}

proc ::plots::require_file {folder name} {
    set path [file join $folder $name]
    if {![file isfile $path]} {
        error "$path: missing, so the run did not write it"
    }
    return $path
}

# Read the last "name = value" that a run printed
proc ::plots::figure {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set value ""
    foreach line [split $text \n] {
        regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value
    }
    if {$value eq ""} {
        error "$path: no $name printed"
    }
    if {[spectrum::finite $value] eq ""} {
        error "$path: $name = $value is not a finite number"
    }
    return $value
}

proc ::plots::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Pick pngcairo, or png where cairo is missing
proc ::plots::terminal {} {
    variable width
    variable height
    variable terminal
    if {$terminal eq ""} {
        if {![catch {exec gnuplot -e "set terminal pngcairo" 2>@1}]} {
            set terminal "pngcairo size $width,$height"
        } elseif {![catch {exec gnuplot -e "set terminal png" 2>@1} message]} {
            set terminal "png size $width,$height"
        } else {
            error "gnuplot has neither the pngcairo nor the png terminal: $message"
        }
    }
    return $terminal
}

# Run one gnuplot script and check its picture
# exec fails on any text gnuplot writes to stderr, so a warning about a missing or empty data
# file stops the plot too.
proc ::plots::gnuplot {script png} {
    file delete $png
    if {[catch {exec gnuplot $script} message]} {
        error "gnuplot $script failed: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot $script wrote no $png"
    }
}

# Quote a path for gnuplot
proc ::plots::quoted {path} {
    if {[string first ' $path] >= 0} {
        error "path $path holds a quote"
    }
    return '$path'
}

proc ::plots::header {png} {
    return [list "set terminal [terminal]" "set output [quoted $png]" \
        "set grid" "set key off" "set border 3" "set tics nomirror"]
}

# Name the commit the plots come from
proc ::plots::tree {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "a tree outside git"
    }
    if {[catch {exec git status --porcelain --untracked-files=no} changes] || $changes ne ""} {
        return "commit $commit with local changes"
    }
    return "commit $commit"
}

# DNL and INL of the model over every code
proc ::plots::dnl_inl {folder work output} {
    set table [linearity::read_table [require_file $folder model_static.txt] -full 1]
    set dnl [linearity::dnl $table]
    set inl [linearity::inl $table]
    lassign [linearity::worst $dnl] dnlStep dnlWorst
    lassign [linearity::worst $inl] inlCode inlWorst
    set dnlCode [expr {$dnlStep + 1}]

    # Check against the figure the bench printed
    set log [require_file $folder command.log]
    set printed [figure $log inl_lsb]
    if {abs(abs($inlWorst) - abs($printed)) > 0.01} {
        error "worst INL [format %.4f $inlWorst] LSB from model_static.txt, but the run printed inl_lsb = $printed"
    }

    # Write the data
    set dnlLines {}
    set code 1
    foreach value $dnl {
        lappend dnlLines [format "%d %.6f" $code $value]
        incr code
    }
    set inlLines {}
    set code 0
    foreach value $inl {
        lappend inlLines [format "%d %.6f" $code $value]
        incr code
    }
    write_lines [file join $work dnl.dat] $dnlLines
    write_lines [file join $work inl.dat] $inlLines

    # Plot DNL above INL
    set png [file join $output pecarry_dnl_inl.png]
    set script [header $png]
    lappend script \
        "set multiplot layout 2,1" \
        "set lmargin 10" \
        "set xrange \[0:1023\]" \
        "set xtics 128" \
        "set format x ''" \
        "set ylabel 'DNL (LSB)'" \
        "plot [quoted [file join $work dnl.dat]] using 1:2 with lines lw 1" \
        "set format x '%g'" \
        "set xlabel 'Code'" \
        "set ylabel 'INL (LSB)'" \
        "plot [quoted [file join $work inl.dat]] using 1:2 with lines lw 1" \
        "unset multiplot"
    write_lines [file join $work dnl_inl.gp] $script
    gnuplot [file join $work dnl_inl.gp] $png
    puts [format "plots: %s, worst DNL %.4f LSB at code %d, worst INL %.4f LSB at code %d" \
        $png $dnlWorst $dnlCode $inlWorst $inlCode]

    return [format "DNL and INL over 1024 codes of the real-number model, endpoint line.\
        Worst DNL %.3f LSB at code %d, worst INL %.3f LSB at code %d." \
        $dnlWorst $dnlCode $inlWorst $inlCode]
}

# Spectrum of the model's tone, relative to the carrier
proc ::plots::tone_spectrum {folder work output} {
    variable toneLength
    variable toneBin
    variable sampleRate
    set samples [spectrum::read_record [require_file $folder model_tone.txt] $toneLength]
    lassign [spectrum::sfdr $samples $toneBin] sfdr spurBin
    set powers [spectrum::power $samples]
    set carrier [lindex $powers $toneBin]

    # Check against the figure the bench printed
    set printed [figure [require_file $folder command.log] sfdr_dbc]
    if {abs($sfdr - $printed) > 0.1} {
        error "SFDR [format %.2f $sfdr] dBc from model_tone.txt, but the run printed sfdr_dbc = $printed"
    }

    # Set the floor below the lowest bin, but no lower than -160 dBc
    set levels {}
    set lowest 0.0
    for {set bin 1} {$bin <= $toneLength / 2} {incr bin} {
        set binPower [lindex $powers $bin]
        set level [expr {$binPower > 0 ? 10.0 * log10($binPower / $carrier) : -Inf}]
        set lowest [expr {min($lowest, $level)}]
        lappend levels $level
    }
    set floor [expr {max(-160.0, 20.0 * floor($lowest / 20.0))}]

    # Write bins 1 to N/2 in dBc, clipped to the floor
    set binWidth [expr {$sampleRate / $toneLength / 1e6}]
    set lines {}
    set bin 1
    foreach level $levels {
        lappend lines [format "%.3f %.4f" [expr {$bin * $binWidth}] [expr {max($floor, $level)}]]
        incr bin
    }
    write_lines [file join $work spectrum.dat] $lines

    # Draw each bin as a line up from the floor
    set png [file join $output pecarry_spectrum.png]
    set spurMHz [expr {$spurBin * $binWidth}]
    set script [header $png]
    lappend script \
        "set xrange \[0:[expr {$toneLength / 2 * $binWidth}]\]" \
        "set yrange \[$floor:10\]" \
        "set xlabel 'Frequency (MHz)'" \
        "set ylabel 'Power (dBc)'" \
        "set arrow 1 from graph 0, first [expr {-$sfdr}] to graph 1, first [expr {-$sfdr}] nohead dt 2 lc rgb 'gray40'" \
        "set label 1 [quoted [format {SFDR %.1f dBc, spur at %.1f MHz} $sfdr $spurMHz]] at graph 0.45, first [expr {-$sfdr + 5}]" \
        "plot [quoted [file join $work spectrum.dat]] using 1:($floor):(0):(\$2 - $floor) with vectors nohead lw 1"
    write_lines [file join $work spectrum.gp] $script
    gnuplot [file join $work spectrum.gp] $png
    puts [format "plots: %s, SFDR %.2f dBc, largest spur in bin %d (%.1f MHz)" $png $sfdr $spurBin $spurMHz]

    return [format "Spectrum of the real-number model's output for a full-scale %.1f MHz tone,\
        %d cycles in %d samples at %g MS/s with a rectangular window, bins 1 to %d.\
        SFDR %.1f dBc, largest spur at %.1f MHz." \
        [expr {$toneBin * $binWidth}] $toneBin $toneLength [expr {$sampleRate / 1e6}] \
        [expr {$toneLength / 2}] $sfdr $spurMHz]
}

# Time of the last crossing of the band, as the settling bench takes it
proc ::plots::settle_time {times errors band} {
    set last -1
    set index 0
    foreach error $errors {
        if {abs($error) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0 || $last == [llength $times] - 1} {
        error "the step never enters or never leaves the $band LSB band"
    }
    set errorLast [expr {abs([lindex $errors $last])}]
    set errorNext [expr {abs([lindex $errors [expr {$last + 1}]])}]
    set timeLast [lindex $times $last]
    set timeNext [lindex $times [expr {$last + 1}]]
    return [expr {$timeLast + ($timeNext - $timeLast) * ($errorLast - $band) / ($errorLast - $errorNext)}]
}

# Name how the blocks of a transistor run were simulated
proc ::plots::netlist_source {folder} {
    set channel [open [require_file $folder cells.spice] r]
    set text [read $channel]
    close $channel
    set extracted [regexp -all -inline -line {^\* (\w+), extracted by Magic$} $text]
    set cells [lmap {line cell} $extracted {set cell}]
    if {[llength $cells] == 0} {
        return "every block from its schematic"
    }
    return "[join $cells {, }] from the extracted layout and the other blocks from their schematics"
}

# Read a step as time in ns and error in LSB
proc ::plots::read_step {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set times {}
    set errors {}
    set lineNumber 0
    foreach line [split [string trim $text] \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path line $lineNumber: expected time, output and error, got \"$line\""
        }
        foreach field $fields {
            if {[spectrum::finite $field] eq ""} {
                error "$path line $lineNumber: \"$field\" is not a finite number"
            }
        }
        lappend times [expr {[lindex $fields 0] * 1e9}]
        lappend errors [lindex $fields 2]
    }
    if {[llength $times] < 100} {
        error "$path: [llength $times] points, too few for a 60 ns step"
    }
    return [list $times $errors]
}

# Full-scale step of the settling bench
proc ::plots::settling {folder work output} {
    variable settleBand
    set path [require_file $folder settling_step.txt]
    set printed [figure [require_file $folder run.log] settle_rise_ns]

    lassign [read_step $path] times errors

    # Check the settling time against the bench's own
    set settle [settle_time $times $errors $settleBand]
    if {abs($settle - $printed) > 0.01} {
        error "settling [format %.3f $settle] ns from $path, but the run printed settle_rise_ns = $printed"
    }

    # Plot the step above its error
    set png [file join $output pecarry_settling.png]
    set data [quoted $path]
    set script [header $png]
    lappend script \
        "set multiplot layout 2,1" \
        "set lmargin 10" \
        "set xrange \[0:20\]" \
        "set format x ''" \
        "set ylabel 'OUTP - OUTN (mV)'" \
        "set arrow 1 from $settle, graph 0 to $settle, graph 1 nohead dt 3 lc rgb 'gray40'" \
        "plot $data using (\$1 * 1e9):2 with lines lw 1" \
        "set format x '%g'" \
        "set xlabel 'Time from the clock edge (ns)'" \
        "set ylabel 'Error (LSB)'" \
        "set yrange \[-3:3\]" \
        "set ytics 1" \
        "set label 1 [quoted [format {%.2f ns to 0.5 LSB} $settle]] at first [expr {$settle + 0.3}], graph 0.85" \
        "plot $data using (\$1 * 1e9):3 with lines lw 1, $settleBand with lines dt 2 lc rgb 'gray40',\
            -$settleBand with lines dt 2 lc rgb 'gray40'" \
        "unset multiplot"
    write_lines [file join $work settling.gp] $script
    gnuplot [file join $work settling.gp] $png
    puts [format "plots: %s, settled to 0.5 LSB %.3f ns after the clock edge" $png $settle]

    return [format "Full-scale step from code 0 to 1023 after four full-scale toggles, differential\
        output into 100 ohm per side and its error from the final value with the 0.5 LSB band.\
        Settles in %.2f ns." $settle]
}

# Picture of one drawn core, named after its GDS
proc ::plots::layout {gds output} {
    variable layoutWidth
    global env
    if {![info exists env(PYTHON_EXE)] || ![info exists env(PDK_ROOT)]} {
        error "PYTHON_EXE and PDK_ROOT must be set for the layout picture"
    }
    if {![file isfile $gds]} {
        error "$gds: missing, so the layout has not been built"
    }
    set renderer [file join $::scriptDirectory .. layout render_png.py]
    set layers [file join $env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
    set png [file join $output [file rootname [file tail $gds]]_layout.png]
    if {[catch {exec $env(PYTHON_EXE) $renderer $gds $layers $png $layoutWidth 2>@1} message]} {
        error "layout picture failed: $message"
    }
    if {![regexp {^cell (\S+) (\S+) um by (\S+) um} $message -> cell cellWidth cellHeight]} {
        error "layout picture: unexpected output \"$message\""
    }
    puts "plots: $png, $cell $cellWidth um by $cellHeight um"
    return "Layout of the drawn core $cell ($cellWidth um by $cellHeight um), every level shown."
}

# Make every plot and its caption
proc ::plots::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: tclsh tcl/plots.tcl RUNS OUTPUT LAYOUT.gds ..."
    }
    set layouts [lassign $arguments runs output]
    file mkdir $output

    set linearityRun [run_folder $runs linearity]
    set settlingRun [run_folder $runs settling]
    set trimCode [figure [require_file $linearityRun command.log] trim_code]
    if {[regexp {_sample_(\d+)$} [file tail $linearityRun] -> number]} {
        set die "mismatch sample $number"
    } else {
        set die "the nominal die without mismatch"
    }
    set tree [tree]
    puts "plots: linearity run $linearityRun, settling run $settlingRun, $tree"

    set captions {}
    set text [dnl_inl $linearityRun $runs $output]
    lappend captions "pecarry_dnl_inl.png: $text Trim code $trimCode held from 25 C and 1.8 V.\
        Made by the linearity bench at tt, $die (signoff sim, run folder $linearityRun) on $tree."
    set text [tone_spectrum $linearityRun $runs $output]
    lappend captions "pecarry_spectrum.png: $text Trim code $trimCode held from 25 C and 1.8 V.\
        Made by the linearity bench at tt, $die (signoff sim, run folder $linearityRun) on $tree."
    set text [settling $settlingRun $runs $output]
    lappend captions "pecarry_settling.png: $text Made by the settling bench at\
        [file tail $settlingRun] with [netlist_source $settlingRun]\
        (signoff sim, run folder $settlingRun) on $tree."
    foreach gds $layouts {
        set text [layout $gds $output]
        lappend captions "[file rootname [file tail $gds]]_layout.png: $text Drawn from $gds on $tree."
    }

    set path [file join $runs captions.txt]
    write_lines $path [lmap caption $captions {regsub -all {\s+} $caption " "}]
    puts "plots: captions in $path"
}

# Run only as a script, so that the tests can source the procedures
if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
