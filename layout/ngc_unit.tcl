# ngc_unit: the unit negative-conductance cell of ngc_array (architecture 4.4), in Magic Tcl.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ngc_unit.tcl
#
# Every size comes from design/ngc_unit/ngc_unit_params.spice, the file `wangle size` rewrites,
# so a new sizing redraws the cell with no edit here. NGC_PARAMS and NGC_GDS name another
# params file and another output (default build/gds/ngc_unit.gds); the script exits 1 on any
# error and writes the GDS only when the whole cell is drawn.
#
# Devices are the kit's generators (sky130::*_draw through magic::gencell_makecell), one subcell
# each; everything else (wires, vias, taps, wells, labels) is painted here.
#
# Floorplan (x = 0 is the axis of symmetry; the p side, gp and XC1, is on the left):
#   top edge   vdd rail on met1 over an n-tap strip; the n-well of the loads runs full width
#   loads      XML1/XML2 interdigitated (D_p S D_n S ...), gate loadg on a met1 rail above;
#              over the row the met2 tracks vdd vgndp vss vgndn vdd, vss full width
#   VGND band  the met2 rails vss vgndp vss vgndn vss, full width so that cells abut, over a
#              vss met1 plate (architecture 4.5: both VGND nets shielded by vss on both sides
#              and below). Each VGND rail has one via, in a notch of the plate 0.54 um wide:
#              vgndp at the left from the pair's track below, vgndn at the right from the
#              loads' track above; the other row's drains reach the same via on li under the
#              plate, and so do loadg and the enable row's vdd where they cross the band
#   pair       XMP1/XMP2 interdigitated ABBA; over the row the met2 tracks src (local), vbg
#              vbn (full width), vgndp, vss (full width), vgndn, vbp (full width); gates
#              gp/gn on met1 below
#   gate band  XRB1 (left) and XRB2 (right) in their own n-wells tied to vbg by the guard ring;
#              the top-plate islands of the MIM caps in the middle; a p-tap strip on vss
#   tail       XMT, gate tailg on met1 below; enable logic in one row on the left, its en
#              gate rail on a met2 stub down to the bottom edge, where met3 is free of caps
#   bottom     vss rail on met1 over a p-tap strip; met1 ties at both edges carry vss up
#              through the band's plate to the vss tracks over the pair and the loads
# XC1 (left, bottom contact outward) and XC2 (right) cover the devices on met3/capm/met4;
# their bottom plates reach the band's VGND rails through via2 in the plates' outer margin.

set root [file dirname [file dirname [file normalize [info script]]]]
set params_path "$root/design/ngc_unit/ngc_unit_params.spice"
set gds_path "$root/build/gds/ngc_unit.gds"
if {[info exists env(NGC_PARAMS)]} {set params_path $env(NGC_PARAMS)}
if {[info exists env(NGC_GDS)]} {set gds_path $env(NGC_GDS)}

namespace eval ngc {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # Routing pitches in um. A met2 track is 0.32 wide so that it encloses a via1 cut by
    # 0.085 across; 0.5 um leaves 0.18 um between tracks. Gate rails are 0.26 wide met1.
    variable track_pitch 0.5
    variable track_w 0.32
    variable rail_pitch 0.5
    # Pitch of the VGND band's rails: 0.18 um between a VGND rail and its vss shields.
    variable band_pitch 0.5
    variable rail_w 0.26
    variable supply_w 0.6
    # Outer margins: half the met3 space between abutting caps, and enough above and below
    # a cap that a vertically abutted cell keeps capm 1.34 um from its met3 (capm.11).
    variable edge_x 0.3
    variable edge_y 0.6
    # Half-width of the middle column that holds the two top-plate islands, plus the 1.34 um
    # that capm keeps from unrelated met3.
    variable island_gap 2.45
}

