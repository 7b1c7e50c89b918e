# ------------------------------------------------------------------------------
# tile.tcl -- MYSCAD tile drawn from the kit's device generators
# ------------------------------------------------------------------------------
# Run from the project's root by make layout; writes build/layout/tile.mag,
# its subcells and tile.gds. Lengths are in um.

set root   [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root build layout]
file mkdir $output
cd $output

# Start from an empty folder: load would read an old cell of the same name.
file delete {*}[glob -nocomplain *.mag *.gds]

# ------------------------------------------------------------------------------
# Device sizes, as in spice/unit_cell.spice and spice/tile.spice
# ------------------------------------------------------------------------------

#   name        model            w      l
set devices {
    source      nfet_01v8        1.5    3
    switch      nfet_01v8        1      0.15
    cascode     nfet_01v8        1      0.5
    keep_source pfet_01v8        0.42   0.15
    keep_casc   pfet_01v8        0.42   0.15
    strobe_n    nfet_01v8        0.42   0.15
    strobe_p    pfet_01v8        0.42   0.15
    store_n     nfet_01v8        0.42   0.15
    store_p     pfet_01v8        0.84   0.15
    string_n    nfet_01v8_lvt    1      0.15
    string_p    pfet_01v8_lvt    2      0.35
    dummy       nfet_01v8        1.5    3
}
foreach {name model w l} $devices {
    set size($name) [list $model $w $l]
}

# ------------------------------------------------------------------------------
# Floorplan constants
# ------------------------------------------------------------------------------
# The n row sits on the VSS strap and the p row hangs from the DVDD strap.
# Rings of neighbouring devices keep 0.3 um of substrate between them; the
# rings of neighbouring slices and the tile's edges keep 0.265 um, so that
# tiles abut with the slices' spacing.

set ring_gap      0.3
set edge_gap      0.265
set ring_width    0.17
set riser_width   0.23
set jog_width     0.23
set strap_width   0.3
set string_width  0.14
set strobe_width  0.14
set strobe_space  0.3
set strobe_apart  0.56
set column_width  0.4
set column_offset 0.5
set metal_space   0.14
set metal4_space  0.3
set plate_space   0.28
set analog_width  0.4
set spine_gap     0.4
set via_margin    0.06
set well_gap      0.18
set nwell_margin  0.18
set vss_track     0.3

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 width} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal2 straps run horizontally 0.14 um apart, so the vias' metal2 pads
# take their surround along the strap and no more than the strap's width
# across it.
proc via1 {x y} {
    square metal1 $x $y 0.32
    rect   metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    square via1   $x $y 0.26
}

proc via2 {x y} {
    rect   metal2 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]
    square metal3 $x $y 0.40
    square via2   $x $y 0.28
}

proc via3 {x y} {
    rect   metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    square metal4 $x $y 0.34
    square via3   $x $y 0.32
}

# room in the VSS plate for a via stack's metal2; the plate is wide metal,
# which keeps 0.28 um from other metal2
proc hole {x y} {
    global plate_space
    set half_x [expr {0.23 + $plate_space}]
    set half_y [expr {0.15 + $plate_space}]
    box [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]] [um [expr {$x + $half_x}]] [um [expr {$y + $half_y}]]
    erase metal2
}

# tap on a guard ring's local interconnect, up to metal2
proc tap {x y} {
    square mcon $x $y 0.17
    via1 $x $y
}

# a cell with its origin at (x, y)
proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------
# device places the kit's nf=1 device with a guard ring and its channel centred
# on (x, y): nfets take their gate contact above the channel, pfets below, so
# that both rows face the gate straps between them. The offsets below are the
# generator's; the instance's bounding box is checked against them, and a
# generator that draws otherwise stops the script.

# From the channel's edge to the ring's centre line: ring_clear on the side
# without a gate contact, gate_side on the pfet's contact side.
set ring_clear 0.475
set gate_side  0.835

proc half_width {l} {
    return [expr {$l / 2.0 + 0.715}]
}

