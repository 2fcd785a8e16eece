# Pecarry LSB core layout

set top pecarry_lsb
set out_dir build/layout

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
# Every group is point-symmetric about the centre unit, bit 0.
set placement {
    DDDDDDDDDDD
    DARA434ARAD
    D4ARA2ARA4D
    DA4AR3RA4AD
    DRA4ADA4ARD
    D323101323D
    DRA4ADA4ARD
    DA4AR3RA4AD
    D4ARA2ARA4D
    DARA434ARAD
    DDDDDDDDDDD
}

# Give each drain net a track slot, counted from the channel's lower edge
array set slot {A 0 4 1 3 2 2 3 1 4 0 5}

# Set the unit and row pitches (um)
set unit_pitch 17.2
set pair_pitch 17.5
set row_step 6.6
set cascode_offset 8.58
set track_pitch 0.7
set array_right 182.0

# Keep a spine on the left for the VDD tap and trunk (metal1) and the gate trunks (metal3)
set spine_left -14.0
set vdd_trunk_x -9.0
set vbp1_trunk_x -11.0
set vbpc_trunk_x -12.6
set bottom -2.95

# Run the bit and TOP1 trunks on the right, off the n-well
set trunk_x0 183.5

# Put CM12 right of the trunks
set cm_tap_x0 191.6
set cm_pitch 6.8

