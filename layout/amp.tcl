# paint and via helpers, all in um

proc amp_num {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc amp_rect {layer x1 y1 x2 y2} {
    set xa [amp_num [expr {min($x1, $x2)}]]
    set xb [amp_num [expr {max($x1, $x2)}]]
    set ya [amp_num [expr {min($y1, $y2)}]]
    set yb [amp_num [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc amp_hwire {layer y x1 x2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    amp_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc amp_vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    amp_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# li to met1; a flat (h) pad must sit on a horizontal met1 wire for its area
proc amp_mcon {x y {orient s}} {
    set dy [expr {$orient eq "h" ? 0.115 : 0.145}]
    amp_rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    amp_rect m1 [expr {$x - 0.145}] [expr {$y - $dy}] [expr {$x + 0.145}] [expr {$y + $dy}]
    amp_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# met1 to met2; the metal is longer across (v) or along (h) a horizontal track
proc amp_via1 {x y {orient v}} {
    if {$orient eq "v"} {
        set dx 0.13
        set dy 0.16
    } else {
        set dx 0.16
        set dy 0.13
    }
    amp_rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    amp_rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    amp_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# met2 to met3
proc amp_via2 {x y} {
    amp_rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    amp_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    amp_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# met3 to met4
proc amp_via3 {x y} {
    amp_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    amp_rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    amp_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# li down to met2
proc amp_stack12 {x y} {
    amp_mcon $x $y
    amp_via1 $x $y
}

# one transistor from the kit's generator with its diffusion's lower-left
# corner at x0 yb. the generator places its bounding box, which for a pfet is
# its own nwell, 0.18 um past the diffusion at the sides and 0.31 um at the ends
proc amp_device {type x0 yb w l} {
    if {$type eq "n"} {
        set dx 0
        set dy 0.13
    } else {
        set dx 0.18
        set dy 0.31
    }
    set x [amp_num [expr {$x0 - $dx}]]
    set y [amp_num [expr {$yb - $dy}]]
    box values ${x}um ${y}um ${x}um ${y}um
    global amp_device_count
    incr amp_device_count
    magic::gencell sky130::sky130_fd_pr__${type}fet_01v8 ${type}fet_$amp_device_count \
        w $w l $l nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
}

# one device per finger in a row, 0.27 um apart; where two fingers meet, an li
# bridge joins their contacts. returns the contact centres (a bridge counts as
# one) and the gate centres in x
proc amp_island {type x0 yb w lengths} {
    set gap 0.27
    set contacts {}
    set gates {}
    set x $x0
    foreach l $lengths {
        amp_device $type $x $yb $w $l
        set left [expr {$x + 0.145}]
        if {[llength $contacts] > 0} {
            set previous [lindex $contacts end]
            amp_rect li [expr {$previous - 0.085}] [expr {$yb - 0.02}] [expr {$left + 0.085}] [expr {$yb + $w + 0.02}]
            lset contacts end [expr {($previous + $left) / 2.0}]
        } else {
            lappend contacts $left
        }
        lappend gates [expr {$x + 0.29 + $l / 2.0}]
        lappend contacts [expr {$x + 0.435 + $l}]
        set x [expr {$x + 0.58 + $l + $gap}]
    }
    return [list $contacts $gates]
}

proc amp_island_width {lengths} {
    set width [expr {0.27 * ([llength $lengths] - 1)}]
    foreach l $lengths {
        set width [expr {$width + 0.58 + $l}]
    }
    return $width
}

# poly contact; its li is upright (v) or flat (h)
proc amp_polycont {x y {orient v}} {
    amp_rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    if {$orient eq "v"} {
        amp_rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        amp_rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
    amp_rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# gate pad above or below a finger at y, optionally moved sideways to xpad
proc amp_gatepad {xg l y {xpad ""}} {
    if {$xpad eq ""} {
        set xpad $xg
    }
    set half [expr {$l / 2.0}]
    amp_rect poly [expr {min($xg - $half, $xpad - 0.135)}] [expr {$y - 0.165}] [expr {max($xg + $half, $xpad + 0.135)}] [expr {$y + 0.165}]
    amp_polycont $xpad $y h
}

# gate poly from the diffusion edge to a pad row
proc amp_gateline {xg l y1 y2} {
    set half [expr {$l / 2.0}]
    amp_rect poly [expr {$xg - $half}] $y1 [expr {$xg + $half}] $y2
}

# tap strip under a rail, with its li and mcons; type p for vss, n for vdd
proc amp_rail {type y width x_end} {
    if {$type eq "p"} {
        set tap psd
        set cont psc
    } else {
        set tap nsd
        set cont nsc
    }
    amp_hwire m1 $y 0 $x_end $width
    amp_rect $tap 0.9 [expr {$y - 0.17}] [expr {$x_end - 0.9}] [expr {$y + 0.17}]
    amp_rect $cont 1.05 [expr {$y - 0.085}] [expr {$x_end - 1.05}] [expr {$y + 0.085}]
    amp_rect li 0.95 [expr {$y - 0.165}] [expr {$x_end - 0.95}] [expr {$y + 0.165}]
    amp_rect mcon 1.05 [expr {$y - 0.085}] [expr {$x_end - 1.05}] [expr {$y + 0.085}]
}

# dummy transistor on its own island, source, drain and gate on vss: the pad
# is above (top) or below (bottom) the island and an li strip runs from it to
# the rail at yrail (none for a dummy whose gate poly is tied elsewhere)
proc amp_dummy {l x0 yb w side ypad yrail} {
    lassign [amp_island n $x0 $yb $w [list $l]] cs gs
    set xg [lindex $gs 0]
    if {$side eq "top"} {
        amp_gateline $xg $l [expr {$yb + $w}] $ypad
        set yedge [expr {$yb + $w - 0.3}]
    } else {
        amp_gateline $xg $l $ypad $yb
        set yedge [expr {$yb + 0.3}]
    }
    amp_gatepad $xg $l $ypad
    amp_rect li [expr {[lindex $cs 0] - 0.085}] [expr {min($yedge, $ypad - 0.085)}] [expr {[lindex $cs 1] + 0.085}] [expr {max($yedge, $ypad + 0.085)}]
    if {$yrail ne ""} {
        amp_vwire li $xg $ypad $yrail 0.17
    }
}

# logic column: nmos below, pmos above, one gate; the poly pad sits in the
# gap between them over the left (side L) or right (side R) contact.
# returns a dict of the contact centres and the pad centre
proc amp_column {x0 ln wn lp wp side ybn ybp ypad} {
    set result [dict create]
    set lmin 10
    if {$wn > 0} {
        lassign [amp_island n $x0 $ybn $wn [list $ln]] contacts gates
        dict set result nL [lindex $contacts 0]
        dict set result nR [lindex $contacts 1]
        set lmin $ln
    }
    if {$wp > 0} {
        lassign [amp_island p $x0 $ybp $wp [list $lp]] contacts gates
        dict set result pL [lindex $contacts 0]
        dict set result pR [lindex $contacts 1]
        set lmin [expr {min($lmin, $lp)}]
    }
    set xg [expr {$x0 + 0.29}]
    if {$wn > 0 && $wp > 0} {
        amp_rect poly $xg [expr {$ybn + $wn}] [expr {$xg + $lmin}] $ybp
    } elseif {$wn > 0} {
        amp_rect poly $xg [expr {$ybn + $wn}] [expr {$xg + $lmin}] [expr {$ypad + 0.165}]
    } else {
        amp_rect poly $xg [expr {$ypad - 0.165}] [expr {$xg + $lmin}] $ybp
    }
    if {$side eq "L"} {
        set xpad [expr {$x0 + 0.145}]
        amp_rect poly [expr {$xpad - 0.135}] [expr {$ypad - 0.165}] [expr {$xg + $lmin}] [expr {$ypad + 0.165}]
    } else {
        set xpad [expr {$xg + $lmin + 0.145}]
        amp_rect poly $xg [expr {$ypad - 0.165}] [expr {$xpad + 0.135}] [expr {$ypad + 0.165}]
    }
    amp_polycont $xpad $ypad
    dict set result pad $xpad
    return $result
}

proc draw_amp {} {
    # sizes
    set slice_width 18.48
    set centre [expr {$slice_width / 2.0}]
    set rail_width 0.48
    set track_pitch 0.40

    set pre_w 4.0
    set pre_l 0.3
    set sa_w 3.75
    set sa_l 0.4
    set sn_w 2.0
    set sn_l 0.3
    set tail_w 1.5
    set tail_l 0.5

    # the generator's l is one column of the serpentine; six columns of this
    # length extract as l=54.99 for the schematic's 55
    set res_columns 6
    set res_column_l 9.752
    set cap_side 4.16
    set switch_w 2.0
    set foot_w 1.0

    set pre_fw [expr {$pre_w / 2.0}]
    # the generator draws widths on a 0.01 um grid, so each finger of the
    # StrongARM pair is 1.88 um and the pair 0.3 % wider than the schematic's
    set sa_fw [expr {round($sa_w * 50.0) / 100.0}]

    cellname create sense_amp
    load sense_amp
    box values 0 0 0 0

    # decision buffers, output latch and enable keeper
    set rail1 0.30
    set ybn 0.80
    set ypad [expr {$ybn + 1.0 + 0.36}]
    for {set i 1} {$i <= 4} {incr i} {
        set track($i) [expr {$ypad + 0.08 + $i * $track_pitch}]
    }
    set ybp [expr {$ypad + 1.97}]
    set rail2 [expr {$ybp + 2.0 + 0.55}]
    amp_rail p $rail1 $rail_width $slice_width

    set columns {
        ena   -7.84 0.15 0.42 0 0 L
        da    -6.74 0.15 0.42 0.15 0.84 L
        na    -5.64 0.15 0.42 0.15 0.42 L
        la2   -4.54 0.15 0.42 0.15 0.42 L
        la1   -3.44 0.15 0.42 0.15 0.42 L
        qinv  -2.34 0.15 1.0 0.15 2.0 L
        lb1   -1.24 0.15 0.42 0.15 0.42 R
        lb2   -0.14 0.15 0.42 0.15 0.42 R
        nb     0.96 0.15 0.42 0.15 0.42 R
        db     2.06 0.15 0.42 0.15 0.84 R
        enb    3.16 0.15 0.42 0 0 R
        kin    4.26 0.15 0.42 0.15 0.42 L
        k1     5.36 0.15 0.42 0.5 0.42 L
        k2     6.76 0.15 0.42 0.15 1.0 L
    }
    foreach {name x0 ln wn lp wp side} $columns {
        set c($name) [amp_column [expr {$centre + $x0}] $ln $wn $lp $wp $side $ybn $ybp $ypad]
    }

    # supplies
    foreach {name end} {ena nL da nL na nL la2 nL qinv nL lb2 nR nb nR db nR enb nR kin nL k2 nL} {
        amp_vwire li [dict get $c($name) $end] $rail1 [expr {$ybn + 0.2}] 0.17
    }
    foreach {name end} {da pL na pL la2 pR la1 pL qinv pL lb1 pR lb2 pL nb pR db pR kin pL k1 pL k2 pR} {
        amp_vwire li [dict get $c($name) $end] [expr {$ybp + 0.2}] $rail2 0.17
    }

    # outputs through the gap
    foreach {name end} {da R na R la1 R qinv R lb1 L nb L db L kin R} {
        amp_vwire li [dict get $c($name) n$end] [expr {$ybn + 0.2}] [expr {$ybp + 0.2}] 0.17
    }
    set x_sa_en_n [dict get $c(k1) nR]
    set x_sa_en_p [dict get $c(k1) pR]
    amp_vwire li $x_sa_en_n [expr {$ybn + 0.2}] $track(2) 0.17
    amp_hwire li $track(2) [expr {$x_sa_en_n - 0.085}] [expr {$x_sa_en_p + 0.085}] 0.17
    amp_vwire li $x_sa_en_p $track(2) [expr {$ybp + 0.2}] 0.17
    amp_vwire li [dict get $c(ena) nR] [expr {$ybn + 0.2}] $track(4) 0.17
    amp_vwire li [dict get $c(enb) nL] [expr {$ybn + 0.2}] $track(4) 0.17

    # series nodes of the nand latch and the keeper
    amp_hwire li [expr {$ybn + 0.21}] [expr {[dict get $c(la2) nR] - 0.085}] [expr {[dict get $c(la1) nL] + 0.085}] 0.17
    amp_hwire li [expr {$ybn + 0.21}] [expr {[dict get $c(lb1) nR] - 0.085}] [expr {[dict get $c(lb2) nL] + 0.085}] 0.17
    set ym [expr {$ybn + 0.21}]
    amp_mcon [dict get $c(k1) nL] $ym
    amp_mcon [dict get $c(k2) nR] $ym
    amp_hwire m1 $ym [dict get $c(k1) nL] [dict get $c(k2) nR]
    amp_hwire li [expr {$ybp + 0.21}] [expr {[dict get $c(k1) pR] - 0.085}] [expr {[dict get $c(k2) pL] + 0.085}] 0.17

    # q_int and q_b between the pmos of each nand
    set ym [expr {$ybp + 0.21}]
    foreach {a b} {la2 pL la1 pR lb1 pL lb2 pR} {
        amp_mcon [dict get $c($a) $b] $ym
    }
    amp_hwire m1 $ym [dict get $c(la2) pL] [dict get $c(la1) pR]
    amp_hwire m1 $ym [dict get $c(lb1) pL] [dict get $c(lb2) pR]

    # adjacent inputs in li at the pad row
    foreach {from end to} {da R na db L nb kin R k1} {
        amp_hwire li $ypad [dict get $c($from) n$end] [dict get $c($to) pad] 0.17
    }

    # tracks: net, track, list of {column end} where end is pad or a strip
    set routes {
        dec_a  1 {ena pad da nR}
        q_b    1 {la2 pad qinv pad lb1 nL}
        dec_b  1 {db nL enb pad}
        dec_an 2 {na nR la1 pad}
        dec_bn 2 {lb1 pad nb nL}
        q_int  3 {la1 nR lb2 pad}
        sa_en  4 {ena nR enb nL kin pad k1 pR}
    }
    foreach {net t pins} $routes {
        set xs {}
        foreach {name end} $pins {
            set x [dict get $c($name) $end]
            lappend xs $x
            if {$end eq "pad"} {
                amp_vwire li $x $ypad $track($t) 0.17
            }
            amp_mcon $x $track($t) h
        }
        amp_hwire m1 $track($t) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # nwell of the logic pmos, continued into the latch band above
    amp_rect nwell 0.7 [expr {$ybp - 0.31}] [expr {$slice_width - 0.7}] [expr {$rail2 + 0.55 + 1.0 + 0.31}]
    amp_rail n $rail2 $rail_width $slice_width

    # strongarm: reset and cross-coupled pmos over the logic's vdd rail
    set yp2 [expr {$rail2 + 0.55}]
    set ypp2 [expr {$yp2 + 1.0 + 0.33}]
    set pa3 [amp_island p [expr {$centre - 7.64}] $yp2 0.42 {0.15 0.15}]
    set pa2 [amp_island p [expr {$centre - 5.56}] $yp2 0.5 {0.15 0.15}]
    set pa1 [amp_island p [expr {$centre - 3.48}] $yp2 1.0 {0.15}]
    set pb1 [amp_island p [expr {$centre + 2.75}] $yp2 1.0 {0.15}]
    set pb2 [amp_island p [expr {$centre + 3.83}] $yp2 0.5 {0.15 0.15}]
    set pb3 [amp_island p [expr {$centre + 5.91}] $yp2 0.42 {0.15 0.15}]
    foreach {island w} [list $pa3 0.42 $pa2 0.5 $pb2 0.5 $pb3 0.42] {
        lassign $island contacts gates
        foreach xg $gates {
            amp_gateline $xg 0.15 [expr {$yp2 + $w}] $ypp2
        }
        set xmid [lindex $contacts 1]
        amp_rect poly [expr {[lindex $gates 0] - 0.075}] [expr {$ypp2 - 0.165}] [expr {[lindex $gates 1] + 0.075}] [expr {$ypp2 + 0.165}]
        amp_polycont $xmid $ypp2 h
        amp_vwire li $xmid $rail2 $yp2 0.17
    }
    foreach {island pad vdd} [list $pa1 0 0 $pb1 1 1] {
        lassign $island contacts gates
        set xg [lindex $gates 0]
        amp_gateline $xg 0.15 [expr {$yp2 + 1.0}] $ypp2
        amp_gatepad $xg 0.15 $ypp2 [lindex $contacts $pad]
        amp_vwire li [lindex $contacts $vdd] $rail2 $yp2 0.17
    }
    set x_pad(sa_en_a) [lindex $pa3 0 1]
    set x_pad(sae_a) [lindex $pa2 0 1]
    set x_pad(sp1) [lindex $pa1 0 0]
    set x_pad(sp2) [lindex $pb1 0 1]
    set x_pad(sae_b) [lindex $pb2 0 1]
    set x_pad(sa_en_b) [lindex $pb3 0 1]

    # channel between the pmos and the cross-coupled nmos
    for {set i 1} {$i <= 6} {incr i} {
        set chan($i) [expr {$ypp2 + 0.4 * $i}]
    }
    set ysnp [expr {$chan(6) + 0.45}]
    set sn_fw [expr {$sn_w / 2.0}]
    set yn2 [expr {$ysnp + 0.275}]
    set sn_one [amp_island_width [list $sn_l]]
    set sn_two [amp_island_width [list $sn_l $sn_l]]
    set x2 [expr {$centre - $sn_two / 2.0}]
    set x1 [expr {$x2 - 0.35 - $sn_one}]
    set x3 [expr {$x2 + $sn_two + 0.35}]
    set i1 [amp_island n $x1 $yn2 $sn_fw [list $sn_l]]
    set i2 [amp_island n $x2 $yn2 $sn_fw [list $sn_l $sn_l]]
    set i3 [amp_island n $x3 $yn2 $sn_fw [list $sn_l]]
    set rail3 [expr {$yn2 + $sn_fw + 0.9}]
    set ysn_top [expr {$yn2 + $sn_fw + 0.275}]
    set ysn_mid [expr {$yn2 + $sn_fw / 2.0}]

    # xsn gates from below: the outer fingers' pads sit over their drains
    lassign $i1 c1 g1
    lassign $i2 c2 g2
    lassign $i3 c3 g3
    foreach xg [list [lindex $g1 0] [lindex $g3 0]] xp [list [lindex $c1 1] [lindex $c3 0]] {
        amp_gateline $xg $sn_l $ysnp $yn2
        amp_gatepad $xg $sn_l $ysnp $xp
    }
    amp_gateline [lindex $g2 0] $sn_l $ysnp $yn2
    amp_gateline [lindex $g2 1] $sn_l $ysnp $yn2
    amp_rect poly [expr {[lindex $g2 0] - $sn_l / 2.0}] [expr {$ysnp - 0.165}] [expr {[lindex $g2 1] + $sn_l / 2.0}] [expr {$ysnp + 0.165}]
    amp_polycont [lindex $c2 1] $ysnp h
    amp_dummy $sn_l [expr {$x1 - 0.3 - $sn_one}] $yn2 $sn_fw top $ysn_top $rail3
    amp_dummy $sn_l [expr {$x3 + $sn_one + 0.3}] $yn2 $sn_fw top $ysn_top $rail3
    amp_rail p $rail3 $rail_width $slice_width

    # strongarm input pair, interdigitated, with dummies at both ends
    set yb_sa [expr {$rail3 + 0.9}]
    set sa_four [amp_island_width [lrepeat 4 $sa_l]]
    set sa_x0 [expr {$centre - $sa_four / 2.0}]
    lassign [amp_island n $sa_x0 $yb_sa $sa_fw [lrepeat 4 $sa_l]] csa gsa
    set ysap [expr {$yb_sa + $sa_fw + 0.275}]
    set ysad [expr {$yb_sa - 0.275}]
    foreach i {0 1 2 3} {
        amp_gateline [lindex $gsa $i] $sa_l [expr {$yb_sa + $sa_fw}] $ysap
        amp_gatepad [lindex $gsa $i] $sa_l $ysap
    }
    amp_dummy $sa_l [expr {$sa_x0 - 0.3 - $sa_l - 0.58}] $yb_sa $sa_fw bottom $ysad $rail3
    amp_dummy $sa_l [expr {$sa_x0 + $sa_four + 0.3}] $yb_sa $sa_fw bottom $ysad $rail3
    set y_sa_low [expr {$yb_sa + 0.45}]
    set y_sa_high [expr {$yb_sa + $sa_fw - 0.45}]

    # sense enable and enable switches below the tail of the pair
    lassign [amp_island n [expr {$centre + 4.0}] $yb_sa $switch_w {0.15 0.15}] csw gsw
    amp_gateline [lindex $gsw 0] 0.15 $ysad $yb_sa
    amp_gatepad [lindex $gsw 0] 0.15 $ysad
    set ysw_top [expr {$yb_sa + $switch_w + 0.275}]
    amp_gateline [lindex $gsw 1] 0.15 [expr {$yb_sa + $switch_w}] $ysw_top
    amp_gatepad [lindex $gsw 1] 0.15 $ysw_top
    amp_vwire li [lindex $csw 2] $rail3 [expr {$yb_sa + 0.2}] 0.17

    # pair gates: out_n on the inner fingers in li, out_p on the outer in met1
    amp_hwire li $ysap [lindex $gsa 1] [lindex $gsa 2] 0.17
    set y_outp [expr {$ysap + 0.45}]
    foreach i {0 3} {
        amp_vwire li [lindex $gsa $i] $ysap $y_outp 0.17
        amp_mcon [lindex $gsa $i] $y_outp
    }

    # drains and tail of the pair
    amp_mcon [lindex $csa 1] $y_sa_high
    amp_mcon [lindex $csa 3] $y_sa_high
    amp_mcon [lindex $csw 0] $y_sa_high
    amp_hwire m1 $y_sa_high [lindex $csa 1] [lindex $csw 0]
    amp_stack12 [lindex $csa 2] $y_sa_low
    amp_stack12 [lindex $c2 1] $ysn_mid
    amp_vwire m2 [lindex $csa 2] $chan(6) $y_sa_low 0.26
    amp_via1 [lindex $csa 2] $chan(6) h

    # sx_a: up from the cross-coupled pair, over the rail, to the input pair
    foreach xa [list [lindex $csa 0] [lindex $csa 4]] xb [list [lindex $c1 0] [lindex $c3 1]] {
        amp_stack12 $xa $y_sa_low
        amp_stack12 $xb $ysn_mid
        amp_vwire m2 $xb [expr {$ysn_mid - 0.16}] [expr {$rail3 + 0.13}] 0.26
        amp_hwire m2 $rail3 $xa $xb 0.26
        amp_vwire m2 $xa [expr {$rail3 - 0.13}] [expr {$y_sa_low + 0.16}] 0.26
    }

    # strongarm channel tracks
    set x_sw_sae [lindex $gsw 0]
    set x_sw_en [lindex $gsw 1]
    amp_stack12 $x_sw_sae $ysad
    amp_vwire m2 $x_sw_sae $chan(2) $ysad 0.26
    amp_via1 $x_sw_sae $chan(2) h
    amp_stack12 $x_sw_en $ysw_top
    amp_via1 $x_sw_en $chan(1) h
    amp_vwire m2 $x_sw_en $chan(1) $ysw_top 0.26
    foreach x [list [lindex $c1 1] [lindex $c3 0]] {
        amp_stack12 $x $ysn_mid
        amp_vwire m2 $x $chan(3) $ysn_mid 0.26
        amp_via1 $x $chan(3) h
    }
    set x_s_a_down [expr {$centre - 6.595}]
    set x_s_b_down [expr {$centre + 2.645}]
    set x_sa_en_up $x_sw_en
    set channel_routes [list \
        sa_en 1 uppad [list $x_pad(sa_en_a) $x_pad(sa_en_b)] via [list $x_sw_en $x_sa_en_up] \
        s_a 3 up [list [lindex $pa3 0 0] [lindex $pa2 0 0] [lindex $pa1 0 1]] uppad [list $x_pad(sp2)] pad [list [lindex $c2 1]] via [list $x_s_a_down [lindex $c1 1] [lindex $c3 0]] \
        s_b 4 up [list [lindex $pb3 0 2] [lindex $pb2 0 2] [lindex $pb1 0 0]] uppad [list $x_pad(sp1)] down [list [lindex $c2 0] [lindex $c2 2]] pad [list [lindex $c1 1] [lindex $c3 0]] via [list $x_s_b_down] \
        sx_a 5 up [list [lindex $pa3 0 2] [lindex $pa2 0 2]] down [list [lindex $c1 0] [lindex $c3 1]] \
        sx_b 6 up [list [lindex $pb3 0 0] [lindex $pb2 0 0]] via [list [lindex $csa 2]] \
        sae 2 uppad [list $x_pad(sae_a) $x_pad(sae_b)] via [list $x_sw_sae] \
    ]
    set routes_left $channel_routes
    while {[llength $routes_left] > 0} {
        set net [lindex $routes_left 0]
        set t [lindex $routes_left 1]
        set routes_left [lrange $routes_left 2 end]
        set xs {}
        while {[llength $routes_left] > 0 && [lindex $routes_left 0] in {up uppad down pad via}} {
            set kind [lindex $routes_left 0]
            set list [lindex $routes_left 1]
            set routes_left [lrange $routes_left 2 end]
            foreach x $list {
                lappend xs $x
                if {$kind eq "up"} {
                    amp_vwire li $x [expr {$yp2 + 0.2}] $chan($t) 0.17
                    amp_mcon $x $chan($t) h
                } elseif {$kind eq "uppad"} {
                    amp_vwire li $x $ypp2 $chan($t) 0.17
                    amp_mcon $x $chan($t) h
                } elseif {$kind eq "down"} {
                    amp_vwire li $x $chan($t) [expr {$yn2 + 0.1}] 0.17
                    amp_mcon $x $chan($t) h
                } elseif {$kind eq "pad"} {
                    amp_vwire li $x $chan($t) $ysnp 0.17
                    amp_mcon $x $chan($t) h
                }
            }
        }
        if {$net eq "sae"} {
            amp_hwire m1 $chan($t) 0 $slice_width 0.26
        } else {
            amp_hwire m1 $chan($t) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
    }

    # s_a, s_b and sa_en between the latch and the logic
    amp_via1 $x_s_a_down $chan(3) h
    amp_via1 $x_s_b_down $chan(4) h
    amp_via1 $x_sa_en_up $chan(1) h
    amp_vwire m2 $x_s_a_down $ypad $chan(3) 0.26
    amp_stack12 [dict get $c(da) pad] $ypad
    amp_vwire m2 $x_s_b_down $ypad $chan(4) 0.26
    amp_stack12 [dict get $c(db) pad] $ypad
    amp_via1 $x_sa_en_up $track(4) h
    amp_vwire m2 $x_sa_en_up $track(4) $chan(1) 0.26

    # verticals of the preamplifier, mirrored about the centre line
    set x_out_n [expr {$centre - 2.39}]
    set x_in_p [expr {$centre - 1.74}]
    set x_in_n [expr {$slice_width - $x_in_p}]
    set x_out_p [expr {$slice_width - $x_out_n}]
    set x_gate_az [expr {$centre + 7.96}]

    # pair gates to the preamplifier outputs
    amp_mcon [lindex $gsa 1] $ysap
    amp_via1 $x_out_n $ysap h
    amp_hwire m1 $ysap $x_out_n [lindex $gsa 1]
    amp_hwire m1 $y_outp [lindex $gsa 0] $x_out_p
    amp_via1 $x_out_p $y_outp h

    # tail fingers
    set rail4 [expr {$ysap + 1.3}]
    amp_rail p $rail4 $rail_width $slice_width
    set yb_t [expr {$rail4 + 0.6}]
    set tail_x0 [expr {$centre - [amp_island_width [lrepeat 4 $tail_l]] / 2.0}]
    lassign [amp_island n $tail_x0 $yb_t $tail_w [lrepeat 4 $tail_l]] ct gt
    set yvb [expr {$yb_t + $tail_w + 0.275}]
    foreach xg $gt {
        amp_gateline $xg $tail_l [expr {$yb_t + $tail_w}] $yvb
        amp_gatepad $xg $tail_l $yvb
        amp_mcon $xg $yvb h
    }
    amp_hwire m1 $yvb 0 $slice_width 0.3
    foreach i {0 2 4} {
        amp_vwire li [lindex $ct $i] $rail4 [expr {$yb_t + 0.2}] 0.17
    }
    set ysink [expr {$yb_t + $tail_w / 2.0}]
    amp_mcon [lindex $ct 1] $ysink h
    amp_mcon [lindex $ct 3] $ysink h
    amp_hwire m1 $ysink [lindex $ct 1] [lindex $ct 3]

    # foot switch, its gate on the enable line below it
    set ysa3 [expr {$yvb + 0.55}]
    set yf [expr {$ysa3 + 0.275}]
    lassign [amp_island n [expr {$centre - 0.585}] $yf $foot_w {0.15}] cf gf
    amp_gateline [lindex $gf 0] 0.15 $ysa3 $yf
    amp_gatepad [lindex $gf 0] 0.15 $ysa3
    amp_mcon [lindex $gf 0] $ysa3 h
    amp_hwire m1 $ysa3 [expr {$slice_width - $x_sw_en}] $x_sw_en
    set x_sa_en_side [expr {$centre + 8.41}]
    amp_hwire m1 $ysa3 [expr {$slice_width - $x_sa_en_side}] $x_sa_en_side
    amp_via1 $x_sw_en $ysa3 h
    amp_vwire m2 $x_sw_en $ysw_top $ysa3 0.26

    # the enable line and its riser cross the left side alike
    amp_via1 [expr {$slice_width - $x_sw_en}] $ysa3 h
    amp_vwire m2 [expr {$slice_width - $x_sw_en}] $ysw_top $ysa3 0.26
    set yfm [expr {$yf + 0.5}]
    amp_stack12 [lindex $cf 0] $yfm
    amp_vwire m2 [lindex $cf 0] $ysink $yfm 0.26
    amp_via1 [lindex $cf 0] $ysink h

    # preamplifier: cross quad of two rows with end dummies
    set y_in_p [expr {$yf + $foot_w + 0.35}]
    set y_in_n [expr {$y_in_p + 0.4}]
    set yLp [expr {$y_in_n + 0.45}]
    set yL [expr {$yLp + 0.275}]
    set yU [expr {$yL + $pre_fw + 0.6}]
    set yUp [expr {$yU + $pre_fw + 0.275}]
    set pre_two [amp_island_width [list $pre_l $pre_l]]
    set pre_x0 [expr {$centre - $pre_two / 2.0}]
    lassign [amp_island n $pre_x0 $yL $pre_fw [list $pre_l $pre_l]] cl gl
    lassign [amp_island n $pre_x0 $yU $pre_fw [list $pre_l $pre_l]] cu gu
    foreach i {0 1} {
        amp_gateline [lindex $gl $i] $pre_l $yLp $yL
        amp_gatepad [lindex $gl $i] $pre_l $yLp
        amp_gateline [lindex $gu $i] $pre_l [expr {$yU + $pre_fw}] $yUp
        amp_gatepad [lindex $gu $i] $pre_l $yUp
    }
    set rail5 [expr {$yUp + 0.7}]

    # dummies: one gate per row end, the two rows' gates joined across the gap
    set yLg [expr {$yL + $pre_fw + 0.275}]
    foreach xd [list [expr {$pre_x0 - 0.3 - $pre_l - 0.58}] [expr {$pre_x0 + $pre_two + 0.3}]] {
        amp_dummy $pre_l $xd $yU $pre_fw top $yUp $rail5
        amp_dummy $pre_l $xd $yL $pre_fw top $yLg ""
        amp_gateline [expr {$xd + 0.29 + $pre_l / 2.0}] $pre_l $yLg $yU
    }

    # inputs: upper row straight out, lower row crossing under in li
    amp_vwire li [lindex $gl 0] $y_in_n $yLp 0.17
    amp_mcon [lindex $gl 0] $y_in_n h
    amp_hwire m1 $y_in_n [lindex $gl 0] $x_in_n
    amp_via1 $x_in_n $y_in_n h
    amp_vwire li [lindex $gl 1] $y_in_p $yLp 0.17
    amp_mcon [lindex $gl 1] $y_in_p h
    amp_hwire m1 $y_in_p $x_in_p [lindex $gl 1]
    amp_via1 $x_in_p $y_in_p h
    amp_mcon [lindex $gu 0] $yUp h
    amp_hwire m1 $yUp $x_in_p [lindex $gu 0]
    amp_via1 $x_in_p $yUp h
    amp_mcon [lindex $gu 1] $yUp h
    amp_hwire m1 $yUp [lindex $gu 1] $x_in_n
    amp_via1 $x_in_n $yUp h

    # outputs: each row's ends to the verticals
    set y [expr {$yU + $pre_fw / 2.0}]
    amp_mcon [lindex $cu 0] $y h
    amp_hwire m1 $y $x_out_n [lindex $cu 0]
    amp_via1 $x_out_n $y h
    amp_mcon [lindex $cu 2] $y h
    amp_hwire m1 $y [lindex $cu 2] $x_out_p
    amp_via1 $x_out_p $y h
    set y [expr {$yL + 0.5}]
    amp_mcon [lindex $cl 0] $y h
    amp_hwire m1 $y [lindex $cl 0] $x_out_p
    amp_via1 $x_out_p $y h
    set y [expr {$yL + $pre_fw - 0.5}]
    amp_mcon [lindex $cl 2] $y h
    amp_hwire m1 $y $x_out_n [lindex $cl 2]
    amp_via1 $x_out_n $y h

    # tail node up the centre line
    amp_stack12 [lindex $cf 1] $yfm
    amp_stack12 [lindex $cl 1] [expr {$yL + $pre_fw / 2.0}]
    amp_stack12 [lindex $cu 1] [expr {$yU + $pre_fw / 2.0}]
    amp_vwire m2 $centre $yfm [expr {$yU + $pre_fw / 2.0}] 0.26
    amp_rail p $rail5 $rail_width $slice_width

    # load resistors beside the quad, folded by the kit's generator into one
    # serpentine each (a single pair of heads, as in the schematic), mirrored
    # and turned over so that both heads are at the top: the inner one is the
    # output, on the upper row's output line, the outer one rises to vdd
    set res_h [expr {$res_column_l + 0.002}]
    set res_width [expr {0.35 + 0.83 * ($res_columns - 1)}]
    set yr0 [expr {$rail4 + 0.8}]
    set x_rln [expr {$centre - 8.04}]
    set x_rlp [expr {$slice_width - $x_rln - $res_width}]
    box values [amp_num $x_rln]um [amp_num $yr0]um [amp_num $x_rln]um [amp_num $yr0]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rln w 0.35 l $res_column_l nx $res_columns snake 1 guard 0
    select cell rln
    upsidedown
    select clear
    box values [amp_num $x_rlp]um [amp_num $yr0]um [amp_num $x_rlp]um [amp_num $yr0]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rlp w 0.35 l $res_column_l nx $res_columns snake 1 guard 0
    select cell rlp
    sideways
    upsidedown
    select clear
    set x_head_out [expr {$x_rln + $res_width - 0.175}]
    set x_head_vdd [expr {$x_rln + 0.175}]
    set y_head_out [expr {$yU + $pre_fw / 2.0}]
    set y_head_vdd [expr {$yr0 + $res_h - 1.08}]
    foreach x [list $x_head_out [expr {$slice_width - $x_head_out}]] xv [list $x_out_n $x_out_p] {
        amp_mcon $x $y_head_out h
        amp_hwire m1 $y_head_out $x $xv
    }

    # auto-zero switches, isolation, holders and equalizer
    set rail6 [expr {$rail5 + 1.2}]
    set x_vdd_up [expr {$x_head_vdd + 0.45}]
    foreach x [list $x_head_vdd [expr {$slice_width - $x_head_vdd}]] xv [list $x_vdd_up [expr {$slice_width - $x_vdd_up}]] {
        amp_mcon $x $y_head_vdd h
        amp_hwire m1 $y_head_vdd $x $xv 0.29
        amp_via1 $xv $y_head_vdd h
        amp_vwire m2 $xv $y_head_vdd $rail6 0.26
        amp_via1 $xv $rail6
    }
    amp_rail n $rail6 $rail_width $slice_width
    for {set i 1} {$i <= 5} {incr i} {
        set lane($i) [expr {$rail6 + 0.25 + 0.4 * $i}]
    }
    set ypad5 [expr {$lane(5) + 0.45}]
    set yp5 [expr {$ypad5 + 0.33}]
    set devices {
        isoinvp -7.44  0.84 vdd     iso_b   R
        holdp   -4.685 0.42 vdd     plate_p R
        azp     -3.605 1.5  out_n   in_p    G
        isop    -2.525 2.0  plate_p dl      G
        eq_a    -1.445 1.5  plate_p plate_n G
        eqout   -0.365 0.42 out_n   out_p   G
        eq_b    0.715  1.5  plate_p plate_n G
        ison    1.795  2.0  dlb     plate_n G
        azn     2.875  1.5  in_n    out_p   G
        holdn   3.955  0.42 plate_n vdd     L
        azi1p   5.16   0.84 vdd     az_b    R
        azi2p   6.46   1.5  vdd     gate_az U
    }
    foreach {name offset w left right padat} $devices {
        set x0 [expr {$centre + $offset}]
        set xband($name) $x0
        lassign [amp_island p $x0 $yp5 $w {0.15}] cs gs
        set xl($name) [lindex $cs 0]
        set xrt($name) [lindex $cs 1]
        set xg [lindex $gs 0]
        if {$padat eq "U"} {
            # pad in the channel above, over the source, which leaves by the rail below
            set ypu [expr {$yp5 + $w + 0.4}]
            set xp [lindex $cs 0]
            amp_gateline $xg 0.15 [expr {$yp5 + $w}] $ypu
            amp_gatepad $xg 0.15 $ypu $xp
            set xpad5($name) $xp
            set ypad5u($name) $ypu
        } else {
            amp_gateline $xg 0.15 $ypad5 $yp5
            switch $padat {
                L {set xp [lindex $cs 0]}
                R {set xp [lindex $cs 1]}
                default {set xp $xg}
            }
            amp_gatepad $xg 0.15 $ypad5 $xp
            set xpad5($name) $xp
        }
        set top5($name) [expr {$yp5 + $w}]
        foreach x [list [lindex $cs 0] [lindex $cs 1]] net [list $left $right] {
            if {$net eq "vdd"} {
                amp_vwire li $x $rail6 [expr {$yp5 + 0.2}] 0.17
            }
        }
    }
    set yu1 [expr {$yp5 + 2.0 + 0.4}]
    set yu2 [expr {$yu1 + 0.4}]
    set yinv [expr {$yp5 + 2.6}]
    set yn5 [expr {$yu2 + 0.5}]
    set rail7 [expr {$yn5 + 0.75 + 0.55}]
    set height [expr {$rail7 + 0.24 + 0.5}]

    # inverters of the input band: nmos above the channel
    foreach {name pname wn} {isoinvn isoinvp 0.42 azi1n azi1p 0.42 azi2n azi2p 0.75} {
        lassign [amp_island n $xband($pname) $yn5 $wn {0.15}] cs gs
        amp_gateline [lindex $gs 0] 0.15 $top5($pname) [expr {$yn5 + 0.1}]
        amp_vwire li [lindex $cs 0] [expr {$yn5 + 0.2}] $rail7 0.17
        amp_vwire li [lindex $cs 1] [expr {$yp5 + 0.2}] [expr {$yn5 + 0.2}] 0.17
    }
    amp_rail p $rail7 $rail_width $slice_width

    # control lanes under the band
    set lanes [list \
        az_n 1 [list $xpad5(azi1p)] \
        iso 2 [list $xpad5(isoinvp) $xpad5(isop) $xpad5(ison)] \
        iso_b 3 [list $xpad5(holdp) $xpad5(holdn)] \
        gate_az 4 [list $xpad5(azp) $xpad5(eq_a) $xpad5(eq_b) $xpad5(azn)] \
        sa_en 5 [list $xpad5(eqout)] \
    ]
    foreach {net i xs} $lanes {
        foreach x $xs {
            amp_vwire li $x $lane($i) $ypad5 0.17
            amp_mcon $x $lane($i) h
        }
        if {$net in {az_n iso}} {
            amp_hwire m1 $lane($i) 0 $slice_width 0.26
        }
    }

    # inverter outputs down to their lanes through met2
    set x_iso_b_down [expr {$centre - 6.24}]
    amp_stack12 $xrt(isoinvp) $yinv
    amp_hwire m2 $yinv $xrt(isoinvp) $x_iso_b_down 0.26
    amp_vwire m2 $x_iso_b_down $lane(3) $yinv 0.26
    amp_via1 $x_iso_b_down $lane(3) h
    amp_hwire m1 $lane(3) $x_iso_b_down [expr {$slice_width - $x_iso_b_down}]
    amp_via1 [expr {$slice_width - $x_iso_b_down}] $lane(3) h
    amp_vwire m2 [expr {$slice_width - $x_iso_b_down}] $lane(3) $yinv 0.26
    amp_hwire li $ypad5u(azi2p) $xrt(azi1p) $xpad5(azi2p) 0.17
    amp_stack12 $xrt(azi2p) $yinv
    amp_hwire m2 $yinv $xrt(azi2p) $x_gate_az 0.26
    amp_via1 $x_gate_az $lane(4) h
    amp_hwire m1 $lane(4) [expr {$slice_width - $x_gate_az}] $x_gate_az
    amp_vwire m2 $x_gate_az $ypad $yinv 0.26

    # gate_az switches as auto-zero opens: a mirrored riser on the left edge
    # gives both halves the same coupling from it
    amp_via1 [expr {$slice_width - $x_gate_az}] $lane(4) h
    amp_vwire m2 [expr {$slice_width - $x_gate_az}] $ypad $lane(4) 0.26
    amp_hwire m2 $ypad [dict get $c(k2) pad] $x_gate_az 0.26
    amp_stack12 [dict get $c(k2) pad] $ypad

    # plates on the channel above the band
    foreach {net y xs} [list plate_p $yu1 [list $xrt(holdp) $xl(isop) $xl(eq_a) $xl(eq_b)] \
                             plate_n $yu2 [list $xrt(eq_a) $xrt(eq_b) $xrt(ison) $xl(holdn)]] {
        foreach x $xs {
            amp_vwire li $x [expr {$yp5 + 0.2}] $y 0.17
            amp_mcon $x $y h
        }
        amp_hwire m1 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # switch terminals from the verticals
    set y_low [expr {$yp5 + 0.35}]
    set y_mid [expr {$yp5 + 0.9}]
    set y_high [expr {$yp5 + 1.7}]
    amp_vwire m2 $x_out_n $ysap $y_low 0.26
    foreach x [list $x_out_n $x_out_p] xc [list $xl(eqout) $xrt(eqout)] {
        amp_via1 $x $y_low h
        amp_hwire m1 $y_low $x $xc
        amp_mcon $xc $y_low h
    }
    amp_hwire m2 $y_low $xl(azp) $x_out_n 0.26
    amp_stack12 $xl(azp) $y_low
    amp_vwire m2 $x_out_p $y_outp $y_low 0.26
    amp_hwire m2 $y_low $x_out_p $xrt(azn) 0.26
    amp_stack12 $xrt(azn) $y_low
    amp_vwire m2 $x_in_p $y_in_p $y_mid 0.26
    amp_hwire m2 $y_mid $xrt(azp) $x_in_p 0.26
    amp_stack12 $xrt(azp) $y_mid
    amp_vwire m2 $x_in_n $y_in_n $y_mid 0.26
    amp_hwire m2 $y_mid $x_in_n $xl(azn) 0.26
    amp_stack12 $xl(azn) $y_mid

    # data lines from the top edge, 0.4 um met2
    foreach {net x xs} [list dl [expr {$centre - 1.0}] $xrt(isop) dlb [expr {$centre + 1.0}] $xl(ison)] {
        amp_vwire m2 $x $y_high $height 0.4
        amp_hwire m2 $y_high $x $xs 0.32
        amp_stack12 $xs $y_high
    }

    # vdd shields between the plate risers and the inverters at the sides
    foreach x [list [expr {$centre - 4.84}] [expr {$centre + 4.84}]] {
        amp_via1 $x $rail6
        amp_vwire m2 $x $rail6 [expr {$yn5 - 0.2}] 0.26
    }

    # sa_en up both sides to the output tie in the band
    foreach x [list [expr {$slice_width - $x_sa_en_side}] $x_sa_en_side] {
        amp_via1 $x $ysa3 h
        amp_vwire m2 $x $ysa3 $lane(5) 0.26
        amp_via1 $x $lane(5) h
    }
    amp_hwire m1 $lane(5) [expr {$slice_width - $x_sa_en_side}] $x_sa_en_side

    # nwell of the input band
    amp_rect nwell 0.7 [expr {$rail6 - 0.35}] [expr {$slice_width - 0.7}] [expr {$yp5 + 2.0 + 0.31}]

    # q down to the bottom edge
    set x_q [dict get $c(qinv) nR]
    amp_stack12 $x_q [expr {$ybn + 0.5}]
    amp_vwire m2 $x_q 0 [expr {$ybn + 0.5}] 0.26

    set amp_geometry [list width $slice_width centre $centre cap_side $cap_side rail5 $rail5 y_in_p $y_in_p y_in_n $y_in_n height $height \
        x_in_p $x_in_p x_in_n $x_in_n plate_x [list $xrt(holdp) $xl(holdn)] yu1 $yu1 yu2 $yu2 \
        lanes [array get lane] yvb $yvb sae $chan(2) x_q $x_q]
    amp_caps $amp_geometry
    return [amp_labels $amp_geometry $rail1 $rail2 $rail3 $rail4 $rail5 $rail6 $rail7]
}

proc amp_caps {geometry} {
    set centre [dict get $geometry centre]
    set yc [expr {[dict get $geometry rail5] - 2.58 - ([dict get $geometry cap_side] - 4.16) / 2.0}]
    set offset 3.0
    set cap_side [dict get $geometry cap_side]
    set half_capm [expr {$cap_side / 2.0}]

    # one unit each side, mirrored, bottom plate tab on the outer side
    foreach {name side x_in x_plate} [list xcp -1 [dict get $geometry x_in_p] [lindex [dict get $geometry plate_x] 0] \
                                           xcn 1 [dict get $geometry x_in_n] [lindex [dict get $geometry plate_x] 1]] {
        set xcap [expr {$centre + $side * $offset}]
        # the generator's outline is the plate plus 0.2 um, and 1.66 um on the
        # side of its bottom plate tab; it is flipped in place
        set xorigin [expr {$xcap + $side * 0.73}]
        set half_w [expr {($cap_side + 1.86) / 2.0}]
        set half_h [expr {$half_capm + 0.2}]
        box values [amp_num [expr {$xorigin - $half_w}]]um [amp_num [expr {$yc - $half_h}]]um [amp_num [expr {$xorigin - $half_w}]]um [amp_num [expr {$yc - $half_h}]]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_side l $cap_side
        if {$side < 0} {
            select cell $name
            sideways
            select clear
        }

        # bottom plate down to its plate line
        set yv [expr {$yc + $half_capm + 0.24}]
        amp_rect m3 [expr {$x_plate - 0.3}] [expr {$yc + 2.0}] [expr {$x_plate + 0.3}] [expr {$yv + 0.3}]
        amp_via2 $x_plate $yv
        set yplate [dict get $geometry [expr {$side < 0 ? "yu1" : "yu2"}]]
        amp_vwire m2 $x_plate $yv $yplate 0.26
        amp_via1 $x_plate $yplate h

        # top plate through met4 down to the input vertical
        set ys [dict get $geometry y_in_n]
        amp_rect m2 [expr {$x_in - 0.16}] [expr {[dict get $geometry y_in_p] - 0.16}] [expr {$x_in + 0.16}] [expr {$ys + 0.2}]
        amp_via2 $x_in $ys
        amp_via3 $x_in $ys
        amp_vwire m4 $x_in [expr {$ys - 0.25}] [expr {$yc - 1.6}] 0.5
    }
}

proc amp_labels {geometry rail1 rail2 rail3 rail4 rail5 rail6 rail7} {
    set width [dict get $geometry width]
    set centre [dict get $geometry centre]
    set height [dict get $geometry height]

    # supply straps tie the rails of each supply together
    set x_vss 0.38
    set x_vdd [expr {$width - 0.38}]
    amp_vwire m2 $x_vss $rail1 $rail7 0.26
    foreach y [list $rail1 $rail3 $rail4 $rail5 $rail7] {
        amp_via1 $x_vss $y
    }
    amp_vwire m2 $x_vdd $rail2 $rail6 0.26
    foreach y [list $rail2 $rail6] {
        amp_via1 $x_vdd $y
    }

    foreach {name layer x1 y1 x2 y2} [list \
        vss metal1 1.0 [expr {$rail7 - 0.2}] 1.4 [expr {$rail7 + 0.2}] \
        vdd metal1 1.0 [expr {$rail6 - 0.2}] 1.4 [expr {$rail6 + 0.2}] \
        dl metal2 [expr {$centre - 1.14}] [expr {$height - 0.3}] [expr {$centre - 0.86}] $height \
        dlb metal2 [expr {$centre + 0.86}] [expr {$height - 0.3}] [expr {$centre + 1.14}] $height \
        q metal2 [expr {[dict get $geometry x_q] - 0.1}] 0 [expr {[dict get $geometry x_q] + 0.1}] 0.3 \
        iso metal1 0.05 [expr {[dict get $geometry lanes 2] - 0.1}] 0.3 [expr {[dict get $geometry lanes 2] + 0.1}] \
        az_n metal1 0.05 [expr {[dict get $geometry lanes 1] - 0.1}] 0.3 [expr {[dict get $geometry lanes 1] + 0.1}] \
        sae metal1 0.05 [expr {[dict get $geometry sae] - 0.1}] 0.3 [expr {[dict get $geometry sae] + 0.1}] \
        vbias metal1 0.05 [expr {[dict get $geometry yvb] - 0.1}] 0.3 [expr {[dict get $geometry yvb] + 0.1}] \
    ] {
        box values [amp_num $x1]um [amp_num $y1]um [amp_num $x2]um [amp_num $y2]um
        label $name c $layer
        dict set ports $name [list $layer [amp_num $x1] [amp_num $y1] [amp_num $x2] [amp_num $y2]]
    }
    dict set ports height [amp_num $height]
    return $ports
}