proc ngc::read_params {path} {
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    set p [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} continue
        foreach {- k v} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)} $rest] {
            dict set p [string tolower $k] $v
        }
    }
    foreach k {pair_w pair_l pair_m tail_w tail_l tail_m load_w load_l load_m cc_w cc_l
               rb_w rb_l swn_w swn_l swp_w swp_l} {
        if {![dict exists $p $k]} {error "$path has no .param $k"}
    }
    foreach k {pair_m tail_m load_m} {
        set v [dict get $p $k]
        if {$v != int($v) || $v < 1} {error "$k = $v is not a positive integer"}
        dict set p $k [expr {int($v)}]
    }
    return $p
}

# --- painting on the 5 nm grid -------------------------------------------------------------

proc ngc::q {v} {expr {round($v / 0.005) * 0.005}}
proc ngc::um {v} {format %.3fum [q $v]}

proc ngc::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc ngc::hwire {layer x1 x2 y w} {rect $layer $x1 [- $y [/ $w 2.0]] $x2 [+ $y [/ $w 2.0]]}
proc ngc::vwire {layer x y1 y2 w} {rect $layer [- $x [/ $w 2.0]] $y1 [+ $x [/ $w 2.0]] $y2}

# Contacts with the enclosures of the kit's rules (magic sizes: mcon 0.17, via1 0.26,
# via2 0.28, via3 0.32, each with its metals' extra overlap in one direction).
proc ngc::mcon {x y {dir h}} {
    lassign [expr {$dir eq "h" ? {0.145 0.115} : {0.115 0.145}}] ex ey
    rect li [- $x 0.085] [- $y 0.085] [+ $x 0.085] [+ $y 0.085]
    rect mcon [- $x 0.085] [- $y 0.085] [+ $x 0.085] [+ $y 0.085]
    rect m1 [- $x $ex] [- $y $ey] [+ $x $ex] [+ $y $ey]
}
# dir v: on a standing met1 stripe under a lying met2 track; h: on a lying met1 rail.
proc ngc::via1 {x y {dir v}} {
    lassign [expr {$dir eq "v" ? {0.13 0.165} : {0.165 0.13}}] ex ey
    rect m1 [- $x $ex] [- $y $ey] [+ $x $ex] [+ $y $ey]
    rect m2 [- $x $ey] [- $y $ex] [+ $x $ey] [+ $y $ex]
    rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
}
proc ngc::via2 {x y} {
    rect m2 [- $x 0.14] [- $y 0.185] [+ $x 0.14] [+ $y 0.185]
    rect m3 [- $x 0.165] [- $y 0.165] [+ $x 0.165] [+ $y 0.165]
    rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
}
proc ngc::via3 {x y} {
    rect m3 [- $x 0.19] [- $y 0.16] [+ $x 0.19] [+ $y 0.16]
    rect m4 [- $x 0.165] [- $y 0.165] [+ $x 0.165] [+ $y 0.165]
    rect via3 [- $x 0.16] [- $y 0.16] [+ $x 0.16] [+ $y 0.16]
}

# A tap strip along x (kind psub or nsub), drawn as the kit's subconn_draw does: contact,
# li 0.08 and diffusion 0.12 beyond it at the ends, mcons onto the met1 above.
proc ngc::tap_strip {kind x1 x2 y} {
    if {$kind eq "psub"} {lassign {psc psd} ct dt} else {lassign {nsc nsd} ct dt}
    rect $dt [- $x1 0.12] [- $y 0.085] [+ $x2 0.12] [+ $y 0.085]
    rect $ct $x1 [- $y 0.085] $x2 [+ $y 0.085]
    rect li [- $x1 0.08] [- $y 0.085] [+ $x2 0.08] [+ $y 0.085]
    rect mcon [+ $x1 0.1] [- $y 0.085] [- $x2 0.1] [+ $y 0.085]
}
# The same, standing: a short vertical tap of height h with its mcon.
proc ngc::tap_post {kind x y h} {
    if {$kind eq "psub"} {lassign {psc psd} ct dt} else {lassign {nsc nsd} ct dt}
    set hh [/ $h 2.0]
    rect $dt [- $x 0.085] [- $y $hh 0.12] [+ $x 0.085] [+ $y $hh 0.12]
    rect $ct [- $x 0.085] [- $y $hh] [+ $x 0.085] [+ $y $hh]
    rect li [- $x 0.085] [- $y $hh 0.08] [+ $x 0.085] [+ $y $hh 0.08]
    mcon $x $y v
}