# Paint in um, snapped to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Draw a tap strip along x or y with its contact, implant and metal1
proc tap_strip {kind x0 y0 x1 y1} {
    if {$kind eq "n"} {
        set contact nsc
        set implant nsd
    } else {
        set contact psc
        set implant psd
    }
    rect $implant [expr {$x0 - 0.205}] [expr {$y0 - 0.205}] [expr {$x1 + 0.205}] [expr {$y1 + 0.205}]
    rect $contact [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect li [expr {$x0 - 0.085}] [expr {$y0 - 0.165}] [expr {$x1 + 0.085}] [expr {$y1 + 0.165}]
    rect mcon [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect metal1 [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y1 + 0.145}]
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

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

proc label_port {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

# Generate the devices once, then place copies
puts "pecarry_lsb: generating devices"
set pfet sky130_fd_pr__pfet_01v8_lvt
set source_down [device $pfet w 2.2 l 14 nf 1 guard 0 topc 0 botc 1]
set source_up [device $pfet w 2.2 l 14 nf 1 guard 0 topc 1 botc 0]
set cascode_up [device $pfet w 2.2 l 1 nf 1 guard 0 topc 1 botc 0]
set cascode_down [device $pfet w 2.2 l 1 nf 1 guard 0 topc 0 botc 1]
set cm_unit [device sky130_fd_pr__nfet_01v8 w 40 l 5 nf 1 guard 0 topc 1 botc 0]
set m2_cascode [device sky130_fd_pr__nfet_01v8_lvt w 40 l 0.5 nf 5 guard 0 topc 0 botc 1]
set m1_cascode [device sky130_fd_pr__nfet_01v8_lvt w 30 l 0.5 nf 2 guard 0 topc 1 botc 0]
set mim [device sky130_fd_pr__cap_mim_m3_1 w 30 l 10]

# Shift every device by the offset of its cell origin from the channel centre,
# which a gate contact on one side moves (0.18 um on these PMOS, 0.155 um on
# these NMOS).
set pmos_shift 0.18
set nmos_shift 0.155

# Set out the rows. Even rows have the source gate line (VBP1) below and the
# cascode gate line (VBPC) above, and odd rows are mirrored, so that each pair
# shares a VDD tap strip and each drain channel serves the rows on both sides.
set rows [lreverse $placement]
set row_count [llength $rows]
for {set k 0} {$k < $row_count} {incr k} {
    set pair [expr {$k / 2}]
    set row_y($k) [expr {$pair * $pair_pitch + ($k % 2) * $row_step}]
    set row_dir($k) [expr {$k % 2 ? -1 : 1}]
}

# Find the channel of an active row (channel q lies between rows 2q+1 and 2q+2)
proc channel_of {k} {
    if {$k % 2} {
        return [expr {($k - 1) / 2}]
    }
    return [expr {$k / 2 - 1}]
}

proc track_y {q code} {
    global pair_pitch row_step track_pitch slot
    set bottom [expr {$q * $pair_pitch + $row_step + 2.95}]
    return [expr {$bottom + 0.75 + $slot($code) * $track_pitch}]
}

# Paint in row coordinates (u along the row from the source centre, v away
# from the channel)
proc row_rect {layer k x u0 v0 u1 v1} {
    global row_y row_dir
    set y $row_y($k)
    set d $row_dir($k)
    rect $layer [expr {$x + $u0}] [expr {$y + $d * $v0}] [expr {$x + $u1}] [expr {$y + $d * $v1}]
}

# Place the unit array
puts "pecarry_lsb: placing [expr {$row_count * [string length [lindex $rows 0]]}] units"
array set track_span {}
set unit_index 0
for {set k 0} {$k < $row_count} {incr k} {
    set row [lindex $rows $k]
    set d $row_dir($k)
    for {set c 0} {$c < [string length $row]} {incr c} {
        set code [string index $row $c]
        set x [expr {$c * $unit_pitch}]
        set y $row_y($k)
        incr unit_index
        if {$d > 0} {
            place $source_down s$unit_index $x [expr {$y - $pmos_shift}]
            place $cascode_up c$unit_index [expr {$x + $cascode_offset}] [expr {$y + $pmos_shift}]
        } else {
            place $source_up s$unit_index $x [expr {$y + $pmos_shift}]
            place $cascode_down c$unit_index [expr {$x + $cascode_offset}] [expr {$y - $pmos_shift}]
        }

        # Tie the source to the VDD tap and join the pair
        row_rect metal1 $k $x -7.26 1.0 -7.03 3.3
        row_rect metal1 $k $x 7.03 -1.1 8.05 1.1

        if {$code eq "D"} {
            # Tie every terminal of a dummy to VDD
            row_rect metal1 $k $x -7.26 -1.535 -6.7 -1.05
            row_rect metal1 $k $x 7.03 1.0 9.34 1.535
            row_rect metal1 $k $x 8.33 1.5 8.83 3.3
            continue
        }

        # Take the source gate to VBP1 and the cascode gate to VBPC
        row_rect metal1 $k $x -0.25 -2.45 0.25 -1.305
        via1_at $x [expr {$y - $d * 2.2}]
        row_rect metal1 $k $x 8.33 1.305 8.83 2.45
        via1_at [expr {$x + $cascode_offset}] [expr {$y + $d * 2.2}]

        # Take the cascode drain to its line
        set drain_x [expr {$x + 9.225}]
        if {$code eq "R"} {
            row_rect metal1 $k $x 9.11 1.0 9.34 -2.2
            row_rect metal1 $k $x 9.065 -2.45 9.385 -1.95
            via1_at $drain_x [expr {$y - $d * 2.2}]
        } else {
            set q [channel_of $k]
            set ty [track_y $q $code]
            if {$d > 0} {
                rect metal1 [expr {$x + 9.11}] [expr {$y + 1.0}] [expr {$x + 9.34}] $ty
            } else {
                # Step the lower row's drain aside in the channel, clear of the
                # drain that comes down from the row above in the same column
                set edge [expr {$y + 2.95}]
                rect metal1 [expr {$x + 9.11}] [expr {$y - 1.0}] [expr {$x + 9.34}] [expr {$edge + 0.33}]
                rect metal1 [expr {$x + 9.11}] [expr {$edge + 0.1}] [expr {$x + 9.99}] [expr {$edge + 0.33}]
                rect metal1 [expr {$x + 9.76}] [expr {$edge + 0.1}] [expr {$x + 9.99}] $ty
                set drain_x [expr {$x + 9.875}]
            }
            rect metal1 [expr {$drain_x - 0.16}] [expr {$ty - 0.2}] [expr {$drain_x + 0.16}] [expr {$ty + 0.2}]
            via1_at $drain_x $ty
            if {![info exists track_span($q,$code)] || $drain_x < $track_span($q,$code)} {
                set track_span($q,$code) $drain_x
            }
        }
    }
}

# Run the gate lines over the n-well of every active row to the spine trunks
set line_right [expr {10 * $unit_pitch + 9.5}]
for {set k 1} {$k < $row_count - 1} {incr k} {
    set y $row_y($k)
    set d $row_dir($k)
    rect metal2 [expr {$vbp1_trunk_x - 0.4}] [expr {$y - $d * 2.45}] $line_right [expr {$y - $d * 1.95}]
    via2_at $vbp1_trunk_x [expr {$y - $d * 2.2}]
    rect metal2 [expr {$vbpc_trunk_x - 0.4}] [expr {$y + $d * 1.95}] $line_right [expr {$y + $d * 2.45}]
    via2_at $vbpc_trunk_x [expr {$y + $d * 2.2}]
}

# Run the drain tracks along the channels, off the n-well, to the trunks
array set trunk_top {}
foreach key [array names track_span] {
    lassign [split $key ,] q code
    set ty [track_y $q $code]
    set tx [expr {$trunk_x0 + $slot($code)}]
    rect metal2 [expr {$track_span($key) - 0.2}] [expr {$ty - 0.15}] [expr {$tx + 0.2}] [expr {$ty + 0.15}]
    via1_at $tx $ty
    if {![info exists trunk_top($code)] || $ty > $trunk_top($code)} {
        set trunk_top($code) $ty
    }
}
foreach code [array names trunk_top] {
    set tx [expr {$trunk_x0 + $slot($code)}]
    rect metal1 [expr {$tx - 0.2}] $bottom [expr {$tx + 0.2}] [expr {$trunk_top($code) + 0.2}]
}

# Draw one n-well per row pair and for the top row, joined by the spine
set top_row [expr {$row_count - 1}]
for {set k 0} {$k < $top_row} {incr k 2} {
    rect nwell $spine_left [expr {$row_y($k) - 2.95}] $array_right [expr {$row_y([expr {$k + 1}]) + 2.95}]
}
set well_top [expr {$row_y($top_row) + 3.9}]
rect nwell $spine_left [expr {$row_y($top_row) - 2.95}] $array_right $well_top
rect nwell $spine_left $bottom -7.0 $well_top

# Tap the n-well between the rows of each pair, above the top row and along the spine
set tap_right [expr {10 * $unit_pitch + 9.5}]
for {set k 0} {$k < $row_count} {incr k 2} {
    set ty [expr {$row_y($k) + 3.3}]
    tap_strip n $vdd_trunk_x $ty $tap_right $ty
    rect metal1 [expr {$vdd_trunk_x - 0.6}] [expr {$ty - 0.25}] $tap_right [expr {$ty + 0.25}]
}
set last_tap [expr {$row_y($top_row) + 3.3}]
tap_strip n $vdd_trunk_x [expr {$row_y(0) + 3.3}] $vdd_trunk_x $last_tap
rect metal1 [expr {$vdd_trunk_x - 0.6}] $bottom [expr {$vdd_trunk_x + 0.6}] [expr {$last_tap + 0.25}]

# Run the gate trunks on metal3 over the spine
set vbp1_top [expr {$row_y(9) + 2.45}]
set vbpc_top [expr {$row_y(9) - 1.95}]
rect metal3 [expr {$vbp1_trunk_x - 0.4}] $bottom [expr {$vbp1_trunk_x + 0.4}] $vbp1_top
rect metal3 [expr {$vbpc_trunk_x - 0.4}] $bottom [expr {$vbpc_trunk_x + 0.4}] $vbpc_top

# Decouple each gate line with three MIM caps, each over one row pair and clear
# of the channels, because a VDD plate over a drain track couples supply ripple
# into that drain. Bottom plates go down to the pair's VDD tap strip, and top
# plates run on metal4 to the gate trunks.
puts "pecarry_lsb: placing the gate line capacitors"
set array_centre_x 87.0
set cap_half_width 15.93
set caps {
    0 VBPC 0
    1 VBP1 -1
    1 VBP1 1
    3 VBPC -1
    3 VBPC 1
    4 VBP1 0
}
array set trunk_x [list VBP1 $vbp1_trunk_x VBPC $vbpc_trunk_x]
array set band_reach {}
set cap_index 0
foreach {band net column} $caps {
    incr cap_index
    set cap_x [expr {$array_centre_x + $column * 17.5}]
    set cap_y [expr {$row_y([expr {2 * $band}]) + 3.3}]
    place $mim cap$cap_index $cap_x $cap_y
    set side [expr {$column > 0 ? 1 : -1}]
    set edge [expr {$cap_x + $side * $cap_half_width}]
    set via_x [expr {$edge + $side * 1.6}]
    rect metal3 [expr {$edge - $side * 0.1}] [expr {$cap_y - 0.5}] [expr {$edge + $side * 2.0}] [expr {$cap_y + 0.5}]
    via2_at $via_x $cap_y
    rect metal2 [expr {$via_x - 0.24}] [expr {$cap_y - 0.25}] [expr {$via_x + 0.24}] [expr {$cap_y + 0.25}]
    via1_at $via_x $cap_y
    if {![info exists band_reach($band)] || $cap_x > $band_reach($band)} {
        set band_reach($band) $cap_x
        set band_net($band) $net
    }
}
# Reach the right-hand cap of a pair on metal5, over the bottom plate contact
# that the generator puts on the right edge of the left-hand cap. Keep its vias
# off the caps, because Magic can't stack them on the plate contact.
foreach band [array names band_reach] {
    set net $band_net($band)
    set route_y [expr {$row_y([expr {2 * $band}]) + 3.3}]
    set first_x [expr {$band_reach($band) == $array_centre_x ? $array_centre_x : $array_centre_x - 17.5}]
    rect metal4 [expr {$trunk_x($net) - 0.3}] [expr {$route_y - 1.0}] [expr {$first_x + 10.0}] [expr {$route_y + 1.0}]
    via3_at $trunk_x($net) $route_y
    if {$band_reach($band) > $first_x} {
        set hop_left [expr {$first_x - 17.0}]
        set hop_right [expr {$band_reach($band) - 17.6}]
        rect metal4 [expr {$hop_right - 0.8}] [expr {$route_y - 1.0}] [expr {$band_reach($band) - 12.0}] [expr {$route_y + 1.0}]
        rect via4 [expr {$hop_left - 0.6}] [expr {$route_y - 0.6}] [expr {$hop_left + 0.6}] [expr {$route_y + 0.6}]
        rect via4 [expr {$hop_right - 0.6}] [expr {$route_y - 0.6}] [expr {$hop_right + 0.6}] [expr {$route_y + 0.6}]
        rect metal5 [expr {$hop_left - 0.8}] [expr {$route_y - 0.8}] [expr {$hop_right + 0.8}] [expr {$route_y + 0.8}]
    }
}

# Place CM12 as dummy, M2, M2, M1, M2, M2, dummy, each between substrate tap strips
puts "pecarry_lsb: placing CM12"
set cm_bottom $bottom
set cm_roles {dummy m2 m2 m1 m2 m2 dummy}
set cm_count [llength $cm_roles]
set diff_bottom [expr {$cm_bottom + 4.6}]
set diff_top [expr {$diff_bottom + 40.0}]
set cm_tap_last [expr {$cm_tap_x0 + $cm_count * $cm_pitch}]
set bar_top [expr {$cm_bottom + 4.0}]
set gate_line_y [expr {$cm_bottom + 45.65}]
set d2_bus_y [expr {$cm_bottom + 47.0}]

# Return every source through an equal strap to one metal1 and metal2 bar
rect metal1 [expr {$cm_tap_x0 - 0.4}] $cm_bottom [expr {$cm_tap_last + 0.4}] $bar_top
rect metal2 [expr {$cm_tap_x0 - 0.4}] $cm_bottom [expr {$cm_tap_last + 0.4}] $bar_top
rect via1 [expr {$cm_tap_x0 - 0.1}] [expr {$cm_bottom + 0.3}] [expr {$cm_tap_last + 0.1}] [expr {$bar_top - 0.3}]
tap_strip p $cm_tap_x0 [expr {$cm_bottom + 2.0}] $cm_tap_last [expr {$cm_bottom + 2.0}]
for {set j 0} {$j <= $cm_count} {incr j} {
    set tx [expr {$cm_tap_x0 + $j * $cm_pitch}]
    tap_strip p $tx [expr {$cm_bottom + 2.0}] $tx $diff_top
}

for {set j 0} {$j < $cm_count} {incr j} {
    set role [lindex $cm_roles $j]
    set x [expr {$cm_tap_x0 + $j * $cm_pitch + 3.4}]
    set cm_x($j) $x
    place $cm_unit cm$j $x [expr {$diff_bottom + 20.0 + $nmos_shift}]

    # Take the source strip (right) straight down into the bar, doubled on metal2
    rect metal1 [expr {$x + 2.485}] [expr {$bar_top - 0.15}] [expr {$x + 2.805}] [expr {$diff_top - 0.1}]
    rect metal2 [expr {$x + 2.455}] [expr {$bar_top - 0.5}] [expr {$x + 2.835}] [expr {$diff_top - 0.1}]
    rect via1 [expr {$x + 2.515}] [expr {$diff_bottom + 0.1}] [expr {$x + 2.775}] [expr {$diff_top - 0.2}]

    if {$role eq "dummy"} {
        # Tie the drain and gate of a dummy to VSS
        rect metal1 [expr {$x - 2.805}] [expr {$bar_top - 0.15}] [expr {$x - 2.485}] [expr {$diff_top - 0.1}]
        rect metal1 [expr {$x + 2.3}] [expr {$diff_top - 0.15}] [expr {$x + 2.805}] [expr {$diff_top + 0.44}]
        continue
    }

    # Take the drain strip (left) up on metal2 and the gate pad up to the TOP1 line
    rect metal1 [expr {$x - 2.805}] $diff_bottom [expr {$x - 2.485}] [expr {$diff_top - 0.1}]
    rect via1 [expr {$x - 2.775}] [expr {$diff_bottom + 0.1}] [expr {$x - 2.515}] [expr {$diff_top - 0.2}]
    rect metal1 [expr {$x - 1.0}] [expr {$diff_top + 0.2}] [expr {$x + 1.0}] [expr {$gate_line_y + 0.25}]
    if {$role eq "m2"} {
        rect metal2 [expr {$x - 2.835}] $diff_bottom [expr {$x - 2.455}] [expr {$d2_bus_y + 0.5}]
        via2_at [expr {$x - 2.645}] $d2_bus_y
    }
}

# Draw the TOP1 gate line and the D2 bus
rect metal1 [expr {$cm_x(1) - 4.0}] [expr {$gate_line_y - 0.25}] [expr {$cm_x(5) + 2.48}] [expr {$gate_line_y + 0.25}]
rect metal3 [expr {$cm_x(1) - 3.0}] [expr {$d2_bus_y - 0.5}] [expr {$cm_x(5) - 2.3}] [expr {$d2_bus_y + 0.5}]

# Bring TOP1 from its trunk to the gate line
set top1_x [expr {$trunk_x0 + $slot(A)}]
rect metal2 [expr {$top1_x - 0.2}] [expr {$gate_line_y - 0.2}] [expr {$cm_x(1) - 3.6}] [expr {$gate_line_y + 0.2}]
via1_at $top1_x $gate_line_y
via1_at [expr {$cm_x(1) - 3.87}] $gate_line_y

# Place M2c above the left M2 pair, with gate pads down to VREG, drains up to
# TOP2 and sources down on metal2 to the D2 bus
set casc_bottom [expr {$cm_bottom + 49.29}]
set vreg_y [expr {$cm_bottom + 48.45}]
set m2c_x [expr {$cm_x(3) - 9.0}]
place $m2_cascode m2cas $m2c_x [expr {$casc_bottom + 20.0 - $nmos_shift}]
set casc_top [expr {$casc_bottom + 40.0}]
set top2_y [expr {$casc_top + 0.71}]
rect metal1 [expr {$m2c_x - 2.0}] [expr {$vreg_y - 0.25}] [expr {$m2c_x + 2.0}] [expr {$vreg_y + 0.25}]
for {set f 0} {$f < 5} {incr f} {
    set fx [expr {$m2c_x - 1.58 + $f * 0.79}]
    rect metal1 [expr {$fx - 0.2}] [expr {$vreg_y - 0.25}] [expr {$fx + 0.2}] [expr {$casc_bottom - 0.16}]
}
for {set s 0} {$s < 6} {incr s} {
    set sx [expr {$m2c_x - 1.975 + $s * 0.79}]
    if {$s % 2 == 0} {
        rect metal1 [expr {$sx - 0.115}] [expr {$casc_top - 0.1}] [expr {$sx + 0.115}] [expr {$top2_y + 0.3}]
    } else {
        rect metal1 [expr {$sx - 0.16}] $casc_bottom [expr {$sx + 0.16}] $casc_top
        rect via1 [expr {$sx - 0.13}] [expr {$casc_bottom + 0.1}] [expr {$sx + 0.13}] [expr {$casc_top - 0.1}]
        rect metal2 [expr {$sx - 0.19}] [expr {$d2_bus_y - 0.5}] [expr {$sx + 0.19}] [expr {$casc_top - 0.1}]
        via2_at $sx $d2_bus_y
    }
}
rect metal1 [expr {$m2c_x - 2.2}] [expr {$top2_y - 0.3}] [expr {$m2c_x + 1.4}] [expr {$top2_y + 0.3}]

# Place M1c above M1 as a diode, with drains and gate pads on TOP1 and the
# source down to D1
set m1c_x [expr {$cm_x(3) - 2.645}]
place $m1_cascode m1cas $m1c_x [expr {$casc_bottom + 15.0 + $nmos_shift}]
set m1c_top [expr {$casc_bottom + 30.0}]
rect metal1 [expr {$m1c_x - 0.905}] [expr {$m1c_top - 0.14}] [expr {$m1c_x - 0.4}] [expr {$m1c_top + 0.39}]
rect metal1 [expr {$m1c_x + 0.4}] [expr {$m1c_top - 0.14}] [expr {$m1c_x + 0.905}] [expr {$m1c_top + 0.39}]
rect metal1 [expr {$m1c_x - 0.905}] [expr {$m1c_top + 0.16}] [expr {$m1c_x + 0.905}] [expr {$m1c_top + 1.26}]
rect metal1 [expr {$m1c_x - 0.905}] [expr {$m1c_top + 0.76}] [expr {$cm_x(3) + 1.9}] [expr {$m1c_top + 1.26}]
rect metal1 [expr {$cm_x(3) + 1.4}] [expr {$gate_line_y - 0.25}] [expr {$cm_x(3) + 1.9}] [expr {$m1c_top + 1.26}]
rect metal1 [expr {$m1c_x - 0.16}] $casc_bottom [expr {$m1c_x + 0.16}] [expr {$m1c_top - 0.14}]
rect via1 [expr {$m1c_x - 0.13}] [expr {$casc_bottom + 0.1}] [expr {$m1c_x + 0.13}] [expr {$m1c_top - 0.24}]
rect metal2 [expr {$m1c_x - 0.19}] $diff_bottom [expr {$m1c_x + 0.19}] [expr {$m1c_top - 0.14}]

# Tap the substrate beside the cascodes and tie the taps over the top to VSS
set casc_tap_top [expr {$top2_y + 1.0}]
foreach tx [list [expr {$m2c_x - 3.9}] [expr {$m2c_x + 3.8}]] {
    tap_strip p $tx $casc_bottom $tx $casc_tap_top
}
tap_strip p [expr {$m2c_x - 3.9}] $casc_tap_top $cm_tap_last $casc_tap_top
rect metal1 [expr {$cm_tap_last - 0.145}] $diff_top [expr {$cm_tap_last + 0.145}] $casc_tap_top

# Label the ports. The VSS pin sits at the middle of the bar, under M1, so that
# the M2 straps lie symmetrically about it.
puts "pecarry_lsb: labelling ports"
label_port VDD metal1 [expr {$vdd_trunk_x - 0.6}] $bottom [expr {$vdd_trunk_x + 0.6}] [expr {$bottom + 0.4}] 1
set vss_x [expr {$cm_x(3)}]
label_port VSS metal1 [expr {$vss_x - 0.5}] $cm_bottom [expr {$vss_x + 0.5}] [expr {$cm_bottom + 0.4}] 2
label_port VBP1 metal3 [expr {$vbp1_trunk_x - 0.4}] $bottom [expr {$vbp1_trunk_x + 0.4}] [expr {$bottom + 0.4}] 3
label_port VBPC metal3 [expr {$vbpc_trunk_x - 0.4}] $bottom [expr {$vbpc_trunk_x + 0.4}] [expr {$bottom + 0.4}] 4
label_port TOP1 metal1 [expr {$top1_x - 0.2}] $bottom [expr {$top1_x + 0.2}] [expr {$bottom + 0.4}] 5
label_port D1 metal2 [expr {$m1c_x - 0.19}] [expr {$diff_bottom + 10.0}] [expr {$m1c_x + 0.19}] [expr {$diff_bottom + 10.4}] 6
label_port D2 metal3 [expr {$cm_x(2)}] [expr {$d2_bus_y - 0.5}] [expr {$cm_x(2) + 0.4}] [expr {$d2_bus_y + 0.5}] 7
label_port VREG metal1 [expr {$m2c_x - 2.0}] [expr {$vreg_y - 0.25}] [expr {$m2c_x - 1.6}] [expr {$vreg_y + 0.25}] 8
label_port TOP2 metal1 [expr {$m2c_x - 2.2}] [expr {$top2_y - 0.3}] [expr {$m2c_x - 1.8}] [expr {$top2_y + 0.3}] 9
set port_index 10
foreach code {0 1 2 3 4} {
    set tx [expr {$trunk_x0 + $slot($code)}]
    label_port X$code metal1 [expr {$tx - 0.2}] $bottom [expr {$tx + 0.2}] [expr {$bottom + 0.4}] $port_index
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
    incr errors [llength $boxes]
}
puts "pecarry_lsb: DRC errors $errors"

# Write the cells and the GDS
select top cell
writeall force
gds write ../$top.gds
puts "pecarry_lsb: wrote $out_dir/$top.gds"
quit -noprompt
