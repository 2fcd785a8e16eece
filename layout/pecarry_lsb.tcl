# Pecarry LSB core layout

set top pecarry_lsb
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
# A = A11 (TOP1), R = A1 reference (VBP1), 0..4 = A1 bit, D = dummy (VDD).
# Every group is point-symmetric about the centre of the array, and the
# rows must come in pairs that share a VDD tap. Bit 0 has one unit, so it
# pairs with the dummy D across the centre.
set placement {
    AAAAAAAA
    4A4AA4A4
    A4A44A4A
    R3R22R3R
    3RR1DRR3
    3RR01RR3
    R3R22R3R
    A4A44A4A
    4A4AA4A4
    AAAAAAAA
}

# Order the drain tracks of a channel from the row they leave. TOP1 (A)
# keeps the edge, and a VSS track (S) separates it from the bit lines
# wherever they share a channel.
set track_order {A S 4 3 2 1 0}

# Set the spacings that the drawing keeps (um)
set diff_space 0.3
set unit_space 0.3
set track_width 0.3
set track_space 0.16
set well_space 1.27
set well_reach 0.6
set trunk_pitch 0.6
set cap_space 0.3
set cap_strap_width 0.5
set gate_trunk_clearance 1.5

# Take a cascode's drain strips on metal1 to drain_end and its source strips,
# doubled on metal2, to the line at line_y
proc cascode_strips {x y strips bottom top drain_end line_y} {
    set index 0
    foreach strip $strips {
        set sx [expr {$x + $strip}]
        if {$index % 2} {
            rect metal1 [expr {$sx - 0.115}] $drain_end [expr {$sx + 0.115}] $y
        } else {
            rect metal1 [expr {$sx - 0.16}] $bottom [expr {$sx + 0.16}] $top
            rect via1 [expr {$sx - 0.13}] [expr {$bottom + 0.1}] [expr {$sx + 0.13}] [expr {$top - 0.1}]
            rect metal2 [expr {$sx - 0.15}] [expr {$bottom + 0.05}] [expr {$sx + 0.15}] [expr {$line_y + 0.3}]
            via2_at $sx $line_y
        }
        incr index
    }
}

# Make one kit device cell and return its name
proc device {generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator probe {*}$args
    set name [instance list celldef probe]
    select cell probe
    delete
    select clear
    return $name
}

# Read the bounding box (um) of one layer of a cell, inside an optional window
proc layer_box {cell layer {window {}}} {
    global top
    load $cell
    select top cell
    if {$window ne ""} {
        box values {*}[lmap value $window {um $value}]
    }
    select area $layer
    set found [lmap value [select bbox] {expr {$value / 200.0}}]
    select clear
    load $top
    return $found
}

# Read what the routing needs of a MOS cell: its diffusion centre, the
# centres of its contact strips and the outer edges of its gate pad,
# all relative to the diffusion centre
proc mos_geometry {cell diff contact} {
    lassign [layer_box $cell $diff] x0 y0 x1 y1
    set centre_x [expr {($x0 + $x1) / 2.0}]
    set centre_y [expr {($y0 + $y1) / 2.0}]
    load $cell
    set fingers [dict get [property parameters] nf]
    lassign [layer_box $cell $contact] cx0 cy0 cx1 cy1
    lassign [layer_box $cell $contact [list $cx0 $cy0 [expr {$cx0 + 0.3}] $cy1]] - - first_x1 -
    set strip_width [expr {$first_x1 - $cx0}]
    set strip_pitch [expr {($cx1 - $cx0 - $strip_width) / $fingers}]
    set strips {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend strips [expr {$cx0 + $strip_width / 2.0 + $i * $strip_pitch - $centre_x}]
    }
    lassign [layer_box $cell polycont] - py0 - py1
    lassign [layer_box $cell poly] - polyy0 - polyy1
    lassign [layer_box $cell metal1] - my0 - my1
    lassign [layer_box $cell nwell] - wy0 - wy1
    if {$wy0 eq ""} {
        set wy0 $y0
        set wy1 $y1
    }
    set pad_top [expr {$py0 > $centre_y}]
    dict set geometry dx $centre_x
    dict set geometry dy $centre_y
    dict set geometry half_length [expr {($x1 - $x0) / 2.0}]
    dict set geometry half_width [expr {($y1 - $y0) / 2.0}]
    dict set geometry strips $strips
    if {$pad_top} {
        dict set geometry pad_metal [expr {$my1 - $centre_y}]
        dict set geometry pad_poly [expr {$polyy1 - $centre_y}]
        dict set geometry pad_contact [expr {($py0 + $py1) / 2.0 - $centre_y}]
        dict set geometry well [expr {$wy1 - $centre_y}]
    } else {
        dict set geometry pad_metal [expr {$centre_y - $my0}]
        dict set geometry pad_poly [expr {$centre_y - $polyy0}]
        dict set geometry pad_contact [expr {$centre_y - ($py0 + $py1) / 2.0}]
        dict set geometry well [expr {$centre_y - $wy0}]
    }
    return $geometry
}

