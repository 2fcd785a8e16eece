# Pecarry MSB core layout

set top pecarry_msb
set out_dir build/layout

# Read the paint helpers before leaving the project root, where make starts Magic
source layout/paint.tcl

# Start from an empty folder of this core's cells, so that Magic reads back no old .mag
file delete -force $out_dir/$top
file mkdir $out_dir/$top
cd $out_dir/$top
drc off
snap internal
load $top -force
box values 0 0 0 0

# Place the units by this table, top row first, one character a unit:
# R = A2 reference (drain on TOP2), 5..9 = A2 bit (drain on Xn).
# Every group is point-symmetric about the centre unit, bit 5.
set placement {
    9R989R9
    9897989
    8765678
    9897989
    9R989R9
}

# Give each bit line a track slot in the channel, counted from the top
array set slot {5 0 6 1 7 2 8 3 9 4}

# Set the device sizes (um); the generator's w is per finger
set source_w 60
set source_l 12
set cascode_w 8
set cascode_l 0.5
set cascode_nf 2
set ref_w 9
set ref_l 2
set ref_nf 20
set stub_l 1

# Set the gate line capacitors over each unit, with their length (um). The
# generator takes at most 30 um a side.
set cap_w 11.6
set unit_caps {TOP2 26 TOP2 26 VBPC 2}

# Set the pitches and track spacing (um)
set column_pitch 13.6
set row_pitch 67.8
set track_pitch 0.6
set track_half 0.16
set trunk_pitch 0.7

