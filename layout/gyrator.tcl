# gyrator core, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gyrator.tcl

set output build/layout/gyrator_magic.gds

# device sizes in um, as in cells/gm.spice and cells/cmfb.spice
set tail_w 3.0
set tail_l 14.0
set pair_w 20.0
set pair_l 4.0
set pair_ng 2
set casc_w 8.0
set casc_l 4.0
set load_w 2.0
set load_l 20.0
set loadref_w 0.5
set loadref_l 13.0
set rd_w 0.5
set rd_l 27.5
set rd_segments 20
set mirror_w 1.0
set mirror_l 20.0
set sense_w 4.0
set sense_l 2.0
set deg_w 0.5
set deg_l 30.0
set diode_w 2.0
set diode_l 20.0
set switch_w 0.5
set switch_l 1.0
# pass and shunt at the switched gates of the loads and cmfb diodes
set gate_sw_w 0.6
set gate_sw_l 0.13
# cascodes of the cmfb diodes and their replica
set dcas_w 16.0
set dcas_l 1.0
set casrep_w 4.0
set casrep_l 1.0
set rep_w 0.5
set rep_l 20.0
set mim_side 29.22

# floorplan: sections b and a west of the main section, then the strap bus, the cmfb and the MIM field
set field_y 12.0
set field_pitch [expr {$mim_side + 2.4}]
# ring centre line of the devices on the vss rail, above each half's foot
set foot 1.2
# ring bottom of the six-unit load stacks, above the foot tracks of the sections
set loads_floor 7.4

# half-width gate vias, so that source and drain wires pass the gate strips
set mos {guard 1 viagate 50}
# stacked devices get their drain vias from this script: a via2 on a generator's via1 strip
# splits the strip, and the cut arrays of the pieces break V1.b after flattening
set stack {guard 1 viagate 50 viasrc 0 viadrn 0}
# switch rows: every finger its own device
set switch {guard 1 viagate 50 doverlap 0}
# minimum-length gate switches: both gate contacts, or the ring comes within pSD.j of the gate, and no
# generator vias, which would lie within M2.b of each other
set short {guard 1 viagate 0 viasrc 0 viadrn 0 topc 1 botc 1}

# drawing helpers, all in um