# Place a cell so that the point (dx, dy) of the cell lands on (x, y),
# turned by 180 degrees when sense is -1
proc place {cell name dx dy x y {sense 1}} {
    box values 0 0 0 0
    if {$sense > 0} {
        getcell $cell child 0 0 parent [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    } else {
        getcell $cell 180 child 0 0 parent [um [expr {$x + $dx}]] [um [expr {$y + $dy}]]
    }
    identify $name
}

proc label_port {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# Generate the devices once, then place copies. The source's gate contact
# covers a fifth of its length, because the poly of a full-length pad adds
# to the A1 line's capacitance to the substrate.
puts "pecarry_lsb: generating devices"
set pfet sky130_fd_pr__pfet_01v8_lvt
set source_cell [device $pfet w 2.2 l 14 nf 1 guard 0 topc 1 botc 0 polycov 20 full_metal 0]
set cascode_cell [device $pfet w 2.2 l 1 nf 1 guard 0 topc 0 botc 1]
set cm_cell [device sky130_fd_pr__nfet_01v8 w 40 l 5 nf 1 guard 0 topc 1 botc 0]
set m1c_cell [device sky130_fd_pr__nfet_01v8_lvt w 30 l 0.5 nf 12 guard 0 topc 1 botc 0]
set m2c_cell [device sky130_fd_pr__nfet_01v8_lvt w 40 l 0.5 nf 5 guard 0 topc 1 botc 0]

set source [mos_geometry $source_cell pdiff pdiffc]
set cascode [mos_geometry $cascode_cell pdiff pdiffc]
set cm [mos_geometry $cm_cell ndiff ndiffc]
set m1c [mos_geometry $m1c_cell ndiff ndiffc]
set m2c [mos_geometry $m2c_cell ndiff ndiffc]

# Lay out one unit along its row: u from the unit centre, v from the
# diffusion centre line towards the drain channel. The source gate pad
# faces the channel and the cascode gate pad faces the tap.
set source_half [dict get $source half_length]
set cascode_half [dict get $cascode half_length]
set unit_length [expr {2 * $source_half + $diff_space + 2 * $cascode_half}]
set pitch [expr {$unit_length + $unit_space}]
set u_source [expr {-$unit_length / 2.0 + $source_half}]
set u_cascode [expr {$unit_length / 2.0 - $cascode_half}]
lassign [dict get $source strips] strip_vdd strip_mid
lassign [dict get $cascode strips] strip_tail strip_drain
set u_vdd [expr {$u_source + $strip_vdd}]
set u_mid [expr {$u_source + $strip_mid}]
set u_tail [expr {$u_cascode + $strip_tail}]
set u_drain [expr {$u_cascode + $strip_drain}]

# Put the gate vias on the pads. VBPC runs over its pads on the tap side.
# VBP1 runs over the source channel, away from the drain tracks, and each
# source pad reaches it by a stub.
set pad_metal [expr {max([dict get $source pad_metal], [dict get $cascode pad_metal])}]
set v_via [expr {$pad_metal - 0.115}]
set line_half 0.15
set v_line [expr {[dict get $source half_width] / 2.0}]
set v_track0 [expr {$v_via + 0.16 + $track_space + $track_width / 2.0}]
set track_pitch [expr {$track_width + $track_space}]

# Put the tap clear of the cascode pad's poly and of the VBPC line
set pad_poly [dict get $cascode pad_poly]
set v_tap [expr {-max($pad_poly + 0.075 + 0.29, $v_via + $line_half + 0.14 + 0.15)}]
set v_tap [expr {-ceil(-$v_tap * 200.0) / 200.0}]
set unit_well [expr {max([dict get $source well], [dict get $cascode well])}]

# Read the table, bottom row first
set rows [lreverse $placement]
set row_count [llength $rows]
set column_count [string length [lindex $rows 0]]
if {$row_count % 2} {
    error "pecarry_lsb: the table needs an even number of rows, not $row_count"
}
foreach row $rows {
    if {[string length $row] != $column_count} {
        error "pecarry_lsb: row $row is not $column_count units long"
    }
    if {![regexp {^[AR01234D]+$} $row]} {
        error "pecarry_lsb: row $row holds a code outside A R 0-4 D"
    }
}

# Give every channel the tracks of the drain nets on both sides of it.
# Channel q lies below row 2q (q = 0 is the bottom edge), so rows 2q-1 and 2q share it.
set channel_count [expr {$row_count / 2 + 1}]
for {set q 0} {$q < $channel_count} {incr q} {
    set codes {}
    foreach k [list [expr {2 * $q - 1}] [expr {2 * $q}]] {
        if {$k >= 0 && $k < $row_count} {
            foreach code [split [lindex $rows $k] ""] {
                if {$code ni {R D} && $code ni $codes} {
                    lappend codes $code
                }
            }
        }
    }
    set tracks($q) {}
    foreach code $track_order {
        if {$code eq "S"} {
            if {"A" in $codes && [llength $codes] > 1} {
                lappend tracks($q) S
            }
        } elseif {$code in $codes} {
            lappend tracks($q) $code
        }
    }
}

proc channel_depth {count} {
    global v_track0 track_pitch track_width v_via line_half
    if {$count == 0} {
        return [expr {$v_via + $line_half}]
    }
    return [expr {$v_track0 + ($count - 1) * $track_pitch + $track_width / 2.0}]
}

# Stack the rows: even rows face the channel below, odd rows the one above,
# and each even row shares its tap with the odd row above it
set row_y(0) 0.0
for {set k 0} {$k < $row_count} {incr k} {
    set sense($k) [expr {$k % 2 ? 1 : -1}]
    if {$k == 0} {
        continue
    }
    if {$k % 2} {
        set row_y($k) [expr {$row_y([expr {$k - 1}]) - 2 * $v_tap}]
    } else {
        set q [expr {$k / 2}]
        set gap [expr {[channel_depth [llength $tracks($q)]] + $track_space + $v_via + $line_half}]
        set gap [expr {max($gap, 2 * ($unit_well + $well_reach) + $well_space)}]
        set row_y($k) [expr {$row_y([expr {$k - 1}]) + $gap}]
    }
}
set last_row [expr {$row_count - 1}]
set bottom [expr {$row_y(0) - [channel_depth [llength $tracks(0)]] - 0.8}]

# Find the y of a track and of a point in row coordinates
proc track_y {q index} {
    global row_y row_count v_track0 track_pitch
    if {$q == 0} {
        return [expr {$row_y(0) - $v_track0 - $index * $track_pitch}]
    }
    return [expr {$row_y([expr {2 * $q - 1}]) + $v_track0 + $index * $track_pitch}]
}

proc row_rect {layer k x u0 v0 u1 v1} {
    global row_y sense
    set s $sense($k)
    rect $layer [expr {$x + $s * $u0}] [expr {$row_y($k) + $s * $v0}] \
        [expr {$x + $s * $u1}] [expr {$row_y($k) + $s * $v1}]
}

proc row_via1 {k x u v} {
    global row_y sense
    via1_at [expr {$x + $sense($k) * $u}] [expr {$row_y($k) + $sense($k) * $v}]
}

# Set out the columns, with a stub at each end of every row
set column_x(0) 0.0
for {set c 1} {$c < $column_count} {incr c} {
    set column_x($c) [expr {$c * $pitch}]
}
set stub_offset [expr {$unit_length / 2.0 + $unit_space + $cascode_half}]
set stub_left [expr {$column_x(0) - $stub_offset}]
set stub_right [expr {$column_x([expr {$column_count - 1}]) + $stub_offset}]
set array_left [expr {$stub_left - $cascode_half}]
set array_right [expr {$stub_right + $cascode_half}]

# Tie every terminal of a cascode-sized device to the tap (stubs and dummies)
proc tie_cascode {k x u} {
    global cascode_half v_tap
    row_rect metal1 $k $x [expr {$u - $cascode_half + 0.03}] $v_tap [expr {$u + $cascode_half - 0.03}] -0.6
}

# Place the unit array
puts "pecarry_lsb: placing [expr {$row_count * $column_count}] units"
array set track_start {}
set unit_index 0
for {set k 0} {$k < $row_count} {incr k} {
    set row [lindex $rows $k]
    set s $sense($k)
    set y $row_y($k)
    set q [expr {$s > 0 ? ($k + 1) / 2 : $k / 2}]
    foreach {name x} [list stub_l$k $stub_left stub_r$k $stub_right] {
        place $cascode_cell $name [dict get $cascode dx] [dict get $cascode dy] $x $y $s
        tie_cascode $k $x 0
    }
    for {set c 0} {$c < $column_count} {incr c} {
        set code [string index $row $c]
        set x $column_x($c)
        incr unit_index
        place $source_cell s$unit_index [dict get $source dx] [dict get $source dy] \
            [expr {$x + $s * $u_source}] $y $s
        place $cascode_cell c$unit_index [dict get $cascode dx] [dict get $cascode dy] \
            [expr {$x + $s * $u_cascode}] $y $s

        # Take the source to the tap and join the source to its cascode
        row_rect metal1 $k $x [expr {$u_vdd - 0.115}] $v_tap [expr {$u_vdd + 0.115}] 0.0
        row_rect metal1 $k $x [expr {$u_mid - 0.115}] -0.4 [expr {$u_tail + 0.115}] 0.4

        if {$code eq "D"} {
            # Tie the dummy's source gate to its source and the cascode to the tap
            row_rect metal1 $k $x [expr {$u_vdd - 0.115}] 0.6 [expr {$u_vdd + 0.5}] $pad_metal
            tie_cascode $k $x $u_cascode
            continue
        }

        # Take the source gate to VBP1 and the cascode gate to VBPC
        row_rect metal1 $k $x [expr {$u_source - 0.2}] [expr {$v_via - 0.13}] \
            [expr {$u_source + 0.2}] [expr {$v_via + 0.13}]
        row_via1 $k $x $u_source $v_via
        row_rect metal2 $k $x [expr {$u_source - $line_half}] $v_line [expr {$u_source + $line_half}] [expr {$v_via + 0.16}]
        row_rect metal1 $k $x [expr {$u_cascode - 0.2}] [expr {-$v_via - 0.13}] \
            [expr {$u_cascode + 0.2}] [expr {-$v_via + 0.13}]
        row_via1 $k $x $u_cascode [expr {-$v_via}]

        # Take the cascode drain to VBP1 (reference) or to its track
        if {$code eq "R"} {
            row_rect metal1 $k $x [expr {$u_drain - 0.13}] [expr {$v_line - 0.16}] \
                [expr {$u_drain + 0.13}] [expr {$v_line + 0.16}]
            row_via1 $k $x $u_drain $v_line
            continue
        }
        set index [lsearch $tracks($q) $code]
        set ty [track_y $q $index]
        set dx [expr {$x + $s * $u_drain}]
        rect metal1 [expr {$dx - 0.115}] $y [expr {$dx + 0.115}] $ty
        rect metal1 [expr {$dx - 0.13}] [expr {$ty - 0.16}] [expr {$dx + 0.13}] [expr {$ty + 0.16}]
        via1_at $dx $ty
        if {![info exists track_start($q,$code)] || $dx < $track_start($q,$code)} {
            set track_start($q,$code) $dx
        }
    }
}

# Place the trunks: VDD and the gate lines on the left, drains and VSS on the right
set cap_reach [expr {$pitch / 2.0}]
set vbp1_trunk_x [expr {$column_x(0) - $cap_reach - $gate_trunk_clearance - 0.4}]
set vbpc_trunk_x [expr {$vbp1_trunk_x - 1.2}]
set vdd_trunk_x [expr {$array_left - $diff_space - 0.29 - 0.3}]
set well_left [expr {min($vdd_trunk_x - 0.5, $vbpc_trunk_x - 0.9)}]
set well_right [expr {$array_right + 0.4}]
set trunk_x0 [expr {$well_right + 0.8}]
set trunk_codes {0 1 2 3 4 S A}
set index 0
foreach code $trunk_codes {
    set trunk_x($code) [expr {$trunk_x0 + $index * $trunk_pitch}]
    set trunk_top($code) $bottom
    incr index
}

# Run the gate lines along every row, from their trunks to the row's end
for {set k 0} {$k < $row_count} {incr k} {
    set y $row_y($k)
    set s $sense($k)
    set line_end [expr {$array_right + 0.1}]
    foreach {trunk v} [list $vbp1_trunk_x $v_line $vbpc_trunk_x [expr {-$v_via}]] {
        set ly [expr {$y + $s * $v}]
        rect metal2 [expr {$trunk - 0.3}] [expr {$ly - $line_half}] $line_end [expr {$ly + $line_half}]
        via2_at $trunk $ly
    }
}

# Run the drain tracks along the channels to the trunks
for {set q 0} {$q < $channel_count} {incr q} {
    set first {}
    foreach code $tracks($q) {
        if {[info exists track_start($q,$code)]} {
            lappend first $track_start($q,$code)
        }
    }
    set index 0
    foreach code $tracks($q) {
        set ty [track_y $q $index]
        incr index
        if {$code eq "S"} {
            set start [tcl::mathfunc::min {*}$first]
        } else {
            set start $track_start($q,$code)
        }
        set tx $trunk_x($code)
        rect metal2 [expr {$start - 0.2}] [expr {$ty - $track_width / 2.0}] [expr {$tx + 0.2}] [expr {$ty + $track_width / 2.0}]
        via1_at $tx $ty
        set trunk_top($code) [expr {max($trunk_top($code), $ty)}]
    }
}

# Draw one n-well per tap pair, joined by a spine on the left
# Each well reaches well_reach past its devices into the channels, because the fringe of the
# gate lines at a row's edge otherwise lands on the substrate: VBP1 had 92 fF to VSS at 0 um
# and has 47 fF at 0.6 um.
for {set k 0} {$k < $row_count} {incr k 2} {
    set lower [expr {$row_y($k) - $unit_well - $well_reach}]
    set upper [expr {$row_y([expr {$k + 1}]) + $unit_well + $well_reach}]
    rect nwell $well_left $lower $well_right $upper
}
set spine_bottom [expr {$row_y(0) - $unit_well}]
set spine_top [expr {$row_y($last_row) + $unit_well}]
rect nwell $well_left $spine_bottom [expr {$array_left - 0.2}] $spine_top

# Tap the n-well between the rows of each pair and along the spine
set tap_right [expr {$array_right - 0.2}]
set first_tap [expr {$row_y(0) - $v_tap}]
set last_tap [expr {$row_y([expr {$last_row - 1}]) - $v_tap}]
for {set k 0} {$k < $row_count} {incr k 2} {
    set ty [expr {$row_y($k) - $v_tap}]
    tap_strip n $vdd_trunk_x $ty $tap_right $ty
}
tap_strip n $vdd_trunk_x $first_tap $vdd_trunk_x $last_tap
rect metal1 [expr {$vdd_trunk_x - 0.3}] $bottom [expr {$vdd_trunk_x + 0.3}] [expr {$last_tap + 0.145}]

# Run the gate trunks on metal3 over the spine
foreach trunk [list $vbp1_trunk_x $vbpc_trunk_x] {
    rect metal3 [expr {$trunk - 0.4}] $bottom [expr {$trunk + 0.4}] [expr {$row_y($last_row) + $v_via + 0.4}]
}

# Decouple the gate lines with one MIM cap over every unit. A band of two
# rows shares a net, with its bottom plates on one VDD sheet and its top
# plates joined by a strap above the tap. Bands alternate VBPC and VBP1.
# The sheets stop 0.3 um short of the rows' channel edges, to keep the
# fringe of a VDD plate off the drain tracks.
puts "pecarry_lsb: placing the gate line capacitors"
set probe_cap [device sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
lassign [layer_box $probe_cap metal3] m3x0 m3y0 m3x1 m3y1
lassign [layer_box $probe_cap via3] - - - contact_y1
lassign [layer_box $probe_cap mimcap] capx0 capy0 capx1 capy1
set cap_overhead_x [expr {($m3x1 - $m3x0) - ($capx1 - $capx0)}]
set plate_margin [expr {$capy0 - $m3y0}]
set contact_reach [expr {$contact_y1 + 0.08 - $capy1}]
set v_cap_low [expr {$v_tap + $cap_strap_width / 2.0 + 0.3 + $contact_reach}]
set v_cap_high [expr {$v_via + $line_half - $plate_margin - 0.3}]
set cap_w [expr {floor(($pitch - $cap_space - $cap_overhead_x) * 100.0) / 100.0}]
set cap_l [expr {floor(($v_cap_high - $v_cap_low) * 100.0) / 100.0}]
set mim [device sky130_fd_pr__cap_mim_m3_1 w $cap_w l $cap_l]
lassign [layer_box $mim metal3] m3x0 m3y0 m3x1 m3y1
lassign [layer_box $mim mimcap] capx0 capy0 capx1 capy1
set mim_dx [expr {($m3x0 + $m3x1) / 2.0}]
set mim_dy [expr {($capy0 + $capy1) / 2.0}]
set v_cap_mid [expr {$v_cap_low + $cap_l / 2.0}]
set cap_left [expr {$column_x(0) - ($m3x1 - $m3x0) / 2.0}]
set cap_right [expr {$column_x([expr {$column_count - 1}]) + ($m3x1 - $m3x0) / 2.0}]
set finger_half [expr {min(2.0, ($capx1 - $capx0) / 4.0)}]
set cap_index 0
for {set k 0} {$k < $row_count} {incr k 2} {
    set band [expr {$k / 2}]
    set net [expr {$band % 2 ? "VBP1" : "VBPC"}]
    set strap_y [expr {$row_y($k) - $v_tap}]
    foreach row [list $k [expr {$k + 1}]] {
        set s $sense($row)
        for {set c 0} {$c < $column_count} {incr c} {
            incr cap_index
            set cy [expr {$row_y($row) + $s * $v_cap_mid}]
            place $mim cap$cap_index $mim_dx $mim_dy $column_x($c) $cy $s
            set finger_end [expr {$row_y($row) + $s * ($v_cap_low + 0.5)}]
            rect metal4 [expr {$column_x($c) - $finger_half}] $finger_end [expr {$column_x($c) + $finger_half}] $strap_y
        }
    }
    set sheet_low [expr {$row_y($k) - $v_cap_high - $plate_margin}]
    set sheet_high [expr {$row_y([expr {$k + 1}]) + $v_cap_high + $plate_margin}]
    rect metal3 $cap_left $sheet_low $cap_right $sheet_high

    # Tie each band's sheet to its tap strip below every column
    for {set c 0} {$c < $column_count} {incr c} {
        set vx $column_x($c)
        rect metal2 [expr {$vx - 0.2}] [expr {$strap_y - 0.15}] [expr {$vx + 0.2}] [expr {$strap_y + 0.15}]
        via1_at $vx $strap_y
        via2_at $vx $strap_y
    }

    # Take the strap over the spine to its gate trunk
    set trunk [expr {$net eq "VBP1" ? $vbp1_trunk_x : $vbpc_trunk_x}]
    rect metal4 [expr {$trunk - 0.3}] [expr {$strap_y - $cap_strap_width / 2.0}] \
        [expr {$column_x([expr {$column_count - 1}]) + $finger_half}] [expr {$strap_y + $cap_strap_width / 2.0}]
    via3_at $trunk $strap_y
}

# Place CM12 right of the trunks: M1c, then dummy, M2, M2, M1, M2, M2,
# dummy between substrate tap strips, then M2c
puts "pecarry_lsb: placing CM12"
set cm_roles {dummy m2 m2 m1 m2 m2 dummy}
set cm_count [llength $cm_roles]
set cm_half [dict get $cm half_length]
set cm_diff_half [dict get $cm half_width]
set cm_pitch [expr {2 * $cm_half + 2 * (0.27 + 0.29)}]
lassign [dict get $cm strips] cm_drain cm_source
set bar_top [expr {$bottom + 2.0}]
set diff_bottom [expr {$bar_top + 0.6}]
set cm_y [expr {$diff_bottom + $cm_diff_half}]
set diff_top [expr {$diff_bottom + 2 * $cm_diff_half}]
set gate_line_y [expr {$cm_y + [dict get $cm pad_metal] + 0.6}]
set d1_line_y [expr {$gate_line_y + 0.9}]
set d2_bus_y [expr {$d1_line_y + 1.2}]

# Join the gate pads of a multi-finger device, which the generator leaves apart,
# on one metal1 bar between its outer strips
proc gate_bar {first last pad_top} {
    rect metal1 [expr {$first + 0.165}] [expr {$pad_top - 0.23}] [expr {$last - 0.165}] $pad_top
}

# Put M1c left of the row, its drains down to a TOP1 bar and its sources up to D1
set m1c_strips [dict get $m1c strips]
set m1c_half [dict get $m1c half_length]
set m1c_diff_half [dict get $m1c half_width]
set top1_bar_x [expr {$trunk_x(A) + 0.8}]
set m1c_tap_x [expr {$top1_bar_x + 0.6 + 0.29 + 0.3}]
set m1c_x [expr {$m1c_tap_x + 0.29 + 0.27 + $m1c_half}]
set m1c_y [expr {$diff_bottom + $m1c_diff_half}]
place $m1c_cell m1cas [dict get $m1c dx] [dict get $m1c dy] $m1c_x $m1c_y
set m1c_pad [expr {$m1c_y + [dict get $m1c pad_contact]}]
set m1c_pad_top [expr {$m1c_y + [dict get $m1c pad_metal]}]
set m1c_bottom [expr {$m1c_y - $m1c_diff_half}]
set m1c_top [expr {$m1c_y + $m1c_diff_half}]
cascode_strips $m1c_x $m1c_y $m1c_strips $m1c_bottom $m1c_top [expr {$bottom + 0.8}] $d1_line_y
set m1c_first [expr {$m1c_x + [lindex $m1c_strips 0]}]
set m1c_last [expr {$m1c_x + [lindex $m1c_strips end]}]
gate_bar $m1c_first $m1c_last $m1c_pad_top
rect metal1 [expr {$top1_bar_x - 0.3}] [expr {$bottom + 0.8}] [expr {$m1c_last - 0.3}] [expr {$bottom + 1.6}]
rect metal1 [expr {$top1_bar_x - 0.3}] [expr {$bottom + 0.8}] [expr {$top1_bar_x + 0.3}] [expr {$gate_line_y + 0.25}]
rect metal1 [expr {$m1c_x - 1.0}] [expr {$m1c_pad_top - 0.2}] [expr {$m1c_x + 1.0}] [expr {$gate_line_y + 0.25}]
set trunk_top(A) [expr {max($trunk_top(A), $gate_line_y + 0.25)}]

# Tap the substrate left of M1c; the first tap of the row serves its right side
set m1c_tap_right [expr {$m1c_x + $m1c_half + 0.27 + 0.29}]
tap_strip p $m1c_tap_x $m1c_bottom $m1c_tap_x $m1c_top

# Set out the M1 and M2 row between substrate tap strips
set cm_tap_x0 $m1c_tap_right
set cm_tap_last [expr {$cm_tap_x0 + $cm_count * $cm_pitch}]
rect metal1 [expr {$cm_tap_x0 - 0.4}] $bottom [expr {$cm_tap_last + 0.4}] $bar_top
rect metal2 [expr {$cm_tap_x0 - 0.4}] $bottom [expr {$cm_tap_last + 0.4}] $bar_top
rect via1 [expr {$cm_tap_x0 - 0.1}] [expr {$bottom + 0.3}] [expr {$cm_tap_last + 0.1}] [expr {$bar_top - 0.3}]
for {set j 0} {$j <= $cm_count} {incr j} {
    set tx [expr {$cm_tap_x0 + $j * $cm_pitch}]
    tap_strip p $tx $bar_top $tx [expr {$diff_top - 0.3}]
}

for {set j 0} {$j < $cm_count} {incr j} {
    set role [lindex $cm_roles $j]
    set x [expr {$cm_tap_x0 + ($j + 0.5) * $cm_pitch}]
    set cm_x($j) $x
    place $cm_cell cm$j [dict get $cm dx] [dict get $cm dy] $x $cm_y

    # Take the source strip straight down into the bar, doubled on metal2
    set sx [expr {$x + $cm_source}]
    rect metal1 [expr {$sx - 0.16}] [expr {$bar_top - 0.15}] [expr {$sx + 0.16}] [expr {$diff_top - 0.1}]
    rect metal2 [expr {$sx - 0.19}] [expr {$bar_top - 0.5}] [expr {$sx + 0.19}] [expr {$diff_top - 0.1}]
    rect via1 [expr {$sx - 0.13}] [expr {$diff_bottom + 0.1}] [expr {$sx + 0.13}] [expr {$diff_top - 0.2}]

    set drain_x [expr {$x + $cm_drain}]
    if {$role eq "dummy"} {
        # Tie the drain and gate of a dummy to VSS
        rect metal1 [expr {$drain_x - 0.16}] [expr {$bar_top - 0.15}] [expr {$drain_x + 0.16}] [expr {$diff_top - 0.1}]
        rect metal1 [expr {$sx - 0.5}] [expr {$diff_top - 0.15}] [expr {$sx + 0.16}] [expr {$cm_y + [dict get $cm pad_metal]}]
        continue
    }

    # Take the drain up on metal2 and the gate pad up to the TOP1 line
    rect metal1 [expr {$drain_x - 0.16}] $diff_bottom [expr {$drain_x + 0.16}] [expr {$diff_top - 0.1}]
    rect via1 [expr {$drain_x - 0.13}] [expr {$diff_bottom + 0.1}] [expr {$drain_x + 0.13}] [expr {$diff_top - 0.2}]
    rect metal1 [expr {$x - 1.0}] [expr {$diff_top + 0.2}] [expr {$x + 1.0}] [expr {$gate_line_y + 0.25}]
    set drain_line [expr {$role eq "m2" ? $d2_bus_y : $d1_line_y}]
    rect metal2 [expr {$drain_x - 0.19}] [expr {$diff_bottom + 0.05}] [expr {$drain_x + 0.19}] [expr {$drain_line + 0.3}]
    via2_at $drain_x $drain_line
}
set m1_drain [expr {$cm_x(3) + $cm_drain}]

# Draw the TOP1 gate line, the D1 line and the D2 bus
rect metal1 [expr {$top1_bar_x - 0.3}] [expr {$gate_line_y - 0.25}] [expr {$cm_x(5) + 1.0}] [expr {$gate_line_y + 0.25}]
rect metal3 [expr {$m1c_first - 0.4}] [expr {$d1_line_y - 0.4}] [expr {$m1_drain + 0.4}] [expr {$d1_line_y + 0.4}]

# Put M2c right of the row, its drains down to TOP2, sources up to D2 and gates on VREG
set m2c_strips [dict get $m2c strips]
set m2c_half [dict get $m2c half_length]
set m2c_diff_half [dict get $m2c half_width]
set m2c_tap_x [expr {$cm_tap_last + 0.6}]
set m2c_x [expr {$cm_tap_last + 0.29 + 0.27 + $m2c_half}]
set m2c_y [expr {$diff_bottom + $m2c_diff_half}]
place $m2c_cell m2cas [dict get $m2c dx] [dict get $m2c dy] $m2c_x $m2c_y
set m2c_bottom [expr {$m2c_y - $m2c_diff_half}]
set m2c_top [expr {$m2c_y + $m2c_diff_half}]
set m2c_pad_top [expr {$m2c_y + [dict get $m2c pad_metal]}]
set top2_y [expr {$bottom + 1.2}]
cascode_strips $m2c_x $m2c_y $m2c_strips $m2c_bottom $m2c_top [expr {$top2_y - 0.3}] $d2_bus_y
set m2c_first [expr {$m2c_x + [lindex $m2c_strips 0]}]
set m2c_last [expr {$m2c_x + [lindex $m2c_strips end]}]
gate_bar $m2c_first $m2c_last $m2c_pad_top
rect metal1 [expr {$m2c_first + 0.3}] [expr {$top2_y - 0.3}] [expr {$m2c_last + 0.3}] [expr {$top2_y + 0.3}]
set vreg_y [expr {$m2c_pad_top + 0.5}]
rect metal1 [expr {$m2c_x - 1.0}] [expr {$m2c_pad_top - 0.2}] [expr {$m2c_x + 1.0}] [expr {$vreg_y + 0.25}]
rect metal1 [expr {$m2c_x - 1.0}] [expr {$vreg_y - 0.25}] [expr {$m2c_last + 0.3}] [expr {$vreg_y + 0.25}]
rect metal3 [expr {$cm_x(1) + $cm_drain - 0.4}] [expr {$d2_bus_y - 0.4}] [expr {$m2c_last + 0.4}] [expr {$d2_bus_y + 0.4}]

# Join the VSS trunk to the bar on metal2, under the lowest track, the TOP1 bar and M1c
rect metal2 [expr {$trunk_x(S) - 0.15}] [expr {$bottom + 0.1}] [expr {$cm_tap_x0}] [expr {$bottom + 0.5}]
via1_at $trunk_x(S) [expr {$bottom + 0.3}]
set trunk_top(S) [expr {max($trunk_top(S), $bottom + 0.5)}]

# Run the drain, VSS and TOP1 trunks up the right side
foreach code $trunk_codes {
    rect metal1 [expr {$trunk_x($code) - 0.15}] $bottom [expr {$trunk_x($code) + 0.15}] [expr {$trunk_top($code) + 0.2}]
}
rect metal1 $trunk_x(A) [expr {$gate_line_y - 0.25}] $top1_bar_x [expr {$gate_line_y + 0.25}]
rect metal1 $trunk_x(A) [expr {$bottom + 0.8}] $top1_bar_x [expr {$bottom + 1.6}]

# Label the ports. The VSS pin sits at the middle of the bar, under M1,
# so that the M2 straps lie symmetrically about it.
puts "pecarry_lsb: labelling ports"
label_port VDD metal1 [expr {$vdd_trunk_x - 0.3}] $bottom [expr {$vdd_trunk_x + 0.3}] [expr {$bottom + 0.4}] 1
label_port VSS metal1 [expr {$cm_x(3) - 0.5}] $bottom [expr {$cm_x(3) + 0.5}] [expr {$bottom + 0.4}] 2
label_port VBP1 metal3 [expr {$vbp1_trunk_x - 0.4}] $bottom [expr {$vbp1_trunk_x + 0.4}] [expr {$bottom + 0.4}] 3
label_port VBPC metal3 [expr {$vbpc_trunk_x - 0.4}] $bottom [expr {$vbpc_trunk_x + 0.4}] [expr {$bottom + 0.4}] 4
label_port TOP1 metal1 [expr {$trunk_x(A) - 0.15}] $bottom [expr {$trunk_x(A) + 0.15}] [expr {$bottom + 0.4}] 5
label_port D1 metal3 [expr {$m1_drain - 0.4}] [expr {$d1_line_y - 0.4}] [expr {$m1_drain + 0.4}] [expr {$d1_line_y + 0.4}] 6
label_port D2 metal3 [expr {$m2c_last - 0.4}] [expr {$d2_bus_y - 0.4}] [expr {$m2c_last + 0.4}] [expr {$d2_bus_y + 0.4}] 7
label_port VREG metal1 [expr {$m2c_last - 0.1}] [expr {$vreg_y - 0.25}] [expr {$m2c_last + 0.3}] [expr {$vreg_y + 0.25}] 8
label_port TOP2 metal1 [expr {$m2c_last - 0.1}] [expr {$top2_y - 0.3}] [expr {$m2c_last + 0.3}] [expr {$top2_y + 0.3}] 9
set port_index 10
foreach code {0 1 2 3 4} {
    set tx $trunk_x($code)
    label_port X$code metal1 [expr {$tx - 0.15}] $bottom [expr {$tx + 0.15}] [expr {$bottom + 0.4}] $port_index
    incr port_index
}

# Check DRC with the rules that sign-off uses
puts "pecarry_lsb: checking DRC"
select top cell
drc style drc(full)
drc euclidean on
drc on
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "  [llength $boxes] x $why"
    foreach box [lrange $boxes 0 2] {
        puts "    at [lmap value $box {expr {$value / 200.0}}]"
    }
    incr errors [llength $boxes]
}
puts "pecarry_lsb: DRC errors $errors"

# Write the cells and the GDS
select top cell
writeall force
gds write ../$top.gds
puts "pecarry_lsb: wrote $out_dir/$top.gds"
quit -noprompt
