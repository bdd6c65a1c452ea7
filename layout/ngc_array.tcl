set wangle_library 1
source [file join [file dirname [file normalize [info script]]] ngc_unit.tcl]

namespace eval ngc {
    # rows from the bottom, each a list of slots between the two end dummies: a group's
    # bit, or D for a dummy. The groups of 32, 16 and 8 units take whole rows spread about
    # the middle of the array, so that their centroids meet; the small groups share row 0.
    variable rows {
        {2 2 2 2 1 1 0 D}
        {5 5 5 5 5 5 5 5}
        {4 4 4 4 4 4 4 4}
        {5 5 5 5 5 5 5 5}
        {3 3 3 3 3 3 3 3}
        {5 5 5 5 5 5 5 5}
        {4 4 4 4 4 4 4 4}
        {5 5 5 5 5 5 5 5}
    }
    # met1 between a row's vdd rail and the group band of the row above
    variable row_gap 0.3
    # met3 risers of the groups that span rows, at a pitch that keeps a via2's met3 pad
    # 0.3 um from the next riser; the order keeps nets that neighbour in the band two
    # risers apart, so that their met2 pads never face each other
    variable riser_pitch 0.7
    variable riser_order {gp tailg enb gn src loadg en}
}

# five met3 trunks, vss a vss b vss, from x outward (dir 1 to the right, -1 to the left),
# between y1 and y2; returns net -> {x_inner x_outer}, the outer edge and the vss plates.
# Each VGND trunk sits on a vss met2 plate that also runs under the vss trunk inside it;
# the plates stay under 3 um wide and 0.3 um apart, so that the rails that cross them keep
# the plain met2 spacing.
proc ngc::trunks {x dir y1 y2 a b} {
    set spans [dict create]
    set nets [list vss_in $a vss_mid $b vss_out]
    foreach net $nets w {0.5 1.0 0.5 1.0 0.5} {
        set xo [+ $x [* $dir $w]]
        dict set spans $net [list $x $xo]
        rect m3 $x $y1 $xo $y2
        set x [+ $xo [* $dir 0.3]]
    }
    dict set spans outer [- $x [* $dir 0.3]]
    set plates {}
    foreach {under over} [list vss_in $a vss_mid $b vss_out vss_out] {
        set xa [lindex [dict get $spans $under] 0]
        set xz [lindex [dict get $spans $over] 1]
        rect m2 $xa $y1 $xz $y2
        lappend plates [list $xa $xz]
    }
    dict set spans plates $plates
    return $spans
}

