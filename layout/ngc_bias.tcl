set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]

namespace eval bias {
    namespace path {::tcl::mathop ::tcl::mathfunc ::draw}

    variable keys {core_w core_l wide_w wide_l mirror_w mirror_l feed_w feed_l tailfeed_w
        tailfeed_l tailcascode_w tailcascode_l tailcopy_w tailcopy_l gatesink_w gatesink_l
        gatebias_w gatebias_l gatefeed_w gatefeed_l
        gatecopy_w gatecopy_l loadsink_w loadsink_l loadcopy_w
        loadcopy_l sink_w sink_l charge_w charge_l hold_w hold_l comp_w comp_l}
    variable counts {core_m wide_m mirror_m feed_m tailfeed_m tailcascode_m tailcopy_m
        gatesink_m gatebias_m gatefeed_m gatecopy_m loadsink_m loadcopy_m sense_m hold_m comp_m}
    # groups from the bottom, the n-well rows last under one well
    variable groups {
        matched {XWIDE XCORE}
        matched {XTAILCASCODE}
        matched {XTAILCOPY XLOADSINK}
        loose {XGATESINK XGATECOPY XSINK XHOLD XSTART XKICKN XRESET XLATEN XREADYN}
        loose {XCHARGE XKICKP XLATEP XREADYP XCOMP}
        matched {XLOADCOPY}
        matched {XGATEBIAS XGATEFEED}
        matched {XTAILFEED XMIRROR XFEED XSENSE}
    }
    # longest row in um, dummies included
    variable max_row 130.0
    # diffusion gap between fingers, as in a split mos_row
    variable finger_gap 0.6
    # metal between a tap strip and the next row's rails
    variable row_gap 0.3
    # met3 trunks and their widths, ports nearest the edge
    variable trunks {vss 1.0 vdd 1.0 rref 0.4 vbn 0.4 vbp 0.4 vbg 0.4 ready 0.4
        vref 0.4 vpc 0.4 tailmid 0.4 feedgate 0.4 up 0.4 kick 0.4 slow 0.4 late 0.4}
    variable trunk_space 0.4
    variable ports {rref vbn vbp vbg ready vdd vss}
    variable ring_w 0.6
}

# name -> kind, size, count and drain, gate, source; the start-up and ready logic keeps
# the schematic's fixed sizes
proc bias::devices {P} {
    dict with P {}
    set D [dict create]
    foreach {name kind w l m dn gn sn} [list \
        XCORE nfet $core_w $core_l $core_m vref vref vss \
        XWIDE nfet $wide_w $wide_l $wide_m vpc vref rref \
        XMIRROR pfet $mirror_w $mirror_l $mirror_m vpc vpc vdd \
        XFEED pfet $feed_w $feed_l $feed_m vref vpc vdd \
        XTAILFEED pfet $tailfeed_w $tailfeed_l $tailfeed_m vbn vpc vdd \
        XTAILCASCODE nfet $tailcascode_w $tailcascode_l $tailcascode_m vbn vbg tailmid \
        XTAILCOPY nfet $tailcopy_w $tailcopy_l $tailcopy_m tailmid vbn vss \
        XLOADCOPY pfet $loadcopy_w $loadcopy_l $loadcopy_m vbp vbp vdd \
        XLOADSINK nfet $loadsink_w $loadsink_l $loadsink_m vbp vbn vss \
        XGATESINK nfet $gatesink_w $gatesink_l $gatesink_m feedgate vbn vss \
        XGATEBIAS pfet $gatebias_w $gatebias_l $gatebias_m feedgate feedgate vdd \
        XGATEFEED pfet $gatefeed_w $gatefeed_l $gatefeed_m vbg feedgate vdd \
        XGATECOPY nfet $gatecopy_w $gatecopy_l $gatecopy_m vbg vbg vss \
        XSENSE pfet $mirror_w $mirror_l $sense_m up vpc vdd \
        XSINK nfet $sink_w $sink_l 1 up vdd vss \
        XKICKP pfet 0.42 0.35 1 kick up vdd \
        XKICKN nfet 0.42 0.15 1 kick up vss \
        XSTART nfet 0.42 1 1 vpc kick vss \
        XCHARGE pfet $charge_w $charge_l 1 slow vpc vdd \
        XRESET nfet 0.42 0.15 1 slow kick vss \
        XHOLD nfet $hold_w $hold_l $hold_m vss slow vss \
        XLATEP pfet 0.42 0.35 1 late slow vdd \
        XLATEN nfet 0.42 0.15 1 late slow vss \
        XREADYP pfet 0.84 0.35 1 ready late vdd \
        XREADYN nfet 0.42 0.15 1 ready late vss \
        XCOMP pfet $comp_w $comp_l $comp_m vdd vpc vdd] {
        dict set D $name [dict create kind $kind w $w l $l m $m d $dn g $gn s $sn]
    }
    return $D
}

