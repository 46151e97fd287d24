# ---------------------------------------------------------------------------
# fold_core.tcl            fold_core drawn with the kit's Magic generators
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Device sizes (schematic W is the total width, the generators take a finger)
# ---------------------------------------------------------------------------

set length           0.5
set pair_width       12.0     ;# signal pairs XMjkA/B, drawn as two units each
set pair_fingers     2
set tail_width       20.0     ;# signal pair tails XMjkT
set tail_fingers     10
set end_width        6.0      ;# end pairs XMjEiH/L, one signal unit each side
set end_fingers      1
set end_tail_width   10.0     ;# end pair tails XMjEiT
set end_tail_fingers 5

set load_w           1.41     ;# loads RLjP/N, 2 kOhm
set load_l           7.48
set interp_w         1.41     ;# interpolation segments RIjkP/N, 1.14 kOhm
set interp_l         3.74
set vcm_w            0.35     ;# common-mode taps RVjP/N, 44 kOhm
set vcm_l            43.0
set cap_side         30.0     ;# vcm decoupling XC1

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

set finger_pitch [expr {$length + 0.29}]
set unit_w       [expr {$pair_width / $pair_fingers}]
set tail_fw      [expr {$tail_width / $tail_fingers}]
set end_fw       [expr {$end_width / $end_fingers}]
set end_tail_fw  [expr {$end_tail_width / $end_tail_fingers}]

proc diff_width {nf} {
    global finger_pitch
    return [expr {$nf * $finger_pitch + 0.29}]
}

# The array draws each signal device as two units, and its three metal 2
# tracks lie inside a unit's diffusion.
if {$pair_fingers != 2 || $unit_w < 4.4 || $end_fw < $unit_w} {
    error "signal pairs need two fingers of 4.4 um or more, end pairs no narrower"
}

# columns: four units over each tail, an end pair and its tail at each side
set unit_pitch   [expr {max(2.25, ([diff_width $tail_fingers] + 0.81) / 4.0)}]
set group_pitch  [expr {4 * $unit_pitch}]
set end_pitch    [expr {max(4.5, [diff_width $end_fingers] + 1.05)}]
set array_x0     [expr {2 * $end_pitch + 1.0}]
set folder_w     [expr {2 * $array_x0 + 18 * $unit_pitch}]
set interp_pitch [expr {$folder_w / 4.0}]

# rows, bottom up
set tails_tap_y  0.5
set tails_y      [expr {$tails_tap_y + 0.9 + $tail_fw / 2.0}]
set nbias_y      [expr {$tails_y + $tail_fw / 2.0 + 0.325}]
set array_tap_y  [expr {$nbias_y + 0.875}]
set array_y      [expr {$array_tap_y + 1.4 + $unit_w / 2.0}]
set end_y        [expr {$array_y - $unit_w / 2.0 + $end_fw / 2.0}]
set endn_y       [expr {$end_y + $end_fw / 2.0 + 1.03}]
set endp_y      [expr {$endn_y + 0.8}]
set res_tap_y    [expr {$endp_y + 0.57}]
set res_y        [expr {$res_tap_y + 1.2}]
set interp_gap   3.0
set interp_row_h 11.0

# input row tracks, from the row centre
set out_p_track  [expr {$unit_w / 2.0 - 0.8}]
set tail_track   [expr {1.2 - $unit_w / 2.0}]
set out_n_track  [expr {($out_p_track + $tail_track) / 2.0}]
set load_offset  1.5
set riser_offset 6.0

file mkdir build/layout
cd build/layout

# ---------------------------------------------------------------------------
# Drawing helpers (um, on the 5 nm grid)
# ---------------------------------------------------------------------------