# --- devices ----------------------------------------------------------------------------

# Geometry of a generator MOS (nf fingers, m = 1, top and bottom gate contacts), taken from
# sky130::mos_device and sky130::mos_draw so that the routing lands on the drawn contacts.
proc ngc::mos_geom {kind w l nf} {
    set gtp [expr {$kind eq "nfet" ? 0.275 : 0.32}]
    set he [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l / 2.0}]
    set pitch [expr {2 * $he + 0.29}]
    dict create kind $kind w $w l $l nf $nf pitch $pitch coff [expr {$he + 0.145}] \
        pad_y [expr {$w / 2.0 + $gtp}] \
        diff_hw [expr {$nf * $pitch / 2.0 + 0.145}] \
        poly_y [expr {$w / 2.0 + $gtp + 0.165}] \
        well_y [expr {$w / 2.0 + $gtp + 0.18}]
}

# Half-width of a row's diffusion, shared or split as mos_row draws it.
proc ngc::row_hw {kind w l nf {split 0}} {
    if {!$split && ($nf == 1 || $l >= 0.26)} {
        return [dict get [mos_geom $kind $w $l $nf] diff_hw]
    }
    set hw1 [dict get [mos_geom $kind $w $l 1] diff_hw]
    expr {($nf - 1) * (2 * $hw1 + 0.6) / 2.0 + $hw1}
}

proc ngc::mos_cell {kind w l nf {guard 0}} {
    set gen sky130_fd_pr__${kind}_01v8_lvt
    set p [dict merge [sky130::${gen}_defaults] [dict create w $w l $l nf $nf m 1 \
        guard $guard topc 1 botc 1 viagate 0 viasrc 100 viadrn 100 full_metal 1 \
        doverlap 1 poverlap 0 diffcov 100 polycov 100]]
    set p [sky130::${gen}_check $p]
    return [magic::gencell_makecell sky130::$gen {*}$p]
}

proc ngc::place {cell x y {orient {}}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
}

# A row of fingers centred at (xc, yc) with gate nets gnets. Shared: dnets holds the nf+1
# diffusion nets from left to right and fingers share diffusion when L >= 0.26 um (below that
# the generator alternates the gate contacts, which the rails here do not follow), else each
# finger becomes its own device. Split: dnets holds a (left right) pair for each finger, one
# device each. Returns the row's geometry with stripes {x net} and gates {x net pad_y}.
proc ngc::mos_row {kind w l dnets gnets xc yc {guard 0} {split 0}} {
    set nf [llength $gnets]
    set stripes {}
    set gates {}
    if {!$split && ($nf == 1 || $l >= 0.26)} {
        set g [mos_geom $kind $w $l $nf]
        place [mos_cell $kind $w $l $nf $guard] $xc $yc
        for {set j 0} {$j <= $nf} {incr j} {
            lappend stripes [list [expr {$xc + ($j - $nf / 2.0) * [dict get $g pitch]}] [lindex $dnets $j]]
        }
        for {set i 0} {$i < $nf} {incr i} {
            lappend gates [list [expr {$xc + ($i - ($nf - 1) / 2.0) * [dict get $g pitch]}] \
                [lindex $gnets $i] [dict get $g pad_y]]
        }
    } else {
        if {!$split} {
            set pairs {}
            for {set i 0} {$i < $nf} {incr i} {lappend pairs {*}[lrange $dnets $i [+ $i 1]]}
            set dnets $pairs
        }
        set g [mos_geom $kind $w $l 1]
        set cell [mos_cell $kind $w $l 1 $guard]
        set dx [expr {2 * [dict get $g diff_hw] + 0.6}]
        set coff [dict get $g coff]
        for {set i 0} {$i < $nf} {incr i} {
            set x [expr {$xc + ($i - ($nf - 1) / 2.0) * $dx}]
            place $cell $x $yc
            lappend stripes [list [- $x $coff] [lindex $dnets [* 2 $i]]] \
                [list [+ $x $coff] [lindex $dnets [+ [* 2 $i] 1]]]
            lappend gates [list $x [lindex $gnets $i] [dict get $g pad_y]]
        }
    }
    dict set g yc $yc
    dict set g hz [expr {$w / 2.0}]
    dict set g stripes $stripes
    dict set g gates $gates
    return $g
}

