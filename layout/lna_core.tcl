# ----------------------------------------------------------------------
# lna_core.tcl  Magic layout of the KOSBAL LNA core
# ----------------------------------------------------------------------

# layout/layout.mk runs this from the project's root with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# and it writes build/layout/lna_core.mag, its generator cells and
# lna_core_magic.gds, which layout/fix_gds.py completes for LVS.
#
# Gate geometry of M1 to M4, for their gate resistance.  Every finger is
# 3 um wide and 0.13 um long, and its poly is contacted at both ends by
# one 0.16 um contact.  Each unit joins its contacts with a 0.16 um
# Metal1 bar at either end, fed through Via1 at every other strip (nf/2
# feeds on the drain side, nf/2 + 1 on the source side of an nf-finger
# unit) from 1.0 um Metal3 and Metal4 gate tracks along both sides of
# the row.  The two tracks of a gate meet in a 1.2 um Metal4 strap in
# the lane beside the gate's plates.
#
#   Device   Fingers   Units     Parallel feeds
#   M1       60        6 x 10    66
#   M2       60        10 x 6    70
#   M3       6         3 x 2     9
#   M4       24        4 x 6     28
#
# rfin route, from the pin at the foot of the TopMetal1 riser, with the
# kit's typical sheet and via resistances (TopMetal2 11, TopMetal1 18,
# Metal2 to Metal5 88 mohm/sq; TopVia1 2.2, Via2 to Via4 9 ohm a cut):
#
#   To                 Path                                          ohm
#   M1's sources       bus 0.014, via stack 0.027, strips 0.093      0.134
#   C0                 TopMetal1 0.047, with TopMetal2 0.045,        0.109
#                      spine 0.017
#   C3                 bus to the lane 0.094, lane riser 0.008       0.102
#   C4                 bus to the lane 0.094, lane riser 0.045       0.139
#
# The four paths add to 0.48 ohm, shared stretches counted in each.


# ======================================================================
# Parameters
# ======================================================================

# transistors, w per finger
set finger_w        3.0
set gate_l          0.13
set m1_fingers      60
set m2_fingers      60
set m3_fingers      6
set m4_fingers      24
set dummy_fingers   2

# rows: fingers per unit and unit order, A the CG device, B the CS device
set nrow_units      {A 10 B 2}
set nrow_pattern    {A B A A B A A B A}
set prow_units      {A 6 B 6}
set prow_pattern    {A A B A A B A A B A A B A A}

# resistors: width, length and series segments
set rs_w 1.0   ;  set rs_l 3.21   ;  set rs_segments 1
set rd_w 1.0   ;  set rd_l 3.21   ;  set rd_segments 1
set rt_w 1.0   ;  set rt_l 26.0   ;  set rt_segments 1
set r3_w 0.5   ;  set r3_l 10.0   ;  set r3_segments 1
set r4_w 0.5   ;  set r4_l 100.0  ;  set r4_segments 4

# MIM plates: side and count
set c0_plate        26.0  ;  set c0_plates      16
set out_plate       26.0  ;  set c1_plates      4  ;  set c2_plates  4  ;  set c5_plates  8
set c3_plate        18.5  ;  set c3_plates      4
set c4_plate        26.0  ;  set c4_plates      4
set cg_plate        29.0  ;  set cg_plates      4
set decap_plate     26.0  ;  set decap_plates   16
set plate_gap       1.5

# wiring
set unit_gap        0.5
set strip_cover     60
set track_gap       1.0
set gate_track_h    1.0
set drain_bus_h     1.5
set csd_bus_h       1.5
set rfin_bus_h      4.0
set s2_bus_h        3.0
set rail_bus_h      1.2
set lane_w          10.0
set block_gap       4.0

# ======================================================================
# Drawing helpers
# ======================================================================

