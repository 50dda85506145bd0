# DCO layout for sky130A, run in batch Magic from build/layout (make layout)

drc off
cellname rename (UNNAMED) dco
load dco

# Wiring plan. Every device carries its own guard ring and sits in a row. Its terminals
# leave on metal2 straps to metal3 stubs beside it, and the stubs rise to one metal4
# track a net in the channel above the row. Nets that span rows, and every port, also
# get a metal3 spine at the left edge that joins their tracks.

set grid 0.005
set pitch 0.8
set spine_count 0
array set spine_x {}
set row_y 0.0
set x_origin 0.0

proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Via1 is taller than wide so that metal1 and metal2 enclose its cut by 0.085 um above
# and below, which the rules ask for on one of every two adjacent sides.
proc via {layer x y size} {
    set half_width [expr {$size / 2.0}]
    set half_height [expr {$layer eq "via1" ? 0.16 : $half_width}]
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Spines are handed out in the order nets are named here, nearest the devices last.
# The ring nodes get an empty slot on each side of their spines and tracks, which cuts
# their coupling to the neighbouring wires, because their wiring sets the ring's speed.
set quiet {ring1 ring2 ring3}

proc spines {args} {
    global spine_x spine_count pitch quiet
    foreach net $args {
        set spaced [expr {[lsearch $quiet $net] >= 0}]
        if {$spaced} {incr spine_count 2}
        set spine_x($net) [expr {0.6 + $spine_count * $pitch}]
        incr spine_count
        if {$spaced} {incr spine_count 2}
    }
}

# Row bookkeeping
proc row_begin {} {
    global cursor stubs bridges row_top row_y x_origin
    set cursor $x_origin
    set stubs {}
    set bridges {}
    set row_top $row_y
}

proc stub {net x y} {
    global stubs
    lappend stubs [list $net $x $y]
}

proc next_stub {} {
    global cursor pitch
    set cursor [expr {$cursor + $pitch}]
    return [expr {$cursor - $pitch / 2.0}]
}

proc grow_row {top} {
    global row_top
    if {$top > $row_top} {set row_top $top}
}

# Kit cells are generated at the origin and then moved, because the generator places a
# cell by its own box, which is smaller than the well around it. Both return the
# bounding box in um.
proc place {args} {
    global grid
    box 0 0 0 0
    set name [lindex $args 1]
    eval magic::gencell $args
    select cell $name
    set bounds [box values]
    return [lmap value $bounds {expr {$value * $grid}}]
}

proc place_at {x y args} {
    set bounds [eval place $args]
    lassign $bounds x1 y1 x2 y2
    set dx [on_grid [expr {$x - $x1}]]
    set dy [on_grid [expr {$y - $y1}]]
    select cell [lindex $args 1]
    move e ${dx}um
    move n ${dy}um
    select clear
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# A transistor with its guard ring. Terminals d g s b, or sd for a MOS capacitor whose
# source and drain are one net. A single finger sends its source out to the left.
proc mos {name type w l nf terminals} {
    global cursor row_y
    array set net $terminals
    set single [expr {$nf == 1 && ![info exists net(sd)]}]
    if {$single} {
        set source_stub [next_stub]
        set cursor [expr {$cursor + 0.2}]
    }
    set bounds [place_at $cursor $row_y sky130::sky130_fd_pr__${type}_01v8 $name \
        w $w l $l nf $nf viagb 100]
    lassign $bounds x1 y1 x2 y2
    grow_row $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set half_width [expr {($x2 - $x1) / 2.0}]
    set half_height [expr {($y2 - $y1) / 2.0}]
    # finger pitch and gate pad offset as the kit's generator draws them
    if {$nf == 1} {
        set step [expr {$l + 0.29}]
    } else {
        set step [expr {max($l + 0.29, 0.48)}]
    }
    set pad [expr {$type eq "nfet" ? 0.275 : 0.32}]
    set exit [expr {$x2 + 0.1}]
    set cursor [expr {$exit + 0.5}]

    # gate pads joined on metal1, top and bottom
    set gate_stub [next_stub]
    set first_gate [expr {$cx - ($nf - 1) * $step / 2.0}]
    foreach side {1 -1} {
        set y [expr {$cy + $side * ($w / 2.0 + $pad)}]
        rect metal1 [expr {$first_gate - 0.1}] [expr {$y - 0.115}] [expr {$exit + 0.26}] [expr {$y + 0.115}]
        via via1 [expr {$exit + 0.13}] $y 0.26
        rect metal2 [expr {$exit + 0.13}] [expr {$y - 0.13}] $gate_stub [expr {$y + 0.13}]
        stub $net(g) $gate_stub $y
    }

    # source and drain strips
    set first_strip [expr {$cx - $nf * $step / 2.0}]
    if {[info exists net(sd)]} {
        set levels [list sd $cy all]
    } elseif {$single} {
        set levels [list d $cy odd]
    } else {
        set levels [list s [expr {$cy - 0.3}] even d [expr {$cy + 0.3}] odd]
    }
    foreach {terminal y parity} $levels {
        set x_stub [next_stub]
        for {set i 0} {$i <= $nf} {incr i} {
            if {$parity eq "even" && $i % 2} continue
            if {$parity eq "odd" && !($i % 2)} continue
            via via1 [expr {$first_strip + $i * $step}] $y 0.26
        }
        set start [expr {$first_strip + ($parity eq "odd" ? $step : 0)}]
        rect metal2 [expr {$start - 0.13}] [expr {$y - 0.13}] $x_stub [expr {$y + 0.13}]
        stub $net($terminal) $x_stub $y
    }
    if {$single} {
        via via1 $first_strip $cy 0.26
        rect metal2 $source_stub [expr {$cy - 0.13}] [expr {$first_strip + 0.13}] [expr {$cy + 0.13}]
        stub $net(s) $source_stub $cy
    }

    # guard ring through its bottom side
    set x_stub [next_stub]
    set y [expr {$cy - $half_height + 0.265}]
    set x [expr {$cx + $half_width - 0.29 - 0.13}]
    via via1 $x $y 0.26
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] $x_stub [expr {$y + 0.13}]
    stub $net(b) $x_stub $y
    set cursor [expr {$cursor + 0.6}]
}

# MIM units in a row. Bottom plates are joined on metal3 across the gaps and rise on one
# stub, and every top plate rises on metal4 straight into its net's track, which is why
# the top nets get the lowest tracks.
proc mim {name w l count top bottom} {
    global cursor row_y bridges
    set cursor [expr {$cursor + 1.6}]
    set bounds [place_at $cursor $row_y sky130::sky130_fd_pr__cap_mim_m3_1 $name \
        w $w l $l nx $count ny 1]
    lassign $bounds x1 y1 x2 y2
    grow_row $y2
    set cy [expr {($y1 + $y2) / 2.0}]
    set unit [expr {$w + 1.86}]
    set step [expr {$w + 3.06}]
    for {set i 0} {$i < $count} {incr i} {
        set x0 [expr {$x1 + $i * $step}]
        if {$i > 0} {
            rect metal3 [expr {$x0 - 1.3}] [expr {$cy - $l / 2.0}] [expr {$x0 + 0.1}] [expr {$cy + $l / 2.0}]
        }
        lappend bridges [list $top [expr {$x0 + 0.4}] [expr {$x0 + $w}] [expr {$cy + $l / 2.0 - 0.4}]]
    }
    set x_last [expr {$x1 + ($count - 1) * $step}]
    stub $bottom [expr {$x_last + $w + 1.6}] [expr {$y2 - 0.2}]
    set cursor [expr {$x2 + 2.0}]
}

# High-resistance poly in segments joined in series on metal1, so the filter resistor
# fits beside the bias devices. With an even count of segments both ends are at the
# bottom, so the two end straps leave at different heights.
proc resistor {name l count a b body} {
    global cursor row_y
    set bounds [place_at $cursor $row_y sky130::sky130_fd_pr__res_high_po_0p35 $name \
        w 0.35 l $l nx $count viagb 100]
    lassign $bounds x1 y1 x2 y2
    grow_row $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set step 0.83
    set first [expr {$cx - ($count - 1) * $step / 2.0}]
    set end [expr {$l / 2.0 + 1.0}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set side [expr {$i % 2 ? -1 : 1}]
        set x [expr {$first + $i * $step}]
        rect metal1 [expr {$x - 0.125}] [expr {$cy + $side * $end - 0.9}] \
            [expr {$x + $step + 0.125}] [expr {$cy + $side * $end + 0.9}]
    }
    set exit [expr {$x2 + 0.1}]
    set cursor [expr {$exit + 0.5}]
    foreach {terminal x y} [list $a $first [expr {$cy - $end + 0.5}] \
            $b [expr {$first + ($count - 1) * $step}] [expr {$cy - $end - 0.5}]] {
        set x_stub [next_stub]
        via via1 $x $y 0.26
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] $x_stub [expr {$y + 0.13}]
        stub $terminal $x_stub $y
    }
    set x_stub [next_stub]
    set y [expr {$y1 + 0.265}]
    set x [expr {$x2 - 0.29 - 0.13}]
    via via1 $x $y 0.26
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.13}] $x_stub [expr {$y + 0.13}]
    stub $body $x_stub $y
    set cursor [expr {$cursor + 0.6}]
}