proc ngc::build_array {P} {
    variable rows
    variable row_gap
    variable riser_pitch
    variable riser_order
    foreach v {track_w rail_w supply_w band_pitch} {namespace upvar ::draw $v $v}

    # the two cells
    load ngc_unit -silent
    set U [ngc::build $P unit]
    load ngc_dummy -silent
    set D [ngc::build $P dummy]
    load ngc_array -silent
    foreach k {x0 x1 H ybot} {set $k [dict get $U $k]}
    set W [- $x1 $x0]
    set pitch [+ [- $H $ybot] $row_gap]
    set gb [dict get $U band]
    set tB [dict get $U tB]
    set bias [dict get $U bias]

    # rows: cell origins, with the array's left row edge at x = 0 and row 0's bottom
    # at y = 0
    set nrows [llength $rows]
    set nslots [+ [llength [lindex $rows 0]] 2]
    set XR [* $nslots $W]
    set oys {}
    for {set r 0} {$r < $nrows} {incr r} {
        set oy [q [- [* $r $pitch] $ybot]]
        lappend oys $oy
        set slots [concat D [lindex $rows $r] D]
        for {set i 0} {$i < $nslots} {incr i} {
            set ox [q [- [* $i $W] $x0]]
            place [expr {[lindex $slots $i] eq "D" ? "ngc_dummy" : "ngc_unit"}] $ox $oy
            # units of one group join their group bands across the boundary
            if {$i + 1 < $nslots && [lindex $slots $i] ne "D" && [lindex $slots $i] eq [lindex $slots [+ $i 1]]} {
                dict for {net y} $gb {
                    hwire m1 [- [+ $ox $x1] 0.2] [+ $ox $x1 0.2] [+ $oy $y] $rail_w
                }
            }
        }
    }
    set ytop [+ [lindex $oys end] $H]
    set yrow0 [+ [lindex $oys 0] $ybot]

    # right channel: VGND trunks, then the risers, then vdd
    set y1 [+ [lindex $oys 0] [dict get $tB vss_lo] -0.5]
    set y2 [+ [lindex $oys end] [dict get $tB vss_hi] 0.5]
    set R [trunks [+ $XR 0.6] 1 $y1 $y2 vgndn vgndp]
    set xr0 [+ [dict get $R outer] 0.8]
    # left channel: bias trunks, then VGND trunks, then vdd
    set xb [list]
    set x -0.6
    foreach net {vbp vbn vbg ready} {
        lappend xb $net [- $x 0.25]
        set x [- $x 0.8]
    }
    set xb [dict create {*}$xb]
    set yb1 [+ [lindex $oys 0] [min {*}[dict values $bias]] -0.5]
    dict for {net xc} $xb {vwire m3 $xc $yb1 [+ $ytop 1.0] 0.5}
    set L [trunks $x -1 $y1 $y2 vgndp vgndn]

    # rails of every row into the channels
    foreach oy $oys {
        # VGND band: vss rails to the outer trunks, each VGND rail to its own trunk, the
        # met1 plate under them all, slots in the met2 plate around each VGND rail
        foreach side {R L} edge [list $XR 0] dir {1 -1} {
            set S [set $side]
            set xo [dict get $S outer]
            rect m1 $edge [+ $oy [dict get $tB vss_lo] -0.17] $xo [+ $oy [dict get $tB vss_hi] 0.17]
            foreach net {vgndp vgndn} {
                set y [+ $oy [dict get $tB $net]]
                lassign [dict get $S $net] xa xz
                erase_box m2 $edge [- $y 0.34] [+ $xz [* $dir 0.15]] [+ $y 0.34]
                hwire m2 $edge [- $xz [* $dir 0.05]] $y $track_w
                for {set xv [+ $xa [* $dir 0.3]]} {$dir * ($xz - 0.3 * $dir - $xv) >= 0} {set xv [+ $xv [* $dir 0.7]]} {
                    via2 $xv $y
                }
            }
            foreach net {vss_lo vss_mid vss_hi} {
                hwire m2 $edge $xo [+ $oy [dict get $tB $net]] $track_w
            }
            # the vss trunks onto their plates, level with the row's vdd rail
            set yv [+ $oy $H [/ $supply_w -2.0]]
            if {$yv > $y1 + 0.3 && $yv < $y2 - 0.3} {
                foreach t {vss_in vss_mid vss_out} {via2 [mean {*}[dict get $S $t]] $yv}
            }
        }
        # bias tracks to their trunks on the left
        dict for {net xc} $xb {
            set y [+ $oy [dict get $bias $net]]
            hwire m2 [- $xc 0.25] 0 $y $track_w
            via2 $xc $y
        }
    }

    # risers: the group band of every row of a group that spans rows, and the enable
    # of a group that fills one row, reach met3 columns beyond the VGND trunks
    set risers [dict create]
    set j 0
    foreach g {5 4} {
        foreach net $riser_order {
            dict set risers $g $net [+ $xr0 0.15 [* $j $riser_pitch]]
            incr j
        }
    }
    dict set risers 3 en [+ $xr0 0.15 [* $j $riser_pitch]]
    incr j
    set xvdd_r [+ $xr0 [* $j $riser_pitch] 0.5]
    # the enables reach below row 0, where the pins are
    set ypin [- $yrow0 2.0]
    set span [dict create]
    for {set r 0} {$r < $nrows} {incr r} {
        set g [lindex [lindex $rows $r] end]
        if {![dict exists $risers $g]} continue
        set oy [lindex $oys $r]
        set ox_last [q [- [* [- $nslots 2] $W] $x0]]
        dict for {net xr} [dict get $risers $g] {
            set y [+ $oy [dict get $gb $net]]
            # through the end dummy's empty band and on to the riser
            hwire m1 [- [+ $ox_last $x1] 0.2] [+ $xr -0.285] $y $rail_w
            via1 [- $xr 0.45] $y h
            hwire m2 [- $xr 0.58] [+ $xr 0.14] $y 0.37
            via2 $xr $y
            dict lappend span $g,$net $y
        }
    }
    dict for {key ys} $span {
        lassign [split $key ,] g net
        set xr [dict get $risers $g $net]
        set lo [expr {$net eq "en" ? $ypin : [min {*}$ys] - 0.2}]
        vwire m3 $xr $lo [+ [max {*}$ys] 0.2] 0.3
        if {$net eq "en"} {
            box values [um $xr] [um [+ $ypin 0.15]] [um $xr] [um [+ $ypin 0.15]]
            label b$g c m3
        }
    }

    # enables of the groups in row 0, on met3 lines below it: the rightmost group's
    # line lowest, so that no drop crosses a line it does not end on
    set r0 [lindex $rows 0]
    set oy [lindex $oys 0]
    set firsts [dict create]
    for {set i [- [llength $r0] 1]} {$i >= 0} {incr i -1} {
        set g [lindex $r0 $i]
        if {$g ne "D"} {dict set firsts $g [+ $i 1]}
    }
    set xl_pin [- [dict get $L outer] 0.5]
    set k 0
    foreach {g slot} [lsort -stride 2 -integer -index 1 -decreasing $firsts] {
        set yb [+ $ypin [* $k 0.7]]
        set xd [q [+ [* $slot $W] [- $x0] 8.0]]
        set ye [+ $oy [dict get $gb en]]
        via1 $xd $ye h
        vwire m2 $xd $yb $ye $track_w
        via2 $xd $yb
        hwire m3 $xl_pin [+ $xd 0.165] $yb 0.3
        box values [um [+ $xl_pin 0.15]] [um $yb] [um [+ $xl_pin 0.15]] [um $yb]
        label b$g c m3
        incr k
    }

    # supplies: vdd trunks outside everything, each row's vdd rail onto both; vss rails
    # to the ring
    set xvdd_l [- [dict get $L outer] 0.9]
    set xring_l [- $xvdd_l 1.0]
    set xring_r [+ $xvdd_r 1.0]
    set yvdd0 [+ [lindex $oys 0] $H [/ $supply_w -2.0]]
    set yvdd1 [+ [lindex $oys end] $H [/ $supply_w -2.0]]
    foreach xv [list $xvdd_l $xvdd_r] {
        vwire m2 $xv [- $yvdd0 0.3] [+ $yvdd1 0.3] 0.8
    }
    foreach oy $oys {
        set yv [+ $oy $H [/ $supply_w -2.0]]
        hwire m1 [- $xvdd_l 0.4] 0 $yv $supply_w
        hwire m1 $XR [+ $xvdd_r 0.4] $yv $supply_w
        foreach xv [list $xvdd_l $xvdd_r] {via1 $xv $yv h}
        set ys [+ $oy [/ $supply_w 2.0]]
        hwire m1 $xring_l 0 $ys $supply_w
        hwire m1 $XR $xring_r $ys $supply_w
    }
    set yring_b [- $ypin 1.0]
    set yring_t [+ $ytop 1.0]
    tap_ring psub $xring_l $yring_b $xring_r $yring_t 0.6

    # ports, on metal in this cell
    set ymid [+ [lindex $oys 3] [dict get $tB vgndp]]
    foreach {net layer x y} [list \
        vgndp m3 [mean {*}[dict get $L vgndp]] $ymid \
        vgndn m3 [mean {*}[dict get $L vgndn]] $ymid \
        vbg m3 [dict get $xb vbg] $ymid \
        vbn m3 [dict get $xb vbn] $ymid \
        vbp m3 [dict get $xb vbp] $ymid \
        ready m3 [dict get $xb ready] $ymid \
        vdd m2 $xvdd_l $ymid \
        vss m1 $xring_l $ymid] {
        box values [um $x] [um $y] [um $x] [um $y]
        label $net c $layer
    }
    return [dict create width [- $xring_r $xring_l -0.6] height [- $yring_t $yring_b -0.6]]
}

proc ngc::mean {a b} {expr {($a + $b) / 2.0}}

# erase one layer in a box, in the cell being edited
proc ngc::erase_box {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

if {[catch {
    set params_path [file join $root design ngc_unit ngc_unit_params.spice]
    set gds_path [file join $root build gds ngc_array.gds]
    if {[info exists env(WANGLE_PARAMS)]} {set params_path $env(WANGLE_PARAMS)}
    if {[info exists env(WANGLE_GDS)]} {set gds_path $env(WANGLE_GDS)}
    set P [draw::read_params $params_path $ngc::keys $ngc::counts]
    drc off
    set size [ngc::build_array $P]
    load ngc_array
    draw::write_gds $gds_path
    puts "ngc_array: [format %.2f [dict get $size width]] x [format %.2f [dict get $size height]] um -> $gds_path"
} msg]} {
    puts stderr "ngc_array.tcl: $msg"
    exit 1
}
quit -noprompt