proc bias::supply {kind} {expr {$kind eq "nfet" ? "vss" : "vdd"}}

# a finger: {name kind w l left gate right}, drain on the left unless flipped
proc bias::finger {D name {flip 0}} {
    dict with D $name {}
    if {$flip} {lassign [list $s $d] d s}
    list $name $kind $w $l $d $g $s
}

# diffusion width of one finger plus the gap to the next
proc bias::finger_pitch {w l kind} {
    variable finger_gap
    expr {2 * [dict get [mos_geom $kind $w $l 1] diff_hw] + $finger_gap}
}

# rows of a matched group in common centroid: slots k and S-1-k mirror each other through
# the centre, and each device takes such pairs spread evenly over the first half. Drains
# face the middle of their row; dummies take the size of the largest device.
proc bias::matched {D names dummy_sizes} {
    upvar $dummy_sizes dummies
    variable max_row
    set kind [dict get $D [lindex $names 0] kind]
    set S 0
    set len 0.0
    set big [lindex $names 0]
    foreach n $names {
        if {[dict get $D $n kind] ne $kind} {error "$n is not a $kind like [lindex $names 0]"}
        set m [dict get $D $n m]
        incr S $m
        set len [+ $len [* $m [finger_pitch [dict get $D $n w] [dict get $D $n l] $kind]]]
        if {$m > [dict get $D $big m]} {set big $n}
    }
    set pitch [/ $len $S]
    set per [expr {max(1, int(floor($max_row / $pitch)) - 2)}]
    set R [expr {int(ceil(double($S) / $per))}]
    if {$R % 2 == 0 && $S % 2} {incr R}
    # row counts, equal in rows r and R-1-r
    set counts [lrepeat $R [expr {$S / $R}]]
    set extra [expr {$S % $R}]
    set mid [expr {($R - 1) / 2}]
    if {$extra % 2} {
        lset counts $mid [+ [lindex $counts $mid] 1]
        incr extra -1
    }
    for {set r [expr {$R / 2 - 1}]} {$extra > 0} {incr r -1} {
        foreach i [list $r [- $R 1 $r]] {lset counts $i [+ [lindex $counts $i] 1]}
        incr extra -2
    }
    # symmetric pairs per device; of the odd counts the smallest takes the middle slot
    # when there is one, and the others share pairs
    set cats {}
    set odd {}
    foreach n $names {
        set m [dict get $D $n m]
        if {$m / 2} {lappend cats [list $n $n] [expr {$m / 2}]}
        if {$m % 2} {lappend odd $n}
    }
    set odd [lsort -command [list apply {{D a b} {
        expr {[dict get $D $a m] - [dict get $D $b m]}}} $D] $odd]
    set centre {}
    if {$S % 2} {set odd [lassign $odd centre]}
    foreach {a b} $odd {lappend cats [list $a $b] 1}
    set half [expr {$S / 2}]
    set seq {}
    set got [lrepeat [/ [llength $cats] 2] 0]
    for {set t 0} {$t < $half} {incr t} {
        set best -1
        set bestv -1e9
        set j 0
        foreach {pair c} $cats {
            set v [expr {double($c) * ($t + 1) / $half - [lindex $got $j]}]
            if {$v > $bestv + 1e-9} {set best $j; set bestv $v}
            incr j
        }
        lset got $best [+ [lindex $got $best] 1]
        lappend seq [lindex $cats [* 2 $best]]
    }
    set slots [lrepeat $S {}]
    for {set k 0} {$k < $half} {incr k} {
        lassign [lindex $seq $k] a b
        lset slots $k $a
        lset slots [- $S 1 $k] $b
    }
    if {$centre ne ""} {lset slots $half $centre}
    # the fingers, in rows, between their dummies
    set key "$kind [dict get $D $big l]"
    set dw [dict get $D $big w]
    # a dummy of the same kind and length as another group's but of another width would
    # be merged with it by the extraction into an uneven count; it takes the other width
    if {[dict exists $dummies $key]} {set dw [dict get $dummies $key]}
    dict set dummies $key $dw
    set sup [supply $kind]
    set dummy [list dummy $kind $dw [dict get $D $big l] $sup $sup $sup]
    set rows {}
    set k 0
    foreach n $counts {
        set fs [list $dummy]
        for {set c 0} {$c < $n} {incr c} {
            lappend fs [finger $D [lindex $slots $k] [expr {2 * $c + 1 < $n}]]
            incr k
        }
        lappend fs $dummy
        lappend rows [list $kind $fs]
    }
    return $rows
}