# Drop from metal1 to metal3 with via2 offset in y from via1
proc stack_m1_m3 {x y dy} {
    via1_at $x $y
    rect metal2 [expr {$x - 0.2}] [expr {min($y, $y + $dy) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $y + $dy) + 0.2}]
    via2_at $x [expr {$y + $dy}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Drop a VDD band to the metal3 sheet, via1 at x1 and via2 at x2
proc vdd_drop {x1 x2 y} {
    via1_at $x1 $y
    rect metal1 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x1 + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
    via2_at $x2 $y
}

# Make one kit device cell and return its name and size (um)
proc device {generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator probe {*}$args
    set name [instance list celldef probe]
    select cell probe
    lassign [box values] x0 y0 x1 y1
    delete
    select clear
    return [list $name [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
}

proc place {cell name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

proc label_at {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
}

proc label_port {name layer x0 y0 x1 y1 index} {
    label_at $name $layer $x0 $y0 $x1 $y1
    port make $index
}

# Generator geometry of a MOSFET, about its cell origin (um). A gate contact on
# one side shifts the channel centre 0.18 um the other way; contact strips are
# 0.29 um wide, and the gate pad's metal1 runs 0.205 to 0.435 um past the diffusion.
proc mos_geometry {w l nf pad_side} {
    set shift [expr {$pad_side eq "top" ? -0.18 : 0.18}]
    set diff_bottom [expr {-$w / 2.0 + $shift}]
    set diff_top [expr {$w / 2.0 + $shift}]
    if {$pad_side eq "top"} {
        set pad [list [expr {$diff_top + 0.205}] [expr {$diff_top + 0.435}]]
    } else {
        set pad [list [expr {$diff_bottom - 0.435}] [expr {$diff_bottom - 0.205}]]
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {($k - $nf / 2.0) * ($l + 0.29)}]
    }
    return [dict create bottom $diff_bottom top $diff_top pad $pad strips $strips \
        width [expr {$nf * ($l + 0.29) + 0.29 + 0.36}]]
}

# Read the table
set rows [lreverse $placement]
set row_count [llength $rows]
set column_count [string length [lindex $rows 0]]
foreach row $rows {
    if {[string length $row] != $column_count} {
        error "placement rows differ in length"
    }
}
if {$row_count % 2 == 0 || $column_count % 2 == 0} {
    error "placement needs an odd number of rows and columns, so that bit 5 sits in the centre"
}
set centre_row [expr {$row_count / 2}]
set centre_column [expr {$column_count / 2}]

proc column_x {c} {
    global column_pitch
    return [expr {$c * $column_pitch}]
}

proc row_y {r} {
    global row_pitch
    return [expr {$r * $row_pitch}]
}

# Check that every group's centroid is on the array centre
puts "pecarry_msb: checking centroids"
array set sum_x {}
array set sum_y {}
array set count {}
for {set r 0} {$r < $row_count} {incr r} {
    for {set c 0} {$c < $column_count} {incr c} {
        set code [string index [lindex $rows $r] $c]
        if {$code ni {R 5 6 7 8 9}} {
            error "unknown unit \"$code\" in row $r"
        }
        if {![info exists count($code)]} {
            set count($code) 0
            set sum_x($code) 0.0
            set sum_y($code) 0.0
        }
        incr count($code)
        set sum_x($code) [expr {$sum_x($code) + [column_x $c]}]
        set sum_y($code) [expr {$sum_y($code) + [row_y $r]}]
    }
}
set centre_x [column_x $centre_column]
set centre_y [row_y $centre_row]
foreach {code wanted} {R 4 5 1 6 2 7 4 8 8 9 16} {
    if {$count($code) != $wanted} {
        error "group $code has $count($code) units, not $wanted"
    }
    set dx [expr {$sum_x($code) / $count($code) - $centre_x}]
    set dy [expr {$sum_y($code) / $count($code) - $centre_y}]
    puts [format "  group %s: %2d units, centroid %+.3f %+.3f um" $code $count($code) $dx $dy]
    if {abs($dx) > 1e-6 || abs($dy) > 1e-6} {
        error "group $code is off the array centre"
    }
}

# Generate the devices once, then place copies
puts "pecarry_msb: generating devices"
set pfet sky130_fd_pr__pfet_01v8_lvt
lassign [device $pfet w $source_w l $source_l nf 1 guard 0 topc 1 botc 0] source_cell
lassign [device $pfet w $cascode_w l $cascode_l nf $cascode_nf guard 0 topc 1 botc 0] cascode_cell
lassign [device $pfet w $source_w l $stub_l nf 1 guard 0 topc 0 botc 1] stub_cell
lassign [device $pfet w $ref_w l $ref_l nf $ref_nf guard 0 topc 1 botc 0] ref_top_cell ref_width
lassign [device $pfet w $ref_w l $ref_l nf $ref_nf guard 0 topc 0 botc 1] ref_bottom_cell
array set cap_cell {}
foreach {net length} $unit_caps {
    if {![info exists cap_cell($length)]} {
        lassign [device sky130_fd_pr__cap_mim_m3_1 w $cap_w l $length] cap_cell($length) cap_width
    }
}

set source [mos_geometry $source_w $source_l 1 top]
set cascode [mos_geometry $cascode_w $cascode_l $cascode_nf top]
set stub [mos_geometry $source_w $stub_l 1 bottom]
set ref_top [mos_geometry $ref_w $ref_l $ref_nf top]
set ref_bottom [mos_geometry $ref_w $ref_l $ref_nf bottom]
if {abs([dict get $ref_top width] - $ref_width) > 0.01} {
    error "reference cascode cell is $ref_width um wide, not [dict get $ref_top width]"
}

# Take the generator's MIM margins: capm sits 0.2 um inside the bottom plate on
# three sides and 1.66 um on the side of the plate contact.
set cap_shift [expr {($cap_width - $cap_w - 0.4) / 2.0}]

# Source strips: VDD on the left, s-node on the right. Magic names the right-hand
# strip of a finger its drain, and the headroom bench finds the A2 sources by a
# drain on the s-node and a source on VDD.
set source_strip [lindex [dict get $source strips] end]
set source_bottom [dict get $source bottom]
set source_top [dict get $source top]
lassign [dict get $source pad] top2_bottom top2_top

# The cascode is turned a quarter counterclockwise, so its strips run along x
# with the drain in the middle, the s-node strips above and below, and the gate
# pads on the left. Its diffusion sits 0.3 um below the source's.
set cascode_half [lindex [dict get $cascode strips] end]
set cascode_y [expr {$source_bottom - 0.3 - $cascode_half - 0.145}]
set cascode_x [expr {$source_strip - 0.115 - 0.14 - 0.5 + [dict get $cascode bottom]}]
set cascode_end [expr {$cascode_x - [dict get $cascode bottom]}]
lassign [dict get $cascode pad] pad_in pad_out
set gate_bar_left [expr {$cascode_x - $pad_out - 0.2}]
set gate_bar_right [expr {$cascode_x - $pad_in}]
set drain_via_x [expr {$cascode_end - 0.28}]
set vbpc_top [expr {$cascode_y - $cascode_half - 0.115 - 0.145}]
set vbpc_bottom [expr {$vbpc_top - 0.35}]
set vbpc_y [expr {($vbpc_top + $vbpc_bottom) / 2.0}]

# Set the row well and its channel below it. The tracks run between two VSS
# shields, because the VBPC line above and the TOP2 line below follow VDD and
# would carry supply ripple onto the bit lines.
set well_bottom [expr {$vbpc_bottom - 0.15}]
set well_top [expr {$top2_top + 0.25}]
proc channel_y {r position} {
    global well_bottom track_pitch track_half
    return [expr {[row_y $r] + $well_bottom - 0.2 - $track_half - $position * $track_pitch}]
}
proc track_y {r code} {
    global slot
    return [channel_y $r [expr {$slot($code) + 1}]]
}
set channel_bottom [expr {$well_bottom - 0.4 - 2 * $track_half - 6 * $track_pitch}]
if {$row_pitch + $channel_bottom < $well_top} {
    error "row pitch $row_pitch leaves no room for the channel"
}

# Place the taps and stubs beside each column
set tap_offset [expr {$source_strip + 0.145 + 0.305 + 0.205}]
set stub_offset [expr {$tap_offset + 0.205 + 0.305 + [lindex [dict get $stub strips] end] + 0.145}]
set array_left [expr {[column_x 0] - $stub_offset - $stub_l / 2.0 - 0.29 - 0.18}]
set array_right [expr {[column_x [expr {$column_count - 1}]] + $stub_offset + $stub_l / 2.0 + 0.29 + 0.2}]

# Keep a spine on the left for the gate trunks (metal2) under the VDD trunk (metal3)
set top2_trunk_x [expr {$array_left - 0.7}]
set vbpc_trunk_x [expr {$array_left - 1.5}]
set spine_left [expr {$vbpc_trunk_x - 0.6}]
set spine_right [expr {$array_left + 0.6}]
set vdd_tap_x [expr {$array_left + 0.2}]

# Run the bit line trunks on the right, off the n-well, then the substrate tap
set trunk_x0 [expr {$array_right + 0.7}]
proc trunk_x {code} {
    global trunk_x0 trunk_pitch slot
    return [expr {$trunk_x0 + $slot($code) * $trunk_pitch}]
}
set vss_x [expr {$trunk_x0 + 4 * $trunk_pitch + 1.0}]

# Set the reference cascode strips above the top row and below the bottom row
set top_row [expr {$row_count - 1}]
set ref_top_y [expr {[row_y $top_row] + $well_top + 1.5 + 1.0 - [dict get $ref_top bottom]}]
set ref_bottom_y [expr {[row_y 0] - $row_pitch + $well_top - 1.0 - [dict get $ref_bottom top]}]
set top_tap_y [expr {$ref_top_y + [lindex [dict get $ref_top pad] 1] + 0.55}]
set bottom_tap_y [expr {$ref_bottom_y + [lindex [dict get $ref_bottom pad] 0] - 0.55}]
set array_top [expr {$top_tap_y + 0.4}]
set array_bottom [expr {$bottom_tap_y - 0.4}]

# Place the unit array
puts "pecarry_msb: placing [expr {$row_count * $column_count}] units"
array set serial {}
array set track_left {}
set ref_sources {}
for {set r 0} {$r < $row_count} {incr r} {
    set y [row_y $r]
    for {set c 0} {$c < $column_count} {incr c} {
        set code [string index [lindex $rows $r] $c]
        set x [column_x $c]
        place $source_cell s${r}_$c $x $y
        set s_x [expr {$x + $source_strip}]

        # Name the source node as the schematic does
        if {![info exists serial($code)]} {
            set serial($code) 0
        }
        incr serial($code)
        if {$code eq "R"} {
            set node s_ref$serial($code)
        } else {
            set node s_b${code}_$serial($code)
        }
        rect metal1 [expr {$s_x - 0.115}] [expr {$y - 1.0}] [expr {$s_x + 0.115}] [expr {$y + 1.0}]
        label_at $node metal1 [expr {$s_x - 0.1}] [expr {$y - 0.1}] [expr {$s_x + 0.1}] [expr {$y + 0.1}]

        if {$code eq "R"} {
            lappend ref_sources [list $r $c $node]
            continue
        }

        # Place the cascode under the source and join its s-node strips to the source
        place $cascode_cell c${r}_$c [expr {$x + $cascode_x}] [expr {$y + $cascode_y}] 270
        set cy [expr {$y + $cascode_y}]
        rect metal1 [expr {$s_x - 0.115}] [expr {$cy - $cascode_half - 0.115}] [expr {$s_x + 0.115}] [expr {$y + $source_bottom + 0.1}]
        foreach side {1 -1} {
            set sy [expr {$cy + $side * $cascode_half}]
            rect metal1 [expr {$x + $cascode_end - 0.1}] [expr {$sy - 0.115}] [expr {$s_x + 0.115}] [expr {$sy + 0.115}]
        }

        # Join the gate pads and take them down to the VBPC line
        rect metal1 [expr {$x + $gate_bar_left}] [expr {$y + $vbpc_top - 0.05}] [expr {$x + $gate_bar_right}] [expr {$cy + $cascode_half - 0.165}]

        # Take the drain down on metal2 to its track
        set dx [expr {$x + $drain_via_x}]
        set ty [track_y $r $code]
        rect metal1 [expr {$dx - 0.2}] [expr {$cy - 0.16}] [expr {$dx + 0.2}] [expr {$cy + 0.16}]
        via1_at $dx $cy
        rect metal2 [expr {$dx - 0.16}] [expr {$ty - 0.2}] [expr {$dx + 0.16}] [expr {$cy + 0.2}]
        via1_at $dx $ty
        if {![info exists track_left($r,$code)] || $dx < $track_left($r,$code)} {
            set track_left($r,$code) $dx
        }
    }
}

# Draw the taps, VDD bands and edge stubs between and beside the columns
puts "pecarry_msb: drawing taps, stubs and gate lines"
set tap_bottom [expr {$source_bottom + 0.3}]
set tap_top [expr {$top2_bottom - 0.14 - 0.145}]
set stub_strip [lindex [dict get $stub strips] end]
lassign [dict get $stub pad] stub_pad_bottom stub_pad_top
set stub_shift [expr {$source_bottom - [dict get $stub bottom]}]
for {set r 0} {$r < $row_count} {incr r} {
    set y [row_y $r]
    for {set c -1} {$c < $column_count} {incr c} {
        set x [column_x $c]
        set tx [expr {$x + $tap_offset}]
        tap_strip n $tx [expr {$y + $tap_bottom}] $tx [expr {$y + $tap_top}]
        if {$c + 1 < $column_count} {
            # Join the next column's VDD strip to the tap
            rect metal1 [expr {$tx - 0.145}] [expr {$y + $source_bottom}] [expr {$x + $column_pitch - $source_strip + 0.115}] [expr {$y + $tap_top + 0.145}]
        }
    }

    # Tie every terminal of the edge stubs to VDD
    foreach {side c} [list -1 0 1 [expr {$column_count - 1}]] {
        set sx [expr {[column_x $c] + $side * $stub_offset}]
        set sy [expr {$y + $stub_shift}]
        place $stub_cell stub${r}_$side $sx $sy
        rect metal1 [expr {$sx - $stub_strip - 0.115}] [expr {$sy + $stub_pad_bottom}] [expr {$sx + $stub_strip + 0.115}] [expr {$y + $source_bottom + 0.2}]
        set inner [expr {$sx - $side * $stub_strip}]
        set tx [expr {[column_x $c] + $side * $tap_offset}]
        rect metal1 $inner [expr {$y + $source_bottom}] [expr {$tx - $side * 0.145}] [expr {$y + $tap_top + 0.145}]
        rect metal1 [expr {$inner - 0.115}] [expr {$y + $source_bottom}] [expr {$inner + 0.115}] [expr {$y + $source_top}]
    }

    # Run TOP2 over the gate pads and VBPC under the cascodes to the spine
    set last [column_x [expr {$column_count - 1}]]
    rect metal1 [expr {$top2_trunk_x - 0.2}] [expr {$y + $top2_bottom}] [expr {$last + $source_l / 2.0 - 0.02}] [expr {$y + $top2_top}]
    rect metal1 [expr {$top2_trunk_x - 0.2}] [expr {$y + $top2_bottom}] [expr {$top2_trunk_x + 0.2}] [expr {$y + $top2_bottom + 0.45}]
    via1_at $top2_trunk_x [expr {$y + $top2_bottom + 0.225}]
    rect metal1 [expr {$vbpc_trunk_x - 0.2}] [expr {$y + $vbpc_bottom}] [expr {$last + $gate_bar_right}] [expr {$y + $vbpc_top}]
    rect metal1 [expr {$vbpc_trunk_x - 0.2}] [expr {$y + $vbpc_bottom - 0.05}] [expr {$vbpc_trunk_x + 0.2}] [expr {$y + $vbpc_top + 0.05}]
    via1_at $vbpc_trunk_x [expr {$y + $vbpc_y}]

    # Draw the row's n-well, joined to the spine
    rect nwell $spine_left [expr {$y + $well_bottom}] $array_right [expr {$y + $well_top}]
}
rect nwell $spine_left $array_bottom $spine_right $array_top

# Run the bit line tracks along the channels, off the n-well, to the trunks
foreach key [array names track_left] {
    lassign [split $key ,] r code
    set ty [track_y $r $code]
    set tx [trunk_x $code]
    rect metal1 [expr {$track_left($key) - 0.2}] [expr {$ty - $track_half}] [expr {$tx + 0.2}] [expr {$ty + $track_half}]
    via1_at $tx $ty
    if {![info exists trunk_high($code)] || $ty > $trunk_high($code)} {
        set trunk_high($code) $ty
    }
}
foreach code [array names trunk_high] {
    set tx [trunk_x $code]
    rect metal2 [expr {$tx - 0.2}] $array_bottom [expr {$tx + 0.2}] [expr {$trunk_high($code) + 0.2}]
}

# Place the reference cascodes, those of the lower half below the array and the
# rest above it, each beside the next, and bring each reference s-node to its
# cascode on metal2 straight along the source's s-node strip
puts "pecarry_msb: placing the reference cascodes"
set halves {bottom {} top {}}
foreach ref $ref_sources {
    lassign $ref r c node
    if {$r == $centre_row} {
        error "reference unit in the centre row has no way out"
    }
    dict lappend halves [expr {$r < $centre_row ? "bottom" : "top"}] $ref
}
set ref_pitch [expr {$ref_width + 0.6}]
foreach half {bottom top} {
    set refs [lsort -integer -index 1 [dict get $halves $half]]
    if {![llength $refs]} {
        continue
    }
    if {$half eq "top"} {
        set cell $ref_top_cell
        set geometry $ref_top
        set ry $ref_top_y
        set tap_y $top_tap_y
    } else {
        set cell $ref_bottom_cell
        set geometry $ref_bottom
        set ry $ref_bottom_y
        set tap_y $bottom_tap_y
    }
    set strips [dict get $geometry strips]
    set diff_bottom [expr {$ry + [dict get $geometry bottom]}]
    set diff_top [expr {$ry + [dict get $geometry top]}]
    set diff_middle [expr {($diff_bottom + $diff_top) / 2.0}]
    lassign [dict get $geometry pad] pad_bottom pad_top
    if {$half eq "top"} {
        set bar_bottom [expr {$diff_bottom - 0.55}]
        set bar_top [expr {$diff_bottom - 0.2}]
    } else {
        set bar_bottom [expr {$diff_top + 0.2}]
        set bar_top [expr {$diff_top + 0.55}]
    }
    set first_x [expr {$centre_x - ([llength $refs] - 1) * $ref_pitch / 2.0}]
    set index 0
    set right_end 0
    foreach ref $refs {
        lassign $ref r c node
        set rx [expr {$first_x + $index * $ref_pitch}]
        incr index
        place $cell ref_$node $rx $ry
        set lane_x [expr {[column_x $c] + $source_strip}]
        set left [expr {$rx + [lindex $strips 0]}]
        set right [expr {$rx + [lindex $strips end]}]
        if {$lane_x < $left || $lane_x > $right} {
            error "reference unit in column $c lies outside its cascode"
        }
        set right_end [expr {max($right_end, $right)}]

        # Join the s-node strips (even) to a bar outside the diffusion
        rect metal1 [expr {$left - 0.115}] $bar_bottom [expr {$right + 0.115}] $bar_top
        set k 0
        foreach sx $strips {
            set sx [expr {$rx + $sx}]
            if {$k % 2 == 0} {
                rect metal1 [expr {$sx - 0.115}] [expr {min($bar_bottom, $diff_bottom)}] [expr {$sx + 0.115}] [expr {max($bar_top, $diff_top)}]
            } else {
                rect metal1 [expr {$sx - 0.16}] [expr {$diff_middle - 0.2}] [expr {$sx + 0.16}] [expr {$diff_middle + 0.2}]
                via1_at $sx $diff_middle
            }
            incr k
        }

        # Bring the source's s-node to the bar
        set y [row_y $r]
        if {$half eq "top"} {
            set via_y [expr {$y + $source_top - 0.4}]
        } else {
            set via_y [expr {$y + $source_bottom + 0.3}]
        }
        rect metal1 [expr {$lane_x - 0.16}] [expr {$via_y - 0.2}] [expr {$lane_x + 0.16}] [expr {$via_y + 0.2}]
        via1_at $lane_x $via_y
        set bar_y [expr {($bar_bottom + $bar_top) / 2.0}]
        via1_at $lane_x $bar_y
        rect metal2 [expr {$lane_x - 0.16}] [expr {min($via_y, $bar_y) - 0.2}] [expr {$lane_x + 0.16}] [expr {max($via_y, $bar_y) + 0.2}]
    }

    # Join the drains (odd strips) to TOP2 on metal2 and the gate pads to VBPC on metal1
    rect metal2 [expr {$top2_trunk_x - 0.2}] [expr {$diff_middle - 0.2}] [expr {$right_end - 2.0}] [expr {$diff_middle + 0.2}]
    rect metal1 [expr {$vbpc_trunk_x - 0.2}] [expr {$ry + $pad_bottom}] [expr {$right_end - 0.2}] [expr {$ry + $pad_top}]
    rect metal1 [expr {$vbpc_trunk_x - 0.2}] [expr {$ry + $pad_bottom - 0.1}] [expr {$vbpc_trunk_x + 0.2}] [expr {$ry + $pad_top + 0.1}]
    via1_at $vbpc_trunk_x [expr {$ry + ($pad_bottom + $pad_top) / 2.0}]

    # Tap the strip's n-well along the cascodes and drop the tap to the VDD trunk
    tap_strip n $vdd_tap_x $tap_y [expr {$right_end + 0.2}] $tap_y
    stack_m1_m3 $vdd_tap_x $tap_y [expr {$half eq "top" ? -0.6 : 0.6}]
    if {$half eq "top"} {
        rect nwell $spine_left [expr {$diff_bottom - 1.0}] $array_right $array_top
    } else {
        rect nwell $spine_left $array_bottom $array_right [expr {$diff_top + 1.0}]
    }
}

# Run the gate trunks on metal2 along the spine
rect metal2 [expr {$top2_trunk_x - 0.2}] $array_bottom [expr {$top2_trunk_x + 0.2}] [expr {$ref_top_y + 0.2}]
rect metal2 [expr {$vbpc_trunk_x - 0.2}] $array_bottom [expr {$vbpc_trunk_x + 0.2}] [expr {$ref_top_y + [lindex [dict get $ref_top pad] 1] + 0.1}]

# Decouple TOP2 and VBPC with the same capacitors over every unit, TOP2 above
# and VBPC below, and keep the VDD plates off the channels, because a VDD plate
# over a bit line couples supply ripple into it. Bottom plates join one metal3
# sheet a row, which drops to the VDD bands and reaches the VDD trunk over the
# spine. Top plates leave on metal4 to a via stack beside the caps, 1.34 um
# clear of capm.
puts "pecarry_msb: placing the gate line capacitors"
set cap_top [expr {$top2_bottom - 0.14 - 0.3 - 1.34 - 0.05}]
set cap_bottom [expr {$source_bottom + 0.18}]
# Stack the TOP2 plates down from the top and the VBPC plates up from the bottom,
# each next to its via stack
set cap_places {}
set top_y $cap_top
set bottom_y $cap_bottom
foreach {net length} $unit_caps {
    if {$net eq "TOP2"} {
        lappend cap_places $net $length [expr {$top_y - $length / 2.0}]
        set top_y [expr {$top_y - $length - 0.84}]
    } elseif {$net eq "VBPC"} {
        lappend cap_places $net $length [expr {$bottom_y + $length / 2.0}]
        set bottom_y [expr {$bottom_y + $length + 0.84}]
    } else {
        error "unit capacitor on $net, not TOP2 or VBPC"
    }
}
if {$bottom_y > $top_y + 0.84} {
    error "capacitors $unit_caps do not fit over a unit"
}
set top2_stack_x 0.5
set vbpc_stack_x [expr {$gate_bar_left - 1.0}]
for {set r 0} {$r < $row_count} {incr r} {
    set y [row_y $r]
    set last [column_x [expr {$column_count - 1}]]
    rect metal3 $spine_left [expr {$y + $cap_bottom - 0.2}] [expr {$last + $cap_w / 2.0 + 1.66}] [expr {$y + $cap_top + 0.2}]

    # Drop the VDD bands to the sheet, with via2 clear of capm and of the plate contacts
    foreach band_y {-20.0 0.0 20.0} {
        for {set c 0} {$c < $column_count} {incr c} {
            set x [column_x $c]
            vdd_drop [expr {$x - $tap_offset + 0.3}] [expr {$x - $column_pitch + $cap_w / 2.0 + 0.6}] [expr {$y + $band_y}]
        }
        vdd_drop [expr {$last + $tap_offset + 0.3}] [expr {$last + $cap_w / 2.0 + 0.5}] [expr {$y + $band_y}]
    }

    for {set c 0} {$c < $column_count} {incr c} {
        set x [column_x $c]
        set reach(TOP2) {}
        set reach(VBPC) {}
        set index 0
        foreach {net length centre} $cap_places {
            incr index
            place $cap_cell($length) cap${r}_${c}_$index [expr {$x + $cap_shift}] [expr {$y + $centre}]
            lappend reach($net) [expr {$y + $centre}]
        }

        # Reach the TOP2 plates from the TOP2 line above them
        set sx [expr {$x + $top2_stack_x}]
        set sy [expr {$y + $top2_bottom + 0.25}]
        rect metal1 [expr {$sx - 0.2}] [expr {$y + $top2_bottom}] [expr {$sx + 0.2}] [expr {$y + $top2_top + 0.2}]
        via1_at $sx $sy
        rect metal2 [expr {$sx - 0.2}] [expr {$sy - 0.2}] [expr {$sx + 1.9}] [expr {$sy + 0.2}]
        via2_at [expr {$sx + 0.7}] $sy
        rect metal3 [expr {$sx + 0.4}] [expr {$sy - 0.3}] [expr {$sx + 2.0}] [expr {$sy + 0.35}]
        via3_at [expr {$sx + 1.5}] $sy
        rect metal4 [expr {$sx + 1.2}] [tcl::mathfunc::min {*}$reach(TOP2)] [expr {$sx + 1.8}] [expr {$sy + 0.3}]

        # Reach the VBPC plates from the VBPC line below them
        set sx [expr {$x + $vbpc_stack_x}]
        set sy [expr {$y + $vbpc_y}]
        rect metal1 [expr {$sx - 0.2}] [expr {$y + $vbpc_bottom - 0.05}] [expr {$sx + 0.2}] [expr {$y + $vbpc_top + 0.05}]
        via1_at $sx $sy
        rect metal2 [expr {$sx - 1.0}] [expr {$sy - 0.25}] [expr {$sx + 0.2}] [expr {$sy + 0.25}]
        via2_at [expr {$sx - 0.5}] $sy
        rect metal3 [expr {$sx - 1.35}] [expr {$sy - 0.35}] [expr {$sx - 0.25}] [expr {$sy + 0.35}]
        via3_at [expr {$sx - 0.95}] $sy
        rect metal4 [expr {$sx - 1.25}] [expr {$sy - 0.3}] [expr {$sx - 0.65}] [tcl::mathfunc::max {*}$reach(VBPC)]
    }
}
rect metal3 $spine_left $array_bottom $spine_right $array_top

# Tap the substrate for VSS beside the bit line trunks and run the shields to it
tap_strip p $vss_x [expr {$array_bottom + 0.5}] $vss_x [expr {$array_top - 0.5}]
for {set r 0} {$r < $row_count} {incr r} {
    foreach position {0 6} {
        set sy [channel_y $r $position]
        rect metal1 [expr {$spine_right + 0.3}] [expr {$sy - $track_half}] $vss_x [expr {$sy + $track_half}]
    }
}

# Label the ports
puts "pecarry_msb: labelling ports"
label_port VDD metal3 $spine_left $array_bottom [expr {$spine_left + 1.0}] [expr {$array_bottom + 1.0}] 1
label_port VSS metal1 [expr {$vss_x - 0.145}] [expr {$array_bottom + 0.5}] [expr {$vss_x + 0.145}] [expr {$array_bottom + 1.0}] 2
label_port TOP2 metal2 [expr {$top2_trunk_x - 0.2}] $array_bottom [expr {$top2_trunk_x + 0.2}] [expr {$array_bottom + 0.4}] 3
label_port VBPC metal2 [expr {$vbpc_trunk_x - 0.2}] $array_bottom [expr {$vbpc_trunk_x + 0.2}] [expr {$array_bottom + 0.4}] 4
set port_index 5
foreach code {5 6 7 8 9} {
    set tx [trunk_x $code]
    label_port X$code metal2 [expr {$tx - 0.2}] $array_bottom [expr {$tx + 0.2}] [expr {$array_bottom + 0.4}] $port_index
    incr port_index
}

# Print the drawn size
select top cell
lassign [box values] x0 y0 x1 y1
set width [expr {($x1 - $x0) * 0.005}]
set height [expr {($y1 - $y0) * 0.005}]
puts [format "pecarry_msb: %.2f by %.2f um, %.0f um2" $width $height [expr {$width * $height}]]

# Check DRC with the rules that sign-off uses
puts "pecarry_msb: checking DRC"
select top cell
drc style drc(full)
drc euclidean on
drc on
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "  [llength $boxes] x $why"
    incr errors [llength $boxes]
    foreach b [lrange $boxes 0 2] {
        puts "    at [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
    }
}
puts "pecarry_msb: DRC errors $errors"

# Write the cells and the GDS
select top cell
writeall force
gds write ../$top.gds
puts "pecarry_msb: wrote $out_dir/$top.gds"
quit -noprompt
