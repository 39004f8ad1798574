# Draws sampler_array (one side's four bootstrapped input switches and 4 x 4 unit MIMs) for batch Magic.

snap internal
drc off

# SMALL DEVICES OF ONE BOOTSTRAP SWITCH
# Copied from circuits/bootstrap_switch.spice: name, model, w, l, row, then d g s b.
# Row upper sits above the track bank (flipped), row lower below it. The first upper
# device must be an nfet, because its ring is the main switch's p-tap (LU.2).
set small_devices {
    Mcas   nfet 12  0.15 upper  gate vdd  mid  vss
    Min    nfet 8   0.15 upper  bot  gate in   vss
    Mstart nfet 1.5 0.15 upper  ctl  go   bot  vss
    Mgon   nfet 0.5 0.15 upper  go   ckb  vss  vss
    Mtop   pfet 3   0.15 upper  vdd  gate top  top
    Mpass  pfet 8   0.15 upper  gate ctl  top  top
    Mbot   nfet 1   0.15 lower  bot  ckb  vss  vss
    Moff   nfet 4   0.15 lower  mid  ckb  vss  vss
    Mup    pfet 10  0.15 lower  mid  ckb  vdd  vdd
    Mkeep  nfet 0.5 0.3  lower  ctl  gate bot  vss
    Mrel   pfet 1   0.15 lower  ctl  ck   vdd  vdd
    Mgop   pfet 1   0.15 lower  go   ckb  vdd  vdd
    Mwait  pfet 1   0.15 lower  ctl  go   vdd  vdd
}

# Main switch 72/0.15 in 8 fingers, boot MIM 1.2 pF, sampling unit 0.175 pF
set main_finger_w 9
set main_fingers 8
set boot_side 24.3
set unit_side 9.2

# Tracks of the bank, bottom up. bot is lowest because the boot MIM's plate reaches it on
# metal3, and vss is highest because the dummies reach it on metal3 from above.
set tracks {bot top ck ckb go ctl mid gate in vdd vss}
set global_tracks {in vdd vss}
set track_pitch 1.0
set device_pitch 5.6

# Unit array pitch. Each gap between columns holds the a wires of the column on its left and
# the b wires of the column on its right, every wire between vss shields, all 1.34 um clear
# of the MIMs (capm.11).
set unit_pitch_x 23.6
set unit_pitch_y 11.0
set b_pitch 1.4
set shield_width 0.34

# HELPERS

proc rect {layer x1 y1 x2 y2} {
    set left [format %.3fum [expr {min($x1, $x2)}]]
    set bottom [format %.3fum [expr {min($y1, $y2)}]]
    set right [format %.3fum [expr {max($x1, $x2)}]]
    set top [format %.3fum [expr {max($y1, $y2)}]]
    box $left $bottom $right $top
    paint $layer
}

proc make_device {name args} {
    set parameters [dict merge [sky130::${name}_defaults] $args]
    set parameters [sky130::${name}_check $parameters]
    return [magic::gencell_makecell sky130::$name {*}$parameters]
}

