# ----------------------------------------------------------------------
# lna_core.tcl  Magic layout of the KOSBAL LNA core
# ----------------------------------------------------------------------

# layout/layout.mk runs this from the project's root with
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# and it writes build/layout/lna_core.mag, its generator cells,
# lna_core_magic.gds, which layout/fix_gds.py completes for LVS, and
# lna_core_gates.csv with the gate geometry of M1 to M4.
#
# Every finger is 3 um wide and 0.13 um long, and its poly is contacted
# at both ends by one contact, which a 0.16 um Metal1 bar joins along
# the unit.  The bars at the two ends of a unit are tied by Metal1 links
# in the gaps beside it.  The CG units (M1, M2) are fed on the drain
# side, so that no gate metal runs between their source strips, and the
# CS units (M3, M4) on the source side, so that none runs between their
# drain strips.  A feed is a stub from a bar or link through Via1,
# Metal2 and Via2 into a Metal3 and Metal4 gate track, at every other
# strip and at every link.  The track meets its capacitor's Metal5
# (CG1, CG2, C3, C4) through Via4 at one end.
#
# The figures of lna_core_gates.csv are computed here from the drawn
# geometry:
#   r_finger_ohm  GatPoly sheet of 7 ohm/sq over W/L/12 squares (a line
#                 fed at both ends), plus the 15 ohm contacts of the two
#                 ends in parallel
#   r_feed_ohm    resistance from the capacitor's Metal5 to one unit's
#                 bars, with the sheet and cut resistances of Magic's
#                 extraction tech: the Metal5 arm and via stack, the track,
#                 then the unit's stubs and link feeds in parallel and its
#                 far bar through the links.  Every part is counted by the
#                 power it dissipates when each unit draws the same gate
#                 current, and the shared parts are spread over the units,
#                 so that r_feed on every unit in parallel dissipates what
#                 the drawn network does.
#
# The s2 path from C0's bottom plates to M2's sources gets no resistance
# from the extraction, which is capacitance only.  With the same sheet
# and cut resistances, each part counted by the power it dissipates when
# M2's 30 source strips draw the same current, and the current spread
# evenly over C0's plates (a grid solution for their Metal5), it is:
#
#   Part                                          ohm
#   C0's Metal5, plates to the bridge             0.18
#   Metal5 bridge, 3 um wide and 23 um long       0.68
#   Via4 from the bridge to the bus, 21 cuts      0.43
#   Metal3 and Metal4 bus with its Via3           0.24
#   Metal2 strips, 3 Via2 and 3 Via1 cuts each    0.26
#   Total                                         1.79
#
# The rfin paths are worked out in the same way, each on its own, as a
# grid solution over every metal and via cut drawn between the pin and
# M1's 30 source strips (at their Via1) or the plates' TopMetal1, with
# the current entering evenly over the pin and leaving evenly over the
# strips or plates (Vmim has no resistance in the extraction tech):
#
#   Path from the rfin pin                        ohm
#   M1's sources                                  0.60
#   C0's top plates                               0.09
#   C3's top plates                               0.07
#   C4's top plates                               0.08
#   Sum                                           0.83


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
set nrow_units      {A 10 B 6}
set nrow_pattern    {A A A B A A A}
set prow_units      {A 6 B 24}
set prow_pattern    {A A A A A B A A A A A}

# resistors: width, length and series segments
set rs_w 1.0   ;  set rs_l 2.889  ;  set rs_segments 1
set rd_w 1.0   ;  set rd_l 2.568  ;  set rd_segments 1
set rt_w 1.0   ;  set rt_l 46.7   ;  set rt_segments 1
set r3_w 0.5   ;  set r3_l 3.3    ;  set r3_segments 1
set r4_w 0.5   ;  set r4_l 100.0  ;  set r4_segments 4

# MIM plates: side and count
set c0_plate        30.0  ;  set c0_plates      12
set c3_plate        26.0  ;  set c3_plates      2
set c4_plate        30.0  ;  set c4_plates      3
set out_plate       26.0  ;  set c1_plates      8  ;  set c2_plates  8  ;  set c5_plates  4
set csh_plate       20.0
set cg_plate        29.0  ;  set cg_plates      4
set plate_gap       0.1
set island_gap      2.0

# TopMetal2 straps over the plates
set strap_h         5.0

# Source and drain contacts cover 60 % of a finger, and their Via1 40 %
# at the end the strip leaves from, so that drain and source metal run
# beside each other only briefly (that coupling loads rfin and s2).
set contact_cover   60
set strip_cover     40

# wiring
set unit_gap        0.8
set link_w_max      0.36
set track_gap       1.0
set gate_track_h    1.5
set cs_track_h      1.5
set drain_bus_h     1.5
set csd_bus_h       1.5
set rfin_bus_h      4.0
set s2_bus_h        1.5
set rail_bus_h      1.2
set lane_l          7.5
set lane_r          13.0
set feed_w          3.0
set foot_w          4.7   ;# two columns of TopVia2
set strap_len       3.6
set tab_len         3.0
set arm_h           4.5
set block_gap       4.0
set rfin_gap        8.0   ;# C0 to the vdd bridge
set rfin_spine_w    26.0  ;# TopMetal2 over 30 um needs slots (Slt.c)

# outn carries TopMetal2 dummy straps of this length below its plates,
# against the twelve more plate tops on outp (sized on the extracted
# netlist for equal capacitance to ground)
set outn_dummy_l    75.0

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
# tracks.  A units put drains on their end strips, B units sources, so
# that the bar links beside a unit run along its own drain (A) or its
# source (B) and never along the other device's net.