# Close a row: one metal4 track a net above it, stubs up to the tracks, and the track's
# end points kept for the spines.
proc row_end {} {
    global stubs bridges row_top row_y pitch spine_x tracks quiet
    set order {}
    foreach bridge $bridges {
        set net [lindex $bridge 0]
        if {[lsearch $order $net] < 0} {lappend order $net}
    }
    foreach net $quiet {
        if {[lsearch $order $net] < 0 && [lsearch -index 0 $stubs $net] >= 0} {lappend order $net}
    }
    foreach item $stubs {
        set net [lindex $item 0]
        if {[lsearch $order $net] < 0} {lappend order $net}
    }
    set y [expr {$row_top + 0.8}]
    set previous_quiet 0
    foreach net $order {
        set spaced [expr {[lsearch $quiet $net] >= 0}]
        if {$spaced && !$previous_quiet && $y > $row_top + 0.8} {set y [expr {$y + 2 * $pitch}]}
        set previous_quiet $spaced
        set xs {}
        foreach item $stubs {
            lassign $item name x y_start
            if {$name ne $net} continue
            lappend xs $x
            via via2 $x $y_start 0.4
            rect metal3 [expr {$x - 0.2}] [expr {$y_start - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            via via3 $x $y 0.4
        }
        foreach bridge $bridges {
            lassign $bridge name x1 x2 y_start
            if {$name ne $net} continue
            lappend xs $x1 $x2
            rect metal4 $x1 $y_start $x2 [expr {$y + 0.2}]
        }
        if {[info exists spine_x($net)]} {
            lappend xs $spine_x($net)
            via via3 $spine_x($net) $y 0.4
            lappend tracks($net) $y
        }
        set xs [lsort -real $xs]
        rect metal4 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
        set y [expr {$y + ($spaced ? 3 : 1) * $pitch}]
    }
    set row_y [expr {$y + 1.0}]
}

# Spines, and port labels at the top edge
proc finish {ports} {
    global spine_x tracks row_y
    foreach net [array names spine_x] {
        if {![info exists tracks($net)]} {
            error "spine $net has no track"
        }
        set ys [lsort -real $tracks($net)]
        set top [expr {max([lindex $ys end], [lindex $ys 0] + 0.8)}]
        if {[lsearch $ports $net] >= 0} {set top $row_y}
        set x $spine_x($net)
        rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
    }
    set index 1
    foreach net $ports {
        set x $spine_x($net)
        box [on_grid [expr {$x - 0.2}]]um [on_grid [expr {$row_y - 0.2}]]um [on_grid [expr {$x + 0.2}]]um [on_grid [expr {$row_y + 0.2}]]um
        label $net c metal3
        port make $index
        incr index
    }
}

set ports {vreg vdd vss en fast_start ibias range2 range1 range0 band3 band2 band1 band0
    fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 out}

spines vdd vss vreg ibias fast_start range2 range1 range0 out band3 band2 band1 band0 \
    fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 set_b reset_b en en_b nbias \
    bias_filtered vstarve band3_b band2_b band1_b band0_b switch1 switch2 switch3 \
    ring1 ring2 ring3
set x_origin [expr {$spine_count * $pitch + 2.0}]

# Starving sink. Its long devices keep their whole area for flicker noise.
row_begin
mos sink_main nfet 12 1 80 {d vstarve g nbias s vss b vss}
row_end

row_begin
mos sink_segment2 nfet 12 1 84 {d segment2 g nbias s vss b vss}
mos range_switch2 nfet 4 0.15 4 {d vstarve g range2 s segment2 b vss}
row_end

row_begin
mos sink_segment1 nfet 12 1 42 {d segment1 g nbias s vss b vss}
mos range_switch1 nfet 4 0.15 2 {d vstarve g range1 s segment1 b vss}
mos sink_segment0 nfet 12 1 21 {d segment0 g nbias s vss b vss}
mos range_switch0 nfet 4 0.15 1 {d vstarve g range0 s segment0 b vss}
mos sink_mirror nfet 12 1 8 {d nbias g nbias s vss b vss}
row_end

# Bias input and its filter
row_begin
mos bias_input nfet 8 4 1 {d ibias g ibias s vss b vss}
mos fast_start_switch nfet 0.42 0.15 1 {d ibias g fast_start s bias_filtered b vss}
mos disable_switch nfet 0.42 0.15 1 {d ibias g en_b s bias_filtered b vss}
resistor filter_resistor 40 14 bias_filtered ibias vss
mos boost_input nfet 8 4 8 {d boost g bias_filtered s vss b vss}
mos boost_mirror pfet 8 4 8 {d boost g boost s vdd b vdd}
mos boost_output pfet 8 4 8 {d nbias g boost s vdd b vdd}
row_end

row_begin
mim starve_cap 30 30 2 vstarve vreg
mim filter_cap_a 30 30 2 bias_filtered vss
row_end

row_begin
mim filter_cap_b 30 30 4 bias_filtered vss
row_end

# Ring, three stages drawn alike
set stage_x {}
row_begin
mos ring_reset pfet 0.42 0.15 1 {d ring1 g en s vreg b vreg}
foreach k {1 2 3} {
    lappend stage_x $cursor
    mos starve_switch$k nfet 5 0.15 8 [list d switch$k g en s vstarve b vss]
    set cursor [expr {[lindex $stage_x end] + 16.0}]
}
row_end

row_begin
foreach k {1 2 3} previous {3 1 2} {
    set cursor [lindex $stage_x [expr {$k - 1}]]
    mos ring_nmos$k nfet 6 0.15 8 [list d ring$k g ring$previous s switch$k b vss]
}
row_end

row_begin
foreach k {1 2 3} previous {3 1 2} {
    set cursor [lindex $stage_x [expr {$k - 1}]]
    mos ring_pmos$k pfet 9 0.15 16 [list d ring$k g ring$previous s vreg b vreg]
}
row_end

# Band bank, one row a ring node, binary units on the node as top plate. The units come
# first in the row, so that the node's track ends at the last of them.
foreach k {1 2 3} {
    row_begin
    foreach bit {3 2 1 0} {
        mim band_cap${k}_$bit 2.3 2.3 [expr {1 << $bit}] ring$k plate${k}_$bit
    }
    set cursor [expr {$cursor + 1.0}]
    foreach bit {3 2 1 0} {
        mos band_switch${k}_$bit nfet 1.4 0.15 [expr {1 << $bit}] \
            [list d plate${k}_$bit g band${bit}_b s vss b vss]
    }
    row_end
}

# Fine bank, MOS capacitors on every ring node. The schematic's 0.6 um units are drawn
# as fingers of up to 4.8 um with the same gate area, which makes the row a fifth as
# wide and so shortens the ring node's track and gate straps.
foreach k {1 2 3} {
    row_begin
    foreach bit {7 6 5 4 3 2 1 0} {
        set units [expr {1 << $bit}]
        set fingers [expr {max($units / 8, 1)}]
        set width [expr {0.6 * $units / $fingers}]
        mos fine_cap${k}_$bit nfet $width 0.15 $fingers [list sd fine$bit g ring$k b vss]
    }
    row_end
}

# The two comparators of the output stage, first in their row to keep the ring tracks
# short, and the band and enable inverters
row_begin
foreach {side mirror_p mirror_n output input_p input_n} {
        1 mirror_p1 mirror_n1 set_b ring2 ring1
        2 mirror_p2 mirror_n2 reset_b ring1 ring2} {
    mos compare_tail_p$side pfet 4 0.15 2 [list d tail_p$side g en_b s vdd b vdd]
    mos compare_pair_p${side}a pfet 4 0.15 1 [list d $mirror_p g $input_p s tail_p$side b vreg]
    mos compare_pair_p${side}b pfet 4 0.15 1 [list d $output g $input_n s tail_p$side b vreg]
    mos compare_load_n${side}a nfet 2 0.15 1 [list d $mirror_p g $mirror_p s vss b vss]
    mos compare_load_n${side}b nfet 2 0.15 1 [list d $output g $mirror_p s vss b vss]
    mos compare_tail_n$side nfet 4 0.15 1 [list d tail_n$side g en s vss b vss]
    mos compare_pair_n${side}a nfet 2 0.15 1 [list d $mirror_n g $input_p s tail_n$side b vss]
    mos compare_pair_n${side}b nfet 2 0.15 1 [list d $output g $input_n s tail_n$side b vss]
    mos compare_load_p${side}a pfet 4 0.15 1 [list d $mirror_n g $mirror_n s vdd b vdd]
    mos compare_load_p${side}b pfet 4 0.15 1 [list d $output g $mirror_n s vdd b vdd]
    mos compare_clear$side nfet 0.42 0.15 1 [list d $output g en_b s vss b vss]
}
foreach bit {3 2 1 0} {
    mos band_inverter_p$bit pfet 0.84 0.15 1 [list d band${bit}_b g band$bit s vdd b vdd]
    mos band_inverter_n$bit nfet 0.42 0.15 1 [list d band${bit}_b g band$bit s vss b vss]
}
mos enable_inverter_p pfet 0.84 0.15 1 {d en_b g en s vdd b vdd}
mos enable_inverter_n nfet 0.42 0.15 1 {d en_b g en s vss b vss}
row_end

# Latch and output drivers. The reset pull-up is wider than the set pull-up, because out
# falls only after the reset edge has crossed both sides of the latch.
row_begin
mos latch_set_p pfet 2 0.15 1 {d latch g set_b s vdd b vdd}
mos latch_hold_p pfet 2 0.15 1 {d latch g latch_b s vdd b vdd}
mos latch_set_n nfet 4 0.15 1 {d latch g set_b s latch_stack b vss}
mos latch_hold_n nfet 4 0.15 1 {d latch_stack g latch_b s vss b vss}
mos latch_reset_p pfet 2.75 0.15 1 {d latch_b g reset_b s vdd b vdd}
mos latch_back_p pfet 2 0.15 1 {d latch_b g latch s vdd b vdd}
mos latch_reset_n nfet 4 0.15 1 {d latch_b g reset_b s latch_b_stack b vss}
mos latch_back_n nfet 4 0.15 1 {d latch_b_stack g latch s vss b vss}
mos drive_b_p pfet 4 0.15 1 {d drive_b g latch s vdd b vdd}
mos drive_b_n nfet 2 0.15 1 {d drive_b g latch s vss b vss}
mos drive_b_keep_p pfet 1 0.15 1 {d drive_b g drive s vdd b vdd}
mos drive_b_keep_n nfet 0.5 0.15 1 {d drive_b g drive s vss b vss}
mos drive_p pfet 4 0.15 1 {d drive g latch_b s vdd b vdd}
mos drive_n nfet 2 0.15 1 {d drive g latch_b s vss b vss}
mos drive_keep_p pfet 1 0.15 1 {d drive g drive_b s vdd b vdd}
mos drive_keep_n nfet 0.5 0.15 1 {d drive g drive_b s vss b vss}
mos output_p pfet 3 0.15 1 {d out g drive_b s vdd b vdd}
mos output_n nfet 3 0.15 1 {d out g drive_b s vss b vss}
mos dummy_p pfet 3 0.15 1 {d out_dummy g drive s vdd b vdd}
mos dummy_n nfet 3 0.15 1 {d out_dummy g drive s vss b vss}
row_end

finish $ports

select top cell
gds write dco
quit -noprompt