proc place {cell x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# A 0.26 um via1 needs metal1 0.05 um past it on a 0.23 um strip (via.4a, via.5a).
proc via1 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# On a shield the metal3 patch keeps the shield's width, to hold the spacing to its neighbours.
proc via2 {x y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Label on paint of this cell; the caller paints the patch under it.
proc pin {name layer x y index} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}

# MIM GEOMETRY (generator cell centred on its origin)
proc mim_metal3 {side} { return [expr {$side / 2.0 + 0.93}] }
proc mim_top_left {side} { return [expr {-($side / 2.0 + 0.535)}] }
proc mim_top_right {side} { return [expr {$side / 2.0 - 0.925}] }
proc mim_top_half {side} { return [expr {$side / 2.0 - 0.195}] }
proc mim_plate_half {side} { return [expr {$side / 2.0 + 0.2}] }

# BOOTSTRAP SWITCH CELL

set boot_cell [make_device sky130_fd_pr__cap_mim_m3_1 w $boot_side l $boot_side]
set main_cell [make_device sky130_fd_pr__nfet_01v8 w $main_finger_w l 0.15 nf $main_fingers guard 0]

# Row geometry: the tallest device of a row sets its distance from the bank.
set reach(upper) 0.0
set reach(lower) 0.0
foreach {name model w l row d g s b} $small_devices {
    set reach($row) [expr {max($reach($row), $w / 2.0 + 1.6)}]
}

set boot_top [expr {[mim_plate_half $boot_side] * 2.0}]
set lower_y [expr {$boot_top + 1.0 + $reach(lower)}]
set bank_y [expr {$lower_y + $reach(lower) + 0.8}]
set index 0
foreach net $tracks {
    set track_y($net) [expr {$bank_y + $index * $track_pitch}]
    incr index
}
set bank_top [expr {$bank_y + ([llength $tracks] - 1) * $track_pitch}]
set main_half [expr {$main_finger_w / 2.0}]
set upper_y [expr {$bank_top + 0.8 + max($reach(upper), $main_half + 0.9)}]

set main_x 3.2
set lower_x0 [expr {$main_x + 7.0}]
set lower_count 0
set upper_count 0
foreach {name model w l row d g s b} $small_devices {
    incr ${row}_count
}
set row_count [expr {max($lower_count, $upper_count)}]
set switch_width [expr {$lower_x0 + ($row_count - 1) * $device_pitch + 3.2}]
set switch_top [expr {$upper_y + max($main_half, $reach(upper)) + 1.2}]

load bootstrap_cell

# Tracks: the global ones run to both edges, so that neighbouring switches join.
foreach net $tracks {
    if {$net in $global_tracks} {
        hwire metal3 $track_y($net) 0 $switch_width 0.5
    } else {
        hwire metal3 $track_y($net) 0.6 [expr {$switch_width - 0.6}] 0.5
    }
}

# A terminal column: metal2 from the device's via1 to its track, via2 there.
proc column {x y net} {
    global track_y
    set end $track_y($net)
    set stop [expr {$end > $y ? $end + 0.19 : $end - 0.19}]
    vwire metal2 $x $y $stop
    via2 $x $end
}

# Small devices. Lower devices have columns at slots -2, 0, +2, +3 of 0.7 um about their centre
# and upper devices (flipped, shifted by one slot) at -3, -2, 0, +2, so no two columns meet.
set slot 0.7
set lower_index 0
set upper_index 0
foreach {name model w l row d g s b} $small_devices {
    set cell [make_device sky130_fd_pr__${model}_01v8 w $w l $l nf 1 guard 1 viagb 100]
    if {$row eq "lower"} {
        set x [expr {$lower_x0 + $lower_index * $device_pitch}]
        set y $lower_y
        set flip 1.0
        set body_side 1.0
        incr lower_index
        place $cell $x $y
    } else {
        set x [expr {$lower_x0 + $upper_index * $device_pitch - $slot}]
        set y $upper_y
        set flip -1.0
        set body_side -1.0
        incr upper_index
        place $cell $x $y v
    }
    set ring [expr {$model eq "pfet" ? 0.745 : 0.7}]
    set strip [expr {$l / 2.0 + 0.145}]

    # source and drain stubs out to their columns
    set xs [expr {$x - 2 * $slot}]
    set xd [expr {$x + 2 * $slot}]
    hwire metal1 $y $xs [expr {$x - $strip}] 0.23
    hwire metal1 $y [expr {$x + $strip}] $xd 0.23
    via1 $xs $y
    via1 $xd $y
    column $xs $y $s
    column $xd $y $d

    # gate: contact on the bank's side, riser across the ring
    set gate_y [expr {$y + $flip * ($w / 2.0 + $ring + 0.62)}]
    vwire metal1 $x [expr {$y + $flip * ($w / 2.0 + 0.2)}] $gate_y 0.29
    via1 $x $gate_y
    column $x $gate_y $g

    # The unused gate contact alone is below metal1's minimum area (met1.6): widen it.
    set pad [expr {$w / 2.0 + ($model eq "pfet" ? 0.205 : 0.16)}]
    rect metal1 [expr {$x - 0.26}] [expr {$y - $flip * $pad}] [expr {$x + 0.26}] [expr {$y - $flip * ($pad + 0.23)}]

    # body: the ring's metal1 side away from the bank
    set body_y [expr {$y - $flip * ($w / 2.0 + $ring + 0.085)}]
    set xb [expr {$x + $body_side * 3 * $slot}]
    hwire metal1 $body_y $x $xb 0.23
    via1 $xb $body_y
    column $xb $body_y $b
}

# Main switch: in on the four inner strips, out on the five others. The gate contacts
# alternate top and bottom and are joined by a metal1 loop on the right.
place $main_cell $main_x $upper_y
set pad_top [expr {$upper_y + $main_half + 0.16}]
set pad_bottom [expr {$upper_y - $main_half - 0.16}]
set loop_x [expr {$main_x + 2.475}]
rect metal1 [expr {$main_x - 1.345}] $pad_top [expr {$loop_x + 0.125}] [expr {$pad_top + 0.23}]
rect metal1 [expr {$main_x - 1.825}] [expr {$pad_bottom - 0.23}] [expr {$loop_x + 0.125}] $pad_bottom
rect metal1 [expr {$loop_x - 0.125}] [expr {$pad_bottom - 0.23}] [expr {$loop_x + 0.125}] [expr {$pad_top + 0.23}]
set gate_via_y [expr {$pad_bottom - 0.115}]
via1 $loop_x $gate_via_y
column $loop_x $gate_via_y gate

set in_y [expr {$upper_y - 3.0}]
set out_y [expr {$upper_y + 3.0}]
for {set strip_index 0} {$strip_index <= $main_fingers} {incr strip_index} {
    set x [expr {$main_x - 0.48 * $main_fingers / 2.0 + 0.48 * $strip_index}]
    if {$strip_index % 2} {
        via1 $x $in_y
    } else {
        via1 $x $out_y
    }
}
set in_bar [expr {0.48 * ($main_fingers / 2.0 - 1) + 0.23}]
set out_bar [expr {0.48 * $main_fingers / 2.0 + 0.23}]
hwire metal2 $in_y [expr {$main_x - $in_bar}] [expr {$main_x + $in_bar}] 0.32
hwire metal2 $out_y [expr {$main_x - $out_bar}] [expr {$main_x + $out_bar}] 0.32
column $main_x $in_y in
set out_via_y [expr {$switch_top - 0.3}]
vwire metal2 $main_x $out_y [expr {$out_via_y + 0.19}]
via2 $main_x $out_via_y
vwire metal3 $main_x $out_via_y $switch_top

# Boot capacitor below the lower row: bottom plate up to bot on metal3, top plate up to top on metal4
set boot_x [expr {$switch_width / 2.0}]
set boot_y [mim_plate_half $boot_side]
place $boot_cell $boot_x $boot_y
set boot_stub_x [expr {$boot_x - 6.0}]
vwire metal3 $boot_stub_x $boot_top [expr {$track_y(bot) + 0.25}] 0.6
set top_stub_x [expr {$boot_x + 4.0}]
vwire metal4 $top_stub_x [expr {$boot_y + [mim_top_half $boot_side]}] [expr {$track_y(top) + 0.2}] 0.6
via3 $top_stub_x $track_y(top)

save bootstrap_cell

# SAMPLER ARRAY

set unit_cell [make_device sky130_fd_pr__cap_mim_m3_1 w $unit_side l $unit_side]
load sampler_array

# Switch row
for {set channel 0} {$channel < 4} {incr channel} {
    place bootstrap_cell [expr {$channel * $switch_width}] 0
}
set row_width [expr {4 * $switch_width}]

# Common-centroid pattern of the active 4 x 4 (rows 1 to 4, columns 1 to 4) inside a ring of dummies
set pattern {
    {0 1 2 3}
    {2 3 0 1}
    {1 0 3 2}
    {3 2 1 0}
}
set unit_metal3 [mim_metal3 $unit_side]
set plate_half [mim_plate_half $unit_side]
set top_plate_left [mim_top_left $unit_side]
set top_plate_right [mim_top_right $unit_side]

set feed_y0 [expr {$switch_top + 1.4}]
for {set channel 0} {$channel < 4} {incr channel} {
    set feed_y($channel) [expr {$feed_y0 + (3 - $channel) * $b_pitch}]
}
set array_bottom [expr {$feed_y(0) + 1.4}]
set array_width [expr {5 * $unit_pitch_x + 2 * $unit_metal3}]
set array_x0 [expr {($row_width - $array_width) / 2.0 + $unit_metal3}]
set array_y0 [expr {$array_bottom + $plate_half + 5 * $unit_pitch_y}]

proc unit_x {column} { global array_x0 unit_pitch_x; return [expr {$array_x0 + $column * $unit_pitch_x}] }
proc unit_y {row} { global array_y0 unit_pitch_y; return [expr {$array_y0 - $row * $unit_pitch_y}] }

for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        place $unit_cell [unit_x $column] [unit_y $row]
    }
}