proc ngc::xs_of {row net what} {
    set xs {}
    foreach s [dict get $row $what] {
        if {[lindex $s 1] eq $net} {lappend xs [lindex $s 0]}
    }
    return $xs
}

# Stripe-zone half-height for n met2 tracks over a row of width w.
proc ngc::zone_hz {w n} {
    variable track_pitch
    expr {max($w / 2.0, $n * $track_pitch / 2.0)}
}

# Met2 tracks over a row, from bottom to top; an entry may hold several nets whose spans do
# not overlap. Each stripe of a track's net gets a via1; stripes are lengthened on met1 when
# the tracks need more height than the diffusion gives. extra: net -> x list the track must
# also reach. Returns net -> y.
proc ngc::row_tracks {rowvar order {extra {}} {full {}}} {
    upvar $rowvar row
    variable track_pitch
    variable track_w
    set n [llength $order]
    set hz [zone_hz [dict get $row w] $n]
    set yc [dict get $row yc]
    foreach s [dict get $row stripes] {
        vwire m1 [lindex $s 0] [- $yc $hz] [+ $yc $hz] 0.23
    }
    dict set row hz $hz
    set ys [dict create]
    for {set k 0} {$k < $n} {incr k} {
        set y [expr {$yc + ($k - ($n - 1) / 2.0) * $track_pitch}]
        foreach net [lindex $order $k] {
            dict set ys $net $y
            set xs [xs_of $row $net stripes]
            foreach x $xs {via1 $x $y}
            if {[dict exists $extra $net]} {lappend xs {*}[dict get $extra $net]}
            if {[dict exists $full $net]} {
                lassign [dict get $full $net] x1 x2
            } else {
                set x1 [expr {[min {*}$xs] - 0.165}]
                set x2 [expr {[max {*}$xs] + 0.165}]
            }
            hwire m2 $x1 $x2 $y $track_w
        }
    }
    return $ys
}

# Met1 gate rails on one side (top or bottom), level 1 nearest the row: li stubs from the
# gate contacts, one mcon each. extra: net -> x list the rail must also reach.
proc ngc::row_gates {rowvar side order {extra {}}} {
    upvar $rowvar row
    variable rail_pitch
    variable rail_w
    set sgn [expr {$side eq "top" ? 1 : -1}]
    set yc [dict get $row yc]
    set pad_y [dict get $row pad_y]
    set d1 [expr {max($pad_y + 0.35, [dict get $row hz] + 0.14 + $rail_w / 2.0)}]
    set ys [dict create]
    set k 0
    foreach net $order {
        set y [expr {$yc + $sgn * ($d1 + $k * $rail_pitch)}]
        dict set ys $net $y
        set xs [xs_of $row $net gates]
        foreach gate [dict get $row gates] {
            lassign $gate x gnet gpad
            if {$gnet ne $net} continue
            vwire li $x [expr {$yc + $sgn * $gpad}] [+ $y [* $sgn 0.085]] 0.17
            mcon $x $y
        }
        if {[dict exists $extra $net]} {lappend xs {*}[dict get $extra $net]}
        hwire m1 [expr {[min {*}$xs] - 0.145}] [expr {[max {*}$xs] + 0.145}] $y $rail_w
        incr k
    }
    return $ys
}

proc ngc::cap_cell {w l} {
    set gen sky130_fd_pr__cap_mim_m3_1
    set p [dict merge [sky130::${gen}_defaults] [dict create w $w l $l]]
    set p [sky130::${gen}_check $p]
    return [magic::gencell_makecell sky130::$gen {*}$p]
}

# --- the VGND band ----------------------------------------------------------------------

