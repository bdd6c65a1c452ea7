set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]

namespace eval ngc {
    namespace path {::tcl::mathop ::tcl::mathfunc ::draw}

    # outer margins: half the met3 space between abutting caps, and enough above and below
    # a cap that a vertically abutted cell keeps capm 1.34 um from its met3 (capm.11)
    variable edge_x 0.3
    variable edge_y 0.6
    # half-width of the middle column that holds the two top-plate islands, plus the
    # 1.34 um that capm keeps from unrelated met3
    variable island_gap 2.45
    variable keys {pair_w pair_l tail_w tail_l load_w load_l cc_w cc_l rb_w rb_l tie_w tie_l swn_w swn_l swp_w swp_l}
    variable counts {pair_m tail_m load_m cc_m rb_m tie_m sw_m}
    # the internal nets, top to bottom in the group band: gp and gn at its two ends
    variable group_nets {gp src tailg loadg enb en gn}
}

# floorplan, bottom to top, with x = 0 the axis of the pair (the p side, gp and XC1, left):
# the vss rail over a p-tap strip; the tail in the middle and the enable logic in one row on
# the left; a p-tap strip; the pair, interdigitated ABBA, with its gate rails below and its
# met2 tracks over it (src, vbg, vbn, vgndp, vss, vgndn, vbp); the VGND band, five met2
# rails vss vgndp vss vgndn vss over a vss met1 plate; the loads, interdigitated, under the
# met2 tracks ready vdd vgndp vss vgndn vdd; the vdd rail over an n-tap strip. XRB1 and XRB2
# sit beside the pair in n-wells of their own tied to vbg, XTIE1 and XTIE2 below them in the
# same wells. XC1 (left) and XC2 (right) cover the
# devices on met3, capm and met4; their top plates reach the gate rails through islands in
# the middle column and their bottom plates reach the band through via2 outside capm.
# Below the vss rail, the group band holds one met1 track for each internal net (src,
# tailg, loadg, enb, en, gp, gn), each ending short of both edges: units of one group are
# joined there by the array, so that their devices are parallel.

# where two band tracks trade places at x: the net on ya left of x goes to yb on met2 at
# x, the net on yb left of x comes to ya on li 0.45 um either side of x, under the other's
# met1
proc ngc::swap {x ya yb} {
    via1 $x $ya h
    vwire m2 $x $ya $yb $::draw::track_w
    via1 $x $yb h
    set xb [- $x 0.45]
    set xa [+ $x 0.45]
    mcon $xb $yb
    vwire li $xb $yb $ya 0.17
    hwire li [- $xb 0.085] $xa $ya 0.17
    mcon $xa $ya
}