proc device {name kind x y} {
    global size geometry
    lassign $size($kind) model w l
    set half_x [half_width $l]
    if {[string match nfet* $model]} {
        set origin_y [expr {$y + 0.155}]
        set half_y   [expr {$w / 2.0 + 0.63}]
        set contacts {topc 1 botc 0}
        set pad_y0   [expr {$y + $w / 2.0 + 0.16}]
        set pad_y1   [expr {$y + $w / 2.0 + 0.39}]
    } else {
        set origin_y [expr {$y - 0.18}]
        set half_y   [expr {$w / 2.0 + 0.655}]
        set contacts {topc 0 botc 1}
        set pad_y0   [expr {$y - $w / 2.0 - 0.435}]
        set pad_y1   [expr {$y - $w / 2.0 - 0.205}]
    }
    set x0 [expr {$x - $half_x}]
    set y0 [expr {$origin_y - $half_y}]
    box [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 m 1 \
        guard 1 {*}$contacts viasrc 100 viadrn 100 viagate 100

    # check against the generator
    select cell $name
    set expected [list [expr {$x0 - 0.265}] [expr {$y0 - 0.265}] \
        [expr {$x + $half_x + 0.265}] [expr {$origin_y + $half_y + 0.265}]]
    foreach value [box values] reference $expected {
        if {abs($value / 200.0 - $reference) > 0.006} {
            error "generator geometry of $name differs: [box values] against $expected"
        }
    }
    select clear

    set strip [expr {$l / 2.0 + 0.145}]
    set pad   [expr {max($l / 2.0 - 0.02, 0.145)}]
    dict set geometry $name x        $x
    dict set geometry $name y        $y
    dict set geometry $name left     [expr {$x - $strip}]
    dict set geometry $name right    [expr {$x + $strip}]
    dict set geometry $name bottom   [expr {$y - $w / 2.0}]
    dict set geometry $name top      [expr {$y + $w / 2.0}]
    dict set geometry $name pad      [list [expr {$x - $pad}] $pad_y0 [expr {$x + $pad}] $pad_y1]
    dict set geometry $name ring     [list $x0 $y0 [expr {$x + $half_x}] [expr {$origin_y + $half_y}]]
}

proc get {name key} {
    global geometry
    return [dict get $geometry $name $key]
}

proc pad {name index} {
    return [lindex [get $name pad] $index]
}

proc ring {name index} {
    return [lindex [get $name ring] $index]
}

# ------------------------------------------------------------------------------
# Slice: one unit cell and its string switch
# ------------------------------------------------------------------------------
# n row, left to right: string_n, source, switch, cascode, store_n, strobe_n.
# Every M_CS has its VSS terminal on the left and its drain on the right. A
# met1 riser in the gap between two n devices carries one net up to the p
# row: the string input (left edge), the string node, source, casc, enable,
# store and the string node again (right edge).

load tile_slice
set geometry [dict create]

set n_row {string_n source switch cascode store_n strobe_n}
set outer [expr {$ring_width / 2.0}]
set x     $edge_gap
set risers [list [expr {$riser_width / 2.0}]]
foreach kind $n_row {
    lassign $size($kind) model w l
    set centre($kind) [expr {$x + $outer + [half_width $l]}]
    set x [expr {$centre($kind) + [half_width $l] + $outer}]
    lappend risers [expr {$x + $ring_gap / 2.0}]
    set x [expr {$x + $ring_gap}]
}
set slice_width [expr {$x - $ring_gap + $edge_gap}]
set risers [lreplace $risers end end [expr {$slice_width - $riser_width / 2.0}]]
lassign $risers riser_in riser_node riser_source riser_casc riser_enable riser_store riser_out

# n row: ring bottoms on the VSS track
foreach kind $n_row {
    lassign $size($kind) model w l
    device $kind $kind $centre($kind) [expr {$vss_track + $w / 2.0 + $ring_clear}]
}

# tracks, bottom up. IOUT, VBN and VBC run in metal4, with VSS lines
# between them, over a metal2 VSS plate that shields them from every riser
# and stub in metal1 below; the strobe straps run in metal2 above the plate.
set n_jog      [expr {$vss_track + $ring_clear + 0.2}]
set iout_track [expr {[get cascode bottom] + 0.675}]
set analog_pitch [expr {$analog_width + $metal4_space}]
set vss_low    [expr {$iout_track + $analog_pitch}]
set vbn_track  [expr {$iout_track + 2 * $analog_pitch}]
set vss_high   [expr {$iout_track + 3 * $analog_pitch}]
set vbc_track  [expr {$iout_track + 4 * $analog_pitch}]
set plate      [list 0.1 [expr {$vbc_track + 0.15 + $plate_space + $metal_space}]]
set enable_track [expr {[lindex $plate 1] + $plate_space + 0.16}]
# The strobe lines load the strobe buffers of the frontend in every cell, so
# they are thin and stand apart from each other and from the enable strip.
set stb_track    [expr {$enable_track + 0.16 + $strobe_space + $strobe_width / 2.0}]
set stbb_track   [expr {$stb_track + $strobe_width + $strobe_apart}]

# p row: ring tops on the DVDD track, set by the widest pfet's well and by
# the string track above the strobe straps
set p_row {string_p keep_source keep_casc store_p strobe_p}
set widest 0
foreach kind $p_row {
    set widest [expr {max($widest, [lindex $size($kind) 1])}]
}
set n_ring_top [expr {[ring source 3] + $outer}]
set p_depth    [expr {$widest + $ring_clear + $gate_side + $outer}]
# The STBB via under the strobe pfet keeps clear of its drain and source.
set dvdd_track [expr {max($n_ring_top + $well_gap + $nwell_margin + $p_depth,
                          $stbb_track + 0.16 + $metal_space + 0.895)}]
set string_track [expr {$dvdd_track - 0.6}]
set p_jog        $string_track
set nwell_top    [expr {$dvdd_track + $outer + $nwell_margin}]
set nwell_bottom [expr {$dvdd_track - $p_depth - $nwell_margin}]
set slice_height [expr {ceil(max($nwell_top + $well_gap - ($vss_track - $outer),
                                  $dvdd_track + $strap_width / 2.0 + $plate_space - [lindex $plate 0]) * 20) / 20.0}]

set p_between {
    string_p    in      node
    keep_source source  casc
    keep_casc   casc    enable
    store_p     enable  store
    strobe_p    store   out
}
foreach {kind left right} $p_between {
    lassign $size($kind) model w l
    set x [expr {([set riser_$left] + [set riser_$right]) / 2.0}]
    device $kind $kind $x [expr {$dvdd_track - $w / 2.0 - $ring_clear}]
}

# wells
rect nwell 0 $nwell_bottom $slice_width $nwell_top

# risers
foreach x [list $riser_in $riser_node $riser_source $riser_casc $riser_enable $riser_store $riser_out] {
    vwire metal1 $x [expr {$n_jog - $jog_width / 2.0}] [expr {$p_jog + $jog_width / 2.0}] $riser_width
}

# n jogs and links
hwire metal1 $n_jog $riser_in [get string_n left] $jog_width
hwire metal1 $n_jog [get string_n right] $riser_node $jog_width
hwire metal1 $n_jog [get source right] [get switch left] $jog_width
hwire metal1 $n_jog [get switch right] [get cascode left] $jog_width
hwire metal1 $n_jog $riser_enable [get store_n left] $jog_width
hwire metal1 $n_jog $riser_store [get strobe_n left] $jog_width
hwire metal1 $n_jog [get strobe_n right] $riser_out $jog_width

# p jogs
hwire metal1 $p_jog $riser_in [get string_p left] $jog_width
hwire metal1 $p_jog [get string_p right] $riser_node $jog_width
hwire metal1 $p_jog $riser_source [get keep_source left] $jog_width
hwire metal1 $p_jog $riser_casc [get keep_casc left] $jog_width
hwire metal1 $p_jog $riser_enable [get store_p left] $jog_width
hwire metal1 $p_jog $riser_store [get strobe_p left] $jog_width
hwire metal1 $p_jog [get strobe_p right] $riser_out $jog_width

# VSS: guard rings, M_CS source, store inverter source
foreach kind {string_n switch cascode strobe_n} {
    tap [get $kind x] $vss_track
}
vwire metal1 [get source left] $vss_track [get source top] $jog_width
tap [get source left] $vss_track
vwire metal1 [get store_n right] $vss_track [get store_n top] $jog_width
tap [get store_n right] $vss_track

# DVDD: guard rings and keeper and inverter sources
foreach kind {string_p strobe_p} {
    tap [get $kind x] $dvdd_track
}
foreach kind {keep_source keep_casc store_p} {
    vwire metal1 [get $kind right] [get $kind bottom] $dvdd_track $jog_width
    tap [get $kind right] $dvdd_track
}

# IOUT at the cascode drain, VBN on the source gate, VBC above the cascode,
# each stacked up to metal4 through a hole in the plate
rect metal2 0 [lindex $plate 0] $slice_width [lindex $plate 1]
set holes [list [get cascode right] $iout_track [get source x] $vbn_track [get cascode x] $vbc_track]
foreach {x y} $holes {
    hole $x $y
}
rect metal1 [pad source 0] [pad source 1] [pad source 2] [expr {$vbn_track + 0.16}]
vwire metal1 [get cascode x] [pad cascode 1] $vbc_track 0.23
foreach {x y} $holes {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# enable: switch gate up to the keeper gate, inverter output on the riser
vwire metal1 [get switch x] [pad switch 1] [pad keep_source 3] 0.23
via1 [get switch x] $enable_track
vwire metal1 [get keep_casc x] $enable_track [pad keep_casc 3] 0.23
via1 [get keep_casc x] $enable_track
via1 $riser_enable $enable_track
hwire metal2 $enable_track [expr {[get switch x] - 0.16}] [expr {$riser_enable + 0.16}] 0.32

# store: inverter gates, branch to the strobe gate's riser
vwire metal1 [get store_n x] [pad store_n 1] [pad store_p 3] 0.23
hwire metal1 $enable_track [get store_n x] $riser_store 0.23

# strobe gates
vwire metal1 [get strobe_n x] [pad strobe_n 1] [expr {$stb_track + 0.16}] 0.23
via1 [get strobe_n x] $stb_track
vwire metal1 [get strobe_p x] [expr {$stbb_track - 0.16}] [pad strobe_p 3] 0.23
via1 [get strobe_p x] $stbb_track

# column selects: COLB on the nfet's gate, COL on the pfet's, both stacked
# to metal3 through holes in the plate just below the pfet's contact
set colb_x  [expr {[get string_n x] - $column_offset}]
set col_x   [expr {[get string_n x] + $column_offset}]
set column_y [expr {[pad string_p 1] - 0.3}]
hole $colb_x $column_y
hole $col_x  $column_y
rect metal1 [expr {$colb_x - 0.115}] [pad string_n 1] [pad string_n 2] [pad string_n 3]
vwire metal1 $colb_x [pad string_n 1] [expr {$column_y + 0.16}] 0.23
rect metal1 [pad string_p 0] [pad string_p 1] [expr {$col_x + 0.115}] [pad string_p 3]
vwire metal1 $col_x [expr {$column_y - 0.16}] [pad string_p 3] 0.32
foreach x [list $colb_x $col_x] {
    via1 $x $column_y
    via2 $x $column_y
    vwire metal3 $x 0 $slice_height $column_width
}

# string: input from the left edge, node to the right edge. The edge risers
# of neighbouring slices merge, so their vias stand inward to keep the cuts
# of the two apart.
set via_inset 0.085
via1 [expr {$riser_in + $via_inset}] $string_track
via1 $riser_node $string_track
via1 [expr {$riser_out - $via_inset}] $string_track
foreach layer {metal1 metal2} {
    rect $layer 0 [expr {$string_track - 0.16}] [expr {$riser_in + $via_inset}] [expr {$string_track + 0.16}]
    rect $layer [expr {$riser_out - $via_inset}] [expr {$string_track - 0.16}] $slice_width [expr {$string_track + 0.16}]
}
hwire metal2 $string_track 0 [expr {$riser_in + $via_inset + 0.16}] $string_width
hwire metal2 $string_track [expr {$riser_node - 0.16}] $slice_width $string_width

# straps across the slice
hwire metal2 $dvdd_track 0 $slice_width $strap_width
foreach track {stb_track stbb_track} {
    hwire metal2 [set $track] 0 $slice_width $strobe_width
}
foreach track {iout_track vss_low vbn_track vss_high vbc_track} {
    hwire metal4 [set $track] 0 $slice_width $analog_width
}

# ------------------------------------------------------------------------------
# Dummy source
# ------------------------------------------------------------------------------
# Same generator and ring bottom as M_CS; drain, source and gate tied to the
# ring, which sits on the VSS strap of the row it joins.

load tile_dummy
set geometry [dict create]
lassign $size(dummy) model w l
device dummy dummy 0 [expr {$vss_track + $w / 2.0 + $ring_clear}]
foreach side {left right} {
    vwire metal1 [get dummy $side] $vss_track [get dummy top] $jog_width
    tap [get dummy $side] $vss_track
}
set ring_top [ring dummy 3]
rect metal1 [pad dummy 0] [pad dummy 1] [pad dummy 2] [expr {$ring_top + 0.145}]
square mcon [get dummy x] $ring_top 0.17
set dummy_half  [expr {[half_width $l] + $outer}]
set dummy_top   [expr {$ring_top + $outer}]

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------
# Slices in one orientation on a 4 by 4 grid; the dummy ring takes a column on
# either side and a row above and below. The margins carry the metal3 spines,
# listed from the tile's edge inward, so that tiles abut into the array in
# both directions. IOUT keeps to the left edge, where the next tile's VSS
# spine lies beside it, and away from the column lines; VBN lies between
# two VSS spines.

load tile
set side 4

#   edge   net   width
set spines {
    left   IOUT  0.4
    left   VSS   0.8
    left   VBN   0.4
    left   VSS   0.8
    left   VBC   0.4
    right  VSS   1.6
    right  DVDD  0.4
    right  STB   0.4
    right  STBB  0.4
}
array set spine_room [list left $edge_gap right $edge_gap]
foreach {edge net width} $spines {
    set spine_room($edge) [expr {$spine_room($edge) + $width + $spine_gap}]
}
set column_clearance [expr {$colb_x - $column_width / 2.0}]
set margin_x     [expr {max($edge_gap + 2 * $dummy_half + 2 * $edge_gap,
                            $spine_room(left) + $spine_gap - $column_clearance,
                            $spine_room(right))}]
set margin_x     [expr {ceil($margin_x * 20) / 20.0}]
set bottom_row_y [expr {$edge_gap - ($vss_track - $outer)}]
set margin_y     [expr {$bottom_row_y + $dummy_top + 2 * $edge_gap - ($vss_track - $outer)}]
set top_row_y    [expr {$margin_y + $side * $slice_height}]
set tile_width   [expr {2 * $margin_x + $side * $slice_width}]
set tile_height  [expr {$top_row_y + $dummy_top + $edge_gap}]
set slice_right  [expr {$margin_x + $side * $slice_width}]
set rows {}
for {set row 0} {$row < $side} {incr row} {
    lappend rows [expr {$margin_y + $row * $slice_height}]
}

# slices
foreach y $rows {
    for {set column 0} {$column < $side} {incr column} {
        place tile_slice [expr {$margin_x + $column * $slice_width}] $y
    }
}

# dummy ring: a column on either side at each row, a row below and above
set left_x  [expr {$margin_x - $edge_gap - $dummy_half}]
set right_x [expr {$tile_width - $left_x}]
set dummy_xs [list $left_x]
for {set column 0} {$column < $side} {incr column} {
    lappend dummy_xs [expr {$margin_x + $column * $slice_width + $centre(source)}]
}
lappend dummy_xs $right_x
foreach y [list $bottom_row_y $top_row_y] {
    foreach x $dummy_xs {
        place tile_dummy $x $y
    }
}
foreach y $rows {
    foreach x [list $left_x $right_x] {
        place tile_dummy $x $y
    }
}
set dummy_band {0.1 1.1}
foreach y [list $bottom_row_y $top_row_y] {
    rect metal2 0 [expr {$y + [lindex $dummy_band 0]}] $tile_width [expr {$y + [lindex $dummy_band 1]}]
}

# plate and straps across the margins
foreach y0 $rows {
    foreach {x0 x1} [list 0 $margin_x $slice_right $tile_width] {
        rect metal2 $x0 [expr {$y0 + [lindex $plate 0]}] $x1 [expr {$y0 + [lindex $plate 1]}]
        hwire metal2 [expr {$y0 + $dvdd_track}] $x0 $x1 $strap_width
        foreach track {stb_track stbb_track} {
            hwire metal2 [expr {$y0 + [set $track]}] $x0 $x1 $strobe_width
        }
        hwire metal2 [expr {$y0 + $string_track}] $x0 $x1 $string_width
        foreach track {iout_track vss_low vbn_track vss_high vbc_track} {
            hwire metal4 [expr {$y0 + [set $track]}] $x0 $x1 $analog_width
        }
    }
}

# column lines through the dummy rows
for {set column 0} {$column < $side} {incr column} {
    set x0 [expr {$margin_x + $column * $slice_width}]
    foreach x [list [expr {$x0 + $colb_x}] [expr {$x0 + $col_x}]] {
        vwire metal3 $x 0 $margin_y $column_width
        vwire metal3 $x $top_row_y $tile_height $column_width
    }
}

# spines, with vias on every strap of their net: down to metal2 for the
# strobe and supply straps, up to metal4 for the analog ones
array set straps_of {
    IOUT {via3 iout_track}
    VBN  {via3 vbn_track}
    VBC  {via3 vbc_track}
    VSS  {via3 vss_low via3 vss_high}
    DVDD {via2 dvdd_track}
    STB  {via2 stb_track}
    STBB {via2 stbb_track}
}
array set cursor [list left $edge_gap right $edge_gap]
foreach {edge net width} $spines {
    set offset [expr {$cursor($edge) + $width / 2.0}]
    set cursor($edge) [expr {$cursor($edge) + $width + $spine_gap}]
    set x [expr {$edge eq "left" ? $offset : $tile_width - $offset}]
    if {![info exists spine_x($net)]} {
        set spine_x($net) $x
    }
    vwire metal3 $x 0 $tile_height $width
    foreach y0 $rows {
        foreach {via track} $straps_of($net) {
            $via $x [expr {$y0 + [set $track]}]
        }
    }
    if {$net eq "VSS"} {
        set x0 [expr {$x - $width / 2.0 + $via_margin}]
        set x1 [expr {$x + $width / 2.0 - $via_margin}]
        foreach y0 $rows {
            rect via2 $x0 [expr {$y0 + [lindex $plate 0] + $via_margin}] \
                $x1 [expr {$y0 + [lindex $plate 1] - $via_margin}]
        }
        foreach y0 [list $bottom_row_y $top_row_y] {
            rect via2 $x0 [expr {$y0 + [lindex $dummy_band 0] + $via_margin}] \
                $x1 [expr {$y0 + [lindex $dummy_band 1] - $via_margin}]
        }
    }
}

# ------------------------------------------------------------------------------
# Ports, in the schematic's order
# ------------------------------------------------------------------------------

proc port_label {name layer x0 y0 x1 y1 index} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

set index 1
foreach edge {IN OUT} {
    for {set row 0} {$row < $side} {incr row} {
        set y [expr {$margin_y + $row * $slice_height + $string_track}]
        set x0 [expr {$edge eq "IN" ? 0 : $tile_width - 0.3}]
        port_label $edge$row metal2 $x0 [expr {$y - 0.05}] [expr {$x0 + 0.3}] [expr {$y + 0.05}] $index
        incr index
    }
}
foreach name {COL COLB} {
    for {set column 0} {$column < $side} {incr column} {
        set x [expr {$margin_x + $column * $slice_width + ($name eq "COL" ? $col_x : $colb_x)}]
        port_label $name$column metal3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.3 $index
        incr index
    }
}
foreach net {STB STBB IOUT VBN VBC DVDD VSS} {
    set x $spine_x($net)
    port_label $net metal3 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.3 $index
    incr index
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

puts [format "tile: %.3f um wide, %.3f um high; slice %.3f by %.3f um" \
    $tile_width $tile_height $slice_width $slice_height]
select top cell
writeall force
gds write tile.gds
quit -noprompt