# Wires in the gap right of column c. The a wire of row 4 lies nearest column c and each a wire
# runs down from its own row, so no stub crosses another wire; the b wires mirror this upwards.
# Every channel has one unit in every row and column, so every channel gets the same set of
# wire lengths and neighbours.
proc a_wire_x {gap row} { global b_pitch; return [expr {[unit_x $gap] + 6.13 + (4 - $row) * $b_pitch}] }
proc shield_x {gap index} { global b_pitch; return [expr {[unit_x $gap] + 6.83 + $index * $b_pitch}] }
proc b_wire_x {gap row} { global b_pitch; return [expr {[unit_x $gap] + 11.73 + (4 - $row) * $b_pitch}] }

# Shields 0 to 2 lie between a wires and stop just above the left one's stub, because the
# stubs of higher rows cross their place on metal3. Shield 3 parts the a and b wires.
proc shield_reach {index} {
    global shield_top
    if {$index < 3} {
        return [expr {[unit_y [expr {4 - $index}]] + 1.0}]
    }
    return $shield_top
}

set bar_y0 [expr {[unit_y 0] + $plate_half + 1.2}]
for {set channel 0} {$channel < 4} {incr channel} {
    set bar_y($channel) [expr {$bar_y0 + $channel * $b_pitch}]
}
set shield_top [expr {$bar_y(3) + 0.7}]
set shield_lines [list [expr {$bar_y0 - $b_pitch / 2.0}]]
for {set channel 0} {$channel < 4} {incr channel} {
    lappend shield_lines [expr {$bar_y($channel) + $b_pitch / 2.0}]
}
set shield_bottom [unit_y 5]