proc grid {v} { return [expr {int(round($v * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc hwire {layer x1 x2 y {half 0.15}} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Each cut's lower metal is stretched along y and its upper along x, which
# meets the one-direction enclosure rules of via1 to via3. Edges are taken
# from the snapped centre so that no cut loses a grid step to rounding.
proc via {name x y} {
    switch $name {
        via1 { set c 26; set lo m1; set hi m2; set lo_e 32; set hi_e 32; set hi_c 26 }
        via2 { set c 28; set lo m2; set hi m3; set lo_e 37; set hi_e 33; set hi_c 33 }
        via3 { set c 32; set lo m3; set hi m4; set lo_e 38; set hi_e 33; set hi_c 33 }
    }
    set x [grid $x]
    set y [grid $y]
    box values [expr {$x - $c}] [expr {$y - $lo_e}] [expr {$x + $c}] [expr {$y + $lo_e}]
    paint $lo
    box values [expr {$x - $hi_e}] [expr {$y - $hi_c}] [expr {$x + $hi_e}] [expr {$y + $hi_c}]
    paint $hi
    box values [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    paint $name
}

# metal 1 pad on a source or drain strip drawn without metal
proc strip_via {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via via1 $x $y
}

proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

# metal 3 pad between via2 and via3, large enough for the minimum area
proc stack_m4 {x y} {
    via via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via3 $x $y
}

proc ptap {x1 x2 y {height 0.6}} {
    set y2 [expr {$y + $height}]
    rect psd $x1 $y $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x1 + 0.06}] [expr {$y + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

proc place {cell x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [grid $x] [grid $y]
    } else {
        getcell $cell $orient child 0 0 parent [grid $x] [grid $y]
    }
}

# Segments of a path overlap by their half width at every corner
proc path {layer args} {
    set half 0.15
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc pin {name layer x y} {
    set half 0.1
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# Source and drain strips of a generated MOS lie every finger pitch, and the
# gate contacts sit 0.16 to 0.39 past the diffusion.
proc stripe_x {cx nf i} {
    global finger_pitch
    return [expr {$cx + ($i - $nf / 2.0) * $finger_pitch}]
}

proc gate_x {cx nf k} {
    global finger_pitch
    return [expr {$cx + ($k - ($nf - 1) / 2.0) * $finger_pitch}]
}

proc gate_strap {cx cy w nf} {
    set x1 [expr {[gate_x $cx $nf 0] - 0.23}]
    set x2 [expr {[gate_x $cx $nf [expr {$nf - 1}]] + 0.23}]
    rect m1 $x1 [expr {$cy + $w / 2.0 + 0.16}] $x2 [expr {$cy + $w / 2.0 + 0.39}]
    return [expr {$cy + $w / 2.0 + 0.275}]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

cellname create fold_core
load fold_core
units internal

# A generated MOS is centred on its outline, so one with gate contacts on a
# single side has its diffusion 0.155 off the origin. place_mos takes the
# diffusion centre.
proc nfet {model w nf top bottom {metal 100}} {
    global length mos_shift
    set cell [magic::gencell_makecell sky130::$model w $w l $length nf $nf \
        guard 0 topc $top botc $bottom viasrc $metal viadrn $metal]
    set mos_shift($cell) [expr {0.155 * ($top - $bottom)}]
    return $cell
}

proc place_mos {cell x y} {
    global mos_shift
    place $cell $x [expr {$y + $mos_shift($cell)}]
}

proc resistor {model w l} {
    return [magic::gencell_makecell sky130::$model w $w l $l guard 0]
}

# Signal units and end pairs carry only local interconnect on their sources
# and drains, with metal 1 where a via lands, so that the outputs' metal
# does not run beside the tail strips over the whole finger.
set unit_a   [nfet sky130_fd_pr__nfet_01v8 $unit_w 1 1 0 0]
set unit_b   [nfet sky130_fd_pr__nfet_01v8 $unit_w 1 0 1 0]
set dummy    [nfet sky130_fd_pr__nfet_01v8 $unit_w 1 0 1]
set tail     [nfet sky130_fd_pr__nfet_01v8 $tail_fw $tail_fingers 1 0]
set end_pair [nfet sky130_fd_pr__nfet_01v8 $end_fw $end_fingers 1 0 0]
set end_tail [nfet sky130_fd_pr__nfet_01v8 $end_tail_fw $end_tail_fingers 1 0]

set load     [resistor sky130_fd_pr__res_high_po_1p41 $load_w $load_l]
set interp   [resistor sky130_fd_pr__res_high_po_1p41 $interp_w $interp_l]
set vcm_res  [resistor sky130_fd_pr__res_high_po_0p35 $vcm_w $vcm_l]
set cap      [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
                  w $cap_side l $cap_side]

# body plus the two contact heads of a generated high-resistance poly
proc res_height {l} { return [expr {$l + 4.16}] }

# Shorts a dummy resistor end to end and ties it down to a tap strip
proc res_dummy {cell x y0 l tap_top} {
    place $cell $x [expr {$y0 + [res_height $l] / 2.0}]
    vwire m1 $x $tap_top [expr {$y0 + [res_height $l] - 0.3}]
}

# ---------------------------------------------------------------------------
# Folder
# ---------------------------------------------------------------------------

cellname create fold_core_folder
load fold_core_folder
units internal

set xc [expr {$folder_w / 2.0}]

# substrate taps and their edge ties
foreach y [list $tails_tap_y $array_tap_y $res_tap_y] {
    ptap 0.5 [expr {$folder_w - 0.5}] $y
}
foreach x [list 0.35 [expr {$folder_w - 0.35}]] {
    vwire m1 $x [expr {$tails_tap_y + 0.06}] [expr {$res_tap_y + 0.54}] 0.35
}

# horizontal lines shared by every folder
hwire m2 0 $folder_w $nbias_y 0.13
hwire m2 0 $folder_w $endn_y 0.13
hwire m2 0 $folder_w $endp_y 0.13
set vdd_y [expr {$res_y + [res_height $load_l] - 1.0}]
set vcm_y [expr {$res_y + [res_height $vcm_l] - 1.0}]
hwire m2 0 $folder_w $vdd_y 0.13
hwire m2 0 $folder_w $vcm_y 0.13
set folder_h [expr {$res_y + [res_height $vcm_l] + 0.8}]

set yp [expr {$array_y + $out_p_track}]
set yn [expr {$array_y + $out_n_track}]
set yt [expr {$array_y + $tail_track}]
# output tracks end at the outermost end-pair drain that each one serves
set end_col [expr {$array_x0 / 2.0}]
set yp_end  [expr {[stripe_x [expr {$end_col - $end_pitch / 2.0}] $end_fingers 1] - 0.2}]
set yn_end  [expr {[stripe_x [expr {$end_col + $end_pitch / 2.0}] $end_fingers 1] - 0.2}]
hwire m2 $yp_end [expr {$folder_w - $yp_end}] $yp 0.13
hwire m2 $yn_end [expr {$folder_w - $yn_end}] $yn 0.13

# tail row: sources down to the tap, drains up to a track, gates to nbias
proc tail_device {cell cx w nf} {
    global tails_y tails_tap_y nbias_y
    place_mos $cell $cx $tails_y
    set drain_y [expr {$tails_y + 0.45}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [stripe_x $cx $nf $i]
        if {$i % 2 == 0} {
            rect m1 [expr {$x - 0.115}] [expr {$tails_tap_y + 0.3}] \
                [expr {$x + 0.115}] [expr {$tails_y - $w / 2.0 + 0.1}]
        } else {
            via via1 $x $drain_y
        }
    }
    hwire m2 [expr {[stripe_x $cx $nf 1] - 0.16}] \
        [expr {[stripe_x $cx $nf [expr {$nf - ($nf % 2 == 0)}]] + 0.16}] $drain_y 0.13
    gate_strap $cx $tails_y $w $nf
    via via1 [gate_x $cx $nf [expr {$nf / 2}]] $nbias_y
    return $drain_y
}

# input units A B B A, drains on the outer side of each half
set drain_left {1 0 1 0}
foreach k {0 1 2 3} {
    set g0 [expr {$array_x0 + $unit_pitch * (1 + 4 * $k)}]
    set centers {}
    foreach u {0 1 2 3} {
        lappend centers [expr {$g0 + $unit_pitch * ($u + 0.5)}]
    }
    if {$k % 2 == 0} { set a_drain $yn; set b_drain $yp } else { set a_drain $yp; set b_drain $yn }
    foreach u {0 1 2 3} cu $centers {
        if {$u == 0 || $u == 3} { place_mos $unit_a $cu $array_y } else { place_mos $unit_b $cu $array_y }
        if {$u == 0 || $u == 3} { set dy $a_drain } else { set dy $b_drain }
        set left  [expr {$cu - $finger_pitch / 2.0}]
        set right [expr {$cu + $finger_pitch / 2.0}]
        if {[lindex $drain_left $u]} { set d $left; set s $right } else { set d $right; set s $left }
        strip_via $d $dy
        strip_via $s $yt
    }
    set c0 [lindex $centers 0]
    set c3 [lindex $centers 3]
    hwire m2 [expr {$c0 + $finger_pitch / 2.0 - 0.16}] [expr {$c3 - $finger_pitch / 2.0 + 0.16}] $yt 0.13

    # A gates joined on top, B gates below, each down to the lower edge
    set c1 [lindex $centers 1]
    set c2 [lindex $centers 2]
    set a_y [expr {$array_y + $unit_w / 2.0 + 0.275}]
    set b_y [expr {$array_y - $unit_w / 2.0 - 0.275}]
    hwire m1 [expr {$c0 - 0.23}] [expr {$c3 + 0.23}] $a_y 0.115
    hwire m1 [expr {$c1 - 0.23}] [expr {$c2 + 0.23}] $b_y 0.115
    set a_x [expr {$c0 + $unit_pitch / 2.0}]
    set b_x [expr {$c1 + $unit_pitch / 2.0}]
    set t_x [expr {$c2 + $unit_pitch / 2.0}]
    stack $a_x $a_y
    stack $b_x $b_y
    vwire m3 $a_x 0 $a_y
    vwire m3 $b_x 0 $b_y

    # own tail below the group
    set drain_y [tail_device $tail [expr {$g0 + $group_pitch / 2.0}] $tail_fw $tail_fingers]
    via via2 $t_x $yt
    via via2 $t_x $drain_y
    vwire m3 $t_x $drain_y $yt
}

# dummies at the array ends, gate and both sides tied to the tap
foreach cx [list [expr {$array_x0 + $unit_pitch / 2.0}] \
                 [expr {$array_x0 + $unit_pitch * 17.5}]] {
    place_mos $dummy $cx $array_y
    rect m1 [expr {$cx - 0.51}] [expr {$array_tap_y + 0.3}] \
        [expr {$cx + 0.51}] [expr {$array_y - $unit_w / 2.0 + 0.1}]
}

# end pairs (H to the positive output on endp, L to the negative on endn)
foreach side {0 1} {
    set col [expr {$side == 0 ? $array_x0 / 2.0 : $folder_w - $array_x0 / 2.0}]
    if {$side == 0} { set order {H L} } else { set order {L H} }

    # a single-finger device has its drain on one side, so the right end
    # takes the mirror image to keep the output tracks symmetric
    set source_stripe [expr {$side == 1 && $end_fingers % 2 == 1}]
    foreach name $order dx [list [expr {-$end_pitch / 2.0}] [expr {$end_pitch / 2.0}]] {
        set cx [expr {$col + $dx}]
        place_mos $end_pair $cx $end_y
        if {$name eq "H"} { set dy $yp; set gy $endp_y } else { set dy $yn; set gy $endn_y }
        for {set i 0} {$i <= $end_fingers} {incr i} {
            if {$i % 2 == $source_stripe} { strip_via [stripe_x $cx $end_fingers $i] $yt } else { strip_via [stripe_x $cx $end_fingers $i] $dy }
        }
        set sy [gate_strap $cx $end_y $end_fw $end_fingers]
        set jx [gate_x $cx $end_fingers [expr {$end_fingers / 2}]]
        rect m1 [expr {$jx - 0.13}] [expr {$sy - 0.115}] [expr {$jx + 0.13}] [expr {$gy + 0.16}]
        via via1 $jx $gy
    }
    hwire m2 [expr {[stripe_x [expr {$col - $end_pitch / 2.0}] $end_fingers 0] - 0.16}] \
        [expr {[stripe_x [expr {$col + $end_pitch / 2.0}] $end_fingers $end_fingers] + 0.16}] $yt 0.13
    set drain_y [tail_device $end_tail $col $end_tail_fw $end_tail_fingers]
    via via2 $col $yt
    via via2 $col $drain_y
    vwire m3 $col $drain_y $yt
}

# loads and common-mode taps: P on the left, N mirrored on the right
set bottom_y [expr {$res_y + 1.0}]
set tap_top  [expr {$res_tap_y + 0.3}]
foreach sign {-1 1} {
    set load_x [expr {$xc + $sign * $load_offset}]
    set vcm_x  [expr {$xc + $sign * 7.0}]
    place $load $load_x [expr {$res_y + [res_height $load_l] / 2.0}]
    place $vcm_res $vcm_x [expr {$res_y + [res_height $vcm_l] / 2.0}]
    res_dummy $load [expr {$xc + $sign * 4.5}] $res_y $load_l $tap_top
    res_dummy $vcm_res [expr {$xc + $sign * 10.5}] $res_y $vcm_l $tap_top
    foreach x [list $load_x $vcm_x] { via via1 $x $bottom_y }
    via via1 $load_x $vdd_y
    via via1 $vcm_x $vcm_y
    hwire m2 $load_x $vcm_x $bottom_y 0.13

    # The output rises on metal 4 between the load dummy and the common-mode
    # tap, 12 um from the other output, which keeps the pair's coupling low.
    set rise_x [expr {$xc + $sign * $riser_offset}]
    if {$sign < 0} { set out_y $yp } else { set out_y $yn }
    foreach y [list $bottom_y $out_y] { stack_m4 $rise_x $y }
    vwire m4 $rise_x $out_y $folder_h
}

# ---------------------------------------------------------------------------
# Top: folders 0 and 1 below the interpolation rows, 3 and 2 above them
# ---------------------------------------------------------------------------
# Each folder is the mirror image of its neighbour in the same row and of
# the folder across the rows, so folder 3 sits over folder 0 and folder 2
# over folder 1. The ring of segments then passes every folder twice
# without crossing the core.

load fold_core
units internal

set p       $interp_pitch
set core_w  [expr {2 * $folder_w}]
set row_y0  [expr {$folder_h + $interp_gap}]
set seg_h   [res_height $interp_l]
set mid     [expr {$seg_h / 2.0}]
set band_h  [expr {2 * $interp_gap + 3 * $interp_row_h + 2 * $mid}]
set upper_y [expr {$folder_h + $band_h}]
set core_h  [expr {$upper_y + $folder_h}]

place fold_core_folder 0 0
place fold_core_folder $core_w 0 h
place fold_core_folder 0 $core_h v
place fold_core_folder $core_w $core_h 180

# folder j: column, upper row or not, and whether drawn mirrored
set folder_place {
    0 {0 0 0}
    1 {1 0 1}
    2 {1 1 1}
    3 {0 1 0}
}

# inputs at the outer edges
foreach {j where} $folder_place {
    lassign $where column upper mirrored
    foreach k {0 1 2 3} {
        set g0 [expr {$array_x0 + $unit_pitch * (1 + 4 * $k)}]
        set a_x [expr {$g0 + $unit_pitch}]
        set b_x [expr {$g0 + 2 * $unit_pitch}]
        if {$mirrored} { set a_x [expr {$folder_w - $a_x}]; set b_x [expr {$folder_w - $b_x}] }
        set y [expr {$upper ? $core_h - 0.1 : 0.1}]
        set n [expr {$j + 4 * $k}]
        pin a${n}p m3 [expr {$column * $folder_w + $a_x}] $y
        pin a${n}n m3 [expr {$column * $folder_w + $b_x}] $y
    }
}
pin vss    m1 0.6 [expr {$tails_tap_y + 0.3}]
pin nbias  m2 0.6 $nbias_y
pin endn   m2 0.6 $endn_y
pin endp   m2 0.6 $endp_y
pin vdd    m2 0.6 $vdd_y
pin vcm    m2 0.6 $vcm_y

# Lines of the lower folders to those of the upper ones, on metal 4 along
# the outer edges, clear of the row-end turns and the end-pair tails
foreach net {nbias endn endp vdd vcm} x {0.5 1.2 2.5 3.2 2.0} {
    set y [set ${net}_y]
    if {$net eq "vcm"} { set x [expr {$core_w - $x}] }
    set y_upper [expr {$core_h - $y}]
    stack_m4 $x $y
    stack_m4 $x $y_upper
    vwire m4 $x $y $y_upper
}

# ---------------------------------------------------------------------------
# Interpolation rows
# ---------------------------------------------------------------------------
# Four rows of eight segments, bottom up A, C, B, D. A and C take the lower
# folders, B and D the upper ones. The ring runs A to the right, B to the
# left, C to the right and D to the left, and turns at the row ends on f6
# and f14. The turns of f6 span two row pitches each and those of f14 one
# and three, so both signals carry four pitches of turn over their sides.

set rows {
    A {f14n f15n f0p f1p f2p f3p f4p f5p f6p}
    C {f14p f15p f0n f1n f2n f3n f4n f5n f6n}
    B {f14p f13p f12p f11p f10p f9p f8p f7p f6p}
    D {f14n f13n f12n f11n f10n f9n f8n f7n f6n}
}
set head         [expr {$seg_h / 2.0 - 1.0}]
set dummy_offset [expr {$mid + 2.8}]

set index 0
foreach {row nodes} $rows {
    set y0 [expr {$row_y0 + $index * $interp_row_h}]
    set row_centre($row) [expr {$y0 + $mid}]
    incr index

    ptap 0.5 [expr {$core_w - 0.5}] [expr {$y0 - 1.4}]
    for {set k 0} {$k < 8} {incr k} {
        place $interp [expr {($k + 0.5) * $p}] [expr {$y0 + $mid}] 90
    }
    res_dummy $interp [expr {0.5 * $p - $dummy_offset}] $y0 $interp_l [expr {$y0 - 1.1}]
    res_dummy $interp [expr {7.5 * $p + $dummy_offset}] $y0 $interp_l [expr {$y0 - 1.1}]

    # node k joins segment k-1's right head to segment k's left head
    for {set k 1} {$k < 8} {incr k} {
        hwire m1 [expr {($k - 0.5) * $p + $head}] [expr {($k + 0.5) * $p - $head}] [expr {$y0 + $mid}]
        pin [lindex $nodes $k] m1 [expr {$k * $p}] [expr {$y0 + $mid}]
    }
}
foreach x [list 0.35 [expr {$core_w - 0.35}]] {
    vwire m1 $x [expr {$res_tap_y + 0.1}] [expr {$core_h - $res_tap_y - 0.1}] 0.35
}

# Row ends: f6 on the right, f14 on the left. A turn that passes another
# row drops on metal 3 outside the end heads and 2 um or more from the
# other side's turn. The heads it would pass carry the other side of its
# own signal, and a turn drawn over them couples f14p to f14n by 1.2 fF.
set left  [expr {0.5 * $p - $head}]
set right [expr {7.5 * $p + $head}]
foreach row {B C} { via via1 [expr {$left + 0.35}] $row_centre($row) }
path m2 [expr {$left + 0.35}] $row_centre(B) [expr {$left + 0.35}] $row_centre(C)
pin f14p m1 [expr {$left + 0.35}] $row_centre(B)

foreach {net x head_x from to} [list \
        f14n 1.9                     [expr {$left - 0.35}]  A D \
        f6p  [expr {$core_w - 1.0}]  [expr {$right + 0.35}] A B \
        f6n  [expr {$core_w - 3.4}]  [expr {$right + 0.35}] C D] {
    foreach row [list $from $to] {
        set y $row_centre($row)
        via via1 $head_x $y
        hwire m2 $x $head_x $y
        via via2 $x $y
    }
    vwire m3 $x $row_centre($from) $row_centre($to)
    pin $net m1 $head_x $row_centre($from)
}

# folder outputs to their nodes
foreach {j where} $folder_place {
    lassign $where column upper mirrored
    set cx [expr {($column + 0.5) * $folder_w}]
    set side [expr {$mirrored ? 1 : -1}]
    set px [expr {$cx + $side * $riser_offset}]
    set nx [expr {$cx - $side * $riser_offset}]
    if {$upper} {
        set edge $upper_y
        set rows_pn {B D}
    } else {
        set edge $folder_h
        set rows_pn {A C}
    }
    foreach x [list $px $nx] row $rows_pn {
        set y $row_centre($row)
        vwire m4 $x $y $edge
        stack_m4 $x $y
        hwire m2 $x $cx $y 0.13
        via via1 $cx $y
    }
}

# ---------------------------------------------------------------------------
# Common-mode capacitor on the centre line, between folders 0 and 1
# ---------------------------------------------------------------------------

set cap_half [expr {$cap_side / 2.0 + 0.93}]
set cap_x $folder_w
set cap_y [expr {($vdd_y + $vcm_y) / 2.0}]
place $cap $cap_x $cap_y
via via2 $cap_x $vcm_y
via via3 $cap_x $vcm_y
rect m3 [expr {$cap_x - 0.3}] [expr {$vcm_y - 0.3}] [expr {$cap_x + 0.3}] [expr {$vcm_y + 0.3}]
rect m4 [expr {$cap_x - 1.0}] $cap_y [expr {$cap_x + 1.0}] [expr {$vcm_y + 0.3}]
stack $cap_x [expr {$res_tap_y + 0.3}]
vwire m3 $cap_x [expr {$res_tap_y + 0.3}] [expr {$cap_y - $cap_half + 1.0}] 0.5

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts "fold_core bbox [box values] area_um2 [expr {[box width] * [box height] / 40000.0}]"
writeall force
gds write fold_core.gds
quit -noprompt
