# columns half of the sense slice: precharge, column mux and write driver

proc col_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc col_rect {layer x1 y1 x2 y2} {
    box [col_grid $x1]um [col_grid $y1]um [col_grid $x2]um [col_grid $y2]um
    paint $layer
}

# The generator centres the poly rather than the diffusion, so a device with its
# gate contact on one end only is shifted by that end's share.
proc col_device {type w l cx cy pad} {
    set top [expr {$pad eq "top"}]
    set shift [expr {$type eq "nfet" ? 0.155 : 0.18}]
    set oy [expr {$top ? $cy + $shift : $cy - $shift}]
    box 0um 0um 0um 0um
    global col_count
    incr col_count
    set name ${type}_$col_count
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name \
        w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}] \
        viasrc 0 viadrn 0 viagate 0
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent [col_grid $cx]um [col_grid $oy]um
    select cell
    identify $name
    select clear
}

# y of the middle of a gate contact's li pad
proc col_pad {type w cy pad} {
    set gap [expr {$type eq "nfet" ? 0.275 : 0.32}]
    set reach [expr {$w / 2.0 + $gap}]
    return [expr {$pad eq "top" ? $cy + $reach : $cy - $reach}]
}

# source and drain strips sit this far either side of the gate
proc col_strip {l} {
    return [expr {$l / 2.0 + 0.145}]
}