for {set row 1} {$row <= 4} {incr row} {
    for {set column 1} {$column <= 4} {incr column} {
        set channel [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
        set x [unit_x $column]
        set y [unit_y $row]

        # bottom plate (a) right on metal3, then down to its feed wire
        set wire_x [a_wire_x $column $row]
        hwire metal3 $y [expr {$x + $unit_metal3 - 0.2}] [expr {$wire_x + 0.2}] 0.6
        vwire metal3 $wire_x [expr {$y + 0.3}] [expr {$feed_y($channel) - 0.2}] 0.4
        via2 $wire_x $feed_y($channel)
        lappend feed_taps($channel) $wire_x

        # top plate (b) left on metal4 over the shields, then up to its bar
        set wire_x [b_wire_x [expr {$column - 1}] $row]
        hwire metal4 $y [expr {$wire_x - 0.2}] [expr {$x + $top_plate_left + 0.3}] 0.6
        via3 $wire_x $y
        vwire metal3 $wire_x [expr {$y - 0.3}] [expr {$bar_y(3) + 0.2}] 0.4
        via3 $wire_x $bar_y($channel)
    }
}

# Shields: metal3 in every gap, metal4 on both sides of every b bar. Every b wire runs up past
# all four bars, so each channel crosses the same bars and shields.
for {set gap 0} {$gap < 5} {incr gap} {
    for {set index 0} {$index < 8} {incr index} {
        vwire metal3 [shield_x $gap $index] $shield_bottom [shield_reach $index] $shield_width
    }
}
set bar_left [expr {[b_wire_x 0 4] - 0.2}]
set shield_left [expr {[shield_x 0 3] - 0.2}]
set shield_right [expr {[shield_x 4 7] + 0.2}]
for {set channel 0} {$channel < 4} {incr channel} {
    hwire metal4 $bar_y($channel) $bar_left [expr {[b_wire_x 3 1] + 0.2}] 0.4
}
foreach line_y $shield_lines {
    hwire metal4 $line_y $shield_left $shield_right 0.3
    for {set gap 0} {$gap < 5} {incr gap} {
        via3 [shield_x $gap 3] $line_y $shield_width
        via3 [shield_x $gap 7] $line_y $shield_width
    }
}

# Top plates one above the other face each other across 2.2 um of metal4: a vss line between
# every two rows takes that coupling (0.35 fF a pair without it).
for {set row 0} {$row < 5} {incr row} {
    set line_y [expr {[unit_y $row] - $unit_pitch_y / 2.0}]
    hwire metal4 $line_y [expr {[unit_x 0] - $unit_metal3}] [expr {[unit_x 5] + $unit_metal3}] 0.8
    for {set gap 0} {$gap < 5} {incr gap} {
        for {set index 0} {$index < 8} {incr index} {
            if {$line_y > [shield_reach $index] - 0.3} { continue }
            via3 [shield_x $gap $index] $line_y $shield_width
        }
    }
}

# Dummies: plates shorted on metal4, joined into one vss net with the shields
proc dummy {row column} { return [expr {$row == 0 || $row == 5 || $column == 0 || $column == 5}] }
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        if {![dummy $row $column]} { continue }
        set x [unit_x $column]
        set y [unit_y $row]
        rect metal4 [expr {$x + $top_plate_right - 0.1}] [expr {$y - 0.5}] [expr {$x + $unit_metal3 - 0.4}] [expr {$y + 0.5}]
    }
}
foreach column {0 5} {
    vwire metal3 [unit_x $column] [unit_y 0] [unit_y 5] 1.0
}
foreach row {0 5} {
    set y [unit_y $row]
    hwire metal2 $y [expr {[unit_x 0] + 4.2}] [expr {[unit_x 5] + 4.6}] 0.4
    for {set column 0} {$column < 6} {incr column} {
        via2 [expr {[unit_x $column] + 4.4}] $y
    }
    for {set gap 0} {$gap < 5} {incr gap} {
        for {set index 0} {$index < 8} {incr index} {
            if {$y > [shield_reach $index] - 0.3} { continue }
            via2 [shield_x $gap $index] $y $shield_width
        }
    }
}