# Five met2 rails at the band pitch from yb up, vss vgndp vss vgndn vss, over a vss met1
# plate that reaches 0.17 um past the outer rails (a via1's met1 under them stays inside).
# Each VGND rail takes its one via1 from met1 in a notch of the plate: vgndp at xp from
# below, vgndn at xn from above, each notch the via's met1 plus 0.14 um. The vss rails take
# a via1 onto the plate every 2 um, clear of the notches. The plate stays under 3 um tall,
# else m1.3ab holds it 0.28 um from its neighbours. Returns net -> y, with below and above:
# where a crossing's mcon sits, 0.14 um off the plate.
proc ngc::vgnd_band {x0 x1 yb xp xn} {
    variable band_pitch
    variable track_w
    set ys [dict create]
    foreach net {vss_lo vgndp vss_mid vgndn vss_hi} k {0 1 2 3 4} {
        dict set ys $net [expr {$yb + $k * $band_pitch}]
    }
    set y1 [- $yb 0.17]
    set y2 [+ [dict get $ys vss_hi] 0.17]
    if {$y2 - $y1 >= 3.0} {error "the VGND band's plate is [- $y2 $y1] um tall, 3 um or more"}
    set np [+ [dict get $ys vgndp] 0.165 0.14]
    set nn [- [dict get $ys vgndn] 0.165 0.14]
    set hw [+ 0.13 0.14]
    rect m1 $x0 $y1 [- $xp $hw] $y2
    rect m1 [- $xp $hw] $np [+ $xp $hw] $y2
    rect m1 [+ $xp $hw] $y1 [- $xn $hw] $y2
    rect m1 [- $xn $hw] $y1 [+ $xn $hw] $nn
    rect m1 [+ $xn $hw] $y1 $x1 $y2
    foreach net {vss_lo vgndp vss_mid vgndn vss_hi} {
        hwire m2 $x0 $x1 [dict get $ys $net] $track_w
    }
    set n [expr {max(1, int(floor(($x1 - $x0 - 0.6) / 2.0)))}]
    for {set i 0} {$i <= $n} {incr i} {
        set x [q [expr {$x0 + 0.3 + $i * ($x1 - $x0 - 0.6) / $n}]]
        if {abs($x - $xp) < 0.7 || abs($x - $xn) < 0.7} continue
        foreach net {vss_lo vss_mid vss_hi} {via1 $x [dict get $ys $net]}
    }
    dict set ys below [- $y1 0.14 0.145]
    dict set ys above [+ $y2 0.14 0.145]
    return $ys
}

# A crossing under the band on li, from met1 at (x, ya) to met1 at (x, yb): mcon, li, mcon.
# Li passes under the plate, so the band keeps its vss met1 whole.
proc ngc::li_cross {x ya yb} {
    mcon $x $ya v
    vwire li $x $ya $yb 0.17
    mcon $x $yb v
}

# --- the cell ---------------------------------------------------------------------------

