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
set strobe_apart  0.56
set column_width  0.4
set column_offset 0.5
set metal_space   0.14
set plate_space   0.28
set spine_gap     0.4
set via_margin    0.06
set well_gap      0.18
set nwell_margin  0.18
set vss_track     0.3
set shield_room   0.6

# IOUT runs in metal5 (1.6 um wide and apart) over a metal4 VSS plate, and
# the bias straps in slots of a metal3 VSS plate below it. Metal3 and metal4
# keep 0.4 um from their wide plates.
set iout_width    1.6
set via4_size     1.18
set bias_width    0.4
set bias_pitch    0.8
set wide_space    0.4
set band_rim      0.3
set iout_offset   0.45

# Across the cell the strobe lines and the string run in metal3 over a
# metal2 VSS cover, which reaches strobe_cover past them and hides the
# risers below; metal3 VSS guards stand guard_space from the strobe lines.
set bridge_width  0.3
set strobe_cover  0.4
set guard_space   0.4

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

proc via4 {x y} {
    global via4_size
    square via4 $x $y $via4_size
}

# a VSS tie from metal3 down to metal2 and up to metal4
proc vss_tie {x y} {
    via2 $x $y
    via3 $x $y
}

# room in a plate for a via stack: erase layer around (x, y)
proc clear {layer x y half_x half_y} {
    box [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]] \
        [um [expr {$x + $half_x}]] [um [expr {$y + $half_y}]]
    erase $layer
}