# Feed wires: a from the array meets the switch outputs
set feed_left [expr {min($main_x, [a_wire_x 1 4]) - 0.6}]
set feed_right [expr {max(3 * $switch_width + $main_x, [a_wire_x 4 1]) + 1.0}]
for {set channel 0} {$channel < 4} {incr channel} {
    hwire metal2 $feed_y($channel) $feed_left $feed_right 0.4
    set x [expr {$channel * $switch_width + $main_x}]
    for {set other $channel} {$other < 4} {incr other} {
        foreach tap $feed_taps($other) {
            if {abs($tap - $x) < 1.0} { error "switch output $channel meets the a wire of channel $other at x = $tap" }
        }
    }
    vwire metal3 $x [expr {$switch_top - 0.3}] [expr {$feed_y($channel) + 0.2}] 0.4
    via2 $x $feed_y($channel)
}

# vss down from the dummies to the top track of the bank, with metal2 shields between the feed wires
set vss_x [expr {[unit_x 5] + 2.0}]
for {set channel 0} {$channel < 4} {incr channel} {
    if {abs($channel * $switch_width + $main_x - $vss_x) < 1.5} { error "the vss strap meets switch output $channel" }
}
vwire metal3 $vss_x [expr {$track_y(vss) - 0.25}] [unit_y 5] 1.0
for {set line 0} {$line <= 4} {incr line} {
    set line_y [expr {$feed_y0 + ($line - 0.5) * $b_pitch}]
    hwire metal2 $line_y $feed_left [expr {$vss_x + 0.5}] 0.3
    via2 $vss_x $line_y
}

# PORTS
set index 1
hwire metal3 $track_y(in) -1.0 0 0.5
pin in metal3 -0.6 $track_y(in) $index
incr index
for {set channel 0} {$channel < 4} {incr channel} {
    set x [expr {$feed_right - 0.3}]
    pin a$channel metal2 $x $feed_y($channel) $index
    incr index
}
for {set channel 0} {$channel < 4} {incr channel} {
    set x [expr {$bar_left + 0.3}]
    pin b$channel metal4 $x $bar_y($channel) $index
    incr index
}
foreach net {ck ckb} {
    for {set channel 0} {$channel < 4} {incr channel} {
        set x [expr {$channel * $switch_width + 1.0}]
        hwire metal3 $track_y($net) [expr {$x - 0.3}] [expr {$x + 0.3}] 0.5
        pin $net$channel metal3 $x $track_y($net) $index
        incr index
    }
}
foreach net {vdd vss} {
    hwire metal3 $track_y($net) $row_width [expr {$row_width + 1.0}] 0.5
    pin $net metal3 [expr {$row_width + 0.6}] $track_y($net) $index
    incr index
}

select top cell
writeall force
gds write sampler_array
puts [format "sampler_array: %.2f x %.2f um" [expr {[box width] / 200.0}] [expr {[box height] / 200.0}]]
quit -noprompt