proc ngc::build {P {mode unit}} {
    if {$mode ni {unit dummy}} {error "ngc::build: mode $mode is neither unit nor dummy"}
    set unit [expr {$mode eq "unit"}]
    variable group_nets
    foreach v {track_pitch track_w rail_pitch rail_w band_pitch supply_w} {
        namespace upvar ::draw $v $v
    }
    variable edge_x
    variable edge_y
    variable island_gap
    dict with P {}
    foreach k {cc_m rb_m tie_m sw_m} {
        if {[dict get $P $k] != 1} {error "$k = [dict get $P $k]: a unit draws one of each"}
    }

    # device geometry before placement, to stack the bands.
    set gT [mos_geom nfet $tail_w $tail_l $tail_m]
    set gP [mos_geom nfet $pair_w $pair_l [* 2 $pair_m]]
    set gL [mos_geom pfet $load_w $load_l [* 2 $load_m]]
    set gEn [mos_geom nfet $swn_w $swn_l 1]
    set gEp [mos_geom pfet $swp_w $swp_l 1]

    # bands from the bottom: each offset keeps met1, li, poly and wells of neighbouring rows
    # apart. The stack is then centred in the cell, whose height is the taller of the stack
    # and the caps.
    set nE 6
    set hzE [zone_hz [max $swn_w $swp_w] $nE]
    set padE [max [dict get $gEn pad_y] [dict get $gEp pad_y]]
    set railE1 [max [+ $padE 0.35] [+ $hzE 0.14 [/ $rail_w 2.0]]]
    set hzT [zone_hz $tail_w 2]
    set railT1 [max [+ [dict get $gT pad_y] 0.35] [+ $hzT 0.14 [/ $rail_w 2.0]]]
    # tracks over the pair: src vbg vbn vgndp vss vgndn vbp; over the loads: ready vdd vgndp
    # vss vgndn vdd
    set nP 7
    set nL 6
    set hzP [zone_hz $pair_w $nP]
    set railP1 [max [+ [dict get $gP pad_y] 0.35] [+ $hzP 0.14 [/ $rail_w 2.0]]]
    set railP2 [+ $railP1 $rail_pitch]
    set hzL [zone_hz $load_w $nL]
    set railL1 [max [+ [dict get $gL pad_y] 0.35] [+ $hzL 0.14 [/ $rail_w 2.0]]]

    # bottom: the lowest gate rail of the tail and of the enable row clear the vss rail
    set yT0 [max [+ $supply_w 0.14 $railT1 [/ $rail_w 2.0]] \
                 [+ $supply_w 0.14 $railE1 $rail_pitch [/ $rail_w 2.0]]]
    # pair above the tail, a p-tap strip between them so that no n-diffusion of the pair
    # lies 15 um from a tap (LU.2) however tall the cell: the strip's li and met1 clear the
    # tail's contacts and stripes, the pair's gate rails clear the strip
    # (poly contact to p+ tap 0.235 um: licon.9 + psdm.5a)
    set tapT [max [+ [dict get $gT pad_y] 0.085 0.28 0.085] [+ $hzT 0.14 0.13]]
    set dTP [+ $tapT 0.4 $railP2]
    # the VGND band above the pair: its lowest rail one pitch above the pair's top track, its
    # plate 0.14 um above the pair's stripes; the loads above the band likewise
    set bandP [max [expr {($nP + 1) * 0.5 * $track_pitch}] [+ $hzP 0.14 0.17]]
    set bandL [+ [* 4 $band_pitch] [max [expr {($nL + 1) * 0.5 * $track_pitch}] [+ 0.17 0.14 $hzL]]]
    # loads above the pair: their n-well 0.34 from the pair's n-diffusion
    set dPL [max [+ [/ $pair_w 2.0] 0.34 [dict get $gL well_y]] \
                 [+ [dict get $gP poly_y] 0.21 [dict get $gL poly_y]] \
                 [+ [dict get $gP pad_y] 0.085 0.17 0.085 [dict get $gL pad_y]] \
                 [+ $hzP 0.14 $hzL]]
    set dPL [max [+ $dPL 0.1] [+ $bandP $bandL]]
    set top_off [+ $railL1 [/ $rail_w 2.0] 0.14 $supply_w]
    set h_stack [+ $yT0 $dTP $dPL $top_off]
    set h_cap [+ $cc_l 0.4 [* 2 $edge_y]]
    set H [q [max $h_stack $h_cap]]
    set dy [q [/ [- $H $h_stack] 2.0]]
    set yT [q [+ $yT0 $dy]]
    set yP [q [+ $yT $dTP]]
    set yL [q [+ $yP $dPL]]
    set yB [q [+ $yP $bandP]]
    set yE $yT
    set yC [q [/ $H 2.0]]

    # x plan
    set xsrc [+ $island_gap -0.25]
    set pair_hw [row_hw nfet $pair_w $pair_l [* 2 $pair_m]]
    set tail_hw [row_hw nfet $tail_w $tail_l $tail_m]
    set load_hw [row_hw pfet $load_w $load_l [* 2 $load_m]]
    set core_hw [max $pair_hw $load_hw]
    # XRB: pfet with its guard ring (n-tap) drawn by the generator; ring centre lines gx, gy
    set rb_fw [+ $rb_l 0.58]
    set rb_gx [+ $rb_fw 0.68 0.17]
    set rb_gy [+ [* 2 [+ [/ $rb_w 2.0] 0.32 0.165]] 0.52 0.17]
    set rb_well_x [+ [/ $rb_gx 2.0] 0.265]
    set rb_coff [+ [/ $rb_l 2.0] 0.145]
    set xrb [q [+ [max $pair_hw $tail_hw] 0.45 $rb_well_x]]
    # vertical links of the enable row (met1 up, tailg on met2 down), left of XRB1's well
    set xl [q [- [+ $xrb $rb_well_x 1.3]]]
    set xt [q [+ $xl 0.6]]
    set xvbn [q [- $xl 0.6]]
    set xvbp [q [- $xl 1.2]]
    set xtap [q [- $xl 2.0]]
    # VGND links from the rows to the band, outside both rows; on the left they share the
    # height between the pair and the loads with the enable row's links, so they keep
    # 0.6 um from them
    set xlink [q [+ $core_hw 0.5]]
    while {[lsearch -exact [lmap c [list $xl $xvbn $xvbp $xtap] {
               expr {abs($xlink + $c) < 0.6}}] 1] >= 0} {
        set xlink [q [+ $xlink 0.05]]
    }
    # enable row, right to left from the tap: 4 pfets, gap, 4 nfets
    set dEp [+ [* 2 [dict get $gEp diff_hw]] 0.6]
    set dEn [+ [* 2 [dict get $gEn diff_hw]] 0.6]
    set xp_right [- $xtap 0.5 [dict get $gEp diff_hw]]
    set xp_c [- $xp_right [* 1.5 $dEp]]
    set xn_right [- $xp_right [* 3 $dEp] [dict get $gEp diff_hw] 1.2 [dict get $gEn diff_hw]]
    set xn_c [- $xn_right [* 1.5 $dEn]]
    set xE_left [- $xn_right [* 3 $dEn] [dict get $gEn diff_hw]]

    # the caps stay symmetric about x = 0; the enable row may push the left edge further.
    set half_cap [+ $island_gap $cc_w 1.66 $edge_x]
    # vdd for the enable row crosses the band outside the loads' row, whose bottom gate
    # contacts fill the li there: at the tap when it lies outside, else further out, reached
    # by a met2 jog one pitch above the enable row's tracks
    set xv $xtap
    if {abs($xtap) < $load_hw + 0.4} {
        set xv [q [- [+ $xlink 0.6]]]
        while {[lsearch -exact [lmap c [list $xl $xvbn $xvbp $xtap] {
                   expr {abs($xv - $c) < 0.6}}] 1] >= 0} {
            set xv [q [- $xv 0.05]]
        }
    }
    # ready crosses the band on both sides outside the loads' row, whose bottom gate contacts
    # fill the li there, and 0.6 um beyond the other crossings
    set xready [q [+ [max $xlink [- $xv]] 0.6]]
    set x0 [q [- [max $half_cap [+ [- $xE_left] 0.8] [+ $xrb $rb_well_x 0.5] [+ $xlink 0.9] \
                      [- 0.9 $xv] [+ $xready 0.9]]]]
    set x1 [q [max $half_cap [+ $xrb $rb_well_x 0.5] [+ $xlink 0.9] [+ $xready 0.9]]]
    # vss ties at both edges, met1 from the bottom rail up through the band
    set xtie0 [+ $x0 0.3]
    set xtie1 [- $x1 0.3]

    # supplies: vss rail over a p-tap strip, vdd rail over an n-tap strip in the n-well
    hwire m1 $x0 $x1 [/ $supply_w 2.0] $supply_w
    tap_strip psub [+ $x0 0.6] [- $x1 0.6] [/ $supply_w 2.0]
    hwire m1 $x0 $x1 [- $H [/ $supply_w 2.0]] $supply_w
    tap_strip nsub [+ $x0 0.6] [- $x1 0.6] [- $H [/ $supply_w 2.0]]
    rect nwell $x0 [- $yL [dict get $gL well_y]] $x1 $H

    # group band below the vss rail: one met1 track a net, 0.1 um short of each edge; a
    # dummy keeps the band's room but no metal, which would float
    set gb [dict create]
    set k 0
    foreach net $group_nets {
        set y [expr {-0.14 - $rail_w / 2.0 - $k * $rail_pitch}]
        dict set gb $net $y
        if {$unit && $net ni {gp gn}} {hwire m1 [+ $x0 0.1] [- $x1 0.1] $y $rail_w}
        incr k
    }
    set ybot [q [- $y [/ $rail_w 2.0] 0.07]]
    # gp and gn trade the band's two outer tracks between xswap0 and xswap1, half the
    # band's length, so that each gate runs beside the vss rail and src for half its length
    # and beside en for the other half; they keep their own tracks at both edges
    set xswap1 0.0
    set xswap0 [q [- $xswap1 [/ [- $x1 $x0 0.2] 2.0]]]
    if {$unit} {
        set ytop [dict get $gb gp]
        set ylow [dict get $gb gn]
        # each swap leaves a 0.14 um gap in each track, as swap draws it; the net on the
        # lowest track takes met2 there, so that gn climbs on met2 at xswap0 and gp at xswap1
        foreach y [list $ylow $ytop] d {0.165 -0.305} {
            set xa [+ $x0 0.1]
            foreach x [list $xswap0 $xswap1] {
                hwire m1 $xa [+ $x $d] $y $rail_w
                set xa [+ $x $d 0.14]
            }
            hwire m1 $xa [- $x1 0.1] $y $rail_w
        }
        foreach x [list $xswap0 $xswap1] {swap $x $ylow $ytop}
    }

    # tail: diffusions vss src vss ..., vss at the ends
    set dn {}
    for {set j 0} {$j <= $tail_m} {incr j} {lappend dn [expr {$j % 2 ? "src" : "vss"}]}
    set gn {}
    for {set i 0} {$i < $tail_m} {incr i} {lappend gn tailg}
    set T [mos_row nfet $tail_w $tail_l $dn $gn 0 $yT]
    set tT [row_tracks T {vss src} [dict create src [list [- $xsrc] $xsrc]]]
    # the gate rail runs from xt on the left to past gn's link on the right, so that the
    # links of gp and gn both cross it
    set rT [row_gates T bottom {tailg} [dict create tailg [list $xt 3.4]]]
    foreach x [xs_of $T vss stripes] {
        vwire m2 $x [/ $supply_w 2.0] [dict get $tT vss] $track_w
        via1 $x [/ $supply_w 2.0]
    }
    if {!$unit} {
        # shorted: the gate rail onto the vss rail, src onto the vss track
        rect m1 -0.2 [/ $supply_w 2.0] 0.2 [dict get $rT tailg]
        set xb [+ [min {*}[xs_of $T vss stripes]] 0.3]
        rect m2 [- $xb 0.16] [dict get $tT vss] [+ $xb 0.16] [dict get $tT src]
    }
    # the p-tap strip above the tail, on the tail's vss stripes
    set ytap [q [+ $yT $tapT]]
    set tap_hw [max $pair_hw $tail_hw]
    tap_strip psub [- 0.3 $tap_hw] [- $tap_hw 0.3] $ytap
    hwire m1 [- $tap_hw] $tap_hw $ytap $rail_w
    foreach x [xs_of $T vss stripes] {
        vwire m1 $x [+ $yT $hzT -0.1] $ytap 0.23
    }

    # pair: ABBA, A = XMP1 (vgndp, gp), B = XMP2 (vgndn, gn), common source src
    set nfp [* 2 $pair_m]
    set dn {}
    for {set j 0} {$j <= $nfp} {incr j} {
        if {$j % 2} {lappend dn src} else {lappend dn [expr {($j / 2) % 2 ? "vgndn" : "vgndp"}]}
    }
    set gn {}
    for {set i 0} {$i < $nfp} {incr i} {
        set d [expr {$i % 2 ? $i + 1 : $i}]
        lappend gn [expr {($d / 2) % 2 ? "gn" : "gp"}]
    }
    set Pr [mos_row nfet $pair_w $pair_l $dn $gn 0 $yP]
    set full [list $x0 $x1]
    # src lowest, where its links from the tail arrive; the drains' local tracks on either
    # side of a vss rail, each with a bias rail on its other side, so that both see the same
    set tP [row_tracks Pr {src vbg vbn vgndp vss vgndn vbp} \
        [dict create src [list [- $xsrc] $xsrc] vgndp [list [- $xlink]] vgndn [list $xlink]] \
        [dict create vbg $full vbn $full vss $full vbp $full]]
    set rP [row_gates Pr bottom {gp gn} [dict create \
        gp [list [- [+ [- $xrb] $rb_coff] 0.1] -1.3] gn [list [+ [- $xrb $rb_coff] 0.1] 1.3]]]
    foreach x [list [- $xsrc] $xsrc] {
        vwire m2 $x [dict get $tT src] [dict get $tP src] 0.4
    }
    if {$unit} {
        # gp, gn and src down to the group band, outside the tail's tracks; gp and gn both
        # to its lowest track, which each holds where its link lands. src leaves the tail's
        # track just right of its vss track, as far from gn's link as it can.
        set xsb [q [+ [max {*}[xs_of $T vss stripes]] 0.75]]
        if {$xsb > 2.8 - 0.6} {error "the src link at $xsb um crowds gn's link"}
        foreach x [list -2.8 2.8 $xsb] to [list $ylow $ylow [dict get $gb src]] \
            from [list [dict get $rP gp] [dict get $rP gn] [dict get $tT src]] {
            vwire m2 $x $to $from $track_w
            via1 $x $to h
        }
        # vss shields outside both gate links: gp's would otherwise face the enable row's
        # links on the left, which gn's has no match for
        foreach x {-3.5 3.5} {
            vwire m2 $x [- [dict get $gb tailg] 0.3] [- [dict get $tP src] 0.5] $track_w
            via1 $x [/ $supply_w 2.0]
        }
        foreach net {gp gn} x {-2.8 2.8} {via1 $x [dict get $rP $net] h}
    } else {
        # shorted: both gate rails onto the p-tap strip, each drain track onto its vss neighbour
        rect m1 -0.2 $ytap 0.2 [dict get $rP gp]
        foreach net {vgndp vgndn} {
            set xb [lindex [lsort -real [xs_of $Pr $net stripes]] 0]
            rect m2 [- $xb 0.16] [min [dict get $tP $net] [dict get $tP vss]] \
                [+ $xb 0.16] [max [dict get $tP $net] [dict get $tP vss]]
        }
    }

    # loads: D_p S D_n S ..., S = vdd
    set nfl [* 2 $load_m]
    set dn {}
    for {set j 0} {$j <= $nfl} {incr j} {
        if {$j % 2} {lappend dn vdd} else {lappend dn [expr {($j / 2) % 2 ? "vgndn" : "vgndp"}]}
    }
    set gn {}
    for {set i 0} {$i < $nfl} {incr i} {lappend gn loadg}
    set Lr [mos_row pfet $load_w $load_l $dn $gn 0 $yL]
    # the drains' tracks on either side of a vss rail, vdd outside, as over the pair; ready
    # below them all, where no vdd link from the rail above crosses it
    set tL [row_tracks Lr {ready vdd vgndp vss vgndn vdd} \
        [dict create vgndp [list [- $xlink]] vgndn [list $xlink]] [dict create ready $full vss $full]]
    set yLvdd [- [dict get $tL vgndp] $track_pitch]
    # the bias tracks that run through the cell, which the array takes to its trunks
    set bias [dict create]
    foreach net {vbg vbn vbp} {dict set bias $net [dict get $tP $net]}
    dict set bias ready [dict get $tL ready]
    set rL [row_gates Lr top {loadg} [dict create loadg [list $xl]]]
    foreach x [xs_of $Lr vdd stripes] {
        vwire m2 $x [dict get $tL vdd] [- $H [/ $supply_w 2.0]] $track_w
        via1 $x [- $H [/ $supply_w 2.0]]
    }
    if {!$unit} {
        # shorted: the gate rail onto the vdd rail, each drain track onto its vdd neighbour
        rect m1 -0.2 [dict get $rL loadg] 0.2 [- $H [/ $supply_w 2.0]]
        foreach net {vgndp vgndn} vdd_y [list [- [dict get $tL vgndp] $track_pitch] [+ [dict get $tL vgndn] $track_pitch]] {
            set xb [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : 1}}}} \
                [xs_of $Lr $net stripes]] 0]
            rect m2 [- $xb 0.16] [min [dict get $tL $net] $vdd_y] [+ $xb 0.16] [max [dict get $tL $net] $vdd_y]
        }
    }

    # the VGND band between the pair and the loads, both VGND nets shielded by vss on
    # both sides and below. Each VGND rail takes the drains of the row
    # beside it through its notch, vgndp the pair's at -xlink, vgndn the loads' at +xlink,
    # and the other row's on li under the plate into the same notch.
    set tB [vgnd_band $x0 $x1 $yB [- $xlink] $xlink]
    set yBlo [dict get $tB below]
    set yBhi [dict get $tB above]
    set xp [- $xlink]
    set xn $xlink
    if {$unit} {
    vwire m1 $xp [dict get $tP vgndp] [dict get $tB vgndp] $rail_w
    via1 $xp [dict get $tP vgndp]
    via1 $xp [dict get $tB vgndp]
    vwire m1 $xp $yBhi [dict get $tL vgndp] $rail_w
    via1 $xp [dict get $tL vgndp]
    li_cross $xp [dict get $tB vgndp] $yBhi
    vwire m1 $xn [dict get $tB vgndn] [dict get $tL vgndn] $rail_w
    via1 $xn [dict get $tL vgndn]
    via1 $xn [dict get $tB vgndn]
    vwire m1 $xn [dict get $tP vgndn] $yBlo $rail_w
    via1 $xn [dict get $tP vgndn]
    li_cross $xn $yBlo [dict get $tB vgndn]
    }
    # the band's vss: ties at both edges from the bottom rail, through the plate, to the
    # vss rails over the pair and over the loads
    foreach x [list $xtie0 $xtie1] {
        vwire m1 $x [/ $supply_w 2.0] [dict get $tL vss] $rail_w
        via1 $x [dict get $tP vss]
        via1 $x [dict get $tL vss]
    }

    # gate bias devices: drain to the pair's gate rail, gate, source and ring to vbg
    foreach side {-1 1} net {gp gn} {
        set x [* $side $xrb]
        set y [dict get $rP $net]
        # the drain faces the pair, where the gate rail ends on it
        mos_row pfet $rb_w $rb_l [expr {$side < 0 ? [list vbg $net] : [list $net vbg]}] \
            [list vbg] $x $y 1
        set xs [+ $x [* $side $rb_coff]]
        set xr [+ $x [* $side [/ $rb_gx 2.0]]]
        set padr [+ [/ $rb_w 2.0] 0.32]
        # source stripe to the ring, gate contacts to the ring, all li
        rect li $xs [- $y 0.085] $xr [+ $y 0.085]
        vwire li $x [+ $y $padr] [+ $y [/ $rb_gy 2.0]] 0.17
        vwire li $x [- $y $padr] [- $y [/ $rb_gy 2.0]] 0.17
        mcon $xr $y v
        # a dummy's device ends on vss with its drain, so its well and gate do too
        set to [dict get $tP [expr {$unit ? "vbg" : "vss"}]]
        vwire m1 $xr $y $to $rail_w
        via1 $xr $to
    }

    # start-up ties below XRB1 and XRB2, in their wells: drain under the XRB's drain and up to
    # the same gate rail, source onto the ring's vbg link, gate to ready. The tie's poly keeps
    # 0.26 um from the ring, as the generator keeps XRB's own.
    set gTie [mos_geom pfet $tie_w $tie_l 1]
    set tie_coff [dict get $gTie coff]
    foreach side {-1 1} net {gp gn} {
        set xR [* $side $xrb]
        set yR [dict get $rP $net]
        set xd [- $xR [* $side $rb_coff]]
        set xTie [+ $xd [* $side $tie_coff]]
        set xs [+ $xTie [* $side $tie_coff]]
        set yTie [- $yR [/ $rb_gy 2.0] 0.085 0.26 [dict get $gTie poly_y]]
        mos_row pfet $tie_w $tie_l [expr {$side < 0 ? [list vbg $net] : [list $net vbg]}] \
            [list ready] $xTie $yTie
        rect nwell [- $xR $rb_well_x] [- $yTie [/ $tie_w 2.0] 0.18] [+ $xR $rb_well_x] $yR
        vwire m1 $xd $yTie $yR $rail_w
        set xr [+ $xR [* $side [/ $rb_gx 2.0]]]
        vwire m1 $xr $yTie $yR $rail_w
        hwire m1 $xr $xs $yTie $rail_w
        # gate: from the bottom contact out past the well, on met2 at the gate rail's height to
        # the band crossing, on li under the band and up to ready; a dummy's ends on its vss
        # track
        set yg [- $yTie [dict get $gTie pad_y]]
        set xg [q [+ $xR [* $side [+ $rb_well_x 0.4]]]]
        mcon $xTie $yg
        hwire m1 $xTie $xg $yg $rail_w
        if {$unit} {
            set xc [* $side $xready]
            vwire m1 $xg $yg $yR $rail_w
            via1 $xg $yR
            hwire m2 $xg $xc $yR $track_w
            via1 $xc $yR
            vwire m1 $xc $yR $yBlo $rail_w
            li_cross $xc $yBlo $yBhi
            vwire m1 $xc $yBhi [dict get $tL ready] $rail_w
            via1 $xc [dict get $tL ready]
        } else {
            vwire m1 $xg $yg [dict get $tP vss] $rail_w
            via1 $xg [dict get $tP vss]
        }
    }

    # top-plate islands in the middle: gate rail, via1, met2, via2, met3, via3, met4
    foreach side {-1 1} net {gp gn} {
        set y [dict get $rP $net]
        set xa [* $side 1.3]
        set xb [* $side 0.85]
        set xc [* $side 0.4]
        via1 $xa $y h
        hwire m2 $xa $xb $y 0.37
        via2 $xb $y
        rect m3 [* $side 1.05] [- $y 0.25] [* $side 0.2] [+ $y 0.25]
        via3 $xc $y
    }

    # caps: XC1 mirrored on the left (bottom contact outward), XC2 on the right.
    # The generator draws capm offset by -0.73 um in its cell: the bottom plate reaches
    # 0.2 um past capm on three sides and 1.66 um on the contact side.
    set cap [cap_cell $cc_w $cc_l]
    set cx0 [- -0.73 [/ $cc_w 2.0]]
    set xcap [- $island_gap $cx0]
    place $cap [- $xcap] $yC h
    place $cap $xcap $yC
    foreach side {-1 1} net {gp gn} bot {vgndn vgndp} {
        set y [dict get $rP $net]
        set xc [* $side 0.4]
        set xin [* $side [+ $island_gap 0.7]]
        set yt [max [min $yC [- [+ $yC [/ $cc_l 2.0]] 0.6]] [+ [- $yC [/ $cc_l 2.0]] 0.6]]
        hwire m4 $xin [* $side 0.2] $yt 0.4
        vwire m4 $xc $yt $y 0.4
        # bottom plate onto its VGND rail, in the plate's margin outside capm; the met3
        # reaches the rail when a small cap leaves it below or above the plate
        set xb [* $side [+ $island_gap $cc_w 0.6]]
        if {!$unit} {set bot vss_mid}
        via2 $xb [dict get $tB $bot]
        vwire m3 $xb [dict get $tB $bot] $yC 0.6
    }

    if {!$unit} {
        foreach {net layer x y} [list \
            vss m1 [+ $x0 0.3] [/ $supply_w 2.0] \
            vdd m1 [+ $x0 0.3] [- $H [/ $supply_w 2.0]]] {
            box values [um $x] [um $y] [um $x] [um $y]
            label $net c $layer
        }
        return [dict create x0 $x0 x1 $x1 width [- $x1 $x0] height [- $H $ybot] H $H ybot $ybot \
            band $gb tB $tB bias $bias]
    }

    # enable logic: one row, 4 nfets then 4 pfets and the n-well tap
    # nfets: TGLN (vbp|loadg, en) TGTN (vbn|tailg, en) PDT (tailg|vss, enb) INVN (vss|enb, en)
    # pfets: INVP (enb|vdd, en) PUL (vdd|loadg, en) TGLP (loadg|vbp, enb) TGTP (vbn|tailg, enb)
    set En [mos_row nfet $swn_w $swn_l {vbp loadg vbn tailg tailg vss vss enb} \
        {en en enb en} $xn_c $yE 0 1]
    set Ep [mos_row pfet $swp_w $swp_l {enb vdd vdd loadg loadg vbp vbn tailg} \
        {en en enb enb} $xp_c $yE 0 1]
    set E [dict create w [max $swn_w $swp_w] yc $yE pad_y $padE \
        stripes [concat [dict get $En stripes] [dict get $Ep stripes] [list [list $xtap vdd]]] \
        gates [concat [dict get $En gates] [dict get $Ep gates]]]
    set xenb [q [- $xp_right [* 3 $dEp] [dict get $gEp diff_hw] 0.6]]
    set tE [row_tracks E {{vss vdd} enb tailg vbn vbp loadg} [dict create \
        enb [list $xenb] tailg [list $xt] vbn [list $xvbn] vbp [list $xvbp] loadg [list $xl]]]
    set rE [row_gates E bottom {enb en} [dict create enb [list $xenb]]]
    # n-well of the pfets with its tap, which also takes vdd from the loads' lower vdd track
    set tap_h [max 0.51 [- [* 2 [dict get $gEp pad_y]] 0.6]]
    set well_h [max [dict get $gEp well_y] [+ [/ $tap_h 2.0] 0.12 0.18]]
    rect nwell [- $xp_right [* 3 $dEp] [dict get $gEp diff_hw] 0.3] [- $yE $well_h] \
        [+ $xtap 0.4] [+ $yE $well_h]
    tap_post nsub $xtap $yE $tap_h
    # the jog's vias clear the enable row's stripes, its met2 the row's top track
    set yjog [q [max [expr {$yE + ($nE + 1) * 0.5 * $track_pitch}] [+ $yE $hzE 0.14 0.165]]]
    if {$yjog + $track_pitch > [dict get $rP gp]} {error "no room for ready's jog above the enable row"}
    if {$xv != $xtap} {
        if {$yjog + $track_pitch > [dict get $tP vbg]} {error "no room for the vdd jog below the pair's tracks"}
        vwire m1 $xtap [- $yE $hzE] $yjog $rail_w
        via1 $xtap $yjog
        hwire m2 $xtap $xv $yjog $track_w
        via1 $xv $yjog
        vwire m1 $xv $yjog $yBlo $rail_w
    } else {
        vwire m1 $xtap [- $yE $hzE] $yBlo $rail_w
    }
    li_cross $xv $yBlo $yBhi
    vwire m1 $xv $yBhi $yLvdd $rail_w
    via1 $xv $yLvdd
    hwire m2 $xv [min {*}[xs_of $Lr vdd stripes]] $yLvdd $track_w
    # enb: the inverter's drains to the gate rail
    vwire m1 $xenb [dict get $rE enb] [dict get $tE enb] $rail_w
    via1 $xenb [dict get $tE enb]
    # vss down to the rail
    foreach x [xs_of $E vss stripes] {
        vwire m2 $x [/ $supply_w 2.0] [dict get $tE vss] $track_w
        via1 $x [/ $supply_w 2.0]
    }
    # tailg down to the tail's gate rail and the group band, the rest up
    vwire m2 $xt [dict get $gb tailg] [dict get $tE tailg] $track_w
    via1 $xt [dict get $gb tailg] h
    via1 $xt [dict get $rT tailg] h
    foreach {x net to} [list $xvbn vbn [dict get $tP vbn] $xvbp vbp [dict get $tP vbp]] {
        vwire m1 $x [dict get $tE $net] $to $rail_w
        via1 $x [dict get $tE $net]
        via1 $x $to
    }
    # loadg: inside the loads' row its crossing runs into a bottom gate contact (loadg too)
    # and passes between the stripes on met1, as it needs 0.4 um from each
    if {abs($xl) < $load_hw} {
        foreach x [concat [xs_of $Lr vdd stripes] [xs_of $Lr vgndp stripes] [xs_of $Lr vgndn stripes]] {
            if {abs($x - $xl) < 0.4} {error "the loadg link at $xl um lands on a load stripe at $x um"}
        }
    }
    vwire m1 $xl [dict get $tE loadg] $yBlo $rail_w
    via1 $xl [dict get $tE loadg]
    # loadg down to the group band, on met2 below the enable row's gate rails
    set yl [+ [dict get $rE enb] 0.3]
    vwire m1 $xl $yl [dict get $tE loadg] $rail_w
    via1 $xl $yl
    vwire m2 $xl [dict get $gb loadg] $yl $track_w
    via1 $xl [dict get $gb loadg] h
    li_cross $xl $yBlo $yBhi
    vwire m1 $xl $yBhi [dict get $rL loadg] $rail_w
    # en: a met2 stub from its gate rail down to the bottom edge, clear of the caps' met3,
    # where the array lands its enable line
    set xen [lindex [lsort -real [xs_of $E en gates]] 0]
    via1 $xen [dict get $rE en] h
    vwire m2 $xen [dict get $gb en] [dict get $rE en] $track_w
    via1 $xen [dict get $gb en] h
    # enb down to the group band between the pfets' gates
    set xs [lsort -real [xs_of $Ep enb gates]]
    set xb [q [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]]
    via1 $xb [dict get $rE enb] h
    vwire m2 $xb [dict get $gb enb] [dict get $rE enb] $track_w
    via1 $xb [dict get $gb enb] h

    # the links that reach the band keep clear of the swaps' met2, and each gate's link
    # lands where its net holds the lowest track
    foreach x [list -2.8 2.8 $xsb $xt $xl $xen $xb] {
        foreach xs [list $xswap0 $xswap1] {
            if {abs($x - $xs) < 0.5} {error "a band link at $x um meets the swap at $xs um"}
        }
    }
    if {-2.8 < $xswap0 || -2.8 > $xswap1 || 2.8 < $xswap1} {
        error "the gate links at -2.8 and 2.8 um miss their nets' swapped tracks"
    }

    # ports, on metal in this cell
    foreach {net layer x y} [list \
        vss m1 [+ $x0 0.3] [/ $supply_w 2.0] \
        vdd m1 [+ $x0 0.3] [- $H [/ $supply_w 2.0]] \
        vgndp m2 [+ $x0 0.3] [dict get $tB vgndp] \
        vgndn m2 [+ $x0 0.3] [dict get $tB vgndn] \
        vbg m2 [+ $x0 0.3] [dict get $tP vbg] \
        vbn m2 [+ $x0 0.3] [dict get $tP vbn] \
        vbp m2 [+ $x0 0.3] [dict get $tP vbp] \
        ready m2 [+ $x0 0.3] [dict get $tL ready] \
        en m2 $xen 0.16] {
        box values [um $x] [um $y] [um $x] [um $y]
        label $net c $layer
    }
    # the coupled gates are named too, not as ports, so that the wiring estimate can
    # find them
    foreach net {gp gn} {
        box values [um [+ $x0 0.3]] [um [dict get $gb $net]] [um [+ $x0 0.3]] [um [dict get $gb $net]]
        label $net c m1
    }

    return [dict create x0 $x0 x1 $x1 width [- $x1 $x0] height [- $H $ybot] H $H ybot $ybot \
        band $gb tB $tB bias $bias]
}

if {![info exists wangle_library]} {
    set params_path [file join $root design ngc_unit ngc_unit_params.spice]
    set gds_path [file join $root build gds ngc_unit.gds]
    if {[info exists env(WANGLE_PARAMS)]} {set params_path $env(WANGLE_PARAMS)}
    if {[info exists env(WANGLE_GDS)]} {set gds_path $env(WANGLE_GDS)}
    if {[catch {
        set P [draw::read_params $params_path $ngc::keys $ngc::counts]
        drc off
        load ngc_unit -silent
        set size [ngc::build $P]
        draw::write_gds $gds_path
        puts "ngc_unit: [format %.2f [dict get $size width]] x [format %.2f [dict get $size height]] um -> $gds_path"
    } msg]} {
        puts stderr "ngc_unit.tcl: $msg"
        exit 1
    }
    quit -noprompt
}