# rows of a loose group: the devices' fingers in order, a new row when one grows too long
proc bias::loose {D names} {
    variable max_row
    set kind [dict get $D [lindex $names 0] kind]
    set rows {}
    set fs {}
    set len 0.0
    foreach n $names {
        if {[dict get $D $n kind] ne $kind} {error "$n is not a $kind like [lindex $names 0]"}
        set p [finger_pitch [dict get $D $n w] [dict get $D $n l] $kind]
        for {set i 0} {$i < [dict get $D $n m]} {incr i} {
            if {[llength $fs] && $len + $p > $max_row} {
                lappend rows [list $kind $fs]
                set fs {}
                set len 0.0
            }
            lappend fs [finger $D $n]
            set len [+ $len $p]
        }
    }
    lappend rows [list $kind $fs]
    return $rows
}

# a row's nets and heights before placement
proc bias::measure {kind fingers} {
    variable finger_gap
    variable trunks
    foreach v {rail_pitch rail_w} {namespace upvar ::draw $v $v}
    set nets [dict keys $trunks]
    set wmax 0.0
    set pad 0.0
    set len [- $finger_gap]
    set tracks {}
    set rails {}
    foreach f $fingers {
        lassign $f name k w l left gate right
        set g [mos_geom $kind $w $l 1]
        set wmax [max $wmax $w]
        set pad [max $pad [dict get $g pad_y]]
        set len [+ $len [finger_pitch $w $l $kind]]
        foreach net [list $left $gate $right] {
            if {$net ni $nets} {error "$name: net $net has no trunk"}
        }
        foreach net [list $left $right] {if {$net ni $tracks} {lappend tracks $net}}
        if {$name ne "dummy" && $gate ni $rails} {lappend rails $gate}
    }
    set order {}
    foreach net $nets {if {$net in $tracks} {lappend order $net}}
    set tracks $order
    set order {}
    foreach net $nets {if {$net in $rails} {lappend order $net}}
    set rails $order
    set hz [zone_hz $wmax [llength $tracks]]
    set d1 [max [+ $pad 0.35] [+ $hz 0.14 [/ $rail_w 2.0]]]
    # the tap strip clears the top gate contacts as in the unit (poly contact to tap)
    set dt [max [+ $pad 0.085 0.28 0.085] [+ $hz 0.14 0.13]]
    dict create kind $kind fingers $fingers len $len w $wmax pad_y $pad tracks $tracks \
        rails $rails hz $hz tap $dt \
        below [+ $d1 [* [- [llength $rails] 1] $rail_pitch] 0.165] above [+ $dt 0.165]
}