proc ngc::build {P} {
    variable track_pitch
    variable track_w
    variable rail_pitch
    variable rail_w
    variable band_pitch
    variable supply_w
    variable edge_x
    variable edge_y
    variable island_gap
    dict with P {}

    # Device geometry before placement, to stack the bands.
    set gT [mos_geom nfet $tail_w $tail_l $tail_m]
    set gP [mos_geom nfet $pair_w $pair_l [* 2 $pair_m]]
    set gL [mos_geom pfet $load_w $load_l [* 2 $load_m]]
    set gEn [mos_geom nfet $swn_w $swn_l 1]
    set gEp [mos_geom pfet $swp_w $swp_l 1]

    # Bands from the bottom: each offset keeps met1, li, poly and wells of neighbouring rows
    # apart. The stack is then centred in the cell, whose height is the taller of the stack
    # and the caps.
    set nE 6
    set hzE [zone_hz [max $swn_w $swp_w] $nE]
    set padE [max [dict get $gEn pad_y] [dict get $gEp pad_y]]
    set railE1 [max [+ $padE 0.35] [+ $hzE 0.14 [/ $rail_w 2.0]]]
    set hzT [zone_hz $tail_w 2]
    set railT1 [max [+ [dict get $gT pad_y] 0.35] [+ $hzT 0.14 [/ $rail_w 2.0]]]
    # tracks over the pair: src vbg vbn vgndp vss vgndn vbp; over the loads: vdd vgndp vss
    # vgndn vdd
    set nP 7
    set nL 5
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

    # --- x plan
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

    # The caps stay symmetric about x = 0; the enable row may push the left edge further.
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
    set x0 [q [- [max $half_cap [+ [- $xE_left] 0.8] [+ $xrb $rb_well_x 0.5] [+ $xlink 0.9] \
                      [- 0.9 $xv]]]]
    set x1 [q [max $half_cap [+ $xrb $rb_well_x 0.5] [+ $xlink 0.9]]]
    # vss ties at both edges, met1 from the bottom rail up through the band
    set xtie0 [+ $x0 0.3]
    set xtie1 [- $x1 0.3]

    # --- supplies: vss rail over a p-tap strip, vdd rail over an n-tap strip in the n-well
    hwire m1 $x0 $x1 [/ $supply_w 2.0] $supply_w
    tap_strip psub [+ $x0 0.6] [- $x1 0.6] [/ $supply_w 2.0]
    hwire m1 $x0 $x1 [- $H [/ $supply_w 2.0]] $supply_w
    tap_strip nsub [+ $x0 0.6] [- $x1 0.6] [- $H [/ $supply_w 2.0]]
    rect nwell $x0 [- $yL [dict get $gL well_y]] $x1 $H

    # --- tail: diffusions vss src vss ..., vss at the ends
    set dn {}
    for {set j 0} {$j <= $tail_m} {incr j} {lappend dn [expr {$j % 2 ? "src" : "vss"}]}
    set gn {}
    for {set i 0} {$i < $tail_m} {incr i} {lappend gn tailg}
    set T [mos_row nfet $tail_w $tail_l $dn $gn 0 $yT]
    set tT [row_tracks T {vss src} [dict create src [list [- $xsrc] $xsrc]]]
    set rT [row_gates T bottom {tailg} [dict create tailg [list $xt]]]
    foreach x [xs_of $T vss stripes] {
        vwire m2 $x [/ $supply_w 2.0] [dict get $tT vss] $track_w
        via1 $x [/ $supply_w 2.0]
    }
    # the p-tap strip above the tail, on the tail's vss stripes
    set ytap [q [+ $yT $tapT]]
    set tap_hw [max $pair_hw $tail_hw]
    tap_strip psub [- 0.3 $tap_hw] [- $tap_hw 0.3] $ytap
    hwire m1 [- $tap_hw] $tap_hw $ytap $rail_w
    foreach x [xs_of $T vss stripes] {
        vwire m1 $x [+ $yT $hzT -0.1] $ytap 0.23
    }

    # --- pair: ABBA, A = XMP1 (vgndp, gp), B = XMP2 (vgndn, gn), common source src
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

    # --- loads: D_p S D_n S ..., S = vdd
    set nfl [* 2 $load_m]
    set dn {}
    for {set j 0} {$j <= $nfl} {incr j} {
        if {$j % 2} {lappend dn vdd} else {lappend dn [expr {($j / 2) % 2 ? "vgndn" : "vgndp"}]}
    }
    set gn {}
    for {set i 0} {$i < $nfl} {incr i} {lappend gn loadg}
    set Lr [mos_row pfet $load_w $load_l $dn $gn 0 $yL]
    # the drains' tracks on either side of a vss rail, vdd outside, as over the pair
    set tL [row_tracks Lr {vdd vgndp vss vgndn vdd} \
        [dict create vgndp [list [- $xlink]] vgndn [list $xlink]] [dict create vss $full]]
    set yLvdd [expr {$yL - ($nL - 1) * 0.5 * $track_pitch}]
    set rL [row_gates Lr top {loadg} [dict create loadg [list $xl]]]
    foreach x [xs_of $Lr vdd stripes] {
        vwire m2 $x [dict get $tL vdd] [- $H [/ $supply_w 2.0]] $track_w
        via1 $x [- $H [/ $supply_w 2.0]]
    }

    # --- the VGND band between the pair and the loads (architecture 4.5: both VGND nets
    # shielded by vss on both sides and below). Each VGND rail takes the drains of the row
    # beside it through its notch, vgndp the pair's at -xlink, vgndn the loads' at +xlink,
    # and the other row's on li under the plate into the same notch.
    set tB [vgnd_band $x0 $x1 $yB [- $xlink] $xlink]
    set yBlo [dict get $tB below]
    set yBhi [dict get $tB above]
    set xp [- $xlink]
    vwire m1 $xp [dict get $tP vgndp] [dict get $tB vgndp] $rail_w
    via1 $xp [dict get $tP vgndp]
    via1 $xp [dict get $tB vgndp]
    vwire m1 $xp $yBhi [dict get $tL vgndp] $rail_w
    via1 $xp [dict get $tL vgndp]
    li_cross $xp [dict get $tB vgndp] $yBhi
    set xn $xlink
    vwire m1 $xn [dict get $tB vgndn] [dict get $tL vgndn] $rail_w
    via1 $xn [dict get $tL vgndn]
    via1 $xn [dict get $tB vgndn]
    vwire m1 $xn [dict get $tP vgndn] $yBlo $rail_w
    via1 $xn [dict get $tP vgndn]
    li_cross $xn $yBlo [dict get $tB vgndn]
    # the band's vss: ties at both edges from the bottom rail, through the plate, to the
    # vss rails over the pair and over the loads
    foreach x [list $xtie0 $xtie1] {
        vwire m1 $x [/ $supply_w 2.0] [dict get $tL vss] $rail_w
        via1 $x [dict get $tP vss]
        via1 $x [dict get $tL vss]
    }

    # --- gate bias devices: drain to the pair's gate rail, gate, source and ring to vbg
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
        vwire m1 $xr $y [dict get $tP vbg] $rail_w
        via1 $xr [dict get $tP vbg]
    }

    # --- top-plate islands in the middle: gate rail, via1, met2, via2, met3, via3, met4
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

    # --- caps: XC1 mirrored on the left (bottom contact outward), XC2 on the right.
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
        via2 $xb [dict get $tB $bot]
        vwire m3 $xb [dict get $tB $bot] $yC 0.6
    }

    # --- enable logic: one row, 4 nfets then 4 pfets and the n-well tap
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
    # tailg down to the tail's gate rail, the rest up
    vwire m2 $xt [dict get $rT tailg] [dict get $tE tailg] $track_w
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
    li_cross $xl $yBlo $yBhi
    vwire m1 $xl $yBhi [dict get $rL loadg] $rail_w
    # en: a met2 stub from its gate rail down to the bottom edge, clear of the caps' met3,
    # where the array lands its enable line
    set xen [lindex [lsort -real [xs_of $E en gates]] 0]
    via1 $xen [dict get $rE en] h
    vwire m2 $xen 0 [dict get $rE en] $track_w

    # --- ports, on metal in this cell
    foreach {net layer x y} [list \
        vss m1 [+ $x0 0.3] [/ $supply_w 2.0] \
        vdd m1 [+ $x0 0.3] [- $H [/ $supply_w 2.0]] \
        vgndp m2 [+ $x0 0.3] [dict get $tB vgndp] \
        vgndn m2 [+ $x0 0.3] [dict get $tB vgndn] \
        vbg m2 [+ $x0 0.3] [dict get $tP vbg] \
        vbn m2 [+ $x0 0.3] [dict get $tP vbn] \
        vbp m2 [+ $x0 0.3] [dict get $tP vbp] \
        en m2 $xen 0.16] {
        box values [um $x] [um $y] [um $x] [um $y]
        label $net c $layer
    }

    return [dict create width [- $x1 $x0] height $H]
}

if {[catch {
    set P [ngc::read_params $params_path]
    drc off
    load ngc_unit -silent
    set size [ngc::build $P]
    select top cell
    file mkdir [file dirname $gds_path]
    set tmp "$gds_path.tmp"
    gds write $tmp
    file rename -force $tmp $gds_path
    puts "ngc_unit: [format %.2f [dict get $size width]] x [format %.2f [dict get $size height]] um -> $gds_path"
} msg]} {
    puts stderr "ngc_unit.tcl: $msg"
    exit 1
}
quit -noprompt