proc col_mcon {x y} {
    col_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    col_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc col_via {x y} {
    col_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    col_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    col_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc col_stack {x y} {
    col_mcon $x $y
    col_via $x $y
}

# gate pad to a horizontal met1 line, on li
proc col_gate {x pad_y line_y} {
    if {$line_y > $pad_y} {
        col_rect li [expr {$x - 0.085}] [expr {$pad_y - 0.085}] [expr {$x + 0.085}] [expr {$line_y + 0.085}]
    } else {
        col_rect li [expr {$x - 0.085}] [expr {$line_y - 0.085}] [expr {$x + 0.085}] [expr {$pad_y + 0.085}]
    }
    col_mcon $x $line_y
}

proc col_line {x1 x2 y {width 0.26}} {
    col_rect metal1 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc col_tap {kind x y} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cut [expr {$kind eq "n" ? "nsc" : "psc"}]
    col_rect $diff [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    col_rect li [expr {$x - 0.25}] [expr {$y - 0.085}] [expr {$x + 0.25}] [expr {$y + 0.085}]
    col_rect $cut [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    col_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc col_label {name layer x1 y1 x2 y2} {
    box [col_grid $x1]um [col_grid $y1]um [col_grid $x2]um [col_grid $y2]um
    label $name c $layer
}

proc draw_columns {} {
    # sizes
    set slice_width 18.48
    set mux_w 1
    set mux_l 0.15
    set pull_w 0.6
    set equal_w 0.42
    set pre_l 0.15
    set drive_w 3
    set drive_l 0.15
    set restore_w 1
    set small_w 0.42
    set data_p_w 0.84
    set short_l 0.15
    set pmos_l 0.2
    set delay_l 1

    set pitch [expr {$slice_width / 4.0}]
    set centre [expr {$slice_width / 2.0}]
    set height 26.0
    set dl_x [expr {$centre - 1.0}]
    set dlb_x [expr {$centre + 1.0}]
    set bl_offset 1.025
    set line_w 0.26

    cellname create sense_columns
    load sense_columns


    # rails and horizontal lines, bottom to top
    set vss_y 0.75
    set track_y {5.35 5.85 6.35 6.85 7.35 7.85}
    set vdd_y 10.45
    set sel_n_y {11.6 12.1 12.6 13.1}
    set jog_y 11.1
    set dlb_bus_y 15.85
    set dl_bus_y 16.45
    set sel_y {19.15 19.65 20.15 20.65}
    set vss_top_y 21.25
    set shield_p_y 13.62
    set shield_n_y 18.6
    set pre_n_y 23.2
    set vdd_pre_y 25.2

    # device rows
    set drive_n_top 4.64
    set drive_p_bottom 8.605
    set mux_p_y 14.36
    set mux_n_y 17.94
    set equal_y 22.25
    set pull_y 24.15

    # wells
    col_rect nwell 0.7 8.0 [expr {$slice_width - 0.7}] 15.4
    col_rect nwell 0.7 21.75 [expr {$slice_width - 0.7}] 25.65

    # rails
    col_line 0 $slice_width $vss_y 0.5
    col_line 0 $slice_width $vdd_y 0.5
    col_line 0 $slice_width $vss_top_y 0.5
    col_line 0 $slice_width $vdd_pre_y 0.5
    for {set k 0} {$k < 4} {incr k} {
        set cx [expr {$pitch * $k + $pitch / 2.0}]
        # raised so that the tap's implant stays 0.5 um inside the bottom edge
        col_tap p $cx [expr {$vss_y + 0.05}]
        col_tap p $cx $vss_top_y
        col_tap n $cx $vdd_y
        col_tap n $cx $vdd_pre_y
    }

    # The select lines nearest the mux rows would otherwise couple to the nearer
    # data-line bus only, dl for sel0 and dlb for sel_n3, so vss shields run between.
    col_line 0.27 [expr {$slice_width - 0.27}] $shield_p_y
    col_line 0.27 [expr {$slice_width - 0.27}] $shield_n_y

    # vss rails and shields tied at both ends
    foreach x [list 0.4 [expr {$slice_width - 0.4}]] {
        col_rect metal2 [expr {$x - 0.13}] [expr {$vss_y - 0.18}] [expr {$x + 0.13}] [expr {$vss_top_y + 0.18}]
        foreach y [list $vss_y $shield_p_y $shield_n_y $vss_top_y] {
            col_via $x $y
        }
    }

    # control lines
    col_line 0 $slice_width $pre_n_y
    for {set k 0} {$k < 4} {incr k} {
        col_line 0 $slice_width [lindex $sel_y $k]
        col_line 0 $slice_width [lindex $sel_n_y $k]
    }
    col_line 0 $slice_width [lindex $track_y 0]
    col_line 0 $slice_width [lindex $track_y 1]

    # columns
    set mux_strip [col_strip $mux_l]
    set pre_strip [col_strip $pre_l]
    set mux_p_pad [col_pad pfet $mux_w $mux_p_y bottom]
    set mux_n_pad [col_pad nfet $mux_w $mux_n_y top]
    set mux_p_end [expr {$mux_p_y + $mux_w / 2.0 - 0.18}]
    set mux_n_end [expr {$mux_n_y - $mux_w / 2.0 + 0.18}]
    for {set k 0} {$k < 4} {incr k} {
        set bl [expr {$pitch * $k + $bl_offset}]
        set blb [expr {$pitch * ($k + 1) - $bl_offset}]
        set mid [expr {$pitch * $k + $pitch / 2.0}]
        set sel [lindex $sel_y $k]
        set sel_n [lindex $sel_n_y $k]

        # bitlines
        col_rect metal2 [expr {$bl - 0.13}] [expr {$mux_p_y - 0.18}] [expr {$bl + 0.13}] $height
        col_rect metal2 [expr {$blb - 0.13}] [expr {$mux_p_y - 0.18}] [expr {$blb + 0.13}] $height
        col_label bl$k metal2 [expr {$bl - 0.13}] [expr {$height - 0.3}] [expr {$bl + 0.13}] $height
        col_label blb$k metal2 [expr {$blb - 0.13}] [expr {$height - 0.3}] [expr {$blb + 0.13}] $height

        # precharge pull-ups
        foreach {line side} [list $bl 1 $blb -1] {
            set x [expr {$line + $side * $pre_strip}]
            set source [expr {$line + 2 * $side * $pre_strip}]
            col_device pfet $pull_w $pre_l $x $pull_y bottom
            col_stack $line $pull_y
            col_mcon $source $pull_y
            col_rect metal1 [expr {$source - 0.13}] $pull_y [expr {$source + 0.13}] $vdd_pre_y
            col_gate $x [col_pad pfet $pull_w $pull_y bottom] $pre_n_y
        }

        # equalizer
        col_device pfet $equal_w $pre_l $mid $equal_y top
        col_gate $mid [col_pad pfet $equal_w $equal_y top] $pre_n_y
        foreach {line side} [list $bl -1 $blb 1] {
            set strip [expr {$mid + $side * $pre_strip}]
            col_mcon $strip $equal_y
            col_via $line $equal_y
            col_rect metal1 [expr {min($line, $strip) - 0.13}] [expr {$equal_y - 0.18}] \
                [expr {max($line, $strip) + 0.13}] [expr {$equal_y + 0.18}]
        }

        # mux: nmos above the data-line buses, pmos below
        foreach {line side bus} [list $bl 1 dl $blb -1 dlb] {
            set x [expr {$line + $side * $mux_strip}]
            set source [expr {$line + 2 * $side * $mux_strip}]
            col_device nfet $mux_w $mux_l $x $mux_n_y top
            col_device pfet $mux_w $mux_l $x $mux_p_y bottom
            col_stack $line $mux_n_y
            col_stack $line $mux_p_y
            col_gate $x $mux_n_pad $sel
            col_gate $x $mux_p_pad $sel_n

            # Each bus takes one row on met1 and the other on met2 over the near bus,
            # so dl and dlb see the same wiring.
            if {$bus eq "dl"} {
                col_mcon $source $mux_n_end
                col_rect metal1 [expr {$source - 0.13}] $dl_bus_y [expr {$source + 0.13}] $mux_n_end
                col_stack $source $mux_p_end
                col_rect metal2 [expr {$source - 0.13}] $mux_p_end [expr {$source + 0.13}] $dl_bus_y
                col_via $source $dl_bus_y
            } else {
                col_mcon $source $mux_p_end
                col_rect metal1 [expr {$source - 0.13}] $mux_p_end [expr {$source + 0.13}] $dlb_bus_y
                col_stack $source $mux_n_end
                col_rect metal2 [expr {$source - 0.13}] $dlb_bus_y [expr {$source + 0.13}] $mux_n_end
                col_via $source $dlb_bus_y
            }
        }
    }

    # data-line buses, mirror images about the centre line
    set bus_start [expr {$bl_offset + 2 * $mux_strip - 0.13}]
    set bus_end [expr {$slice_width - $pitch + $bl_offset + 2 * $mux_strip + 0.13}]
    col_line $bus_start $bus_end $dl_bus_y 0.3
    col_line [expr {$slice_width - $bus_end}] [expr {$slice_width - $bus_start}] $dlb_bus_y 0.3

    # Both drops leave the buses between the bitlines of the two middle columns and
    # step out to the amplifier's positions below the mux. Each drop starts at the
    # upper bus and crosses the other, so the two stay alike.
    set dl_drop [expr {$pitch * 1.5}]
    set dlb_drop [expr {$slice_width - $dl_drop}]
    foreach {drop x bus_y} [list $dl_drop $dl_x $dl_bus_y $dlb_drop $dlb_x $dlb_bus_y] {
        col_rect metal2 [expr {$drop - 0.2}] [expr {$jog_y - 0.18}] [expr {$drop + 0.2}] [expr {$dl_bus_y + 0.18}]
        col_via $drop $bus_y
        col_via $drop $jog_y
        col_via $x $jog_y
        col_line [expr {min($drop, $x) - 0.2}] [expr {max($drop, $x) + 0.2}] $jog_y 0.36
        col_rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$jog_y + 0.18}]
    }

    # write driver
    set drive_n_y [expr {$drive_n_top - $drive_w / 2.0}]
    set small_n_y [expr {$drive_n_top - $small_w / 2.0}]
    set restore_y [expr {$drive_p_bottom + $restore_w / 2.0}]
    set small_p_y [expr {$drive_p_bottom + $small_w / 2.0}]
    set data_p_y [expr {$drive_p_bottom + $data_p_w / 2.0}]
    lassign $track_y wde_track wdata_track low_track wde_b_track d2_track high_track
    set drive_strip [col_strip $drive_l]

    # pull-down stacks and restore pull-ups, mirrored about the centre line
    foreach {line side} [list $dl_x -1 $dlb_x 1] {
        set data_x [expr {$line + $side * $drive_strip}]
        set node [expr {$line + 2 * $side * $drive_strip}]
        set enable_x [expr {$data_x + $side * 1.03}]
        set enable_node [expr {$enable_x - $side * $drive_strip}]
        set ground [expr {$enable_x + $side * $drive_strip}]

        col_device nfet $drive_w $drive_l $data_x $drive_n_y top
        col_device nfet $drive_w $drive_l $enable_x $drive_n_y top
        col_stack $line $drive_n_y
        col_mcon $node $drive_n_y
        col_mcon $enable_node $drive_n_y
        col_rect metal1 [expr {min($node, $enable_node) - 0.13}] [expr {$drive_n_y - 0.18}] \
            [expr {max($node, $enable_node) + 0.13}] [expr {$drive_n_y + 0.18}]
        set ground_y [expr {$drive_n_y - $drive_w / 2.0 + 0.18}]
        col_mcon $ground $ground_y
        col_rect metal1 [expr {$ground - 0.13}] $vss_y [expr {$ground + 0.13}] $ground_y
        col_gate $enable_x [col_pad nfet $drive_w $drive_n_y top] $wde_track
        if {$side < 0} {
            col_gate $data_x [col_pad nfet $drive_w $drive_n_y top] $low_track
        } else {
            col_gate $data_x [col_pad nfet $drive_w $drive_n_y top] $wdata_track
        }

        col_device pfet $restore_w $short_l $data_x $restore_y bottom
        col_stack $line $restore_y
        set supply_y [expr {$restore_y + $restore_w / 2.0 - 0.18}]
        col_mcon $node $supply_y
        col_rect metal1 [expr {$node - 0.13}] $supply_y [expr {$node + 0.13}] $vdd_y
        col_gate $data_x [col_pad pfet $restore_w $restore_y bottom] $high_track
    }

    # inverters and nand of the write logic: nmos under pmos, gates joined on li,
    # outputs joined on met2
    set stages [list \
        [list 1.3 $short_l $small_w $short_l $data_p_w $wdata_track $low_track] \
        [list $centre $short_l $small_w $pmos_l $small_w $wde_track $wde_b_track] \
        [list 2.8 $delay_l $small_w $delay_l $small_w $wde_b_track high] \
        [list 4.7 $delay_l $small_w $delay_l $small_w high $d2_track] \
        [list 12.95 $delay_l $small_w $delay_l $small_w $d2_track $low_track] \
    ]
    foreach stage $stages {
        lassign $stage x n_l n_w p_l p_w input output
        if {$input eq "high"} { set input $high_track }
        if {$output eq "high"} { set output $high_track }
        set n_y [expr {$drive_n_top - $n_w / 2.0}]
        set p_y [expr {$drive_p_bottom + $p_w / 2.0}]
        col_device nfet $n_w $n_l $x $n_y top
        col_device pfet $p_w $p_l $x $p_y bottom
        set n_pad [col_pad nfet $n_w $n_y top]
        set p_pad [col_pad pfet $p_w $p_y bottom]
        col_rect li [expr {$x - 0.085}] [expr {$n_pad - 0.085}] [expr {$x + 0.085}] [expr {$p_pad + 0.085}]
        col_mcon $x $input

        set n_out [expr {$x + [col_strip $n_l]}]
        set p_out [expr {$x + [col_strip $p_l]}]
        col_stack $n_out $n_y
        col_stack $p_out $p_y
        col_rect metal2 [expr {min($n_out, $p_out) - 0.13}] [expr {$n_y - 0.18}] \
            [expr {max($n_out, $p_out) + 0.13}] [expr {$p_y + 0.18}]
        col_via [col_grid [expr {($n_out + $p_out) / 2.0}]] $output

        set n_gnd [expr {$x - [col_strip $n_l]}]
        set p_vdd [expr {$x - [col_strip $p_l]}]
        col_mcon $n_gnd $n_y
        col_rect metal1 [expr {$n_gnd - 0.13}] $vss_y [expr {$n_gnd + 0.13}] $n_y
        col_mcon $p_vdd $p_y
        col_rect metal1 [expr {$p_vdd - 0.13}] $p_y [expr {$p_vdd + 0.13}] $vdd_y
    }

    # nand: late input at 14.45, wde_b input at 15.55, nmos in series
    set late_x 14.45
    set early_x 15.55
    set n_strip [col_strip $short_l]
    set p_strip [col_strip $pmos_l]
    foreach {x input} [list $late_x $low_track $early_x $wde_b_track] {
        col_device nfet $small_w $short_l $x $small_n_y top
        col_device pfet $small_w $pmos_l $x $small_p_y bottom
        set n_pad [col_pad nfet $small_w $small_n_y top]
        set p_pad [col_pad pfet $small_w $small_p_y bottom]
        col_rect li [expr {$x - 0.085}] [expr {$n_pad - 0.085}] [expr {$x + 0.085}] [expr {$p_pad + 0.085}]
        col_mcon $x $input
        set p_vdd [expr {$x - $p_strip}]
        col_mcon $p_vdd $small_p_y
        col_rect metal1 [expr {$p_vdd - 0.13}] $small_p_y [expr {$p_vdd + 0.13}] $vdd_y
        col_stack [expr {$x + $p_strip}] $small_p_y
    }
    set n_gnd [expr {$late_x - $n_strip}]
    col_mcon $n_gnd $small_n_y
    col_rect metal1 [expr {$n_gnd - 0.13}] $vss_y [expr {$n_gnd + 0.13}] $small_n_y
    set series_left [expr {$late_x + $n_strip}]
    set series_right [expr {$early_x - $n_strip}]
    col_mcon $series_left $small_n_y
    col_mcon $series_right $small_n_y
    col_rect metal1 [expr {$series_left - 0.13}] [expr {$small_n_y - 0.18}] \
        [expr {$series_right + 0.13}] [expr {$small_n_y + 0.18}]
    set late_out [expr {$late_x + $p_strip}]
    col_rect metal2 [expr {$late_out - 0.13}] [expr {$high_track - 0.18}] [expr {$late_out + 0.13}] [expr {$small_p_y + 0.18}]
    col_via $late_out $high_track
    set n_out [expr {$early_x + $n_strip}]
    set p_out [expr {$early_x + $p_strip}]
    col_stack $n_out $small_n_y
    col_rect metal2 [expr {$n_out - 0.13}] [expr {$small_n_y - 0.18}] [expr {$p_out + 0.13}] [expr {$small_p_y + 0.18}]
    col_via [col_grid [expr {($n_out + $p_out) / 2.0}]] $high_track

    # routing tracks between the write-logic rows
    col_line 1.39 [expr {$dl_x - $drive_strip + 0.13}] $low_track
    col_line [expr {12.95 + [col_strip $delay_l] - 0.13}] [expr {$late_x + 0.13}] $low_track
    col_line [expr {2.8 - 0.13}] [expr {$early_x + 0.13}] $wde_b_track
    col_line [expr {4.7 + [col_strip $delay_l] - 0.13}] [expr {12.95 + 0.13}] $d2_track
    col_line [expr {2.8 + [col_strip $delay_l] - 0.13}] [expr {4.7 + 0.13}] $high_track
    col_line [expr {$dl_x - $drive_strip - 0.13}] [expr {$p_out + 0.13}] $high_track

    # ports
    col_label vss metal1 0 [expr {$vss_y - 0.25}] 0.5 [expr {$vss_y + 0.25}]
    col_label vdd metal1 0 [expr {$vdd_y - 0.25}] 0.5 [expr {$vdd_y + 0.25}]
    col_label vdd_pre metal1 0 [expr {$vdd_pre_y - 0.25}] 0.5 [expr {$vdd_pre_y + 0.25}]
    col_label pre_n metal1 0 [expr {$pre_n_y - 0.13}] 0.5 [expr {$pre_n_y + 0.13}]
    col_label wde metal1 0 [expr {$wde_track - 0.13}] 0.5 [expr {$wde_track + 0.13}]
    col_label wdata metal1 0 [expr {$wdata_track - 0.13}] 0.5 [expr {$wdata_track + 0.13}]
    for {set k 0} {$k < 4} {incr k} {
        set y [lindex $sel_y $k]
        col_label sel$k metal1 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
        set y [lindex $sel_n_y $k]
        col_label sel_n$k metal1 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
    }
    col_label dl metal2 [expr {$dl_x - 0.2}] 0 [expr {$dl_x + 0.2}] 0.4
    col_label dlb metal2 [expr {$dlb_x - 0.2}] 0 [expr {$dlb_x + 0.2}] 0.4

    # outline
    # FIXED_BBOX is read in lambda while box values gives internal units, which are
    # half a lambda here; without the halving the GDS outline is twice the cell.
    box 0um 0um ${slice_width}um ${height}um
    set outline {}
    foreach value [box values] { lappend outline [expr {$value / 2}] }
    property FIXED_BBOX $outline
}