# fingers from x0 rightwards, one device each
proc bias::place_row {R x0 yc} {
    variable finger_gap
    variable cells
    set kind [dict get $R kind]
    set stripes {}
    set gates {}
    set places {}
    set dummies {}
    set x $x0
    foreach f [dict get $R fingers] {
        lassign $f name k w l left gate right
        set g [mos_geom $kind $w $l 1]
        set hw [dict get $g diff_hw]
        set key "$kind $w $l"
        if {![info exists cells($key)]} {set cells($key) [mos_cell $kind $w $l 1]}
        set xc [q [+ $x $hw]]
        place $cells($key) $xc $yc
        set coff [dict get $g coff]
        lappend stripes [list [- $xc $coff] $left] [list [+ $xc $coff] $right]
        if {$name eq "dummy"} {
            lappend dummies [list $xc [dict get $g pad_y]]
        } else {
            lappend gates [list $xc $gate [dict get $g pad_y]]
        }
        lappend places [list $name $xc]
        set x [+ $xc $hw $finger_gap]
    }
    dict create w [dict get $R w] yc $yc pad_y [dict get $R pad_y] stripes $stripes \
        gates $gates places $places dummies $dummies
}

# floorplan, left to right: the p-tap ring's column, the channel of met3 trunks, the rows
# centred on one axis, the ring's other column. Each row has its gate rails below it, its
# tap strip above it and its met2 tracks over the fingers; every track, rail and n-tap
# strip runs on met2 to its net's trunk, and the p-tap strips run on met1 to the ring,
# which the vss trunk joins at the bottom.
proc bias::build {P} {
    variable groups
    variable trunks
    variable trunk_space
    variable row_gap
    variable ring_w
    variable ports
    foreach v {track_w rail_w} {namespace upvar ::draw $v $v}
    set D [devices $P]

    # rows and the devices they hold
    set rows {}
    set dummies [dict create]
    foreach {how names} $groups {
        if {$how eq "matched"} {
            set got [matched $D $names dummies]
        } else {
            set got [loose $D $names]
        }
        foreach r $got {lappend rows [measure {*}$r]}
    }
    set drawn [dict create]
    foreach R $rows {
        foreach f [dict get $R fingers] {dict incr drawn [lindex $f 0]}
    }
    dict for {name dev} $D {
        if {![dict exists $drawn $name] || [dict get $drawn $name] != [dict get $dev m]} {
            error "$name: [dict get $dev m] fingers wanted, [expr {[dict exists $drawn $name] ? [dict get $drawn $name] : 0}] placed"
        }
    }

    # x plan
    set xring0 [/ $ring_w 2.0]
    set x [+ $ring_w 0.5]
    set tx [dict create]
    dict for {net w} $trunks {
        dict set tx $net [list [+ $x [/ $w 2.0]] $w]
        set x [+ $x $w $trunk_space]
    }
    set lmax 0.0
    foreach R $rows {set lmax [max $lmax [dict get $R len]]}
    set xmid [q [+ $x 1.0 [/ $lmax 2.0]]]
    set xring1 [q [+ $xmid [/ $lmax 2.0] 1.5]]

    # y plan: rows stacked from the ring
    set y [+ $ring_w 0.5]
    set ycs {}
    foreach R $rows {
        set yc [q [+ $y [dict get $R below]]]
        lappend ycs $yc
        set y [+ $yc [dict get $R above] $row_gap]
    }
    set ytop [- $y $row_gap]

    # rows, their tracks, rails and taps
    set links [dict create]
    set places {}
    set wells {}
    foreach R $rows yc $ycs {
        set kind [dict get $R kind]
        if {$kind eq "nfet" && [llength $wells]} {error "an nfet row above the n-well rows"}
        set x0 [- $xmid [/ [dict get $R len] 2.0]]
        set x1 [+ $x0 [dict get $R len]]
        set row [place_row $R $x0 $yc]
        lappend places [list $kind $yc [dict get $row places]]
        set xv [q [- $x0 0.6]]
        set extra [dict create]
        foreach net [dict get $R tracks] {dict set extra $net [list [lindex [dict get $tx $net] 0]]}
        set ty [row_tracks row [dict get $R tracks] $extra]
        dict for {net yt} $ty {dict lappend links $net $yt}
        set extra [dict create]
        foreach net [dict get $R rails] {dict set extra $net [list $xv]}
        set ry [row_gates row bottom [dict get $R rails] $extra]
        dict for {net yr} $ry {
            via1 $xv $yr h
            hwire m2 [- [lindex [dict get $tx $net] 0] 0.165] $xv $yr $track_w
            dict lappend links $net $yr
        }
        set yt [q [+ $yc [dict get $R tap]]]
        # dummy gates up into the tap strip on li
        foreach d [dict get $row dummies] {
            lassign $d xd pad
            vwire li $xd [+ $yc $pad] $yt 0.17
        }
        if {$kind eq "nfet"} {
            tap_strip psub $x0 $x1 $yt
            hwire m1 $xring0 $xring1 $yt $rail_w
        } else {
            tap_strip nsub $x0 $x1 $yt
            hwire m1 [- $xv 0.165] $x1 $yt $rail_w
            via1 $xv $yt h
            hwire m2 [- [lindex [dict get $tx vdd] 0] 0.165] $xv $yt $track_w
            dict lappend links vdd $yt
            lappend wells [list $x0 $x1 [- $yc [dict get $R pad_y] 0.18] [+ $yt 0.3]]
        }
    }

    # one n-well over the pfet rows
    if {[llength $wells]} {
        set wx0 [min {*}[lmap w $wells {lindex $w 0}]]
        set wx1 [max {*}[lmap w $wells {lindex $w 1}]]
        rect nwell [- $wx0 0.5] [lindex $wells 0 2] [+ $wx1 0.5] [lindex $wells end 3]
        set ytop [max $ytop [+ [lindex $wells end 3] 0.5]]
    }

    # trunks: a port's over the whole height, an inner net's over its links
    set ylo [+ $ring_w 0.5]
    dict for {net spec} $tx {
        lassign $spec xt w
        if {![dict exists $links $net]} {
            if {$net in $ports} {error "port $net reaches no device"}
            continue
        }
        set ys [dict get $links $net]
        foreach yl $ys {via2 $xt $yl}
        if {$net in $ports} {
            set y1 $ylo
            set y2 $ytop
        } else {
            set y1 [- [min {*}$ys] 0.3]
            set y2 [+ [max {*}$ys] 0.3]
        }
        vwire m3 $xt $y1 $y2 $w
    }

    # the ring, and the vss trunk onto its bottom strip
    set yring1 [q [+ $ytop 0.8]]
    tap_ring psub $xring0 $xring0 $xring1 $yring1 $ring_w
    set xs [lindex [dict get $tx vss] 0]
    vwire m3 $xs 0 $ylo [lindex [dict get $tx vss] 1]
    foreach dx {-0.25 0.25} {
        via1 [+ $xs $dx] $xring0 h
        via2 [+ $xs $dx] $xring0
    }

    # ports, on metal at the left edge; vss on the ring's met1 outside its contacts
    set ymid [q [/ [+ $ylo $ytop] 2.0]]
    foreach net $ports {
        if {$net eq "vss"} {
            set layer m1
            set xl 0.05
        } else {
            set layer m3
            set xl [lindex [dict get $tx $net] 0]
        }
        box values [um $xl] [um $ymid] [um $xl] [um $ymid]
        label $net c $layer
    }
    dict create width [+ $xring1 $xring0] height [+ $yring1 $xring0] places $places
}

if {[catch {
    set params_path [file join $root design ngc_bias ngc_bias_params.spice]
    set gds_path [file join $root build gds ngc_bias.gds]
    if {[info exists env(WANGLE_PARAMS)]} {set params_path $env(WANGLE_PARAMS)}
    if {[info exists env(WANGLE_GDS)]} {set gds_path $env(WANGLE_GDS)}
    set P [draw::read_params $params_path $bias::keys $bias::counts]
    drc off
    load ngc_bias -silent
    set size [bias::build $P]
    draw::write_gds $gds_path
    foreach r [dict get $size places] {
        lassign $r kind yc fs
        set names {}
        foreach f $fs {lappend names [lindex $f 0]}
        puts "ngc_bias: $kind row at y [format %.2f $yc] um: [llength $names] fingers from x [format %.2f [lindex $fs 0 1]] to [format %.2f [lindex $fs end 1]] um: $names"
    }
    puts "ngc_bias: [format %.2f [dict get $size width]] x [format %.2f [dict get $size height]] um -> $gds_path"
} msg]} {
    puts stderr "ngc_bias.tcl: $msg"
    exit 1
}
quit -noprompt