# room in the metal2 plate for a via stack's metal2
proc hole {x y} {
    global plate_space
    clear metal2 $x $y [expr {0.23 + $plate_space}] [expr {0.15 + $plate_space}]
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
# without a gate contact, gate_side on the pfet's contact side. right_metal
# is the metal1 cover of the right diffusion's contacts in percent, which
# the generator calls viasrc.
set ring_clear 0.475
set gate_side  0.835

proc half_width {l} {
    return [expr {$l / 2.0 + 0.715}]
}

proc device {name kind x y {right_metal 100}} {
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
        guard 1 {*}$contacts viasrc $right_metal viadrn 100 viagate 100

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
# The gap right of the cascode is wider: a metal1 VSS shield on the
# cascode's ring stands there between the IOUT drain and the enable riser.
array set gap_after [list cascode [expr {$ring_gap + $shield_room}]]
set outer [expr {$ring_width / 2.0}]
set x     $edge_gap
set risers [list [expr {$riser_width / 2.0}]]
foreach kind $n_row {
    lassign $size($kind) model w l
    set centre($kind) [expr {$x + $outer + [half_width $l]}]
    set x   [expr {$centre($kind) + [half_width $l] + $outer}]
    set gap [expr {[info exists gap_after($kind)] ? $gap_after($kind) : $ring_gap}]
    lappend risers [expr {$x + $gap / 2.0}]
    set x [expr {$x + $gap}]
}
set slice_width [expr {$x - $ring_gap + $edge_gap}]
set risers [lreplace $risers end end [expr {$slice_width - $riser_width / 2.0}]]
lassign $risers riser_in riser_node riser_source riser_casc riser_enable riser_store riser_out

# n row: ring bottoms on the VSS track. The cascode's drain has no metal1
# strip: IOUT takes it through one contact at the strip's lower end, away
# from the gate contact and its VBC riser.
foreach kind $n_row {
    lassign $size($kind) model w l
    set right_metal [expr {$kind eq "cascode" ? 0 : 100}]
    device $kind $kind $centre($kind) [expr {$vss_track + $w / 2.0 + $ring_clear}] $right_metal
}

# ------------------------------------------------------------------------------
# Tracks, bottom up
# ------------------------------------------------------------------------------
# IOUT goes straight up from the cascode drain to its metal5 strap, over a
# solid metal4 VSS plate. VBN, a VSS shield and VBC run in metal3 in a band
# of the metal3 VSS plate, above the n row; the column lines cross the band
# in metal1 under the metal2 VSS plate, which keeps every other metal1 net
# from the band. Above the band the strobe lines and the string cross the
# cell in metal3 over the metal2 cover, between metal3 VSS guards.

set n_jog        [expr {$vss_track + $ring_clear + 0.2}]
set iout_x       [get cascode right]
set iout_track   [get cascode y]
set column_low   [pad string_n 3]
set band         [list [expr {$column_low + $column_width / 2.0 + $wide_space}]]
set bias_room    [expr {$bias_width / 2.0 + $wide_space}]
set vbn_track    [expr {[lindex $band 0] + $band_rim + $bias_room}]
set shield_track [expr {$vbn_track + $bias_pitch}]
set vbc_track    [expr {$vbn_track + 2 * $bias_pitch}]
lappend band     [expr {$vbc_track + $bias_room + $band_rim}]
set column_high  [expr {[lindex $band 1] + $wide_space + $column_width / 2.0}]
set plate        [list 0.1 [lindex $band 1]]
set enable_track [expr {[lindex $plate 1] + $plate_space + 0.16}]
# The strobe lines load the strobe buffers of the frontend in every cell, so
# they are of least width and stand apart from each other.
set cover        [list [expr {$enable_track + 0.16 + $plate_space}]]
set stb_track    [expr {max([lindex $cover 0] + $strobe_cover + $bridge_width / 2.0,
                            $column_high + 0.15 + $metal_space + $strobe_width / 2.0)}]
set stbb_track   [expr {$stb_track + $bridge_width + $strobe_apart}]
set guards       [list [expr {[lindex $plate 1] + $wide_space + 0.2}] \
                       [expr {$stbb_track + $bridge_width + $guard_space}]]
set bridge_track [expr {[lindex $guards 1] + $bridge_width + $guard_space}]
lappend cover    [expr {$bridge_track + $bridge_width / 2.0 + $strobe_cover}]

# p row: ring tops on the DVDD track, set by the widest pfet's well and by
# the cover below it
set p_row {string_p keep_source keep_casc store_p strobe_p}
set widest 0
foreach kind $p_row {
    set widest [expr {max($widest, [lindex $size($kind) 1])}]
}
set n_ring_top [expr {[ring source 3] + $outer}]
set p_depth    [expr {$widest + $ring_clear + $gate_side + $outer}]
# The STBB via under the strobe pfet keeps clear of its drain and source,
# the cover of the DVDD strap, the string's vias of the string track, and
# the upper column vias under the string pfet of its drain; COL's metal1
# rises to the pfet's gate contact.
lassign $size(string_p) model string_w l
set dvdd_track [expr {max($n_ring_top + $well_gap + $nwell_margin + $p_depth,
                          $stbb_track + 0.16 + $metal_space + 0.895,
                          [lindex $cover 1] + $plate_space + $strap_width / 2.0,
                          $bridge_track + 0.16 + $metal_space + 0.16 + 0.6,
                          $column_high + 0.16 + $metal_space + $string_w + $ring_clear,
                          $column_high + $string_w + 0.795)}]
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
# The casc keeper keeps its place beside the source keeper, off the middle
# of its risers: their nsdm taps merge 0.475 um apart, but 0.625 um apart
# they leave a gap under the 0.38 um nsdm spacing.
array set p_shift [list keep_casc [expr {-$shield_room / 2.0}]]
foreach {kind left right} $p_between {
    lassign $size($kind) model w l
    set x [expr {([set riser_$left] + [set riser_$right]) / 2.0}]
    if {[info exists p_shift($kind)]} {
        set x [expr {$x + $p_shift($kind)}]
    }
    device $kind $kind $x [expr {$dvdd_track - $w / 2.0 - $ring_clear}]
}

# wells
rect nwell 0 $nwell_bottom $slice_width $nwell_top

# ------------------------------------------------------------------------------
# Local wiring
# ------------------------------------------------------------------------------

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

# metal1 VSS shield, fed from the M_CS source, between the string node's
# riser and the M_CS gate and source riser: Magic couples long metal1
# risers across several um of open space
set node_shield [expr {[get source left] - 0.14 - $jog_width}]
vwire metal1 $node_shield [expr {$vss_track + 0.3}] [expr {$p_jog + $jog_width / 2.0}] $jog_width
hwire metal1 [get source y] $node_shield [get source left] $jog_width

# metal1 shield on the cascode's ring, between the IOUT drain and the
# enable riser
set shield_x [ring cascode 2]
vwire metal1 $shield_x [ring cascode 1] [ring cascode 3] $jog_width
for {set y [expr {[ring cascode 1] + 0.3}]} {$y < [ring cascode 3] - 0.2} {set y [expr {$y + 0.5}]} {
    square mcon $shield_x $y 0.17
}

# DVDD: guard rings and keeper and inverter sources
foreach kind {string_p strobe_p} {
    tap [get $kind x] $dvdd_track
}
foreach kind {keep_source keep_casc store_p} {
    vwire metal1 [get $kind right] [get $kind bottom] $dvdd_track $jog_width
    tap [get $kind right] $dvdd_track
}

# ------------------------------------------------------------------------------
# Plates and straps
# ------------------------------------------------------------------------------

# The metal3 plate covers the band and, beside the column lines, the n row,
# so that no metal3 of IOUT sees a column line or a spine.
set corridor [expr {[get string_n x] + $column_offset + $column_width / 2.0 + $wide_space}]
rect metal2 0 [lindex $plate 0] $slice_width [lindex $plate 1]
rect metal3 0 [lindex $band 0] $slice_width [lindex $band 1]
rect metal3 $corridor 0 $slice_width [lindex $band 0]
foreach track {vbn_track vbc_track} {
    clear metal3 [expr {$slice_width / 2.0}] [set $track] [expr {$slice_width / 2.0}] $bias_room
    hwire metal3 [set $track] 0 $slice_width $bias_width
}
rect metal4 0 0 $slice_width $slice_height
hwire metal5 $iout_track 0 $slice_width $iout_width

# VSS ties from the metal3 plate to the metal2 and metal4 plates
foreach kind {switch store_n strobe_n} {
    vss_tie [get $kind x] $shield_track
}
foreach kind {source switch store_n strobe_n} {
    vss_tie [get $kind x] [expr {$vss_track + 0.3}]
}

# IOUT: cascode drain to metal5. The upper vias stand right of the drain,
# off the cascode gate.
set iout_via [expr {$iout_x + $iout_offset}]
set iout_low [expr {[get cascode bottom] + 0.16}]
set iout_m2  [list [expr {$iout_x - 0.2}] [expr {$iout_low - 0.15}] \
                   [expr {$iout_via + 0.23}] [expr {$iout_track + 0.15}]]
set pad_room [expr {$via4_size / 2.0 + $wide_space}]
lassign $iout_m2 x0 y0 x1 y1
box [um [expr {$x0 - $plate_space}]] [um [expr {$y0 - $plate_space}]] \
    [um [expr {$x1 + $plate_space}]] [um [expr {$y1 + $plate_space}]]
erase metal2
clear metal3 $iout_via $iout_track [expr {0.3 + $wide_space}] [expr {0.2 + $wide_space}]
clear metal4 $iout_via $iout_track $pad_room $pad_room
square mcon $iout_x $iout_low 0.17
via1 $iout_x $iout_low
rect metal2 {*}$iout_m2
via2 $iout_via $iout_track
via3 $iout_via $iout_track
via4 $iout_via $iout_track

# VBN on the source gate and VBC on the cascode gate, each up to its strap
# through the metal2 plate. VBN leaves its gate contact in metal2 at once:
# a metal1 riser there would face the string and source risers.
set vbn_pad [expr {([pad source 1] + [pad source 3]) / 2.0}]
box [um [expr {[get source x] - 0.23 - $plate_space}]] [um [expr {$vbn_pad - 0.15 - $plate_space}]] \
    [um [expr {[get source x] + 0.23 + $plate_space}]] [um [expr {$vbn_track + 0.15 + $plate_space}]]
erase metal2
via1 [get source x] $vbn_pad
vwire metal2 [get source x] $vbn_pad $vbn_track 0.3
via2 [get source x] $vbn_track
hole [get cascode x] $vbc_track
vwire metal1 [get cascode x] [pad cascode 1] $vbc_track 0.23
via1 [get cascode x] $vbc_track
via2 [get cascode x] $vbc_track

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
vwire metal1 [get strobe_p x] [expr {$stbb_track - 0.16}] [pad strobe_p 3] 0.32
via1 [get strobe_p x] $stbb_track

# ------------------------------------------------------------------------------
# Column selects
# ------------------------------------------------------------------------------
# COLB on the nfet's gate, COL on the pfet's. Each column line leaves metal3
# below the band, takes its gate and crosses the band in metal1 under the
# metal2 plate, and returns to metal3 above the band.

set colb_x [expr {[get string_n x] - $column_offset}]
set col_x  [expr {[get string_n x] + $column_offset}]
set col_pad [expr {([pad string_p 1] + [pad string_p 3]) / 2.0}]
rect metal1 [expr {$colb_x - 0.115}] [pad string_n 1] [pad string_n 2] [pad string_n 3]
rect metal1 [pad string_p 0] [pad string_p 1] [expr {$col_x + 0.115}] [pad string_p 3]
foreach {x top} [list $colb_x $column_high $col_x $col_pad] {
    hole $x $column_low
    vwire metal1 $x $column_low $top $jog_width
    foreach y [list $column_low $column_high] {
        via1 $x $y
        via2 $x $y
    }
    vwire metal3 $x 0 [expr {$column_low + $column_width / 2.0}] $column_width
    vwire metal3 $x [expr {$column_high - $column_width / 2.0}] $slice_height $column_width
}

# ------------------------------------------------------------------------------
# String, strobe lines and DVDD
# ------------------------------------------------------------------------------
# The string's input comes from the left edge and its node goes to the right
# edge, where the edge risers of neighbouring slices merge; their vias stand
# inward to keep the cuts of the two apart. The stubs at the string track
# carry the tile's string ports. Across the cell the string and the strobe
# lines run in metal3 over the cover; the strobe lines drop to metal2 at the
# slice's edges, where only the string risers cross them, and end their
# metal3 runs on their strobe gates' vias.

set via_inset    0.085
set string_right [expr {$riser_out - $via_inset}]
via1 [expr {$riser_in + $via_inset}] $string_track
via1 $string_right $string_track
foreach layer {metal1 metal2} {
    rect $layer 0 [expr {$string_track - 0.16}] [expr {$riser_in + $via_inset}] [expr {$string_track + 0.16}]
    rect $layer $string_right [expr {$string_track - 0.16}] $slice_width [expr {$string_track + 0.16}]
}

hwire metal2 $dvdd_track 0 $slice_width $strap_width

# cover and guards
set bridge_start [expr {$corridor + 0.3}]
set cover_left   [expr {$bridge_start + 0.23 + $plate_space}]
set cover_right  [expr {min([get strobe_n x], [get strobe_p x]) - 0.23 - $plate_space}]
set cover_join   [expr {[get switch x] - 0.2 - $plate_space}]
rect metal2 $cover_left [lindex $cover 0] $cover_right [lindex $cover 1]
rect metal2 $cover_left [lindex $plate 1] $cover_join [lindex $cover 0]

# The guards keep Magic's fringe from the strobe lines off the cell's nodes
# that the cover leaves in reach: without them the extraction puts about
# 0.004 fF between each strobe line and each cell's source and casc.
lassign $guards guard_low guard_high
foreach y $guards {
    hwire metal3 $y $cover_left $cover_right $bridge_width
}
foreach {x y} [list [expr {$cover_left + 0.3}] $guard_low  [expr {$cover_join - 0.3}]  $guard_low \
                    [expr {$cover_left + 0.3}] $guard_high [expr {$cover_right - 0.3}] $guard_high] {
    via2 $x $y
}

# string
via1 $riser_node $bridge_track
hwire metal2 $bridge_track $riser_node $bridge_start 0.3
via2 $bridge_start $bridge_track
hwire metal3 $bridge_track $bridge_start $string_right $bridge_width
via1 $string_right $bridge_track
via2 $string_right $bridge_track

# strobe lines
foreach {track gate} {stb_track strobe_n stbb_track strobe_p} {
    set y   [set $track]
    set end [get $gate x]
    hwire metal2 $y 0 [expr {$bridge_start + 0.23}] $strobe_width
    via2 $bridge_start $y
    hwire metal3 $y $bridge_start $end $bridge_width
    via2 $end $y
    hwire metal2 $y [expr {$end - 0.23}] $slice_width $strobe_width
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
# either side and a row above and below. The IOUT spine runs in metal5 along
# the left edge, over the bias spines in metal3, and the supply and strobe
# spines run in metal3 along the right edge, so that tiles abut into the
# array. The bias straps end on their spines, so VBN and VBC join from tile
# to tile only along the spines; every other net joins in both directions.
# The string, DVDD and strobe straps pass under the bias spines in metal1,
# below a metal2 VSS strip.

load tile
set side 4

# left margin: string via, then the bias spines in metal3 over a metal2 strip
set string_via [expr {$edge_gap + 0.2}]
set strip_left [expr {$string_via + 0.2 + $plate_space}]
set bias_spines {VBN VSS VBC VSS}
# The strip reaches 0.6 um past the VBN spine, so that the lines rise to
# metal2 clear of it.
set bias_start [expr {$strip_left + 0.6}]
set bias_end   [expr {$bias_start + [llength $bias_spines] * $bias_pitch - ($bias_pitch - $bias_width)}]
set strip      [list $strip_left [expr {$bias_end + 0.2}]]
set strap_via  [expr {[lindex $strip 1] + $plate_space + 0.2}]
# The inner VSS spine, between VBC and the first column lines, opens for
# the straps. VBN leaves its strap in that opening and crosses under the
# VBC spine in metal2.
set inner_vss  [expr {$bias_end - $bias_width / 2.0}]

# right margin: spines in metal3, from the edge inward
#   net   width
set spines {
    VSS   1.6
    DVDD  0.4
    STB   0.4
    STBB  0.4
}
set spine_room $edge_gap
foreach {net width} $spines {
    set spine_room [expr {$spine_room + $width + $spine_gap}]
}

set margin_x     [expr {max($edge_gap + 2 * $dummy_half + 2 * $edge_gap,
                            $inner_vss + 0.2 + $band_rim,
                            $strap_via + 0.2 + $metal_space,
                            $bias_end + $wide_space - ($colb_x - $column_width / 2.0),
                            $spine_room + $wide_space + $band_rim + $spine_gap)}]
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

# ------------------------------------------------------------------------------
# Spine positions
# ------------------------------------------------------------------------------

set x [expr {$bias_start + $bias_width / 2.0}]
foreach net $bias_spines {
    lappend bias_x $net $x
    set x [expr {$x + $bias_pitch}]
}
set cursor $edge_gap
foreach {net width} $spines {
    lappend right_spines $net [expr {$tile_width - $cursor - $width / 2.0}] $width
    set cursor [expr {$cursor + $width + $spine_gap}]
}
foreach {net x width} $right_spines {
    set spine_x($net) $x
}
set spine_x(VBN)  [dict get $bias_x VBN]
set spine_x(VBC)  [dict get $bias_x VBC]
set spine_x(IOUT) [expr {$iout_width / 2.0}]

# ------------------------------------------------------------------------------
# Plates and straps across the margins
# ------------------------------------------------------------------------------

# metal4 VSS plate over the margins and the dummy rows
rect metal4 0 0 $margin_x $tile_height
rect metal4 $slice_right 0 $tile_width $tile_height
rect metal4 $margin_x 0 $slice_right $margin_y
rect metal4 $margin_x $top_row_y $slice_right $tile_height

# metal2 VSS strip under the bias spines
rect metal2 [lindex $strip 0] 0 [lindex $strip 1] $tile_height

# bias spines, painted before the straps open the inner one; the VSS ones
# tie to the strip and the metal4 plate in every row, beside the IOUT
# strap, and in the dummy rows
set tie_ys [list [expr {$bottom_row_y + 0.6}] [expr {$top_row_y + 0.6}]]
foreach y0 $rows {
    lappend tie_ys [expr {$y0 + $iout_track}]
}
foreach {net x} $bias_x {
    vwire metal3 $x 0 $tile_height $bias_width
    if {$net eq "VSS"} {
        foreach y $tie_ys {
            vss_tie $x $y
        }
    }
}

foreach y0 $rows {
    # metal2 plate on both sides, IOUT strap across
    foreach {x0 x1} [list 0 $margin_x $slice_right $tile_width] {
        rect metal2 $x0 [expr {$y0 + [lindex $plate 0]}] $x1 [expr {$y0 + [lindex $plate 1]}]
    }
    hwire metal5 [expr {$y0 + $iout_track}] 0 $tile_width $iout_width

    # band of the metal3 plate: out to the VBC spine on the left, closed
    # past the straps' ends on the right
    set band0 [expr {$y0 + [lindex $band 0]}]
    set band1 [expr {$y0 + [lindex $band 1]}]
    set closed [expr {$slice_right + $wide_space + $band_rim}]
    set opening [expr {$spine_x(VBC) + $bias_width / 2.0}]
    rect metal3 $inner_vss $band0 $margin_x $band1
    rect metal3 $slice_right $band0 $closed $band1
    foreach track {vbn_track vbc_track} {
        set y [expr {$y0 + [set $track]}]
        box [um $opening] [um [expr {$y - $bias_room}]] \
            [um $margin_x] [um [expr {$y + $bias_room}]]
        erase metal3
        box [um $slice_right] [um [expr {$y - $bias_room}]] \
            [um [expr {$slice_right + $wide_space}]] [um [expr {$y + $bias_room}]]
        erase metal3
    }

    # bias straps to their spines; VBN crosses under the VBC spine in metal2
    set y [expr {$y0 + $vbc_track}]
    hwire metal3 $y $spine_x(VBC) $margin_x $bias_width
    set y [expr {$y0 + $vbn_track}]
    hwire metal3 $y [expr {$inner_vss - 0.2}] $margin_x $bias_width
    box [um [expr {$spine_x(VBN) - 0.23 - $plate_space}]] [um [expr {$y - 0.15 - $plate_space}]] \
        [um [expr {$inner_vss + 0.23 + $plate_space}]] [um [expr {$y + 0.15 + $plate_space}]]
    erase metal2
    hwire metal2 $y $spine_x(VBN) $inner_vss 0.3
    via2 $spine_x(VBN) $y
    via2 $inner_vss $y

    # string, DVDD and strobe straps: metal1 under the bias spines, metal2
    # elsewhere, out to both edges
    set y [expr {$y0 + $string_track}]
    hwire metal2 $y 0 [expr {$string_via + 0.2}] $string_width
    via1 $string_via $y
    hwire metal1 $y $string_via $margin_x 0.23
    hwire metal2 $y $slice_right $tile_width $string_width
    foreach {track width} [list dvdd_track $strap_width stb_track $strobe_width stbb_track $strobe_width] {
        set y [expr {$y0 + [set $track]}]
        hwire metal2 $y 0 [expr {$string_via + 0.2}] $width
        via1 $string_via $y
        hwire metal1 $y $string_via $strap_via 0.23
        via1 $strap_via $y
        hwire metal2 $y [expr {$strap_via - 0.2}] $margin_x $width
        hwire metal2 $y $slice_right $tile_width $width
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

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------

# IOUT in metal5 along the left edge
vwire metal5 $spine_x(IOUT) 0 $tile_height $iout_width

# right spines, with vias down to their straps; VSS also to the plates
array set straps_of {
    DVDD dvdd_track
    STB  stb_track
    STBB stbb_track
}
foreach {net x width} $right_spines {
    vwire metal3 $x 0 $tile_height $width
    if {$net ne "VSS"} {
        foreach y0 $rows {
            via2 $x [expr {$y0 + [set $straps_of($net)]}]
        }
        continue
    }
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
    rect via3 $x0 0.3 $x1 [expr {$tile_height - 0.3}]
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
    set layer [expr {$net eq "IOUT" ? "metal5" : "metal3"}]
    port_label $net $layer [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.3 $index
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