set metals    {- m1 m2 m3 m4 m5 m6 m7}
set vias      {- via1 via2 via3 via4 via5 via6}
set via_inset {- 0.05 0.05 0.05 0.1 0.32 0.4}

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# metals low to high over one box, joined by vias
proc stack {x0 y0 x1 y1 low high} {
    global metals vias via_inset
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    for {set level $low} {$level <= $high} {incr level} {
        paint_box [lindex $metals $level] $x0 $y0 $x1 $y1
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [lindex $via_inset $level]
        paint_box [lindex $vias $level] [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# generator cell with its drawn extent's lower left at (x, y)
proc place {name device x y args} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set extent [box values]
    set dx [expr {$x - [lindex $extent 0]}]
    set dy [expr {$y - [lindex $extent 1]}]
    if {abs($dx) > 0.001 || abs($dy) > 0.001} {
        move e [snap $dx]um
        move n [snap $dy]um
        select cell $name
        set extent [box values]
    }
    select clear
    return $extent
}

proc port_label {name layer x0 y0 x1 y1 index} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ======================================================================
# Transistor rows
# ======================================================================

# Each row holds units of the CG device (A) and the CS device (B) in the
# pattern's order, dummies at both ends and a tie column on each side of
# every B unit, all inside one tie ring.  Drains leave the row on one
# side and sources on the other, both on Metal2 strips up to Metal3
# tracks.  Gate bars are contacted at both ends of every finger and fed
# from the tracks on both sides.

set half_w    [expr {$finger_w / 2.0}]
set pitch     [expr {$gate_l + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
set tie_w     0.36
set ring_w    0.36
set ring_in   [expr {$half_w + 0.6}]
set ring_out  [expr {$ring_in + $ring_w}]
set track_in  [expr {$half_w + 0.7}]
set pad_in    [expr {$half_w + 0.19}]

proc activ_width {fingers} {
    global pitch
    return [expr {$fingers * $pitch + 0.30}]
}

# slot list: dummies at the ends, ties beside B units
proc row_slots {pattern} {
    set slots {D}
    foreach unit $pattern {
        if {$unit eq "B"} {
            if {[lindex $slots end] ne "T"} {lappend slots T}
            lappend slots B T
        } else {
            lappend slots $unit
        }
    }
    lappend slots D
    return $slots
}

proc row_width {slots units} {
    global dummy_fingers tie_w unit_gap
    set width 0.0
    foreach slot $slots {
        switch $slot {
            T {set width [expr {$width + $tie_w}]}
            D {set width [expr {$width + [activ_width $dummy_fingers]}]}
            default {set width [expr {$width + [activ_width [dict get $units $slot]]}]}
        }
    }
    return [expr {$width + ([llength $slots] - 1) * $unit_gap}]
}

# tie diffusion, its contacts and Metal1 over one box
proc tie_box {type x0 y0 x1 y1} {
    if {$type eq "nmos"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    paint_box $diff $x0 $y0 $x1 $y1
    paint_box m1 $x0 $y0 $x1 $y1
    if {$x1 - $x0 < $y1 - $y0} {
        paint_box $cont [expr {$x0 + 0.1}] [expr {$y0 + 0.15}] [expr {$x1 - 0.1}] [expr {$y1 - 0.15}]
    } else {
        paint_box $cont [expr {$x0 + 0.15}] [expr {$y0 + 0.1}] [expr {$x1 - 0.15}] [expr {$y1 - 0.1}]
    }
}

# Draws one row whose left Activ edge is x0 and whose finger centre line
# is cy.  side is +1 where drains leave upwards.  nets maps A, B to
# {drain source gate}.  Returns strips and gate stubs as {x net side}.
proc draw_row {type prefix x0 cy side units pattern nets} {
    global half_w pitch tie_w unit_gap ring_in ring_out ring_w dummy_fingers
    global gate_l finger_w pad_in strip_cover
    set device [expr {$type eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set overhang [expr {$type eq "nmos" ? 0.0 : 0.31}]
    set slots [row_slots $pattern]
    if {$side > 0} {
        set drain_via -$strip_cover; set source_via +$strip_cover
    } else {
        set drain_via +$strip_cover; set source_via -$strip_cover
    }
    set strips {}
    set stubs {}
    set x $x0
    set count 0
    foreach slot $slots {
        if {$slot eq "T"} {
            tie_box $type $x [expr {$cy - $ring_in}] [expr {$x + $tie_w}] [expr {$cy + $ring_in}]
            set x [expr {$x + $tie_w + $unit_gap}]
            continue
        }
        set fingers [expr {$slot eq "D" ? $dummy_fingers : [dict get $units $slot]}]
        set width [activ_width $fingers]
        set extent [place ${prefix}[incr count] $device [expr {$x - $overhang}] \
                        [expr {$cy - $half_w - 0.37}] \
                        w $finger_w l $gate_l nf $fingers guard 0 conn_gates 1 viagate 0 \
                        viadrn $drain_via viasrc $source_via]
        if {abs([lindex $extent 2] - $x - $width - $overhang) > 0.001} {
            error "unexpected extent $extent of a $fingers finger $device"
        }
        for {set k 0} {$k <= $fingers} {incr k} {
            set xs [expr {$x + 0.15 + $k * $pitch}]
            if {$slot eq "D"} {
                foreach sign {1 -1} {
                    paint_box m1 [expr {$xs - 0.15}] [expr {$cy + $sign * ($half_w - 0.2)}] \
                        [expr {$xs + 0.15}] [expr {$cy + $sign * ($half_w + 0.3)}]
                }
                continue
            }
            lassign [dict get $nets $slot] drain source gate
            if {$k % 2 == 0} {
                lappend strips [list $xs $drain $side]
                lappend stubs [list $xs $gate [expr {-$side}]]
            } else {
                lappend strips [list $xs $source [expr {-$side}]]
                lappend stubs [list $xs $gate $side]
            }
        }
        if {$slot eq "D"} {
            foreach sign {1 -1} {
                paint_box m1 $x [expr {$cy + $sign * ($half_w + 0.14)}] [expr {$x + $width}] \
                    [expr {$cy + $sign * ($ring_in + 0.05)}]
            }
        }
        set x [expr {$x + $width + $unit_gap}]
    }
    set x1 [expr {$x - $unit_gap}]

    # gate pads: Metal1 from the bar outwards, via1 clear of the strip ends
    foreach stub $stubs {
        lassign $stub xs net sign
        paint_box m1 [expr {$xs - 0.145}] [expr {$cy + $sign * ($half_w + 0.14)}] \
            [expr {$xs + 0.145}] [expr {$cy + $sign * ($pad_in + 0.205)}]
        paint_box via1 [expr {$xs - 0.1}] [expr {$cy + $sign * $pad_in}] \
            [expr {$xs + 0.1}] [expr {$cy + $sign * ($pad_in + 0.2)}]
    }

    # tie ring, with the dummies joined to its sides
    set rx0 [expr {$x0 - $unit_gap - $ring_w}]
    set rx1 [expr {$x1 + $unit_gap + $ring_w}]
    tie_box $type $rx0 [expr {$cy + $ring_in}] $rx1 [expr {$cy + $ring_out}]
    tie_box $type $rx0 [expr {$cy - $ring_out}] $rx1 [expr {$cy - $ring_in}]
    tie_box $type $rx0 [expr {$cy - $ring_in}] [expr {$rx0 + $ring_w}] [expr {$cy + $ring_in}]
    tie_box $type [expr {$rx1 - $ring_w}] [expr {$cy - $ring_in}] $rx1 [expr {$cy + $ring_in}]
    paint_box m1 [expr {$rx0 + $ring_w}] [expr {$cy - 0.5}] [expr {$x0 + 0.3}] [expr {$cy + 0.5}]
    paint_box m1 [expr {$x1 - 0.3}] [expr {$cy - 0.5}] [expr {$rx1 - $ring_w}] [expr {$cy + 0.5}]
    if {$type eq "pmos"} {
        paint_box nwell [expr {$rx0 - 0.4}] [expr {$cy - $ring_out - 0.4}] \
            [expr {$rx1 + 0.4}] [expr {$cy + $ring_out + 0.4}]
    }
    set gates {}
    foreach slot {A B} {lappend gates [lindex [dict get $nets $slot] 2]}
    return [dict create strips $strips stubs $stubs gates $gates x0 $rx0 x1 $rx1]
}

# Metal3 tracks on one side of a row, innermost first, each {net height
# x0 x1 top ?gap?} with top the highest metal of its stack and gap any
# extra space before it.  Gate tracks come first.  Strips and stubs of
# the side reach their net's track on Metal2.  Returns net -> {near far}.
proc draw_tracks {row cy side tracks} {
    global half_w track_in track_gap pad_in
    set edge [expr {$cy + $side * $track_in}]
    set gate_edge $edge
    set spans {}
    foreach track $tracks {
        lassign $track net height tx0 tx1 top gap
        if {$gap ne ""} {set edge [expr {$edge + $side * $gap}]}
        set far [expr {$edge + $side * $height}]
        dict set spans $net [list $edge $far]
        stack $tx0 $edge $tx1 $far 3 $top
        if {[lsearch [dict get $row gates] $net] >= 0} {set gate_edge $far}
        set edge [expr {$far + $side * $track_gap}]
    }
    foreach stub [dict get $row stubs] {
        lassign $stub xs net sign
        if {$sign != $side} continue
        lassign [dict get $spans $net] near far
        paint_box m2 [expr {$xs - 0.145}] [expr {$cy + $sign * $pad_in}] [expr {$xs + 0.145}] $far
        paint_box via2 [expr {$xs - 0.1}] [expr {$near + $side * 0.05}] \
            [expr {$xs + 0.1}] [expr {$far - $side * 0.05}]
    }
    foreach strip [dict get $row strips] {
        lassign $strip xs net sign
        if {$sign != $side} continue
        if {![dict exists $spans $net]} {error "no track for $net"}
        lassign [dict get $spans $net] near far
        paint_box m2 [expr {$xs - 0.1}] [expr {$cy + $sign * ($half_w - 0.3)}] [expr {$xs + 0.1}] $far
        set half 0.1
        if {$side * ($near - $gate_edge) > 0} {
            paint_box m2 [expr {$xs - 0.2}] [expr {$gate_edge + $side * 0.25}] [expr {$xs + 0.2}] $far
            set half 0.15
        }
        paint_box via2 [expr {$xs - $half}] [expr {$near + $side * 0.05}] \
            [expr {$xs + $half}] [expr {$far - $side * 0.05}]
    }
    return $spans
}

# ======================================================================
# Rows and their tracks
# ======================================================================

# The csd bus, shared by both rows' CS drains, lies on y = 0.  The NMOS
# row is below it with drains up, the PMOS row above with drains down.

# a stale lna_core.mag would be loaded and drawn over
file mkdir build/layout
cd build/layout
file delete -force {*}[glob -nocomplain *.mag *.gds]
load lna_core -silent
box values 0 0 0 0

foreach {device fingers units pattern} [list \
        M1 $m1_fingers $nrow_units $nrow_pattern  M3 $m3_fingers $nrow_units $nrow_pattern \
        M2 $m2_fingers $prow_units $prow_pattern  M4 $m4_fingers $prow_units $prow_pattern] {
    set slot [expr {$device in {M1 M2} ? "A" : "B"}]
    set drawn [expr {[llength [lsearch -all $pattern $slot]] * [dict get $units $slot]}]
    if {$drawn != $fingers} {error "$device: pattern draws $drawn fingers, not $fingers"}
}

proc side_depth {heights} {
    global track_in track_gap
    set depth $track_in
    foreach height $heights {set depth [expr {$depth + $height + $track_gap}]}
    return [expr {$depth - $track_gap}]
}

set nrow_y    [expr {$csd_bus_h / 2.0 - [side_depth [list $gate_track_h $gate_track_h $drain_bus_h $csd_bus_h]]}]
set prow_y    [expr {-$nrow_y}]
set nrow_x    [expr {-[row_width [row_slots $nrow_pattern] $nrow_units] / 2.0}]
set prow_x    [expr {-[row_width [row_slots $prow_pattern] $prow_units] / 2.0}]

set nrow [draw_row nmos XN $nrow_x $nrow_y 1 $nrow_units $nrow_pattern \
              {A {d1 rfin vg1} B {csd vss g3}}]
set prow [draw_row pmos XP $prow_x $prow_y -1 $prow_units $prow_pattern \
              {A {d2 s2 vg2} B {csd vdd g4}}]

# Lanes left and right of the rows carry the gate straps and RD1, RD2.
# CS gates (g3, g4) leave to the left, CG gates (vg1, vg2) to the right.
set rows_x0   [expr {min([dict get $nrow x0], [dict get $prow x0])}]
set rows_x1   [expr {max([dict get $nrow x1], [dict get $prow x1])}]
set lane_x0   [expr {$rows_x0 - $lane_w}]
set lane_x1   [expr {$rows_x1 + $lane_w}]
set strap_l   [expr {$rows_x0 - 1.5}]
set strap_r   [expr {$rows_x1 + 1.5}]
set res_l     [expr {$rows_x0 - 6.0}]
set res_r     [expr {$rows_x1 + 6.0}]

foreach {row cy side_tracks} [list \
        $nrow $nrow_y [list 1 [list \
            [list vg1 $gate_track_h [dict get $nrow x0] [expr {$strap_r + 0.6}] 4] \
            [list g3  $gate_track_h [expr {$strap_l - 0.6}] [dict get $nrow x1] 4] \
            [list d1  $drain_bus_h [dict get $nrow x0] [expr {$res_r + 1.5}] 3] \
            [list csd $csd_bus_h [dict get $prow x0] [dict get $prow x1] 3]] \
          -1 [list \
            [list vg1 $gate_track_h [dict get $nrow x0] [expr {$strap_r + 0.6}] 4] \
            [list g3  $gate_track_h [expr {$strap_l - 0.6}] [dict get $nrow x1] 4] \
            [list rfin $rfin_bus_h $rows_x0 [dict get $nrow x1] 6] \
            [list vss $rail_bus_h [expr {$res_l - 1.5}] [expr {$lane_x1 - 1.0}] 3]]] \
        $prow $prow_y [list -1 [list \
            [list vg2 $gate_track_h [dict get $prow x0] [expr {$strap_r + 0.6}] 4] \
            [list g4  $gate_track_h [expr {$strap_l - 0.6}] [dict get $prow x1] 4] \
            [list d2  $drain_bus_h [expr {$res_l - 1.5}] [dict get $prow x1] 3] \
            [list csd $csd_bus_h [dict get $prow x0] [dict get $prow x1] 3]] \
          1 [list \
            [list vg2 $gate_track_h [dict get $prow x0] [expr {$strap_r + 0.6}] 4] \
            [list g4  $gate_track_h [expr {$strap_l - 0.6}] [dict get $prow x1] 4] \
            [list s2  $s2_bus_h [dict get $prow x0] [dict get $prow x1] 5] \
            [list vdd $rail_bus_h [dict get $prow x0] [expr {$res_r + 1.5}] 3 0.25]]]] {
    foreach {side tracks} $side_tracks {
        set spans [draw_tracks $row $cy $side $tracks]
        dict for {net span} $spans {dict set track_spans $net,$side,[expr {$cy > 0}] $span}
    }
}

proc span {net side upper} {
    global track_spans
    return [lsort -real [dict get $track_spans $net,$side,$upper]]
}

# gate straps join each gate's tracks on both sides of its row
foreach {net x upper} [list g3 $strap_l 0 g4 $strap_l 1 vg1 $strap_r 0 vg2 $strap_r 1] {
    set inner [expr {$upper ? -1 : 1}]
    lassign [span $net $inner $upper] a0 a1
    lassign [span $net [expr {-$inner}] $upper] b0 b1
    stack [expr {$x - 0.6}] [expr {min($a0, $b0)}] [expr {$x + 0.6}] [expr {max($a1, $b1)}] 4 4
}

# ======================================================================
# MIM plates
# ======================================================================

# cols x rows plates whose joined Metal5 starts at (x, y).  Returns the
# Metal5 box and each plate's centre.
proc draw_plates {prefix plate count cols x y} {
    global plate_gap
    set size  [expr {$plate + 1.2}]
    set pitch [expr {$size + $plate_gap}]
    set rows  [expr {($count + $cols - 1) / $cols}]
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        set px [expr {$x + ($k % $cols) * $pitch}]
        set py [expr {$y + ($k / $cols) * $pitch}]
        place ${prefix}[expr {$k + 1}] cap_cmim $px $py w $plate l $plate
        lappend centres [list [expr {$px + $size / 2.0}] [expr {$py + $size / 2.0}]]
    }
    set x1 [expr {$x + $cols * $pitch - $plate_gap}]
    set y1 [expr {$y + $rows * $pitch - $plate_gap}]
    for {set c 1} {$c < $cols} {incr c} {
        paint_box m5 [expr {$x + $c * $pitch - $plate_gap}] $y [expr {$x + $c * $pitch}] $y1
    }
    for {set r 1} {$r < $rows} {incr r} {
        paint_box m5 $x [expr {$y + $r * $pitch - $plate_gap}] $x1 [expr {$y + $r * $pitch}]
    }
    return [dict create box [list $x $y $x1 $y1] centres $centres plate $plate]
}

# TopMetal2 strap across plates whose centres lie on y, with TopVia2
# down to each plate's TopMetal1
proc strap_plates {plates y x0 x1 {height 5.0}} {
    set half_plate [expr {[dict get $plates plate] / 2.0 - 0.3}]
    set y0 [expr {$y - $height / 2.0}]
    set y1 [expr {$y + $height / 2.0}]
    paint_box m7 $x0 $y0 $x1 $y1
    foreach centre [dict get $plates centres] {
        lassign $centre cx cy
        set vx0 [expr {max($x0, $cx - $half_plate)}]
        set vx1 [expr {min($x1, $cx + $half_plate)}]
        if {abs($cy - $y) > $half_plate - $height / 2.0 || $vx1 - $vx0 < 2.0} continue
        paint_box via6 $vx0 $y0 $vx1 $y1
    }
}

# TopMetal2 spine over plates, with TopVia2 down to each plate it covers
proc spine_plates {plates x0 x1 y0 y1} {
    set half_plate [expr {[dict get $plates plate] / 2.0 - 0.3}]
    paint_box m7 $x0 $y0 $x1 $y1
    foreach centre [dict get $plates centres] {
        lassign $centre cx cy
        set vx0 [expr {max($x0, $cx - $half_plate)}]
        set vx1 [expr {min($x1, $cx + $half_plate)}]
        set vy0 [expr {max($y0, $cy - $half_plate)}]
        set vy1 [expr {min($y1, $cy + $half_plate)}]
        if {$vx1 - $vx0 < 2.0 || $vy1 - $vy0 < 2.0} continue
        paint_box via6 $vx0 $vy0 $vx1 $vy1
    }
}

proc plate_rows {plates} {
    set rows {}
    foreach centre [dict get $plates centres] {
        set cy [lindex $centre 1]
        if {[lsearch -real $rows $cy] < 0} {lappend rows $cy}
    }
    return [lsort -real $rows]
}


# ======================================================================
# Floorplan
# ======================================================================

# C4 and C3 stand left of the lanes, CG2 and CG1 right of them, each next
# to its gate strap.  C0 and the decap sit above, each joined to its bus
# on top of the PMOS row by a Metal5 bridge.  The output plates lie
# below the resistors, outp left and outn mirrored right of x = 0.

if {$c1_plates != $c2_plates || $c5_plates != $c1_plates + $c2_plates || $c5_plates % 4 != 0} {
    error "C1 and C2 need equal plates, C5 their sum, in rows of four"
}

proc block_extent {plate count cols} {
    global plate_gap
    set pitch [expr {$plate + 1.2 + $plate_gap}]
    set rows  [expr {($count + $cols - 1) / $cols}]
    return [list [expr {$cols * $pitch - $plate_gap}] [expr {$rows * $pitch - $plate_gap}]]
}

set vss_far   [lindex [span vss -1 0] 0]
set vdd_far   [lindex [span vdd 1 1] 1]
set half_gap  [expr {$block_gap / 2.0}]

lassign [block_extent $c4_plate $c4_plates 2] c4_w c4_h
set c4 [draw_plates XC4 $c4_plate $c4_plates 2 [expr {$lane_x0 - $c4_w}] $half_gap]
lassign [block_extent $c3_plate $c3_plates 2] c3_w c3_h
set c3 [draw_plates XC3 $c3_plate $c3_plates 2 [expr {$lane_x0 - $c3_w}] [expr {-$half_gap - $c3_h}]]
lassign [block_extent $cg_plate $cg_plates 2] cg_w cg_h
set cg2 [draw_plates XCG2 $cg_plate $cg_plates 2 $lane_x1 $half_gap]
set cg1 [draw_plates XCG1 $cg_plate $cg_plates 2 $lane_x1 [expr {-$half_gap - $cg_h}]]

lassign [block_extent $c0_plate $c0_plates 4] c0_w c0_h
lassign [block_extent $decap_plate $decap_plates 4] decap_w decap_h
set top_y     [expr {max($half_gap + max($c4_h, $cg_h), $vdd_far) + $block_gap}]
set c0 [draw_plates XC0 $c0_plate $c0_plates 4 [expr {-$half_gap - $c0_w}] $top_y]
set decap [draw_plates XCD $decap_plate $decap_plates 4 $half_gap $top_y]


# ======================================================================
# Resistors
# ======================================================================

# Segments of one resistor stand side by side and are joined top to top,
# then bottom to bottom.  Returns the two free ends as {x y} pads.
proc draw_resistor {name device w l segments x y} {
    set segment_l [expr {$l / $segments}]
    set offset    [expr {$segment_l / 2.0 + 0.24}]
    set pads {}
    for {set k 0} {$k < $segments} {incr k} {
        set extent [place ${name}_[expr {$k + 1}] $device $x $y w $w l $segment_l bar 0]
        set cx [expr {([lindex $extent 0] + [lindex $extent 2]) / 2.0}]
        set cy [expr {([lindex $extent 1] + [lindex $extent 3]) / 2.0}]
        lappend pads [list $cx [expr {$cy - $offset}] $cx [expr {$cy + $offset}]]
        set x [expr {[lindex $extent 2] + 1.0}]
    }
    set half [expr {min(0.43, $w / 2.0 - 0.07)}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        lassign [lindex $pads $k] x0 b0 - t0
        lassign [lindex $pads [expr {$k + 1}]] x1 b1 - t1
        set py [expr {$k % 2 == 0 ? $t0 : $b0}]
        paint_box m2 [expr {$x0 - $half}] [expr {$py - 0.185}] [expr {$x1 + $half}] [expr {$py + 0.185}]
    }
    lassign [lindex $pads 0] xa ya
    lassign [lindex $pads end] xb bb - tb
    set yb [expr {$segments % 2 == 1 ? $tb : $bb}]
    return [list [list $xa $ya] [list $xb $yb]]
}

# via2 on a resistor pad, Metal3 over it
proc pad_up {pad {top 3}} {
    lassign $pad x y
    stack [expr {$x - 0.2}] [expr {$y - 0.185}] [expr {$x + 0.2}] [expr {$y + 0.185}] 2 $top
}

set bridge_x    [expr {max($half_gap, [dict get $prow x1] - 29.0)}]
set res_y_top   [expr {$vdd_far + 2.5}]
set res_y_bot   [expr {$vss_far - 2.5}]

# RD2 and RD1 across the axis in the lanes
lassign [draw_resistor XRD2 rppd $rd_w $rd_l $rd_segments [expr {$res_l - 1.3}] -3.0] rd2_a rd2_b
lassign [draw_resistor XRD1 rppd $rd_w $rd_l $rd_segments [expr {$res_r - 1.3}] -3.0] rd1_a rd1_b

# R4 above the PMOS row, RS2 and RT2 beside it under the vdd bridge
lassign [draw_resistor XR4 rhigh $r4_w $r4_l $r4_segments [expr {$rows_x0 + 1.0}] $res_y_top] r4_a r4_b
lassign [draw_resistor XRS2 rppd $rs_w $rs_l $rs_segments [expr {$bridge_x + 1.0}] $res_y_top] rs2_a rs2_b
lassign [draw_resistor XRT2 rppd $rt_w $rt_l $rt_segments [expr {$bridge_x + 5.0}] $res_y_top] rt2_a rt2_b

# RS1 and RT1 under the NMOS row, outside its strips
lassign [draw_resistor XRS1 rppd $rs_w $rs_l $rs_segments [expr {$rows_x0 + 0.4}] \
             [expr {$res_y_bot - $rs_l - 2.4}]] rs1_a rs1_b
lassign [draw_resistor XRT1 rppd $rt_w $rt_l $rt_segments [expr {$rows_x0 + 3.4}] \
             [expr {$res_y_bot - $rt_l - 2.4}]] rt1_a rt1_b

# R3 under C3
lassign [dict get $c3 box] c3_x0 c3_y0 c3_x1 c3_y1
lassign [draw_resistor XR3 rhigh $r3_w $r3_l $r3_segments [expr {$c3_x1 - 6.0}] \
             [expr {$c3_y0 - $r3_l - 4.0}]] r3_a r3_b

# ----------------------------------------------------------------------
# Output plates
# ----------------------------------------------------------------------

# lowest of the blocks and resistors above, with room for the feeders
set low_y [expr {min([lindex [dict get $cg1 box] 1], $c3_y0)}]
foreach pad [list $rs1_a $rt1_a $r3_a] {set low_y [expr {min($low_y, [lindex $pad 1] - 2.0)}]}
set bottom_y  [expr {$low_y - $block_gap}]
lassign [block_extent $out_plate $c5_plates 4] out_w out_h
set outp [draw_plates XCO $out_plate [expr {$c1_plates + $c2_plates}] 4 \
              [expr {-$half_gap - $out_w}] [expr {$bottom_y - $out_h}]]
set outn [draw_plates XC5 $out_plate $c5_plates 4 $half_gap [expr {$bottom_y - $out_h}]]

# ======================================================================
# Wiring
# ======================================================================

set feed_w      3.0
set spine_w     5.0

# tie rings to their rails at both row ends
foreach {row cy rail side} [list $nrow $nrow_y vss -1 $prow $prow_y vdd 1] {
    lassign [span $rail $side [expr {$cy > 0}]] r0 r1
    foreach x [list [dict get $row x0] [expr {[dict get $row x1] - $ring_w}]] {
        set inner [expr {$cy + $side * $ring_in}]
        paint_box m1 $x $inner [expr {$x + $ring_w}] [expr {$side > 0 ? $r1 : $r0}]
        stack $x $r0 [expr {$x + $ring_w}] $r1 1 3
    }
}

# drain pads: Metal4 inside the bus, clear of the gate tracks, then
# Metal5 to TopMetal2 above it
proc drain_pad {net side upper x} {
    lassign [span $net $side $upper] y0 y1
    stack [expr {$x - 1.5}] $y0 [expr {$x + 1.5}] $y1 3 5
    set cy [expr {($y0 + $y1) / 2.0}]
    stack [expr {$x - 1.6}] [expr {$cy - 1.6}] [expr {$x + 1.6}] [expr {$cy + 1.6}] 5 7
    return $cy
}

# ----------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------

# C1 takes the two outp columns next to x = 0 and C2 the outer two; C5
# mirrors them in outn.  Each pair of columns has one TopMetal2 feeder
# from the channel, so that outp and outn see the same wiring.
lassign [dict get $outp box] op_x0 op_y0 op_x1 op_y1
set column_pitch [expr {$out_plate + 1.2 + $plate_gap}]
set inner_off [expr {$half_gap + 0.5 * ($out_plate + 1.2)}]
set outer_off [expr {$inner_off + 2 * $column_pitch}]
set bend_off  [expr {-$rows_x0 - 3.0}]
set bend_y    [expr {$op_y1 + 3.0}]

foreach {sign near_net near_side far_net far_side plates} [list \
        -1 d1 1 d2 -1 $outp \
         1 csd 1 csd -1 $outn] {
    set xi [expr {$sign * $inner_off}]
    set xo [expr {$sign * $outer_off}]
    set xb [expr {$sign * $bend_off}]
    set yi [drain_pad $near_net $near_side [expr {$near_side < 0}] $xi]
    set yo [drain_pad $far_net $far_side [expr {$far_side < 0}] $xb]
    set h  [expr {$feed_w / 2.0}]
    lassign [dict get $plates box] px0 py0 px1 py1
    paint_box m7 [expr {$xi - $h}] $yi [expr {$xi + $h}] [expr {$py0 + 2.0}]
    paint_box m7 [expr {$xb - $h}] $yo [expr {$xb + $h}] [expr {$bend_y - $h}]
    paint_box m7 $xb [expr {$bend_y - $h}] $xo [expr {$bend_y + $h}]
    paint_box m7 [expr {$xo - $h}] [expr {$bend_y + $h}] [expr {$xo + $h}] [expr {$py0 + 2.0}]
    set split [expr {$sign < 0 ? $px1 - 2 * $column_pitch : $px0 + 2 * $column_pitch - $plate_gap}]
    set left  [list [expr {$px0 + 0.8}] [expr {$split - 0.8}]]
    set right [list [expr {$split + $plate_gap + 0.8}] [expr {$px1 - 0.8}]]
    foreach row_y [plate_rows $plates] {
        strap_plates $plates $row_y {*}$left
        strap_plates $plates $row_y {*}$right
    }
}

# ----------------------------------------------------------------------
# rfin
# ----------------------------------------------------------------------

# A TopMetal1 riser rises from the rfin bus over the rows and becomes a
# TopMetal2 spine over C0, so that rfin reaches M1's sources and C0
# without a TopVia2 in series.  C4 and C3 hang on a TopMetal1 and
# TopMetal2 riser in the left lane, joined to the bus and to C0.
lassign [span rfin -1 0] rfin_y0 rfin_y1
lassign [dict get $c0 box] c0_x0 c0_y0 c0_x1 c0_y1
set rise_x0   [expr {-$inner_off + 3.4}]
set rise_x1   [expr {-$half_gap - 1.0}]
set rise_y1   [expr {$c0_y0 - 1.0}]
set pads_top  [expr {[lindex [span d2 -1 1] 1] + 0.7}]
paint_box m6 $rise_x0 $rfin_y0 $rise_x1 $rise_y1
stack $rise_x0 [expr {$pads_top + 2.5}] $rise_x1 $rise_y1 6 7
spine_plates $c0 $rise_x0 $rise_x1 $rise_y1 [expr {$c0_y1 - 0.8}]
foreach row_y [plate_rows $c0] {
    strap_plates $c0 $row_y [expr {$c0_x0 + 0.8}] [expr {$c0_x1 - 0.8}]
}

set riser_x1  [expr {$strap_l - 1.2}]
set riser_x0  [expr {$riser_x1 - $spine_w}]
set riser_y0  [expr {[lindex [plate_rows $c3] 0] - 2.5}]
set riser_y1  [expr {[lindex [plate_rows $c4] end] + 2.5}]
paint_box m6 $riser_x0 $rfin_y0 $rows_x0 $rfin_y1
stack $riser_x0 $riser_y0 $riser_x1 $riser_y1 6 7
paint_box m7 $riser_x0 $riser_y1 $riser_x1 [expr {[lindex [plate_rows $c0] 0] + 2.5}]
foreach plates [list $c3 $c4] {
    lassign [dict get $plates box] bx0 by0 bx1 by1
    foreach row_y [plate_rows $plates] {
        strap_plates $plates $row_y [expr {$bx0 + 0.8}] $riser_x1
    }
}

# ----------------------------------------------------------------------
# Bridges to C0 and the decap
# ----------------------------------------------------------------------

# s2 rises on Metal5 from its bus to C0's bottom plates over the left
# half of the PMOS row, vdd from its bus to the decap over the right half.
# Each bridge stays under 30 um wide, beyond which Metal5 needs slits.
lassign [span s2 1 1] s2_y0 s2_y1
lassign [span vdd 1 1] vdd_y0 vdd_y1
paint_box m5 [dict get $prow x0] $s2_y1 [expr {-$bridge_x}] $top_y
paint_box m5 $bridge_x $vdd_y0 [dict get $prow x1] $top_y
stack [expr {$bridge_x + 10.0}] $vdd_y0 [dict get $prow x1] $vdd_y1 3 5

# ----------------------------------------------------------------------
# Gate plates
# ----------------------------------------------------------------------

# Metal5 from each gate plate block across its lane onto the strap
foreach {plates net x upper} [list $c4 g4 $strap_l 1 $c3 g3 $strap_l 0 \
                                   $cg2 vg2 $strap_r 1 $cg1 vg1 $strap_r 0] {
    set side [expr {$upper ? 1 : -1}]
    lassign [span $net $side $upper] a0 a1
    lassign [span $net [expr {-$side}] $upper] b0 b1
    set y0 [expr {min($a1, $b1) + 0.2}]
    set y1 [expr {max($a0, $b0) - 0.2}]
    lassign [dict get $plates box] bx0 by0 bx1 by1
    if {$x < 0} {set from $bx1} else {set from $bx0}
    paint_box m5 $from $y0 [expr {$x + ($x < 0 ? 0.6 : -0.6)}] $y1
    stack [expr {$x - 0.6}] $y0 [expr {$x + 0.6}] $y1 4 5
}

# ----------------------------------------------------------------------
# vss and vdd
# ----------------------------------------------------------------------

# TopMetal2 trunk in the right lane from CG1 to the decap, which take vss
# on their top plates.  CG2's top plates reach the decap's bottom plate,
# which is vdd, through a stack in the gap between them.
set trunk_x0  [expr {$strap_r + 1.2}]
set trunk_x1  [expr {$trunk_x0 + $spine_w}]
lassign [span vss -1 0] vss_y0 vss_y1
lassign [dict get $cg1 box] cg1_x0 cg1_y0 cg1_x1 cg1_y1
lassign [dict get $cg2 box] cg2_x0 cg2_y0 cg2_x1 cg2_y1
lassign [dict get $decap box] dc_x0 dc_y0 dc_x1 dc_y1
set trunk_y0  [expr {$bend_y + $feed_w / 2.0 + 2.5}]
paint_box m3 $trunk_x0 [expr {$vss_y0 - 1.8}] [expr {$lane_x1 - 1.0}] $vss_y1
stack $trunk_x0 [expr {$vss_y0 - 1.8}] $trunk_x1 $vss_y1 3 7
paint_box m7 $trunk_x0 $trunk_y0 $trunk_x1 [expr {$dc_y1 - 0.8}]
foreach row_y [plate_rows $cg1] {
    strap_plates $cg1 $row_y $trunk_x0 [expr {$cg1_x1 - 0.8}]
}
foreach row_y [plate_rows $decap] {
    strap_plates $decap $row_y [expr {$dc_x0 + 0.8}] [expr {$dc_x1 - 0.8}]
}
foreach centre [dict get $decap centres] {
    lassign $centre cx cy
    if {$cx > $trunk_x0 - $decap_plate / 2.0 && $cx < $trunk_x1 + $decap_plate / 2.0} {
        paint_box via6 $trunk_x0 [expr {$cy - $decap_plate / 2.0 + 0.3}] $trunk_x1 \
            [expr {$cy + $decap_plate / 2.0 - 0.3}]
    }
}
foreach row_y [plate_rows $cg2] {
    strap_plates $cg2 $row_y [expr {$cg2_x0 + 0.8}] [expr {$cg2_x1 - 0.8}]
}
# TopVia2 and TopVia1 sit side by side on the TopMetal1 pad, which has
# only 2.3 um between the plates' TopMetal1.
set tap_x  [expr {($cg2_x0 + $cg2_x1) / 2.0}]
set tap_y0 [expr {$cg2_y1 + 0.85}]
set tap_y1 [expr {$dc_y0 - 0.85}]
paint_box m6 [expr {$tap_x - 5.0}] $tap_y0 [expr {$tap_x + 5.0}] $tap_y1
paint_box m7 [expr {$tap_x - 5.0}] [lindex [plate_rows $cg2] 0] [expr {$tap_x - 2.5}] $tap_y1
paint_box via6 [expr {$tap_x - 5.0}] $tap_y0 [expr {$tap_x - 2.5}] $tap_y1
paint_box m5 $tap_x [expr {$cg2_y1 + 0.3}] [expr {$tap_x + 5.0}] $dc_y0
paint_box via5 [expr {$tap_x + 0.32}] [expr {$tap_y0 + 0.32}] [expr {$tap_x + 4.68}] [expr {$tap_y1 - 0.32}]

# ----------------------------------------------------------------------
# Resistor ends
# ----------------------------------------------------------------------

# RD2 and RD1 sit on the d2 and d1 buses, and reach vss and vdd on Metal2
pad_up $rd2_b
pad_up $rd1_a
lassign $rd2_a x y
paint_box m2 [expr {$x - 0.2}] $vss_y0 [expr {$x + 0.2}] $y
paint_box via2 [expr {$x - 0.1}] [expr {$vss_y0 + 0.05}] [expr {$x + 0.1}] [expr {$vss_y1 - 0.05}]
lassign $rd1_b x y
paint_box m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $vdd_y1
paint_box via2 [expr {$x - 0.1}] [expr {$vdd_y0 + 0.05}] [expr {$x + 0.1}] [expr {$vdd_y1 - 0.05}]

# RS2 and RT2 reach s2 on Metal4, under the vdd bridge
foreach pad [list $rs2_a $rt2_a] {
    lassign $pad x y
    pad_up $pad 4
    paint_box m4 [expr {$x - 0.4}] [expr {$s2_y1 - 0.6}] [expr {$x + 0.4}] $y
}

# R4 reaches the g4 strap on Metal3 above the PMOS row
lassign $r4_a x y
pad_up $r4_a
paint_box m3 [expr {$strap_l - 0.6}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]
stack [expr {$strap_l - 0.6}] [lindex [span g4 1 1] 0] [expr {$strap_l + 0.6}] [expr {$y + 0.3}] 3 4

# RS1 and RT1 reach the rfin bus on Metal2, under the vss bus
foreach pad [list $rs1_b $rt1_b] {
    lassign $pad x y
    paint_box m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $rfin_y1
    paint_box via2 [expr {$x - 0.1}] [expr {$rfin_y0 + 0.05}] [expr {$x + 0.1}] [expr {$rfin_y1 - 0.05}]
}

# R3 reaches C3's bottom plate on Metal5
lassign $r3_b x y
stack [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}] 2 5
paint_box m5 [expr {$x - 0.4}] $y [expr {$x + 0.4}] $c3_y0

# ----------------------------------------------------------------------
# Kelvin returns
# ----------------------------------------------------------------------

# RS1's vss end runs on its own Metal4 to the vss pin at the foot of the
# trunk, and RS2's vdd end rises straight to the vdd pin on the bridge,
# so that neither shares a wire with device current.
lassign $rs1_a x y
set kelvin_y [expr {$y - 1.5}]
stack [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}] 2 4
paint_box m4 [expr {$x - 0.4}] $kelvin_y [expr {$x + 0.4}] $y
paint_box m4 [expr {$x - 0.4}] [expr {$kelvin_y - 0.8}] $trunk_x1 $kelvin_y
paint_box m4 $trunk_x0 $trunk_y0 $trunk_x1 [expr {$kelvin_y - 0.8}]
stack $trunk_x0 $trunk_y0 $trunk_x1 [expr {$trunk_y0 + 3.0}] 4 7
set vss_pin [list $trunk_x0 $trunk_y0 $trunk_x1 [expr {$trunk_y0 + 3.0}]]

lassign $rs2_b x y
stack [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}] 2 5
set vdd_pin [list [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]]

# ======================================================================
# Ports
# ======================================================================

# pad end labels for the bias and replica ports
foreach pad [list $r3_a $r4_b $rt1_a] {pad_up $pad}
lassign $rt2_b x y
stack [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}] 2 4

lassign [dict get $outn box] on_x0 on_y0 on_x1 on_y1
set out_mid [expr {($on_x0 + $on_x1) / 2.0}]
lassign [span vg1 -1 0] - vg1_y
lassign [span vg2 1 1] vg2_y -
lassign $r3_a vb3_x vb3_y
lassign $r4_b vb4_x vb4_y
lassign $rt1_a s1r_x s1r_y
lassign $rt2_b s2r_x s2r_y

set index 0
foreach {name layer x0 y0 x1 y1} [list \
        rfin m6  $rise_x0 $rfin_y0 $rise_x1 $rfin_y1 \
        outp m5  [expr {-$out_mid - 1.0}] $op_y0 [expr {-$out_mid + 1.0}] [expr {$op_y0 + 0.5}] \
        outn m5  [expr {$out_mid - 1.0}] $on_y0 [expr {$out_mid + 1.0}] [expr {$on_y0 + 0.5}] \
        vg1  m5  [expr {$strap_r + 0.6}] [expr {$vg1_y + 0.2}] $cg1_x0 [expr {$vg1_y + 1.2}] \
        vg2  m5  [expr {$strap_r + 0.6}] [expr {$vg2_y - 1.2}] $cg2_x0 [expr {$vg2_y - 0.2}] \
        vb3  m3  [expr {$vb3_x - 0.2}] [expr {$vb3_y - 0.185}] [expr {$vb3_x + 0.2}] [expr {$vb3_y + 0.185}] \
        vb4  m3  [expr {$vb4_x - 0.2}] [expr {$vb4_y - 0.185}] [expr {$vb4_x + 0.2}] [expr {$vb4_y + 0.185}] \
        csd  m7  [expr {$bend_off - 1.5}] [expr {$bend_y - 1.5}] [expr {$bend_off + 1.5}] [expr {$bend_y + 1.5}] \
        s1r  m3  [expr {$s1r_x - 0.2}] [expr {$s1r_y - 0.185}] [expr {$s1r_x + 0.2}] [expr {$s1r_y + 0.185}] \
        s2r  m4  [expr {$s2r_x - 0.4}] [expr {$s2r_y - 0.4}] [expr {$s2r_x + 0.4}] [expr {$s2r_y + 0.4}] \
        vdd  m5  {*}$vdd_pin \
        vss  m7  {*}$vss_pin] {
    port_label $name $layer $x0 $y0 $x1 $y1 [incr index]
}

# ======================================================================
# Checks and output
# ======================================================================

# Magic exits 0 even when a command of this script fails, so the last
# line printed is the verdict that layout.mk reads.
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
drc count total
set errors 0
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes])"
    foreach area [lrange $boxes 0 4] {puts "    $area"}
    incr errors [llength $boxes]
}

writeall force
gds write lna_core_magic.gds
if {$errors > 0} {
    puts "lna_core: Magic DRC found $errors errors"
    exit 1
}
puts "lna_core: written, Magic DRC errors 0"
quit -noprompt