proc um {value} {
    format %.3fum [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via {cut x y} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $cut]
    foreach metal $metals {
        rect $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 up to Metal3 on a contact; the Metal2 pad alone must meet M2.d (0.144 um2)
proc via12 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 rail up to a Metal4 strap
proc rail_via {x y} {
    foreach metal {m2 m3} {
        rect $metal [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
    foreach cut {via1 via2 via3} {
        rect $cut [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# TopMetal1 down to Metal5, two cuts
proc topvia {x y} {
    rect m6 [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + 1.1}] [expr {$y + 1.1}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    foreach dx {-0.42 0.42} {
        rect via5 [expr {$x + $dx - 0.31}] [expr {$y - 0.31}] [expr {$x + $dx + 0.31}] [expr {$y + 0.31}]
    }
}

# device placement

# A generator clamps a parameter that it cannot draw and only says so on stderr,
# so every requested value is compared with what the cell was drawn with.
proc place {name device x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$device $name {*}$args
    set drawn [cellname list property [instance list celldef $name] parameters]
    dict for {key value} $args {
        if {![dict exists $drawn $key]} {
            error "$name: the $device generator has no parameter $key"
        }
        set got [dict get $drawn $key]
        if {[string is double -strict $value]} {
            if {abs([magic::spice2float $got] - $value) > 1e-6} {
                error "$name: the $device generator drew $key = $got instead of $value"
            }
        } elseif {$got ne $value} {
            error "$name: the $device generator drew $key = $got instead of $value"
        }
    }
}

# move an instance so that one side of its guard ring lies on a line
proc align {name side value} {
    set ring [dict get {east ring_right west ring_left north ring_top south ring_bottom} $side]
    set distance [expr {$value - [$ring $name]}]
    if {$side in {east west}} {
        set direction [expr {$distance < 0 ? "w" : "e"}]
    } else {
        set direction [expr {$distance < 0 ? "s" : "n"}]
    }
    select cell $name
    move $direction [um [expr {abs($distance)}]]
    select clear
    if {abs([$ring $name] - $value) > 0.003} {
        error "$name: could not move its ring's $side side to $value"
    }
}

# mirror a stack so that its drains face the trunks in the east
proc face_east {name x} {
    select cell $name
    sideways
    select clear
    align $name east $x
}

proc bbox {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# a terminal's label is a 5 nm box; its centre is off the grid, where a via loses its cut
proc pin {name} {
    if {[catch {findlabel $name}]} {
        error "no terminal $name"
    }
    lrange [box values] 0 1
}

proc px {name} {lindex [pin $name] 0}
proc py {name} {lindex [pin $name] 1}

# Metal2 from a terminal to a Metal3 track
proc drop {name ytrack} {
    lassign [pin $name] x y
    vwire m2 $x $y $ytrack 0.2
    via via2 $x $ytrack
}

# Metal3 from a stacked device's contact to x
proc stub {name xend} {
    lassign [pin $name] x y
    via12 $x $y
    hwire m3 $y $x $xend
}

# via2 on a gate contact's own Metal2: a pad of its own would come 0.205 um from the next row's contact
proc gate_via {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Metal3 from a gate contact to x
proc gate_stub {name xend} {
    lassign [pin $name] x y
    gate_via $x $y
    hwire m3 $y $x $xend
}

# minimum-length gate switch: source and drain stacked up to Metal4 below the top gate contact's Metal2, since
# a Metal2 wire beside that contact would break M2.b
proc short_switch {name x y} {
    global gate_sw_w gate_sw_l short
    place $name sg13_lv_nmos $x $y w $gate_sw_w l $gate_sw_l {*}$short
    lassign [pin $name/G] xg yg
    # gate contacts up to M1.d
    foreach y [list $yg [expr {$yg - $gate_sw_w - 0.44}]] {
        rect m1 [expr {$xg - 0.215}] [expr {$y - 0.105}] [expr {$xg + 0.215}] [expr {$y + 0.105}]
    }
    rect via1 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
    rect m2 [expr {$xg - 0.145}] [expr {$yg - 0.1}] [expr {$xg + 0.145}] [expr {$yg + 0.1}]
    foreach terminal {S D} {
        lassign [pin $name/$terminal] xt yt
        set yv [expr {$yt - 0.04}]
        rect via1 [expr {$xt - 0.1}] [expr {$yv - 0.1}] [expr {$xt + 0.1}] [expr {$yv + 0.1}]
        foreach metal {m2 m3} {
            rect $metal [expr {$xt - 0.15}] [expr {$yv - 0.24}] [expr {$xt + 0.15}] [expr {$yv + 0.24}]
        }
        rect via2 [expr {$xt - 0.1}] [expr {$yv - 0.1}] [expr {$xt + 0.1}] [expr {$yv + 0.1}]
        rect via3 [expr {$xt - 0.1}] [expr {$yv - 0.1}] [expr {$xt + 0.1}] [expr {$yv + 0.1}]
        rect m4 [expr {$xt - 0.15}] [expr {$yv - 0.24}] [expr {$xt + 0.15}] [expr {$yv + 0.24}]
    }
}

# a long finger's bottom gate contact, which nothing joins, drawn up to M2.d; G is its top contact
proc bottom_gate {terminal width} {
    lassign [pin $terminal] x y
    set y [expr {$y - $width - 0.44}]
    vwire m2 $x [expr {$y - 0.145}] [expr {$y + 0.6}] 0.2
}

# a gate switch's gate up to a Metal3 track
proc switch_gate {name ytrack} {
    lassign [pin $name/G] x y
    vwire m2 $x [expr {$y - 0.1}] $ytrack 0.2
    via via2 $x $ytrack
}

# a gate switch's source or drain up to a Metal3 track on Metal4
proc switch_up {name terminal ytrack} {
    lassign [pin $name/$terminal] x y
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.28}] [expr {$x + 0.15}] [expr {$ytrack + 0.15}]
    via via3 $x $ytrack
}

# a gate switch's source tied to its guard ring
proc switch_ring {name} {
    tie_ring $name/S [ring_right $name]
}

# a short gate's contacts joined on Metal2, since the lone bottom one is under M2.d
proc join_gates {name fingers} {
    for {set i 0} {$i < $fingers} {incr i} {
        set terminal [expr {$fingers > 1 ? "G$i" : "G"}]
        lassign [pin $name/$terminal] x y
        vwire m2 $x [expr {$y - 0.94}] $y 0.2
    }
}

# source or drain contact of a switch row down or up to Metal1 at y; Metal1 beside the
# short gates would come within M1.b of their contacts
proc tie_via {name y} {
    lassign [pin $name] x ys
    vwire m2 $x $ys $y 0.2
    via via1 $x $y
}

# source or drain contact joined to its guard ring
proc tie_ring {name xring {height 0.3}} {
    lassign [pin $name] x y
    hwire m1 $y $x $xring $height
}

# dummy of a stack: source, drain and gate contact joined to the ring on Metal1
proc tie_stacked_dummy {inst finger xsource xdrain} {
    lassign [pin $inst/S$finger] xs ys
    set yg [py $inst/G$finger]
    rect m1 $xsource [expr {$ys - 0.15}] [expr {$xs + ($xs > $xsource ? 0.13 : -0.13)}] [expr {$yg + 0.105}]
    rect m1 $xsource [expr {$yg - 0.105}] [px $inst/G$finger] [expr {$yg + 0.105}]
    tie_ring $inst/D$finger $xdrain
}

# dummy of a row: gate, drain and source on one Metal2 strip at its gate contact
proc tie_dummy {inst finger} {
    lassign [pin $inst/D$finger] xd yd
    lassign [pin $inst/S$finger] xs ys
    set yg [py $inst/G$finger]
    vwire m2 $xd $yd [expr {$yg + 0.145}] 0.2
    vwire m2 $xs $ys [expr {$yg + 0.145}] 0.2
    hwire m2 $yg [expr {min($xd, $xs) - 0.1}] [expr {max($xd, $xs) + 0.1}] 0.29
}

# guard ring centre lines: the generators put the ring 0.46 um inside the cell box
proc ring_top {name} {expr {[lindex [bbox $name] 3] - 0.46}}
proc ring_bottom {name} {expr {[lindex [bbox $name] 1] + 0.46}}
proc ring_left {name} {expr {[lindex [bbox $name] 0] + 0.46}}
proc ring_right {name} {expr {[lindex [bbox $name] 2] - 0.46}}

# bus straps on Metal4, one for each port, labelled at the foot; vss runs between
# the in and mid pairs to keep the two ladder nodes apart. Offsets from the bus's west strap.
set strap_offsets {
    vdd 0.0 in_p 1.1 in_n 1.7 vss 2.7 mid_p 3.7 mid_n 4.3 ib_fwd 4.9 ib_back 5.5
    cb_fwd 6.1 cb_back 6.7 vcm 7.3 smid_p 7.9 smid_n 8.5 sin_p 9.1 sin_n 9.7
    band0 10.3 band0_n 10.9 band1 11.5 band1_n 12.1
}
set strap_top [dict create]

# the bus lies east of the main section, whose west side is known once the sections are drawn
proc place_bus {gm_x} {
    global straps strap_offsets bus_x cmfb_x
    set bus_x [expr {$gm_x + 59.1}]
    set cmfb_x [expr {$bus_x + 12.6}]
    set straps [dict create]
    dict for {net offset} $strap_offsets {
        dict set straps $net [expr {$bus_x + $offset}]
    }
}

proc strap {net} {
    global straps
    dict get $straps $net
}

proc reach_strap {net y} {
    global strap_top
    if {![dict exists $strap_top $net] || [dict get $strap_top $net] < $y} {
        dict set strap_top $net $y
    }
}

# Metal3 on to a strap
proc to_strap {net y} {
    via via3 [strap $net] $y
    reach_strap $net $y
}

proc trunk {x y1 y2} {
    vwire m4 $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Metal5 line of a net: band lines and vcm on slots of their own, the bias lines of the
# transconductors (west of the bus) and of the cmfb (east of it) sharing the last
proc m5_y {vdd_y net} {
    set slot [lsearch {band0 band0_n band1 band1_n vcm} $net]
    if {$slot < 0} {set slot 5}
    expr {$vdd_y - 6.0 - 0.6 * $slot}
}

# Metal5 lines from the bus to every trunk listed in taps
proc m5_lines {vdd_y} {
    global taps
    dict for {net xs} $taps {
        set y [m5_y $vdd_y $net]
        lappend xs [strap $net]
        hwire m5 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        foreach x $xs {via via4 $x $y}
        reach_strap $net $y
    }
}

# band section: the main section's rows at one or two times its width, R_D on the west,
# switches of the tail and well lines at the head and of the sources and load gates at the foot
proc section {tag units y0 x0 band band_n ibias} {
    global mos stack switch tail_w tail_l pair_w pair_l pair_ng casc_w casc_l load_w load_l
    global rd_w rd_l rd_segments switch_w switch_l foot loads_floor line taps shared_west cmc_far

    if {$units == 1} {
        set order {p n}
        set pair_order {p n n p}
    } else {
        set order {p n n p}
        set pair_order {p n n p p n n p}
    }
    set count [expr {[llength $order] + 2}]
    set last [expr {$count - 1}]
    set finger_w [expr {$pair_w / $pair_ng}]

    # west trunks
    set trunk_band_n [expr {$x0 + 0.3}]
    set trunk_band [expr {$x0 + 0.9}]
    set trunk_vcm [expr {$x0 + 1.5}]
    set trunk_ibias [expr {$x0 + 2.1}]
    foreach net [list $band_n $band vcm $ibias] x [list $trunk_band_n $trunk_band $trunk_vcm $trunk_ibias] {
        dict lappend taps $net $x
    }

    # R_D, every chain of the section in one array
    set segments [expr {$rd_segments * $units}]
    place ${tag}_rd rppd [expr {$x0 + 2.9}] $y0 w $rd_w l $rd_l nx $segments bar 0 guard 1 vias 0
    set pair_x [expr {[lindex [bbox ${tag}_rd] 2] + 2.46}]
    set east [expr {$pair_x + 8.12 * ([llength $pair_order] - 1) + 5.4}]
    set trunk_srcp [expr {$east + 0.7}]
    set trunk_srcn [expr {$east + 1.3}]
    set trunk_dropp [expr {$east + 1.9}]
    set trunk_dropn [expr {$east + 2.5}]
    if {![info exists shared_west]} {
        set shared_west [expr {$pair_x + 0.3}]
    }

    # foot tracks around the cmc line
    set cmc_y [dict get $line cmc_y]
    set foot_y [dict create band_n [expr {$cmc_y - 2.4}] band [expr {$cmc_y - 1.8}] vcm [expr {$cmc_y - 1.2}] \
        load [expr {$cmc_y - 0.6}] srcp [expr {$cmc_y + 0.6}] srcn [expr {$cmc_y + 1.2}]]

    # loads, dummies at the ends
    place ${tag}_load sg13_lv_nmos $east [expr {$y0 + $loads_floor}] w $load_w l $load_l m $count {*}$stack
    face_east ${tag}_load $east
    if {![dict exists $line loads_top]} {
        dict set line loads_top [ring_top ${tag}_load]
    }
    set loads_top [dict get $line loads_top]
    align ${tag}_load north $loads_top
    set left [ring_left ${tag}_load]
    set right [ring_right ${tag}_load]
    for {set i 1} {$i < $last} {incr i} {tie_ring ${tag}_load/S$i $left}
    foreach i [list 0 $last] {tie_stacked_dummy ${tag}_load $i $left $right}
    vwire m2 [px ${tag}_load/G1] [py ${tag}_load/G1] [py ${tag}_load/G[expr {$last - 1}]]

    # cascodes, dummies at the ends; the two-unit row sits 3.5 um in, where its drops miss the pair's drains
    set c3 [expr {$loads_top + 0.45}]
    set offset [expr {$units == 1 ? 2.65 : 3.5}]
    place ${tag}_casc sg13_lv_nmos [expr {$pair_x + $offset}] [expr {$loads_top + 2.25}] \
        w $casc_w l $casc_l nf $count doverlap 0 {*}$mos
    tie_dummy ${tag}_casc 0
    tie_dummy ${tag}_casc $last
    tie_ring ${tag}_casc/D0 [ring_left ${tag}_casc]
    tie_ring ${tag}_casc/[expr {$last % 2 ? "D" : "S"}]$last [ring_right ${tag}_casc]
    set casc_top [ring_top ${tag}_casc]

    # input pair in common centroid, each finger in its own well
    set c2 [expr {$casc_top + 0.45}]
    set i 0
    foreach side $pair_order {
        place ${tag}_pair$i sg13_lv_pmos [expr {$pair_x + 8.12 * $i}] [expr {$casc_top + 2.25}] \
            w $finger_w l $pair_l {*}$mos
        incr i
    }
    set pair_top [ring_top ${tag}_pair0]
    if {![dict exists $line pair_top]} {
        dict set line pair_top $pair_top
    }
    if {abs($pair_top - [dict get $line pair_top]) > 0.003} {
        error "$tag: pair row at $pair_top, off the common line"
    }

    # R_D chains, both ends of each at the top
    align ${tag}_rd north $pair_top
    for {set i 0} {$i < $segments - 1} {incr i} {
        if {$i % $rd_segments == $rd_segments - 1} continue
        set end [expr {$i % 2 ? "R1" : "R2"}]
        lassign [pin ${tag}_rd/${end}_$i] x y
        hwire m1 $y $x [px ${tag}_rd/${end}_[expr {$i + 1}]]
    }

    # tails, dummies at the ends
    place ${tag}_tail sg13_lv_pmos $east [expr {$pair_top + 4.2}] w $tail_w l $tail_l m $count {*}$stack
    face_east ${tag}_tail $east
    if {![dict exists $line vdd_y]} {
        dict set line vdd_y [ring_top ${tag}_tail]
    }
    set vdd_y [dict get $line vdd_y]
    align ${tag}_tail north $vdd_y
    set left [ring_left ${tag}_tail]
    set right [ring_right ${tag}_tail]
    for {set i 1} {$i < $last} {incr i} {tie_ring ${tag}_tail/S$i $left}
    foreach i [list 0 $last] {tie_stacked_dummy ${tag}_tail $i $left $right}
    vwire m2 [px ${tag}_tail/G1] [py ${tag}_tail/G1] [py ${tag}_tail/G[expr {$last - 1}]]
    rail_taps ${tag}_tail top

    # C1: srcp, srcn, inn, inp, wellp, welln; C2: vcas, outn, outp; C3: dropp, dropn
    set c1 [expr {$pair_top + 0.45}]
    set track [dict create srcp $c1 srcn [expr {$c1 + 0.6}] inn [expr {$c1 + 1.2}] inp [expr {$c1 + 1.8}] \
        wellp [expr {$c1 + 2.4}] welln [expr {$c1 + 3.0}] vcas $c2 outn [expr {$c2 + 0.6}] \
        outp [expr {$c2 + 1.2}] dropp $c3 dropn [expr {$c3 + 1.2}]]
    set reach [dict create]

    set ends [list 0 srcp [expr {$rd_segments - 1}] srcn]
    if {$units == 2} {
        lappend ends $rd_segments srcn [expr {2 * $rd_segments - 1}] srcp
    }
    foreach {segment net} $ends {
        lassign [pin ${tag}_rd/R1_$segment] x ye
        set y [dict get $track $net]
        via via1 $x $ye
        vwire m2 $x $ye $y 0.2
        via via2 $x $y
        dict lappend reach $net $x
    }

    # pair: sources, gates and drains to their tracks, each ring up to its well line
    set i 0
    foreach side $pair_order {
        set name ${tag}_pair$i
        drop $name/S [dict get $track src$side]
        dict lappend reach src$side [px $name/S]
        drop $name/G [dict get $track [expr {$side eq "p" ? "inn" : "inp"}]]
        drop $name/D [dict get $track out$side]
        set x [expr {[ring_left $name] + 1.15}]
        set y [dict get $track well$side]
        via via1 $x [expr {$pair_top + 0.15}]
        vwire m2 $x [expr {$pair_top + 0.15}] $y 0.2
        via via2 $x $y
        dict lappend reach well$side $x
        incr i
    }

    set i 1
    foreach side $order {
        drop ${tag}_casc/D$i [dict get $track out$side]
        drop ${tag}_casc/G$i [dict get $track vcas]
        drop ${tag}_casc/S$i [dict get $track drop$side]
        dict lappend reach drop$side [px ${tag}_casc/S$i]
        stub ${tag}_tail/D$i [set trunk_src$side]
        via via3 [set trunk_src$side] [py ${tag}_tail/D$i]
        stub ${tag}_load/D$i [set trunk_drop$side]
        via via3 [set trunk_drop$side] [py ${tag}_load/D$i]
        incr i
    }

    # head switches: tailoff, tailon, wellp, liftp, welln, liftn
    set name ${tag}_head
    place $name sg13_lv_pmos [expr {$x0 + 3.5}] $y0 w $switch_w l $switch_l nf 6 {*}$switch
    align $name north $vdd_y
    rail_taps $name top
    join_gates $name 6
    set gate ${tag}_tail/G[expr {$last - 1}]
    set head_y [dict create band_n [expr {$vdd_y - 2.3}] band [expr {$vdd_y - 2.9}] \
        ibias [expr {$vdd_y - 3.5}] tail [py $gate]]
    foreach {terminal net} {D0 tail G0 band S0 vdd S1 ibias G1 band_n D1 tail D2 wellp G2 band_n S2 srcp
                            S3 vdd G3 band D3 wellp D4 welln G4 band_n S4 srcn S5 vdd G5 band D5 welln} {
        if {$net eq "vdd"} {
            tie_via $name/$terminal [expr {$vdd_y + 0.45}]
        } elseif {[dict exists $head_y $net]} {
            drop $name/$terminal [dict get $head_y $net]
        } else {
            drop $name/$terminal [dict get $track $net]
            dict lappend reach $net [px $name/$terminal]
        }
    }
    gate_via [px $gate] [py $gate]
    hwire m3 [py $gate] [px $name/D0] [px $gate]
    hwire m3 [dict get $head_y band_n] $trunk_band_n [px $name/G4]
    hwire m3 [dict get $head_y band] $trunk_band [px $name/G5]
    hwire m3 [dict get $head_y ibias] $trunk_ibias [px $name/S1]

    # foot switches: holdp, holdn in one row, the short loadon and loadoff beside it
    set name ${tag}_hold
    place $name sg13_lv_nmos [expr {$x0 + 3.5}] [expr {$y0 + $foot}] w $switch_w l $switch_l nf 2 {*}$switch
    rail_taps $name bottom
    join_gates $name 2
    set pass ${tag}_pass
    set shunt ${tag}_shunt
    short_switch $pass [expr {$x0 + 11.5}] [expr {$y0 + $foot}]
    short_switch $shunt [expr {$x0 + 14.5}] [expr {$y0 + $foot}]
    foreach device [list $pass $shunt] {rail_taps $device bottom}
    foreach {terminal net} {D0 srcp G0 band_n S0 vcm S1 vcm G1 band_n D1 srcn} {
        drop $name/$terminal [dict get $foot_y $net]
    }
    switch_up $pass D [dict get $foot_y load]
    switch_gate $pass [dict get $foot_y band]
    switch_up $pass S $cmc_y
    switch_up $shunt D [dict get $foot_y load]
    switch_gate $shunt [dict get $foot_y band_n]
    switch_ring $shunt
    if {![info exists cmc_far]} {
        set cmc_far [px $pass/S]
    }
    hwire m3 [dict get $foot_y band_n] $trunk_band_n [px $shunt/G]
    hwire m3 [dict get $foot_y band] $trunk_band [px $pass/G]
    hwire m3 [dict get $foot_y vcm] $trunk_vcm [px $name/S1]
    hwire m3 [dict get $foot_y srcp] [px $name/D0] $trunk_srcp
    hwire m3 [dict get $foot_y srcn] [px $name/D1] $trunk_srcn

    # load gates: from the gate line west, then down to the foot
    set x_load [expr {[ring_left ${tag}_load] - 1.0}]
    set y [py ${tag}_load/D2]
    via via2 [px ${tag}_load/G2] $y
    hwire m3 $y $x_load [px ${tag}_load/G2]
    set y_foot [dict get $foot_y load]
    hwire m3 $y_foot [px $pass/D] $x_load
    via via3 $x_load $y
    via via3 $x_load $y_foot
    trunk $x_load $y_foot $y

    # local tracks and trunks
    foreach net {srcp srcn dropp dropn} {
        set y [dict get $track $net]
        hwire m3 $y [tcl::mathfunc::min {*}[dict get $reach $net]] [set trunk_$net]
        via via3 [set trunk_$net] $y
    }
    foreach net {wellp welln} {
        set xs [dict get $reach $net]
        hwire m3 [dict get $track $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    foreach side {p n} {
        set tails {}
        set loads {}
        set i 1
        foreach unit $order {
            if {$unit eq $side} {
                lappend tails [py ${tag}_tail/D$i]
                lappend loads [py ${tag}_load/D$i]
            }
            incr i
        }
        set y [dict get $foot_y src$side]
        via via3 [set trunk_src$side] $y
        trunk [set trunk_src$side] $y [tcl::mathfunc::max {*}$tails]
        trunk [set trunk_drop$side] [tcl::mathfunc::min {*}$loads] [dict get $track drop$side]
    }
    foreach net {band_n band} {
        set x [set trunk_$net]
        foreach y [list [dict get $foot_y $net] [dict get $head_y $net]] {via via3 $x $y}
        trunk $x [dict get $foot_y $net] [dict get $head_y $net]
    }
    via via3 $trunk_vcm [dict get $foot_y vcm]
    trunk $trunk_vcm [dict get $foot_y vcm] [m5_y $vdd_y vcm]
    via via3 $trunk_ibias [dict get $head_y ibias]
    trunk $trunk_ibias [dict get $head_y ibias] [m5_y $vdd_y $ibias]

    # vss: the load and cascode rings down to the rail, R_D's ring to the cascodes'
    set rail_y [expr {$y0 + $foot - 0.45}]
    vwire m1 [expr {$east - 1.0}] $rail_y [ring_bottom ${tag}_load] 0.6
    vwire m1 [expr {[ring_left ${tag}_casc] + 1.0}] $rail_y [ring_bottom ${tag}_casc] 0.6
    hwire m1 [expr {[ring_bottom ${tag}_casc] + 1.0}] [ring_right ${tag}_rd] [ring_left ${tag}_casc] 0.6

    return [expr {$trunk_dropn + 0.65}]
}

# main section: rppd R_D on the west, then rows of loads, cascodes, pair and tails on the lines of the sections
proc gm {tag y0 inp inn outp outn ibias} {
    global mos stack tail_w tail_l pair_w pair_l pair_ng casc_w casc_l load_w load_l
    global loadref_w loadref_l rd_w rd_l rd_segments gm_x foot diode_w line shared_west

    # rows end here, east of R_D and the pair row
    set east [expr {$gm_x + 53.88}]
    set trunk_srcp [expr {$east + 0.7}]
    set trunk_srcn [expr {$east + 1.3}]
    set trunk_vcas [expr {$east + 1.9}]
    set trunk_dropp [expr {$east + 2.5}]
    set trunk_dropn [expr {$east + 3.1}]
    set trunk_dropref [expr {$east + 3.7}]

    # loadref, its ring on the vss rail
    place ${tag}_loadref sg13_lv_nmos $east [expr {$y0 + $foot}] \
        w $loadref_w l $loadref_l {*}$mos viasrc 0
    face_east ${tag}_loadref $east
    tie_ring ${tag}_loadref/S [ring_left ${tag}_loadref]
    rail_taps ${tag}_loadref bottom
    # the cmfb diode on the same rail is wider than loadref, so the lines above it rise with it
    set loadref_top [expr {[ring_top ${tag}_loadref] + $diode_w - 1.0}]
    set dropref_y [expr {$loadref_top + 0.6}]
    set vcas_low [expr {$loadref_top + 1.2}]
    set cmc_y [expr {$loadref_top + 1.8}]
    if {abs($cmc_y - [dict get $line cmc_y]) > 0.003} {
        error "$tag: cmc line at $cmc_y, off the sections' foot tracks"
    }

    # loads: dummy, loadp, loadn, dummy
    place ${tag}_load sg13_lv_nmos $east [expr {$loadref_top + 2.7}] \
        w $load_w l $load_l m 4 {*}$stack
    face_east ${tag}_load $east
    align ${tag}_load north [dict get $line loads_top]
    set left [ring_left ${tag}_load]
    set right [ring_right ${tag}_load]
    foreach i {1 2} {tie_ring ${tag}_load/S$i $left}
    foreach i {0 3} {tie_stacked_dummy ${tag}_load $i $left $right}
    vwire m2 [px ${tag}_load/G1] [py ${tag}_load/G1] [py ${tag}_load/G2]
    set loads_top [ring_top ${tag}_load]

    # cascodes: dummy, cascp, cascref, cascn, dummy
    # the pair's fingers sit 8.12 um apart (NW.b1 between wells of two nets), and the
    # cascodes 2.65 um east of the first, where no drain drop of one row meets one of the other
    set c3 [expr {$loads_top + 0.45}]
    set pair_x [expr {$east - 5.4 - 3 * 8.12}]
    place ${tag}_casc sg13_lv_nmos [expr {$pair_x + 2.65}] [expr {$loads_top + 2.25}] \
        w $casc_w l $casc_l nf 5 doverlap 0 {*}$mos
    tie_dummy ${tag}_casc 0
    tie_dummy ${tag}_casc 4
    tie_ring ${tag}_casc/D0 [ring_left ${tag}_casc]
    tie_ring ${tag}_casc/S4 [ring_right ${tag}_casc]
    set casc_top [ring_top ${tag}_casc]

    # input pair, A B B A, each finger in its own well tied to its source
    set c2 [expr {$casc_top + 0.45}]
    set finger_w [expr {$pair_w / $pair_ng}]
    foreach i {0 1 2 3} {
        set name ${tag}_pair$i
        place $name sg13_lv_pmos [expr {$pair_x + 8.12 * $i}] [expr {$casc_top + 2.25}] \
            w $finger_w l $pair_l {*}$mos
        tie_ring $name/S [ring_right $name]
    }
    set pair_top [ring_top ${tag}_pair0]
    if {abs($pair_top - [dict get $line pair_top]) > 0.003} {
        error "$tag: pair row at $pair_top, off the sections' line"
    }

    # R_D, both ends at the top beside the pair's sources
    set c1 [expr {$pair_top + 0.45}]
    place ${tag}_rd rppd [expr {$gm_x + 0.96}] $y0 \
        w $rd_w l $rd_l nx $rd_segments bar 0 guard 1 vias 0
    align ${tag}_rd north $pair_top
    for {set i 0} {$i < $rd_segments - 1} {incr i} {
        set end [expr {$i % 2 ? "R1" : "R2"}]
        lassign [pin ${tag}_rd/${end}_$i] x y
        hwire m1 $y $x [px ${tag}_rd/${end}_[expr {$i + 1}]]
    }

    # tails: dummy, tailp, bias, tailc, tailn, dummy
    place ${tag}_tail sg13_lv_pmos $east [expr {$pair_top + 4.2}] \
        w $tail_w l $tail_l m 6 {*}$stack
    face_east ${tag}_tail $east
    align ${tag}_tail north [dict get $line vdd_y]
    set left [ring_left ${tag}_tail]
    set right [ring_right ${tag}_tail]
    foreach i {1 2 3 4} {tie_ring ${tag}_tail/S$i $left}
    foreach i {0 5} {tie_stacked_dummy ${tag}_tail $i $left $right}
    vwire m2 [px ${tag}_tail/G1] [py ${tag}_tail/G1] [py ${tag}_tail/G4]
    set vdd_y [ring_top ${tag}_tail]
    rail_taps ${tag}_tail top

    # C1: srcp, srcn, inn, inp
    set srcp $c1
    set srcn [expr {$c1 + 0.6}]
    set in_n [expr {$c1 + 1.2}]
    set in_p [expr {$c1 + 1.8}]
    set last [expr {$rd_segments - 1}]
    foreach {end y} [list 0 $srcp $last $srcn] {
        lassign [pin ${tag}_rd/R1_$end] x ye
        via via1 $x $ye
        vwire m2 $x $ye $y 0.2
        via via2 $x $y
    }
    foreach i {0 3} {
        drop ${tag}_pair$i/S $srcp
        drop ${tag}_pair$i/G $in_n
    }
    foreach i {1 2} {
        drop ${tag}_pair$i/S $srcn
        drop ${tag}_pair$i/G $in_p
    }
    hwire m3 $srcp [px ${tag}_rd/R1_0] $trunk_srcp
    hwire m3 $srcn [px ${tag}_rd/R1_$last] $trunk_srcn
    hwire m3 $in_n $shared_west [strap $inn]
    hwire m3 $in_p $shared_west [strap $inp]
    to_strap $inn $in_n
    to_strap $inp $in_p

    # C2: vcas, outn, outp
    set vcas $c2
    set out_n [expr {$c2 + 0.6}]
    set out_p [expr {$c2 + 1.2}]
    foreach i {0 3} {drop ${tag}_pair$i/D $out_p}
    foreach i {1 2} {drop ${tag}_pair$i/D $out_n}
    drop ${tag}_casc/D1 $out_p
    drop ${tag}_casc/D3 $out_n
    foreach terminal {D2 G1 G2 G3} {drop ${tag}_casc/$terminal $vcas}
    hwire m3 $vcas $shared_west $trunk_vcas
    hwire m3 $out_n $shared_west [strap $outn]
    hwire m3 $out_p $shared_west [strap $outp]
    to_strap $outn $out_n
    to_strap $outp $out_p

    # C3: dropp, dropref, dropn
    set dropp $c3
    set dropref [expr {$c3 + 0.6}]
    set dropn [expr {$c3 + 1.2}]
    drop ${tag}_casc/S1 $dropp
    drop ${tag}_casc/S2 $dropref
    drop ${tag}_casc/S3 $dropn
    hwire m3 $dropp [px ${tag}_casc/S1] $trunk_dropp
    hwire m3 $dropref [px ${tag}_casc/S2] $trunk_dropref
    hwire m3 $dropn [px ${tag}_casc/S3] $trunk_dropn

    # tails' drains out to the trunks, the bias drain on to its gate line and the strap
    stub ${tag}_tail/D1 $trunk_srcp
    stub ${tag}_tail/D3 $trunk_vcas
    stub ${tag}_tail/D4 $trunk_srcn
    set ib_y [py ${tag}_tail/D2]
    via12 [px ${tag}_tail/D2] $ib_y
    via via2 [px ${tag}_tail/G2] $ib_y
    hwire m3 $ib_y [px ${tag}_tail/G2] [strap $ibias]
    to_strap $ibias $ib_y

    # loads' drains to the trunks, loadref below them
    stub ${tag}_load/D1 $trunk_dropp
    stub ${tag}_load/D2 $trunk_dropn
    foreach {terminal y x} [list D $dropref_y $trunk_dropref G $vcas_low $trunk_vcas] {
        lassign [pin ${tag}_loadref/$terminal] xt yt
        vwire m2 $xt $yt $y 0.2
        via via2 $xt $y
        hwire m3 $y $xt $x
    }

    foreach {x y1 y2} [list $trunk_srcp $srcp [py ${tag}_tail/D1] \
                           $trunk_srcn $srcn [py ${tag}_tail/D4] \
                           $trunk_dropp $dropp [py ${tag}_load/D1] \
                           $trunk_dropn $dropn [py ${tag}_load/D2] \
                           $trunk_dropref $dropref $dropref_y] {
        via via3 $x $y1
        via via3 $x $y2
        trunk $x $y1 $y2
    }
    set top [py ${tag}_tail/D3]
    foreach y [list $top $vcas $vcas_low] {via via3 $trunk_vcas $y}
    trunk $trunk_vcas $vcas_low $top

    # cmc: from the loads' gate line west, then down to the cmc line past the loadref
    set x [expr {[ring_left ${tag}_load] - 1.0}]
    set y [py ${tag}_load/D2]
    via via2 [px ${tag}_load/G2] $y
    hwire m3 $y $x [px ${tag}_load/G2]
    via via3 $x $y
    via via3 $x $cmc_y
    trunk $x $cmc_y $y

    # vss: the rings joined on Metal1 to the loadref ring on the rail
    set x [expr {$east - 1.0}]
    vwire m1 $x [ring_top ${tag}_loadref] [ring_bottom ${tag}_load] 0.6
    vwire m1 [expr {[ring_right ${tag}_casc] - 0.6}] $loads_top [ring_bottom ${tag}_casc] 0.6
    set y [expr {[ring_bottom ${tag}_casc] + 1.0}]
    hwire m1 $y [ring_right ${tag}_rd] [ring_left ${tag}_casc] 0.6

    return [list $vdd_y $cmc_y]
}

# common-mode feedback: bias stack on top, degeneration, sense row, cmc diode on the vss rail
proc cmfb {tag y0 vdd_y cmc_y outp outn ibias} {
    global mos stack mirror_w mirror_l sense_w sense_l deg_w deg_l diode_w diode_l cmfb_x foot

    set trunk_cmc [expr {$cmfb_x + 0.3}]
    set trunk_sensep [expr {$cmfb_x + 0.9}]
    set trunk_refp [expr {$cmfb_x + 1.5}]
    set trunk_refn [expr {$cmfb_x + 2.1}]
    set trunk_sensen [expr {$cmfb_x + 2.7}]
    set x_dev [expr {$cmfb_x + 4.0}]

    # diode on the rail, its gate on cmc, its drain on Metal3 east at its own height to its cascode
    place ${tag}_diode sg13_lv_nmos $x_dev [expr {$y0 + $foot}] w $diode_w l $diode_l {*}$mos
    tie_ring ${tag}_diode/S [ring_right ${tag}_diode]
    rail_taps ${tag}_diode bottom
    lassign [pin ${tag}_diode/D] xd yd
    set yg [py ${tag}_diode/G]
    via via2 $xd $yd

    # Cb: vss, cmc, vcm, outp, outn; cmc on the line that comes in from the transconductor
    set cb [expr {$cmc_y - 0.6}]
    if {$cb < [ring_top ${tag}_diode] + 0.3} {
        error "$tag: the cmc line at $cmc_y leaves no room for the vss track above the diode"
    }
    set vss $cb
    set cmc [expr {$cb + 0.6}]
    set vcm [expr {$cb + 1.2}]
    set out_p [expr {$cb + 1.8}]
    set out_n [expr {$cb + 2.4}]

    # sense row: sensep, refp, refn, sensen, each in its own well tied to its source
    set x_deg $x_dev
    set x_sense [expr {$x_deg + 15.7 - 11.34 + 0.46}]
    foreach i {0 1 2 3} {
        set name ${tag}_sense$i
        place $name sg13_lv_pmos [expr {$x_sense + 6.12 * $i}] [expr {$cb + 3.0}] \
            w $sense_w l $sense_l {*}$mos
        tie_ring $name/S [ring_right $name]
    }
    set sense_top [ring_top ${tag}_sense0]

    # Ca: sensep, refp, refn, sensen
    set ca [expr {$sense_top + 0.45}]
    set node_y [dict create sensep $ca refp [expr {$ca + 0.6}] refn [expr {$ca + 1.2}] sensen [expr {$ca + 1.8}]]

    # degeneration: degp, degn, gates on vss
    place ${tag}_deg sg13_lv_pmos $x_deg [expr {$ca + 2.4}] w $deg_w l $deg_l m 2 {*}$stack
    set deg_top [ring_top ${tag}_deg]
    set refn_top [expr {$deg_top + 0.45}]

    # bias stack: dummy, fixed1, tailsp, tailrp, bias1..4, tailrn, tailsn, fixed2, dummy
    place ${tag}_mirror sg13_lv_pmos $x_dev $y0 w $mirror_w l $mirror_l m 12 {*}$stack
    align ${tag}_mirror north $vdd_y
    set left [ring_left ${tag}_mirror]
    set right [ring_right ${tag}_mirror]
    for {set i 1} {$i < 11} {incr i} {
        tie_ring ${tag}_mirror/S$i $right
    }
    foreach i {0 11} {tie_stacked_dummy ${tag}_mirror $i $right $left}
    vwire m2 [px ${tag}_mirror/G1] [py ${tag}_mirror/G1] [py ${tag}_mirror/G10]
    rail_taps ${tag}_mirror top

    # deg ring to the stack ring, both on vdd
    set x [expr {[ring_left ${tag}_deg] + 0.6}]
    vwire m1 $x $deg_top [ring_bottom ${tag}_mirror] 0.6

    # sense row drops
    foreach i {0 1 2 3} node {sensep refp refn sensen} drain {vss cmc cmc vss} {
        drop ${tag}_sense$i/S [dict get $node_y $node]
        drop ${tag}_sense$i/D [set $drain]
    }
    drop ${tag}_sense0/G $out_p
    drop ${tag}_sense1/G $vcm
    drop ${tag}_sense2/G $vcm
    drop ${tag}_sense3/G $out_n
    foreach {i y} [list 0 [dict get $node_y refp] 1 $refn_top] {
        lassign [pin ${tag}_deg/S$i] x ys
        via via1 $x $ys
        vwire m2 $x $ys $y 0.2
        via via2 $x $y
    }
    hwire m3 $refn_top [px ${tag}_deg/S1] $trunk_refn

    # deg gates down to the vss track, between the two middle sense wells
    set xg [px ${tag}_deg/G0]
    vwire m2 $xg $vss [py ${tag}_deg/G1]
    via via2 $xg $vss

    # diode gate up to cmc
    set xg [px ${tag}_diode/G]
    vwire m2 $xg $yg $cmc 0.2
    via via2 $xg $cmc

    # tracks
    set x_vss [expr {$cmfb_x + 3.3}]
    hwire m3 $vss $x_vss [px ${tag}_sense3/D]
    set y_rail [expr {$y0 + $foot - 0.45}]
    vwire m2 $x_vss $y_rail $vss 0.2
    via via2 $x_vss $vss
    via via1 $x_vss $y_rail
    hwire m3 $cmc $trunk_cmc [px ${tag}_sense2/D]
    hwire m3 $vcm [strap vcm] [px ${tag}_sense2/G]
    hwire m3 $out_p [strap $outp] [px ${tag}_sense0/G]
    hwire m3 $out_n [strap $outn] [px ${tag}_sense3/G]
    to_strap vcm $vcm
    to_strap $outp $out_p
    to_strap $outn $out_n
    dict for {node y} $node_y {
        set x [set trunk_$node]
        set far [px ${tag}_sense[lsearch {sensep refp refn sensen} $node]/S]
        if {$node eq "refp"} {set far [px ${tag}_deg/S0]}
        hwire m3 $y $x $far
        via via3 $x $y
    }

    # stack drains and deg drains west to the trunks
    foreach {finger net} {1 cmc 2 sensep 3 refp 8 refn 9 sensen 10 cmc} {
        stub ${tag}_mirror/D$finger [set trunk_$net]
        via via3 [set trunk_$net] [py ${tag}_mirror/D$finger]
    }
    foreach {finger net} {0 sensep 1 sensen} {
        stub ${tag}_deg/D$finger [set trunk_$net]
        via via3 [set trunk_$net] [py ${tag}_deg/D$finger]
    }
    via via3 $trunk_refn $refn_top

    # bias drains onto the gate line, one of them on to the strap
    set xg [px ${tag}_mirror/G4]
    foreach finger {4 5 6 7} {
        set y [py ${tag}_mirror/D$finger]
        via12 [px ${tag}_mirror/D$finger] $y
        via via2 $xg $y
        hwire m3 $y [px ${tag}_mirror/D$finger] $xg
    }
    set y [py ${tag}_mirror/D4]
    hwire m3 $y [strap $ibias] [px ${tag}_mirror/D4]
    to_strap $ibias $y

    # trunks
    # cmc also runs up to the top dummy row, where it crosses to the band legs
    set bridge [py ${tag}_mirror/G11]
    trunk $trunk_cmc [expr {min($cmc, $cmc_y)}] $bridge
    foreach y [list $cmc $cmc_y $bridge] {via via3 $trunk_cmc $y}
    trunk $trunk_sensep [dict get $node_y sensep] [py ${tag}_mirror/D2]
    trunk $trunk_refp [dict get $node_y refp] [py ${tag}_mirror/D3]
    trunk $trunk_refn [dict get $node_y refn] [py ${tag}_mirror/D8]
    trunk $trunk_sensen [dict get $node_y sensen] [py ${tag}_mirror/D9]
    return [list $trunk_cmc $deg_top $xd $yd]
}

# band legs of a cmfb: fixed legs beside the bias stack on its rows, diode legs above the
# degeneration, their switches between, every line on a trunk east of the fixed legs
proc cmfb_bands {tag y0 vdd_y trunk_cmc deg_top ibias} {
    global stack switch mirror_w mirror_l diode_w diode_l switch_w switch_l taps band_trunk band_ends

    # fixed legs: b b a a b b b b a a b b between dummies
    set name ${tag}_fixed
    set x [expr {[lindex [bbox ${tag}_mirror] 2] + 1.5}]
    place $name sg13_lv_pmos $x $y0 w $mirror_w l $mirror_l m 14 {*}$stack
    select cell $name
    sideways
    select clear
    align $name west [expr {$x + 0.46}]
    align $name north $vdd_y
    rail_taps $name top
    set left [ring_left $name]
    set right [ring_right $name]
    for {set i 1} {$i < 13} {incr i} {tie_ring $name/S$i $left}
    foreach i {0 13} {tie_stacked_dummy $name $i $left $right}

    set trunk [dict create]
    set x [expr {$right + 1.0}]
    foreach net [list cmc fixed_a fixed_b diode_a diode_b $ibias band0 band0_n band1 band1_n dd_a dd_b] {
        dict set trunk $net $x
        set x [expr {$x + 0.6}]
    }
    set east $x
    foreach net [list $ibias band0 band0_n band1 band1_n] {
        dict lappend taps $net [dict get $trunk $net]
    }
    set ends [dict create]

    foreach i {1 2 3 4 5 6 7 8 9 10 11 12} kind {b b a a b b b b a a b b} {
        stub $name/D$i [dict get $trunk cmc]
        dict lappend ends cmc [py $name/D$i]
        gate_stub $name/G$i [dict get $trunk fixed_$kind]
        dict lappend ends fixed_$kind [py $name/G$i]
    }

    # cmc from the bias stack's trunk, across both top dummy rows
    set y [py ${tag}_mirror/G11]
    hwire m3 $y $trunk_cmc [dict get $trunk cmc]
    dict lappend ends cmc $y

    # diode legs: a b b between dummies, clear of the strap from the degeneration's ring to the bias stack's
    set name ${tag}_diodes
    place $name sg13_lv_nmos [ring_left ${tag}_mirror] $y0 w $diode_w l $diode_l m 5 {*}$stack
    select cell $name
    sideways
    select clear
    align $name west [expr {[ring_left ${tag}_mirror] + 1.6}]
    align $name south [expr {$deg_top + 1.5}]
    set left [ring_left $name]
    set right [ring_right $name]
    foreach i {1 2 3} {tie_ring $name/S$i $left}
    foreach i {0 4} {tie_stacked_dummy $name $i $left $right}
    foreach i {1 2 3} kind {a b b} {
        stub $name/D$i [dict get $trunk dd_$kind]
        dict lappend ends dd_$kind [py $name/D$i]
        gate_stub $name/G$i [dict get $trunk diode_$kind]
        dict lappend ends diode_$kind [py $name/G$i]
    }

    # the diode ring to the vss strap, on the level of its bottom dummy's gate
    set y [py $name/G0]
    rect m1 [expr {$left - 0.35}] [expr {$y - 0.2}] [expr {$left + 0.08}] [expr {$y + 0.2}]
    via12 [expr {$left - 0.15}] $y
    hwire m3 $y [strap vss] [expr {$left - 0.15}]
    to_strap vss $y

    # diode switches on the diode ring, each ring joined to it by a strap no wider than 0.3 um (M1.e):
    # diodeoff_a, diodeoff_b, diodeon_a, diodeon_b
    set low [expr {[ring_top $name] + 0.6}]
    set x $left
    foreach switch_name {diodeoff_a diodeoff_b diodeon_a diodeon_b} {
        set device ${tag}_$switch_name
        short_switch $device $x $low
        vwire m1 [expr {[ring_left $device] + 0.75}] [ring_top $name] [ring_bottom $device]
        set x [expr {$x + 3.0}]
    }
    foreach kind {a b} {switch_ring ${tag}_diodeoff_$kind}

    # tracks between the diode switches and the fixed-leg switches
    set y [expr {[ring_top ${tag}_diodeon_a] + 0.45}]
    set track [dict create]
    foreach net [list diode_a diode_b cmc band0 band0_n band1 band1_n fixed_a fixed_b $ibias] {
        dict set track $net $y
        set y [expr {$y + 0.6}]
    }
    set row ${tag}_fixsw
    place $row sg13_lv_pmos [ring_left ${tag}_fixed] [expr {$y + 0.3}] w $switch_w l $switch_l nf 4 {*}$switch
    join_gates $row 4
    foreach terminal {S0 S3} {
        vwire m1 [px $row/$terminal] [ring_top $row] [ring_bottom ${tag}_fixed]
        tie_via $row/$terminal [expr {[ring_top $row] + 0.4}]
    }

    set reach [dict create]
    foreach {kind band} {a band0 b band1} {
        set off ${tag}_diodeoff_$kind
        set on ${tag}_diodeon_$kind
        switch_up $off D [dict get $track diode_$kind]
        switch_gate $off [dict get $track ${band}_n]
        switch_up $on D [dict get $track diode_$kind]
        switch_gate $on [dict get $track $band]
        switch_up $on S [dict get $track cmc]
        foreach {device terminal net} [list $off D diode_$kind $off G ${band}_n $on D diode_$kind $on G $band $on S cmc] {
            dict lappend reach $net [px $device/$terminal]
        }
    }
    foreach {terminal net} [list D0 fixed_a G0 band0 S1 $ibias G1 band0_n D1 fixed_a \
                                D2 fixed_b G2 band1_n S2 $ibias G3 band1 D3 fixed_b] {
        drop $row/$terminal [dict get $track $net]
        dict lappend reach $net [px $row/$terminal]
    }
    dict for {net y} $track {
        hwire m3 $y [tcl::mathfunc::min {*}[dict get $reach $net]] [dict get $trunk $net]
        dict lappend ends $net $y
    }

    # the trunks are drawn once the diodes' cascodes have added their ends
    set band_trunk $trunk
    set band_ends $ends
    return [expr {$east + 0.2}]
}

# the band legs' trunks, from their lowest to their highest connection
proc band_trunks {vdd_y} {
    global taps band_trunk band_ends
    dict for {net x} $band_trunk {
        set ys [dict get $band_ends $net]
        foreach y $ys {via via3 $x $y}
        if {[dict exists $taps $net]} {
            lappend ys [m5_y $vdd_y $net]
        }
        trunk $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
}

# cascodes of the cmfb diodes and their replica, in a column east of the band legs' trunks: the cascodes on the
# vss rail beside the replica's diode-connected cascode, their tracks above, the replica's three long devices in
# series above those, and its mirror unit on the vdd rail
proc cmfb_casc {tag y0 vdd_y x0 xd yd ibias} {
    global switch mos foot dcas_w dcas_l casrep_w casrep_l rep_w rep_l mirror_w mirror_l band_trunk band_ends

    # cascodes: dummy, dcas, dcas_a, dcas_b, dcas_b, dummy
    set row ${tag}_dcas
    place $row sg13_lv_nmos [expr {$x0 + 0.46}] [expr {$y0 + $foot}] w $dcas_w l $dcas_l nf 6 {*}$switch
    foreach i {0 1 2 3 4 5} {bottom_gate $row/G$i $dcas_w}
    rail_taps $row bottom
    tie_dummy $row 0
    tie_dummy $row 5
    tie_ring $row/D0 [ring_left $row]
    tie_ring $row/D5 [ring_right $row]

    # the replica's cascode, a diode on the rail
    set cr ${tag}_casrep
    place $cr sg13_lv_nmos [expr {[ring_right $row] + 0.8}] [expr {$y0 + $foot}] w $casrep_w l $casrep_l {*}$mos
    bottom_gate $cr/G $casrep_w
    rail_taps $cr bottom
    lassign [pin $cr/D] x y
    set yg [py $cr/G]
    vwire m2 $x $y [expr {$yg + 0.145}] 0.2
    hwire m2 $yg [expr {$x - 0.1}] [px $cr/G] 0.29

    # tracks: droprep, dd_a, dd_b, cmc, vcasd
    set y [expr {max([ring_top $row], [ring_top $cr]) + 0.45}]
    set track [dict create]
    foreach net {droprep dd_a dd_b cmc vcasd} {
        dict set track $net $y
        set y [expr {$y + 0.6}]
    }
    foreach i {1 2 3 4} net {dd dd_a dd_b dd_b} {
        drop $row/D$i [dict get $track cmc]
        drop $row/G$i [dict get $track vcasd]
        if {$net ne "dd"} {drop $row/S$i [dict get $track $net]}
    }
    drop $row/S1 $yd
    hwire m3 $yd $xd [px $row/S1]
    drop $cr/G [dict get $track vcasd]
    drop $cr/S [dict get $track droprep]
    foreach {net far} [list cmc [px $row/D4] dd_a [px $row/S2] dd_b [px $row/S4]] {
        set y [dict get $track $net]
        hwire m3 $y [dict get $band_trunk $net] $far
        dict lappend band_ends $net $y
    }

    # replica's long devices: rep1 (droprep to rep1), rep2 mirrored (rep1 to rep2), rep3 (rep2 to vss)
    set y [expr {[dict get $track vcasd] + 0.9}]
    foreach i {1 2 3} {
        set name ${tag}_rep$i
        # rep3's source goes to its ring on Metal1, without a Metal2 pad under M2.d
        place $name sg13_lv_nmos [expr {$x0 + 0.46}] $y w $rep_w l $rep_l {*}$mos {*}[expr {$i == 3 ? "viasrc 0" : ""}]
        if {$i == 2} {
            select cell $name
            sideways
            select clear
            align $name west [expr {$x0 + 0.46}]
        }
        set below [expr {$i == 1 ? "$row" : "${tag}_rep[expr {$i - 1}]"}]
        vwire m1 [expr {[ring_left $name] + 3.0}] [ring_top $below] [ring_bottom $name]
        set y [expr {[ring_top $name] + 0.6}]
    }
    drop ${tag}_rep1/D [dict get $track droprep]
    vwire m2 [px ${tag}_rep1/S] [py ${tag}_rep1/S] [py ${tag}_rep2/D] 0.2
    vwire m2 [px ${tag}_rep2/S] [py ${tag}_rep2/S] [py ${tag}_rep3/D] 0.2
    tie_ring ${tag}_rep3/S [ring_right ${tag}_rep3]
    set xg [px ${tag}_rep1/G]
    vwire m2 $xg [dict get $track vcasd] [py ${tag}_rep3/G] 0.2
    via via2 $xg [dict get $track vcasd]
    set y [dict get $track droprep]
    hwire m3 $y [px ${tag}_rep1/D] [px $cr/S]

    # the replica's mirror unit on the vdd rail, its drain on the vcasd trunk at the column's east side
    set tr ${tag}_tailrep
    place $tr sg13_lv_pmos [expr {$x0 + 0.46}] $y0 w $mirror_w l $mirror_l {*}$mos
    align $tr north $vdd_y
    rail_taps $tr top
    tie_ring $tr/S [ring_right $tr]
    set x_v [expr {$x0 + 23.3}]
    stub $tr/D $x_v
    gate_stub $tr/G [dict get $band_trunk $ibias]
    dict lappend band_ends $ibias [py $tr/G]
    set y [dict get $track vcasd]
    hwire m3 $y [px $row/G1] $x_v
    foreach y [list $y [py $tr/D]] {via via3 $x_v $y}
    trunk $x_v [dict get $track vcasd] [py $tr/D]
    return [expr {$x_v + 0.5}]
}

# C_mid and mid's grounded units: 4 by 4 with columns a, a, b, b
# (gp and gn take the bottom row of the middle columns)
proc field {} {
    global field_x field_y field_pitch mim_side
    set kinds {
        {a a a a}
        {gp a a a}
        {gn b b b}
        {b b b b}
    }
    set count [dict create a 0 b 0]
    for {set column 0} {$column < 4} {incr column} {
        for {set row 0} {$row < 4} {incr row} {
            set kind [lindex $kinds $column $row]
            if {$kind in {a b}} {
                dict incr count $kind
                set name xcmid_${kind}[dict get $count $kind]
            } else {
                set name xcgnd_[string index $kind 1]
            }
            place $name cap_cmim [expr {$field_x + $column * $field_pitch}] \
                [expr {$field_y + $row * $field_pitch}] w $mim_side l $mim_side
        }
    }
}

proc field_wiring {} {
    global field_x field_y field_pitch mim_side
    set plate [expr {$mim_side + 1.2}]
    set gap [expr {$field_pitch - $plate}]
    set top [expr {$field_y + 3 * $field_pitch + $plate}]

    # bottom plates: columns 0 and 1 on mid_n, 2 and 3 on mid_p, gp and gn on vss
    foreach column {0 3} {
        set x [expr {$field_x + $column * $field_pitch + $plate / 2.0}]
        for {set row 0} {$row < 3} {incr row} {
            set y [expr {$field_y + $row * $field_pitch + $plate}]
            rect m5 [expr {$x - 5}] $y [expr {$x + 5}] [expr {$y + $gap}]
        }
    }
    foreach column {0 2} {
        set x [expr {$field_x + $column * $field_pitch + $plate}]
        for {set row 1} {$row < 4} {incr row} {
            set y [expr {$field_y + $row * $field_pitch + $plate / 2.0}]
            rect m5 $x [expr {$y - 5}] [expr {$x + $gap}] [expr {$y + 5}]
        }
    }
    set x [expr {$field_x + $field_pitch + $plate}]
    set y [expr {$field_y + $plate / 2.0}]
    rect m5 $x [expr {$y - 5}] [expr {$x + $gap}] [expr {$y + 5}]

    # Metal5 lines under the field, from the straps
    set line [dict create mid_n 9.25 vss 6.75 mid_p 4.25]

    # top plates: a column strap each, south for mid_p, north for mid_n
    set y [dict get $line mid_p]
    foreach column {0 1} {
        set x [expr {$field_x + $column * $field_pitch + $plate / 2.0}]
        rect m6 [expr {$x - 2}] [expr {$y - 1}] [expr {$x + 2}] [expr {$top - 15}]
        topvia $x $y
    }
    foreach column {2 3} {
        set x [expr {$field_x + $column * $field_pitch + $plate / 2.0}]
        rect m6 [expr {$x - 2}] [expr {$field_y + 15}] [expr {$x + 2}] [expr {$top + 4.2}]
    }
    set north [expr {$top + 3.2}]
    set x0 [expr {$field_x + 5}]
    rect m6 [expr {$x0 - 1}] [expr {$north - 1}] [expr {$field_x + 3 * $field_pitch + $plate / 2.0 + 2}] [expr {$north + 1}]
    rect m5 [expr {$x0 - 1.5}] [expr {$top - 1}] [expr {$x0 + 1.5}] [expr {$north + 1}]
    topvia $x0 $north

    # bottom plates down to their lines: mid_n from column 0, vss between gp and gn, mid_p from column 3
    set tab [dict create mid_n $x0 vss [expr {$field_x + $field_pitch + $plate + $gap / 2.0}] \
        mid_p [expr {$field_x + 3 * $field_pitch + $plate - 5}]]
    dict for {net y} $line {
        set x [dict get $tab $net]
        rect m5 [expr {$x - 1.5}] [expr {$y - 0.75}] [expr {$x + 1.5}] [expr {$field_y + 1}]
        set x_strap [strap $net]
        hwire m5 $y [expr {$x_strap - 0.5}] [expr {$x + 1.5}] 1.5
        via via4 $x_strap $y
        rect via4 [expr {$x_strap - 0.1}] [expr {$y - 0.6}] [expr {$x_strap + 0.1}] [expr {$y + 0.6}]
    }
}

# Metal1 rails 0.45 um outside the rings at the foot and head of each half, joined to
# them by narrow taps: a rail merged along a ring would make it a wide line, and M1.e
# then wants 0.22 um to the gate contacts, which lie 0.21 um inside the ring
proc rails {y0 vdd_y west east} {
    global foot
    foreach {net y} [list vss [expr {$y0 + $foot - 0.45}] vdd [expr {$vdd_y + 0.45}]] {
        hwire m1 $y $west $east
        set x [strap $net]
        rect m1 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rail_via $x $y
        to_strap $net $y
    }
}

proc rail_taps {name side} {
    lassign [bbox $name] x1 y1 x2 y2
    if {$side eq "bottom"} {
        set y [expr {$y1 + 0.46}]
        set y_rail [expr {$y - 0.45}]
    } else {
        set y [expr {$y2 - 0.46}]
        set y_rail [expr {$y + 0.45}]
    }
    for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.9} {set x [expr {$x + 2.0}]} {
        vwire m1 $x $y $y_rail 0.28
    }
}

# one half: sections b and a, the main section, the bus, the cmfb and its band legs
proc half {tag y0 inp inn outp outn ibias sensep sensen cbias} {
    global line taps shared_west cmc_far gm_x foot diode_w
    set line [dict create cmc_y [expr {$y0 + $foot + 1.68 + $diode_w - 1.0 + 1.8}]]
    set taps [dict create]
    unset -nocomplain shared_west cmc_far

    set x [section ${tag}_b 2 $y0 0.0 band1 band1_n $ibias]
    set x [section ${tag}_a 1 $y0 [expr {$x + 1.0}] band0 band0_n $ibias]
    set gm_x [expr {$x + 1.0}]
    place_bus $gm_x
    lassign [gm $tag $y0 $inp $inn $outp $outn $ibias] vdd_y cmc_y
    lassign [cmfb cm_$tag $y0 $vdd_y $cmc_y $sensep $sensen $cbias] trunk_cmc deg_top xd yd
    set east [cmfb_bands cm_$tag $y0 $vdd_y $trunk_cmc $deg_top $cbias]
    set east [cmfb_casc cm_$tag $y0 $vdd_y [expr {$east + 1.0}] $xd $yd $cbias]
    band_trunks $vdd_y
    hwire m3 $cmc_y $cmc_far $trunk_cmc
    rails $y0 $vdd_y 0.0 $east
    m5_lines $vdd_y
    return [list $vdd_y $east]
}

proc build {} {
    global straps strap_top field_x
    drc off
    cellname create gyrator_build
    load gyrator_build

    # forward half: in to mid; backward half: mid to in, polarity crossed
    lassign [half fwd 0.0 in_p in_n mid_p mid_n ib_fwd smid_p smid_n cb_fwd] vdd_y east
    half back [expr {$vdd_y + 0.68}] mid_n mid_p in_p in_n ib_back sin_p sin_n cb_back

    set field_x [expr {$east + 2.0}]
    field
    field_wiring

    # straps from the foot, where the port is labelled, to the last connection
    dict for {net x} $straps {
        set width [expr {$net in {vdd vss} ? 1.0 : 0.3}]
        set top [expr {[dict get $strap_top $net] + 0.6}]
        vwire m4 $x 0.0 $top $width
        box [um [expr {$x - 0.1}]] [um 0.2] [um [expr {$x + 0.1}]] [um 0.4]
        label $net c m4
        port make
    }

    select top cell
    flatten -nolabels -dotoplabels gyrator
    load gyrator
    gds write $::output
    if {[feedback count] > 0} {
        error "Magic reported [feedback count] problems while writing $::output"
    }
}

if {[catch build message]} {
    puts stderr "gyrator.tcl: $message"
    exit 1
}
quit -noprompt