set half_w    [expr {$finger_w / 2.0}]
set pitch     [expr {$gate_l + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
set tie_w     0.36
set ring_w    0.36
set ring_in   [expr {$half_w + 0.6}]
set ring_out  [expr {$ring_in + $ring_w}]
set track_in  [expr {$half_w + 0.7}]
set pad_in    [expr {$half_w + 0.19}]
set bar_in    [expr {$half_w + 0.14}]
set bar_out   [expr {$half_w + 0.30}]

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

proc slot_width {slot units} {
    global dummy_fingers tie_w
    switch $slot {
        T {return $tie_w}
        D {return [activ_width $dummy_fingers]}
        default {return [activ_width [dict get $units $slot]]}
    }
}

proc row_width {slots units} {
    global unit_gap
    set width 0.0
    foreach slot $slots {set width [expr {$width + [slot_width $slot $units]}]}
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
# {drain source gate}.  Returns strips and gate stubs as {x net side},
# the units as {slot x0 x1 fingers} and the bar links.
proc draw_row {type prefix x0 cy side units pattern nets} {
    global half_w pitch tie_w unit_gap ring_in ring_out ring_w dummy_fingers
    global gate_l finger_w pad_in strip_cover contact_cover bar_in bar_out link_w_max
    set device [expr {$type eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set overhang [expr {$type eq "nmos" ? 0.0 : 0.31}]
    set slots [row_slots $pattern]
    set strips {}
    set stubs {}
    set drawn {}
    set edges {}
    set x $x0
    set count 0
    foreach slot $slots {
        set width [slot_width $slot $units]
        if {$slot eq "T"} {
            tie_box $type $x [expr {$cy - $ring_in}] [expr {$x + $tie_w}] [expr {$cy + $ring_in}]
            lappend edges [list T $x [expr {$x + $tie_w}]]
            set x [expr {$x + $tie_w + $unit_gap}]
            continue
        }
        set fingers [expr {$slot eq "D" ? $dummy_fingers : [dict get $units $slot]}]

        # even strips: drains of A units, sources of B units
        set even_side [expr {$slot eq "B" ? -$side : $side}]
        set even_via [expr {$even_side > 0 ? "-" : "+"}]$strip_cover
        set odd_via [expr {$even_side > 0 ? "+" : "-"}]$strip_cover
        set extent [place ${prefix}[incr count] $device [expr {$x - $overhang}] \
                        [expr {$cy - $half_w - 0.37}] \
                        w $finger_w l $gate_l nf $fingers guard 0 conn_gates 1 viagate 0 diffcov $contact_cover \
                        viadrn $even_via viasrc $odd_via]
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
            if {$slot eq "A"} {
                set even_net $drain; set odd_net $source
            } else {
                set even_net $source; set odd_net $drain
            }
            if {$k % 2 == 0} {
                lappend strips [list $xs $even_net $even_side]
            } else {
                lappend strips [list $xs $odd_net [expr {-$even_side}]]
                lappend stubs [list $xs $gate $even_side]
            }
        }
        if {$slot eq "D"} {
            foreach sign {1 -1} {
                paint_box m1 $x [expr {$cy + $sign * $bar_in}] [expr {$x + $width}] \
                    [expr {$cy + $sign * ($ring_in + 0.05)}]
            }
            lappend edges [list D $x [expr {$x + $width}]]
        } else {
            lappend edges [list $slot $x [expr {$x + $width}]]
            lappend drawn [list $slot $x [expr {$x + $width}] $fingers]
        }
        set x [expr {$x + $width + $unit_gap}]
    }
    set x1 [expr {$x - $unit_gap}]

    # Bar links: Metal1 in the gap beside every unit end, joined to both
    # bars of the unit; two units of one device share the link between them
    set links {}
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        lassign [lindex $edges $k] left - left_x1
        lassign [lindex $edges [expr {$k + 1}]] right right_x0 -
        set ends {}
        if {$left in {A B}} {lappend ends $left}
        if {$right in {A B} && $right ni $ends} {lappend ends $right}
        if {[llength $ends] == 0} continue
        if {[llength $ends] > 1} {error "units of two devices share a gap"}
        set room [expr {$right_x0 - $left_x1 - 0.44}]
        set link_w [expr {min($link_w_max, floor($room * 100.0) / 100.0)}]
        if {$link_w < 0.16} {error "no room for a bar link at $left_x1"}
        set mid [expr {($left_x1 + $right_x0) / 2.0}]
        set lx0 [expr {$mid - $link_w / 2.0}]
        set lx1 [expr {$mid + $link_w / 2.0}]
        paint_box m1 $lx0 [expr {$cy - $bar_out}] $lx1 [expr {$cy + $bar_out}]
        foreach sign {1 -1} {
            set y0 [expr {$cy + $sign * $bar_in}]
            set y1 [expr {$cy + $sign * ($bar_in + 0.16)}]
            if {$left in {A B}} {paint_box m1 [expr {$left_x1 - 0.15}] $y0 $lx1 $y1}
            if {$right in {A B}} {paint_box m1 $lx0 $y0 [expr {$right_x0 + 0.15}] $y1}
        }
        set unit [lindex $ends 0]
        lappend links [list $unit $link_w]
        lappend stubs [list $mid [lindex [dict get $nets $unit] 2] \
                           [expr {$unit eq "B" ? -$side : $side}]]
    }

    # gate pads: Metal1 from the bar or link outwards, via1 clear of the
    # strip ends
    foreach stub $stubs {
        lassign $stub xs net sign
        paint_box m1 [expr {$xs - 0.145}] [expr {$cy + $sign * $bar_in}] \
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
    return [dict create strips $strips stubs $stubs gates $gates x0 $rx0 x1 $rx1 \
                units $drawn links $links]
}

# Metal3 tracks on one side of a row, innermost first, each {net height
# x0 x1 top ?gap? ?shared?} with top the highest metal of its stack, gap
# any extra space before it and shared set on a track that the other
# row's strips reach from the far side, so that each row's strips stop
# short of its middle.  The gate track comes first.  Strips and stubs of
# the side reach their net's track on Metal2.  Returns net -> {near far
# x0 x1}.
proc draw_tracks {row cy side tracks} {
    global half_w track_in track_gap pad_in
    set edge [expr {$cy + $side * $track_in}]
    set gate_edge $edge
    set spans {}
    set reach {}
    foreach track $tracks {
        lassign $track net height tx0 tx1 top gap shared
        if {$gap ne ""} {set edge [expr {$edge + $side * $gap}]}
        set far [expr {$edge + $side * $height}]
        dict set spans $net [list $edge $far $tx0 $tx1]
        if {$shared ne ""} {
            dict set reach $net [expr {$edge + $side * ($height / 2.0 - 0.105)}]
        } else {
            dict set reach $net $far
        }
        stack $tx0 $edge $tx1 $far 3 $top
        if {[lsearch [dict get $row gates] $net] >= 0} {set gate_edge $far}
        set edge [expr {$far + $side * $track_gap}]
    }
    foreach stub [dict get $row stubs] {
        lassign $stub xs net sign
        if {$sign != $side} continue
        lassign [dict get $spans $net] near far tx0 tx1
        if {$xs < $tx0 + 0.2 || $xs > $tx1 - 0.2} {error "stub at $xs is off the $net track"}
        paint_box m2 [expr {$xs - 0.1}] [expr {$cy + $sign * ($pad_in - 0.05)}] [expr {$xs + 0.1}] $far
        paint_box via2 [expr {$xs - 0.1}] [expr {$near + $side * 0.05}] \
            [expr {$xs + 0.1}] [expr {$far - $side * 0.05}]
    }
    foreach strip [dict get $row strips] {
        lassign $strip xs net sign
        if {$sign != $side} continue
        if {![dict exists $spans $net]} {error "no track for $net"}
        lassign [dict get $spans $net] near - tx0 tx1
        set far [dict get $reach $net]
        if {$xs < $tx0 + 0.2 || $xs > $tx1 - 0.2} {error "strip at $xs is off the $net track"}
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
# The CS unit sits in the middle of each row, so that its gate track on
# the source side only has to run from there to the row's left end.

# a stale lna_core.mag would be loaded and drawn over
file mkdir build/layout
cd build/layout
file delete -force {*}[glob -nocomplain *.mag *.gds *.csv]
load lna_core -silent
box values 0 0 0 0

foreach {device fingers units pattern} [list \
        M1 $m1_fingers $nrow_units $nrow_pattern  M3 $m3_fingers $nrow_units $nrow_pattern \
        M2 $m2_fingers $prow_units $prow_pattern  M4 $m4_fingers $prow_units $prow_pattern] {
    set slot [expr {$device in {M1 M2} ? "A" : "B"}]
    set drawn [expr {[llength [lsearch -all $pattern $slot]] * [dict get $units $slot]}]
    if {$drawn != $fingers} {error "$device: pattern draws $drawn fingers, not $fingers"}
    if {[lreverse $pattern] ne $pattern} {error "$device: pattern is not symmetric"}
}

proc side_depth {heights} {
    global track_in track_gap
    set depth $track_in
    foreach height $heights {set depth [expr {$depth + $height + $track_gap}]}
    return [expr {$depth - $track_gap}]
}

set nrow_y    [expr {$csd_bus_h / 2.0 - [side_depth [list $gate_track_h $drain_bus_h $csd_bus_h]]}]
set prow_y    [expr {-$nrow_y}]
set nrow_x    [expr {-[row_width [row_slots $nrow_pattern] $nrow_units] / 2.0}]
set prow_x    [expr {-[row_width [row_slots $prow_pattern] $prow_units] / 2.0}]

set nrow [draw_row nmos XN $nrow_x $nrow_y 1 $nrow_units $nrow_pattern \
              {A {d1 rfin vg1} B {csd vss g3}}]
set prow [draw_row pmos XP $prow_x $prow_y -1 $prow_units $prow_pattern \
              {A {d2 s2 vg2} B {csd vdd g4}}]

proc unit_span {row slot} {
    set x0 1e9; set x1 -1e9
    foreach unit [dict get $row units] {
        lassign $unit name ux0 ux1
        if {$name ne $slot} continue
        set x0 [expr {min($x0, $ux0)}]
        set x1 [expr {max($x1, $ux1)}]
    }
    return [list $x0 $x1]
}

# The left lane carries RT1 and the foot of the rfin spine, the right
# lane the CG gate straps, RD1, RD2 and the vss trunk.
set rows_x0   [expr {min([dict get $nrow x0], [dict get $prow x0])}]
set rows_x1   [expr {max([dict get $nrow x1], [dict get $prow x1])}]
set lane_x0   [expr {$rows_x0 - $lane_l}]
set lane_x1   [expr {$rows_x1 + $lane_r}]
set strap_r   [expr {$rows_x1 + 1.5}]
set res_r     [expr {$rows_x1 + 6.0}]
set foot_x0  [expr {$lane_x0 + 1.0}]
set foot_x1  [expr {$foot_x0 + $foot_w}]
set g3_x1     [expr {[lindex [unit_span $nrow B] 1] + 1.0}]
set r4_x      [expr {$rfin_gap / 2.0 + 15.0}]
set rfin_x1   [expr {[lindex [unit_span $nrow A] 1] + 0.25}]

# The rfin bus stops at M1's last strip, and the vss rail keeps an extra
# 1 um from it, to hold down rfin's capacitance to ground.
foreach {row cy side_tracks} [list \
        $nrow $nrow_y [list 1 [list \
            [list vg1 $gate_track_h [dict get $nrow x0] [expr {$strap_r + 0.6}] 4] \
            [list d1  $drain_bus_h [dict get $nrow x0] [expr {$res_r + 1.5}] 3] \
            [list csd $csd_bus_h [dict get $prow x0] [dict get $prow x1] 3 "" 1]] \
          -1 [list \
            [list g3  $cs_track_h [expr {$lane_x0 + 0.2}] $g3_x1 4] \
            [list rfin $rfin_bus_h [expr {$lane_x0 - 0.5}] $rfin_x1 4] \
            [list vss $rail_bus_h [dict get $nrow x0] [expr {$lane_x1 - 1.0}] 3 1.0]]] \
        $prow $prow_y [list -1 [list \
            [list vg2 $gate_track_h [dict get $prow x0] [expr {$strap_r + 0.6}] 4] \
            [list d2  $drain_bus_h [dict get $prow x0] [expr {$res_r + 5.5}] 3] \
            [list csd $csd_bus_h [dict get $prow x0] [dict get $prow x1] 3 "" 1]] \
          1 [list \
            [list g4  $cs_track_h [expr {$lane_x0 + 0.2}] [expr {$r4_x + 2.5}] 4] \
            [list s2  $s2_bus_h [dict get $prow x0] [dict get $prow x1] 4] \
            [list vdd $rail_bus_h [dict get $prow x0] [expr {$res_r + 1.5}] 3 0.25]]]] {
    foreach {side tracks} $side_tracks {
        set spans [draw_tracks $row $cy $side $tracks]
        dict for {net span} $spans {dict set track_spans $net,$side,[expr {$cy > 0}] $span}
    }
}

proc span {net side upper} {
    global track_spans
    return [lsort -real [lrange [dict get $track_spans $net,$side,$upper] 0 1]]
}

# CG gate straps at the right ends of their tracks
foreach {net upper side} {vg1 0 1 vg2 1 -1} {
    lassign [span $net $side $upper] a0 a1
    stack [expr {$strap_r + 0.6 - $strap_len}] $a0 [expr {$strap_r + 0.6}] $a1 3 5
}

# ======================================================================
# MIM plates
# ======================================================================

# Plates on a grid of cells, each {col row} counted from the lower left
# at (x, y), with Metal5 filling the gaps between neighbours.  Returns
# the Metal5 box and each plate's centre.
proc draw_plates {prefix plate cells x y} {
    global plate_gap
    set size  [expr {$plate + 1.2}]
    set pitch [expr {$size + $plate_gap}]
    set centres {}
    set x1 $x; set y1 $y
    set k 0
    foreach cell $cells {
        lassign $cell col row
        set px [expr {$x + $col * $pitch}]
        set py [expr {$y + $row * $pitch}]
        place ${prefix}[incr k] cap_cmim $px $py w $plate l $plate
        lappend centres [list [expr {$px + $size / 2.0}] [expr {$py + $size / 2.0}]]
        set x1 [expr {max($x1, $px + $size)}]
        set y1 [expr {max($y1, $py + $size)}]
        if {[list [expr {$col + 1}] $row] in $cells} {
            paint_box m5 [expr {$px + $size}] $py [expr {$px + $pitch}] [expr {$py + $size}]
        }
        if {[list $col [expr {$row + 1}]] in $cells} {
            paint_box m5 $px [expr {$py + $size}] [expr {$px + $size}] [expr {$py + $pitch}]
        }
        if {[list [expr {$col + 1}] $row] in $cells && [list $col [expr {$row + 1}]] in $cells
                && [list [expr {$col + 1}] [expr {$row + 1}]] in $cells} {
            paint_box m5 [expr {$px + $size}] [expr {$py + $size}] [expr {$px + $pitch}] \
                [expr {$py + $pitch}]
        }
    }
    return [dict create box [list $x $y $x1 $y1] centres $centres plate $plate]
}

# the first count cells of a grid cols wide, row by row from the bottom
proc grid_cells {count cols} {
    set cells {}
    for {set k 0} {$k < $count} {incr k} {lappend cells [list [expr {$k % $cols}] [expr {$k / $cols}]]}
    return $cells
}

proc block_size {plate cols rows} {
    global plate_gap
    set pitch [expr {$plate + 1.2 + $plate_gap}]
    return [list [expr {$cols * $pitch - $plate_gap}] [expr {$rows * $pitch - $plate_gap}]]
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

# The rfin plates take TopMetal2 as wide as their TopVia2 allows, 5 um
# short of the next row (TM2.bR).  Magic's extraction puts fringe from
# the plates' TopMetal1 edges into the substrate through the filled
# Metal5 gaps unless TopMetal2 covers those edges, all of it at rfin.
proc wide_strap {plates} {
    global plate_gap
    set plate [dict get $plates plate]
    return [expr {min($plate - 0.6, $plate + 1.2 + $plate_gap - 5.0)}]
}

# left edge of the plates on one row
proc row_start {plates y} {
    set x 1e9
    foreach centre [dict get $plates centres] {
        lassign $centre cx cy
        if {abs($cy - $y) < 0.01} {set x [expr {min($x, $cx)}]}
    }
    return [expr {$x - ([dict get $plates plate] + 1.2) / 2.0}]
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

# C4 and C3, whose bottom plates are the CS gates, stand left of the
# left lane at the heights of their gate tracks, with C0 right above C4
# so that one TopMetal2 spine joins all the rfin plates.  CG2 and CG1
# stand right of the right lane.  C0 is joined to the s2 bus on top of
# the PMOS row by a Metal5 bridge.  Csh hangs on the csd feeder just
# under the NMOS row.  The output plates lie below, outp left and outn
# mirrored right of x = 0.

if {$c1_plates != 8 || $c2_plates != 8 || $c5_plates != 4} {
    error "the output blocks are drawn for eight plates in C1 and C2 and four in C5"
}

set vss_far   [lindex [span vss -1 0] 0]
set vdd_far   [lindex [span vdd 1 1] 1]
set half_gap  [expr {$block_gap / 2.0}]

lassign [block_size $c4_plate 3 1] c4_w c4_h
set c4 [draw_plates XC4 $c4_plate [grid_cells $c4_plates 3] [expr {$lane_x0 - $c4_w}] $half_gap]
lassign [block_size $c3_plate 2 1] c3_w c3_h
set c3 [draw_plates XC3 $c3_plate [grid_cells $c3_plates 2] [expr {$lane_x0 - $c3_w}] \
            [expr {-$half_gap - $c3_h}]]

lassign [block_size $cg_plate 2 2] cg_w cg_h
set cg2 [draw_plates XCG2 $cg_plate [grid_cells $cg_plates 2] $lane_x1 $half_gap]
set cg1 [draw_plates XCG1 $cg_plate [grid_cells $cg_plates 2] $lane_x1 [expr {-$half_gap - $cg_h}]]

set inner_off [expr {$half_gap + 0.5 * ($out_plate + 1.2)}]
lassign [block_size $csh_plate 1 1] csh_w csh_h
set csh [draw_plates XCSH $csh_plate {{0 0}} [expr {$inner_off - $csh_w / 2.0}] \
             [expr {$vss_far - $block_gap - $csh_h}]]

lassign [block_size $c0_plate 4 3] c0_w c0_h
set c0_y  [expr {max([lindex [dict get $c4 box] 3], $vdd_far) + $block_gap}]
set c0 [draw_plates XC0 $c0_plate [grid_cells $c0_plates 4] [expr {-$rfin_gap / 2.0 - $c0_w}] $c0_y]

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

set bridge_x    [expr {$rfin_gap / 2.0 + 1.0}]
set res_y_top   [expr {$vdd_far + 2.5}]
set res_y_bot   [expr {$vss_far - 2.5}]
lassign [span d2 -1 1] d2_y0 d2_y1
lassign [span d1 1 0] d1_y0 d1_y1

# RD1 and RD2 in the right lane, RD1's bottom pad on the d1 bus and
# RD2's top pad on the d2 bus (the generator's rppd extent is l + 2.9
# tall, with its pads 1.21 in)
lassign [draw_resistor XRD2 rppd $rd_w $rd_l $rd_segments [expr {$res_r + 2.5}] \
             [expr {($d2_y0 + $d2_y1) / 2.0 - $rd_l - 1.69}]] rd2_a rd2_b
lassign [draw_resistor XRD1 rppd $rd_w $rd_l $rd_segments [expr {$res_r - 1.3}] \
             [expr {($d1_y0 + $d1_y1) / 2.0 - 1.21}]] rd1_a rd1_b

# RS2, RT2 and R4 above the PMOS row
lassign [draw_resistor XR4 rhigh $r4_w $r4_l $r4_segments $r4_x $res_y_top] r4_a r4_b
lassign [draw_resistor XRS2 rppd $rs_w $rs_l $rs_segments [expr {$bridge_x + 1.0}] $res_y_top] rs2_a rs2_b
lassign [draw_resistor XRT2 rppd $rt_w $rt_l $rt_segments [expr {$bridge_x + 5.0}] $res_y_top] rt2_a rt2_b

# RS1 under the NMOS row, RT1 standing in the left lane on the rfin bus
lassign [draw_resistor XRS1 rppd $rs_w $rs_l $rs_segments [expr {$rows_x0 + 0.4}] \
             [expr {$res_y_bot - $rs_l - 2.4}]] rs1_a rs1_b
lassign [span rfin -1 0] rfin_y0 rfin_y1
lassign [draw_resistor XRT1 rppd $rt_w $rt_l $rt_segments [expr {$lane_x0 + 1.3}] \
             [expr {($rfin_y0 + $rfin_y1) / 2.0 - 1.21}]] rt1_a rt1_b

# R3 under C3
lassign [dict get $c3 box] c3_x0 c3_y0 c3_x1 c3_y1
lassign [draw_resistor XR3 rhigh $r3_w $r3_l $r3_segments [expr {$c3_x1 - 6.0}] \
             [expr {$c3_y0 - $r3_l - 4.0}]] r3_a r3_b

# ----------------------------------------------------------------------
# Output plates
# ----------------------------------------------------------------------

# C1 takes the two outp columns next to x = 0 and C2 the outer two, each
# its own bottom-plate island, and C5 takes one row mirrored in outn.
# Top plates are the outputs.
set low_y [expr {min([lindex [dict get $cg1 box] 1], $c3_y0, [lindex [dict get $csh box] 1])}]
foreach pad [list $rs1_a $r3_a] {set low_y [expr {min($low_y, [lindex $pad 1] - 2.0)}]}
set land_h     4.5
set bottom_y   [expr {$low_y - $block_gap - $land_h - 6.0}]
lassign [block_size $out_plate 2 4] island_w island_h
lassign [block_size $out_plate 2 1] - row_h
set out_y0     [expr {$bottom_y - $island_h}]
set out_row_y0 [expr {$bottom_y - $row_h}]
set c1 [draw_plates XC1 $out_plate [grid_cells $c1_plates 2] [expr {-$half_gap - $island_w}] $out_y0]
set c2 [draw_plates XC2 $out_plate [grid_cells $c2_plates 2] \
            [expr {-$half_gap - 2 * $island_w - $island_gap}] $out_y0]
set c5i [draw_plates XC5I $out_plate [grid_cells 2 2] $half_gap $out_row_y0]
set c5o [draw_plates XC5O $out_plate [grid_cells 2 2] [expr {$half_gap + $island_w + $island_gap}] \
             $out_row_y0]

# ======================================================================
# Wiring
# ======================================================================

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

# landing on a bottom-plate island above its top row: Metal5 tab, then
# TopMetal1 and TopMetal2 clear of the plates' TopMetal1
proc land {plates x} {
    global land_h
    lassign [dict get $plates box] - - - y1
    paint_box m5 [expr {$x - 2.0}] [expr {$y1 - 0.5}] [expr {$x + 2.0}] [expr {$y1 + $land_h}]
    stack [expr {$x - 1.6}] [expr {$y1 + $land_h - 3.2}] [expr {$x + 1.6}] [expr {$y1 + $land_h}] 5 7
    return [expr {$y1 + $land_h}]
}

# ----------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------

# One TopMetal2 feeder runs from each drain pad to its island, d1 and
# csd straight down, d2 and the second csd pad round a bend, so that
# outp and outn see the same wiring.
set outer_off [expr {$inner_off + $island_w + $island_gap}]
set bend_off  [expr {-$rows_x0 - 3.0}]
set bend_y    [expr {$bottom_y + $land_h + 3.5}]

foreach {sign near_net near_side far_net far_side near_plates far_plates} [list \
        -1 d1 1 d2 -1 $c1 $c2 \
         1 csd 1 csd -1 $c5i $c5o] {
    set xi [expr {$sign * $inner_off}]
    set xo [expr {$sign * $outer_off}]
    set xb [expr {$sign * $bend_off}]
    set yi [drain_pad $near_net $near_side [expr {$near_side < 0}] $xi]
    set yo [drain_pad $far_net $far_side [expr {$far_side < 0}] $xb]
    set h  [expr {$feed_w / 2.0}]
    set li [land $near_plates $xi]
    set lo [land $far_plates $xo]
    paint_box m7 [expr {$xi - $h}] $yi [expr {$xi + $h}] $li
    paint_box m7 [expr {$xb - $h}] $yo [expr {$xb + $h}] [expr {$bend_y - $h}]
    paint_box m7 $xb [expr {$bend_y - $h}] $xo [expr {$bend_y + $h}]
    paint_box m7 [expr {$xo - $h}] [expr {$bend_y + $h}] [expr {$xo + $h}] $lo
}

# Top plates: a strap on every plate row across both islands, and a
# spine over the island gap down to the port.  Below its one row outn
# takes the mirrored spine and shorter dummy straps, so that both
# outputs see the same capacitance to ground.
lassign [dict get $c2 box] op_x0 op_y0 - op_y1
lassign [dict get $c1 box] - - op_x1 -
lassign [dict get $c5i box] on_x0 on_y0 - on_y1
lassign [dict get $c5o box] - - on_x1 -
set out_spine_x [expr {$half_gap + $island_w + $island_gap / 2.0}]
foreach row_y [plate_rows $c1] {
    strap_plates $c1 $row_y [expr {$op_x0 + 0.8}] [expr {$op_x1 - 0.8}] $strap_h
    strap_plates $c2 $row_y [expr {$op_x0 + 0.8}] [expr {$op_x1 - 0.8}] $strap_h
}
foreach row_y [plate_rows $c5i] {
    strap_plates $c5i $row_y [expr {$on_x0 + 0.8}] [expr {$on_x1 - 0.8}] $strap_h
    strap_plates $c5o $row_y [expr {$on_x0 + 0.8}] [expr {$on_x1 - 0.8}] $strap_h
}
set out_rows [plate_rows $c1]
set out_spine_y0 [expr {$op_y0 + 0.8}]
paint_box m7 [expr {-$out_spine_x - $feed_w / 2.0}] $out_spine_y0 \
    [expr {-$out_spine_x + $feed_w / 2.0}] [expr {[lindex $out_rows end] + $strap_h / 2.0}]
paint_box m7 [expr {$out_spine_x - $feed_w / 2.0}] $out_spine_y0 \
    [expr {$out_spine_x + $feed_w / 2.0}] [expr {[lindex $out_rows end] + $strap_h / 2.0}]
foreach row_y [lrange $out_rows 0 end-1] {
    paint_box m7 [expr {$out_spine_x - $outn_dummy_l / 2.0}] [expr {$row_y - 1.0}] \
        [expr {$out_spine_x + $outn_dummy_l / 2.0}] [expr {$row_y + 1.0}]
}

# ----------------------------------------------------------------------
# rfin
# ----------------------------------------------------------------------

# The rfin bus, on Metal3 and Metal4, rises at its left end in the lane
# to TopMetal2 on C3's strap.  A TopMetal2 spine over the right column
# of C3 and C4 joins the straps of C3, C4 and C0, so that no rfin metal
# runs over bare field further than the gaps between the blocks.
#
# The foot spans the strap's height in the lane, with TopMetal1 and
# TopVia2 under all of the strap and Metal4 to TopMetal1 from its lower
# edge up to the bus.  A foot the size of the pin would hold a single
# TopVia2 cut (1.1 ohm).  The spine is nearly a plate wide and also
# covers the TopMetal1 edges of its column.
lassign [dict get $c0 box] c0_x0 c0_y0 c0_x1 c0_y1
set spine_y0 [expr {[lindex [plate_rows $c3] 0] - [wide_strap $c3] / 2.0}]
set spine_y1 [expr {[lindex [plate_rows $c0] end] + [wide_strap $c0] / 2.0}]
set foot_y1  [expr {[lindex [plate_rows $c3] 0] + [wide_strap $c3] / 2.0}]
stack $foot_x0 $rfin_y0 $foot_x1 $rfin_y1 3 4
stack $foot_x0 $spine_y0 $foot_x1 [expr {$rfin_y1 + 0.2}] 4 6
stack $foot_x0 $spine_y0 $foot_x1 $foot_y1 6 7
foreach row_y [plate_rows $c0] {
    strap_plates $c0 $row_y [expr {$c0_x0 + 0.8}] [expr {$c0_x1 - 0.8}] [wide_strap $c0]
}
foreach plates [list $c3 $c4] {
    lassign [dict get $plates box] - - bx1 -
    foreach row_y [plate_rows $plates] {
        strap_plates $plates $row_y [expr {[row_start $plates $row_y] + 0.8}] \
            [expr {$plates eq $c3 ? $foot_x1 : $bx1 - 0.8}] [wide_strap $plates]
    }
}
set spine_x [lindex [lsort -real -index 0 [dict get $c4 centres]] end 0]
foreach plates [list $c3 $c4 $c0] {
    spine_plates $plates [expr {$spine_x - $rfin_spine_w / 2.0}] \
        [expr {$spine_x + $rfin_spine_w / 2.0}] $spine_y0 $spine_y1
}

# ----------------------------------------------------------------------
# CS gates
# ----------------------------------------------------------------------

# The g3 and g4 tracks end in the lane on a Metal5 tab of their
# capacitor's bottom plate, with Via4 clear of the plate's MIM (MIM.i).
foreach {plates net upper side} [list $c3 g3 0 -1 $c4 g4 1 1] {
    lassign [span $net $side $upper] a0 a1
    lassign [dict get $plates box] bx0 by0 bx1 by1
    paint_box m5 [expr {$bx1 - 0.5}] $a0 [expr {$bx1 + $tab_len}] $a1
    stack [expr {$bx1 + 0.3}] $a0 [expr {$bx1 + $tab_len}] $a1 4 5
}

# ----------------------------------------------------------------------
# Bridges to C0 and the vdd pin
# ----------------------------------------------------------------------

# s2 rises on a narrow Metal5 bridge from its bus to C0's bottom plates,
# vdd on a wide one from its rail over RS2 to the pin at RS2's top end.
set s2_bridge_x1 [expr {-$rfin_gap / 2.0 - 2.0}]
set s2_bridge_x0 [expr {$s2_bridge_x1 - 3.0}]
lassign [span s2 1 1] s2_y0 s2_y1
lassign [span vdd 1 1] vdd_y0 vdd_y1
stack $s2_bridge_x0 $s2_y0 $s2_bridge_x1 $s2_y1 4 5
paint_box m5 $s2_bridge_x0 $s2_y1 $s2_bridge_x1 [expr {$c0_y0 + 1.0}]
lassign $rs2_b - rs2_top
paint_box m5 $bridge_x $vdd_y0 [dict get $prow x1] [expr {$rs2_top + 0.6}]
stack [expr {$bridge_x + 10.0}] $vdd_y0 [dict get $prow x1] $vdd_y1 3 5

# ----------------------------------------------------------------------
# Gate plates of the CG devices
# ----------------------------------------------------------------------

# Metal5 from each block across the lane onto the strap, wider than the
# track, at its track's height
foreach {plates net upper side} [list $cg2 vg2 1 -1 $cg1 vg1 0 1] {
    lassign [span $net $side $upper] a0 a1
    lassign [dict get $plates box] bx0 by0 bx1 by1
    set mid [expr {($a0 + $a1) / 2.0}]
    if {$mid - $arm_h / 2.0 < $by0 || $mid + $arm_h / 2.0 > $by1} {
        error "$net track is not level with its plates"
    }
    paint_box m5 [expr {$strap_r + 0.6 - $strap_len}] [expr {$mid - $arm_h / 2.0}] $bx0 \
        [expr {$mid + $arm_h / 2.0}]
}

# ----------------------------------------------------------------------
# vss and vdd
# ----------------------------------------------------------------------

# TopMetal2 trunk in the right lane from the vss pin past the vss rail
# to the top strap of CG2.  CG1 and CG2 take vss on their top plates.
set trunk_x0  [expr {$strap_r + 1.2}]
set trunk_x1  [expr {$trunk_x0 + $spine_w}]
lassign [span vss -1 0] vss_y0 vss_y1
set trunk_y0  [expr {$bend_y + $feed_w / 2.0 + 2.5}]
paint_box m3 $trunk_x0 [expr {$vss_y0 - 1.8}] [expr {$lane_x1 - 1.0}] $vss_y1
stack $trunk_x0 [expr {$vss_y0 - 1.8}] $trunk_x1 $vss_y1 3 7
set trunk_y1  [expr {[lindex [plate_rows $cg2] end] + $strap_h / 2.0}]
paint_box m7 $trunk_x0 $trunk_y0 $trunk_x1 $trunk_y1
foreach plates [list $cg1 $cg2] {
    lassign [dict get $plates box] - - bx1 -
    foreach row_y [plate_rows $plates] {
        strap_plates $plates $row_y $trunk_x0 [expr {$bx1 - 0.8}] $strap_h
    }
}

# Csh: the csd feeder passes over its top plate with TopVia2, and a
# Metal5 tab takes its bottom plate up to the vss rail
lassign [dict get $csh box] sh_x0 sh_y0 sh_x1 sh_y1
spine_plates $csh [expr {$inner_off - $feed_w / 2.0}] [expr {$inner_off + $feed_w / 2.0}] \
    [expr {$sh_y0 + 0.8}] [expr {$sh_y1 - 0.8}]
set tab_x [expr {$sh_x1 - 3.5}]
paint_box m5 [expr {$tab_x - 1.5}] [expr {$sh_y1 - 0.5}] [expr {$tab_x + 1.5}] $vss_y1
stack [expr {$tab_x - 1.5}] $vss_y0 [expr {$tab_x + 1.5}] $vss_y1 3 5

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

# R4 reaches the g4 track on Metal2, under the vdd rail and the s2 bus
lassign $r4_a x y
lassign [span g4 1 1] g4_y0 g4_y1
paint_box m2 [expr {$x - 0.2}] $g4_y0 [expr {$x + 0.2}] $y
paint_box via2 [expr {$x - 0.1}] [expr {$g4_y0 + 0.05}] [expr {$x + 0.1}] [expr {$g4_y1 - 0.05}]

# RS1 reaches the rfin bus on Metal2 under the vss rail, RT1 from its
# bottom pad in the bus
foreach pad [list $rs1_b $rt1_a] {
    lassign $pad x y
    paint_box m2 [expr {$x - 0.2}] [expr {min($y, $rfin_y0)}] [expr {$x + 0.2}] $rfin_y1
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
foreach pad [list $r3_a $r4_b $rt1_b] {pad_up $pad}
lassign $rt2_b x y
stack [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}] 2 4

lassign [span vg1 1 0] vg1_y0 vg1_y1
lassign [span vg2 -1 1] vg2_y0 vg2_y1
lassign $r3_a vb3_x vb3_y
lassign $r4_b vb4_x vb4_y
lassign $rt1_b s1r_x s1r_y
lassign $rt2_b s2r_x s2r_y
set out_y [expr {$out_spine_y0 + 0.5}]

set index 0
foreach {name layer x0 y0 x1 y1} [list \
        rfin m6  $foot_x0 $rfin_y0 $foot_x1 $rfin_y1 \
        outp m7  [expr {-$out_spine_x - 1.0}] $out_spine_y0 [expr {-$out_spine_x + 1.0}] $out_y \
        outn m7  [expr {$out_spine_x - 1.0}] $out_spine_y0 [expr {$out_spine_x + 1.0}] $out_y \
        vg1  m5  [expr {$strap_r + 0.6}] $vg1_y0 [expr {$strap_r + 2.0}] $vg1_y1 \
        vg2  m5  [expr {$strap_r + 0.6}] $vg2_y0 [expr {$strap_r + 2.0}] $vg2_y1 \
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
# Gate geometry
# ======================================================================

set poly_sheet      7.0
set poly_contact    15.0
set sheet           {m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088}
set cut             {via1 9.0 via2 9.0 via3 9.0 via4 9.0}

# Via1 to Via4 cuts along a drawn via box of side length, as Magic cuts
# them into GDS
proc cuts {length} {
    return [expr {max(1, int(floor(($length - 0.01 + 0.22) / 0.41 + 1e-6)))}]
}

# resistance of one finger, poly contacted once at each end
set squares  [expr {$finger_w / $gate_l}]
set r_finger [expr {$poly_sheet * $squares / 12.0 + $poly_contact / 2.0}]

# Via4 of a stack box, which the stack proc insets by 0.1 um
proc via4 {length height} {
    global cut
    return [expr {[dict get $cut via4] / ([cuts [expr {$length - 0.2}]] * [cuts [expr {$height - 0.2}]])}]
}

# Per unit: the stubs and link feeds in parallel, then the far bar
# through its two links and along itself, which carries half the unit's
# gate current.  Per track: the power of equal unit currents tapped at
# the unit centres, fed at track_x, plus r_entry, which carries them all.
proc feed {row slot track_h track_x fingers r_entry} {
    global sheet cut pitch track_in pad_in bar_out
    set r_track [expr {[dict get $sheet m3] / 2.0 / $track_h}]
    set stub_l  [expr {$track_in - $pad_in}]
    set r_stub  [expr {[dict get $cut via1] + [dict get $sheet m2] * $stub_l / 0.2 \
                           + [dict get $cut via2] / [cuts [expr {$track_h - 0.1}]]}]
    set link_w  0.16
    set links   0
    foreach link [dict get $row links] {
        if {[lindex $link 0] eq $slot} {set link_w [lindex $link 1]; incr links}
    }
    set r_link  [expr {[dict get $sheet m1] * 2.0 * $bar_out / $link_w}]
    set r_bar   [expr {[dict get $sheet m1] * $fingers * $pitch / 0.16}]

    set taps {}
    foreach unit [dict get $row units] {
        lassign $unit name x0 x1
        if {$name eq $slot} {lappend taps [expr {abs(($x0 + $x1) / 2.0 - $track_x)}]}
    }
    set taps [lsort -real $taps]
    set count [llength $taps]
    set stubs [expr {$fingers / 2 + double($links) / $count}]
    set r_unit [expr {$r_stub / $stubs + ($r_link / 2.0 + $r_bar / 12.0) / 4.0}]
    set power $r_entry
    set from 0.0
    for {set k 0} {$k < $count} {incr k} {
        set to [lindex $taps $k]
        set power [expr {$power + $r_track * ($to - $from) * pow(double($count - $k) / $count, 2)}]
        set from $to
    }
    return [list $count [expr {$count * $power + $r_unit}]]
}

# entries: the CG arm from its block to the strap, and the CS tab
set arm_l [expr {[lindex [dict get $cg1 box] 0] - ($strap_r + 0.6 - $strap_len)}]
set r_arm [expr {[dict get $sheet m5] * $arm_l / $arm_h + [via4 $strap_len $gate_track_h]}]
set r_tab [expr {[dict get $sheet m5] * 0.8 / $cs_track_h + [via4 [expr {$tab_len - 0.3}] $cs_track_h]}]
set strap_mid [expr {$strap_r + 0.6 - $strap_len / 2.0}]
set tab_mid [expr {$lane_x0 + ($tab_len + 0.3) / 2.0}]

set rows [list \
    M1 $nrow A $gate_track_h $strap_mid $r_arm \
    M2 $prow A $gate_track_h $strap_mid $r_arm \
    M3 $nrow B $cs_track_h $tab_mid $r_tab \
    M4 $prow B $cs_track_h $tab_mid $r_tab]
set csv [open lna_core_gates.csv w]
puts $csv "device,fingers,units,fingers_per_unit,finger_w_um,gate_l_um,r_finger_ohm,r_feed_ohm"
foreach {device row slot track_h track_x r_entry} $rows {
    set units [expr {$device in {M1 M3} ? $nrow_units : $prow_units}]
    set per_unit [dict get $units $slot]
    lassign [feed $row $slot $track_h $track_x $per_unit $r_entry] count r_feed
    puts $csv [format "%s,%d,%d,%d,%.2f,%.2f,%.2f,%.2f" $device [expr {$count * $per_unit}] \
                   $count $per_unit $finger_w $gate_l $r_finger $r_feed]
}
close $csv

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
