# columns half of the sense slice: precharge, column mux and write driver

# grid and paint, shared by both halves and the top cell, in um

proc slice_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc slice_rect {layer x1 y1 x2 y2} {
    set xa [slice_grid [expr {min($x1, $x2)}]]
    set xb [slice_grid [expr {max($x1, $x2)}]]
    set ya [slice_grid [expr {min($y1, $y2)}]]
    set yb [slice_grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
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
    getcell $def child 0 0 parent [slice_grid $cx]um [slice_grid $oy]um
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
    slice_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    slice_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc col_via {x y} {
    slice_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    slice_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    slice_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc col_stack {x y} {
    col_mcon $x $y
    col_via $x $y
}

# gate pad to a horizontal met1 line, on li
proc col_gate {x pad_y line_y} {
    if {$line_y > $pad_y} {
        slice_rect li [expr {$x - 0.085}] [expr {$pad_y - 0.085}] [expr {$x + 0.085}] [expr {$line_y + 0.085}]
    } else {
        slice_rect li [expr {$x - 0.085}] [expr {$line_y - 0.085}] [expr {$x + 0.085}] [expr {$pad_y + 0.085}]
    }
    col_mcon $x $line_y
}

proc col_line {x1 x2 y {width 0.26}} {
    slice_rect metal1 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc col_tap {kind x y} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cut [expr {$kind eq "n" ? "nsc" : "psc"}]
    slice_rect $diff [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    slice_rect li [expr {$x - 0.25}] [expr {$y - 0.085}] [expr {$x + 0.25}] [expr {$y + 0.085}]
    slice_rect $cut [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    slice_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc col_label {ports name layer x1 y1 x2 y2} {
    upvar $ports found
    box [slice_grid $x1]um [slice_grid $y1]um [slice_grid $x2]um [slice_grid $y2]um
    label $name c $layer
    dict set found $name [list $layer $x1 $y1 $x2 $y2]
}

proc draw_columns {slice_width} {
    # sizes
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
    set ports {}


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
    slice_rect nwell 0.7 8.0 [expr {$slice_width - 0.7}] 15.4
    slice_rect nwell 0.7 21.75 [expr {$slice_width - 0.7}] 25.65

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
        slice_rect metal2 [expr {$x - 0.13}] [expr {$vss_y - 0.18}] [expr {$x + 0.13}] [expr {$vss_top_y + 0.18}]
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
        slice_rect metal2 [expr {$bl - 0.13}] [expr {$mux_p_y - 0.18}] [expr {$bl + 0.13}] $height
        slice_rect metal2 [expr {$blb - 0.13}] [expr {$mux_p_y - 0.18}] [expr {$blb + 0.13}] $height
        col_label ports bl$k metal2 [expr {$bl - 0.13}] [expr {$height - 0.3}] [expr {$bl + 0.13}] $height
        col_label ports blb$k metal2 [expr {$blb - 0.13}] [expr {$height - 0.3}] [expr {$blb + 0.13}] $height

        # precharge pull-ups
        foreach {line side} [list $bl 1 $blb -1] {
            set x [expr {$line + $side * $pre_strip}]
            set source [expr {$line + 2 * $side * $pre_strip}]
            col_device pfet $pull_w $pre_l $x $pull_y bottom
            col_stack $line $pull_y
            col_mcon $source $pull_y
            slice_rect metal1 [expr {$source - 0.13}] $pull_y [expr {$source + 0.13}] $vdd_pre_y
            col_gate $x [col_pad pfet $pull_w $pull_y bottom] $pre_n_y
        }

        # equalizer
        col_device pfet $equal_w $pre_l $mid $equal_y top
        col_gate $mid [col_pad pfet $equal_w $equal_y top] $pre_n_y
        foreach {line side} [list $bl -1 $blb 1] {
            set strip [expr {$mid + $side * $pre_strip}]
            col_mcon $strip $equal_y
            col_via $line $equal_y
            slice_rect metal1 [expr {min($line, $strip) - 0.13}] [expr {$equal_y - 0.18}] \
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
                slice_rect metal1 [expr {$source - 0.13}] $dl_bus_y [expr {$source + 0.13}] $mux_n_end
                col_stack $source $mux_p_end
                slice_rect metal2 [expr {$source - 0.13}] $mux_p_end [expr {$source + 0.13}] $dl_bus_y
                col_via $source $dl_bus_y
            } else {
                col_mcon $source $mux_p_end
                slice_rect metal1 [expr {$source - 0.13}] $mux_p_end [expr {$source + 0.13}] $dlb_bus_y
                col_stack $source $mux_n_end
                slice_rect metal2 [expr {$source - 0.13}] $dlb_bus_y [expr {$source + 0.13}] $mux_n_end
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
        slice_rect metal2 [expr {$drop - 0.2}] [expr {$jog_y - 0.18}] [expr {$drop + 0.2}] [expr {$dl_bus_y + 0.18}]
        col_via $drop $bus_y
        col_via $drop $jog_y
        col_via $x $jog_y
        col_line [expr {min($drop, $x) - 0.2}] [expr {max($drop, $x) + 0.2}] $jog_y 0.36
        slice_rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$jog_y + 0.18}]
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
        slice_rect metal1 [expr {min($node, $enable_node) - 0.13}] [expr {$drive_n_y - 0.18}] \
            [expr {max($node, $enable_node) + 0.13}] [expr {$drive_n_y + 0.18}]
        set ground_y [expr {$drive_n_y - $drive_w / 2.0 + 0.18}]
        col_mcon $ground $ground_y
        slice_rect metal1 [expr {$ground - 0.13}] $vss_y [expr {$ground + 0.13}] $ground_y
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
        slice_rect metal1 [expr {$node - 0.13}] $supply_y [expr {$node + 0.13}] $vdd_y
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
        slice_rect li [expr {$x - 0.085}] [expr {$n_pad - 0.085}] [expr {$x + 0.085}] [expr {$p_pad + 0.085}]
        col_mcon $x $input

        set n_out [expr {$x + [col_strip $n_l]}]
        set p_out [expr {$x + [col_strip $p_l]}]
        col_stack $n_out $n_y
        col_stack $p_out $p_y
        slice_rect metal2 [expr {min($n_out, $p_out) - 0.13}] [expr {$n_y - 0.18}] \
            [expr {max($n_out, $p_out) + 0.13}] [expr {$p_y + 0.18}]
        col_via [slice_grid [expr {($n_out + $p_out) / 2.0}]] $output

        set n_gnd [expr {$x - [col_strip $n_l]}]
        set p_vdd [expr {$x - [col_strip $p_l]}]
        col_mcon $n_gnd $n_y
        slice_rect metal1 [expr {$n_gnd - 0.13}] $vss_y [expr {$n_gnd + 0.13}] $n_y
        col_mcon $p_vdd $p_y
        slice_rect metal1 [expr {$p_vdd - 0.13}] $p_y [expr {$p_vdd + 0.13}] $vdd_y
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
        slice_rect li [expr {$x - 0.085}] [expr {$n_pad - 0.085}] [expr {$x + 0.085}] [expr {$p_pad + 0.085}]
        col_mcon $x $input
        set p_vdd [expr {$x - $p_strip}]
        col_mcon $p_vdd $small_p_y
        slice_rect metal1 [expr {$p_vdd - 0.13}] $small_p_y [expr {$p_vdd + 0.13}] $vdd_y
        col_stack [expr {$x + $p_strip}] $small_p_y
    }
    set n_gnd [expr {$late_x - $n_strip}]
    col_mcon $n_gnd $small_n_y
    slice_rect metal1 [expr {$n_gnd - 0.13}] $vss_y [expr {$n_gnd + 0.13}] $small_n_y
    set series_left [expr {$late_x + $n_strip}]
    set series_right [expr {$early_x - $n_strip}]
    col_mcon $series_left $small_n_y
    col_mcon $series_right $small_n_y
    slice_rect metal1 [expr {$series_left - 0.13}] [expr {$small_n_y - 0.18}] \
        [expr {$series_right + 0.13}] [expr {$small_n_y + 0.18}]
    set late_out [expr {$late_x + $p_strip}]
    slice_rect metal2 [expr {$late_out - 0.13}] [expr {$high_track - 0.18}] [expr {$late_out + 0.13}] [expr {$small_p_y + 0.18}]
    col_via $late_out $high_track
    set n_out [expr {$early_x + $n_strip}]
    set p_out [expr {$early_x + $p_strip}]
    col_stack $n_out $small_n_y
    slice_rect metal2 [expr {$n_out - 0.13}] [expr {$small_n_y - 0.18}] [expr {$p_out + 0.13}] [expr {$small_p_y + 0.18}]
    col_via [slice_grid [expr {($n_out + $p_out) / 2.0}]] $high_track

    # routing tracks between the write-logic rows
    col_line 1.39 [expr {$dl_x - $drive_strip + 0.13}] $low_track
    col_line [expr {12.95 + [col_strip $delay_l] - 0.13}] [expr {$late_x + 0.13}] $low_track
    col_line [expr {2.8 - 0.13}] [expr {$early_x + 0.13}] $wde_b_track
    col_line [expr {4.7 + [col_strip $delay_l] - 0.13}] [expr {12.95 + 0.13}] $d2_track
    col_line [expr {2.8 + [col_strip $delay_l] - 0.13}] [expr {4.7 + 0.13}] $high_track
    col_line [expr {$dl_x - $drive_strip - 0.13}] [expr {$p_out + 0.13}] $high_track

    # ports
    col_label ports vss metal1 0 [expr {$vss_y - 0.25}] 0.5 [expr {$vss_y + 0.25}]
    col_label ports vdd metal1 0 [expr {$vdd_y - 0.25}] 0.5 [expr {$vdd_y + 0.25}]
    col_label ports vdd_pre metal1 0 [expr {$vdd_pre_y - 0.25}] 0.5 [expr {$vdd_pre_y + 0.25}]
    col_label ports pre_n metal1 0 [expr {$pre_n_y - 0.13}] 0.5 [expr {$pre_n_y + 0.13}]
    col_label ports wde metal1 0 [expr {$wde_track - 0.13}] 0.5 [expr {$wde_track + 0.13}]
    col_label ports wdata metal1 0 [expr {$wdata_track - 0.13}] 0.5 [expr {$wdata_track + 0.13}]
    for {set k 0} {$k < 4} {incr k} {
        set y [lindex $sel_y $k]
        col_label ports sel$k metal1 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
        set y [lindex $sel_n_y $k]
        col_label ports sel_n$k metal1 0 [expr {$y - 0.13}] 0.5 [expr {$y + 0.13}]
    }
    col_label ports dl metal2 [expr {$dl_x - 0.2}] 0 [expr {$dl_x + 0.2}] 0.4
    col_label ports dlb metal2 [expr {$dlb_x - 0.2}] 0 [expr {$dlb_x + 0.2}] 0.4

    # outline
    # FIXED_BBOX is read in lambda while box values gives internal units, which are
    # half a lambda here; without the halving the GDS outline is twice the cell.
    box 0um 0um ${slice_width}um ${height}um
    set outline {}
    foreach value [box values] { lappend outline [expr {$value / 2}] }
    property FIXED_BBOX $outline

    # the top cell joins the left vss strap to the amplifier's, and drops vdd onto the
    # rail where no metal2 of this half runs
    dict create height $height ports $ports straps [dict create vss [list 0.27 0.53 $vss_y]] \
        vdd_drop [expr {$slice_width - 1.48}]
}

# amplifier half: paint and via helpers, all in um

proc amp_hwire {layer y x1 x2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    slice_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc amp_vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    slice_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# li to met1; a flat (h) pad must sit on a horizontal met1 wire for its area
proc amp_mcon {x y {orient s}} {
    set dy [expr {$orient eq "h" ? 0.115 : 0.145}]
    slice_rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    slice_rect m1 [expr {$x - 0.145}] [expr {$y - $dy}] [expr {$x + 0.145}] [expr {$y + $dy}]
    slice_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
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
    slice_rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    slice_rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    slice_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# met2 to met3
proc amp_via2 {x y} {
    slice_rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    slice_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    slice_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# met3 to met4
proc amp_via3 {x y} {
    slice_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    slice_rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    slice_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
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
    set x [slice_grid [expr {$x0 - $dx}]]
    set y [slice_grid [expr {$yb - $dy}]]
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
            slice_rect li [expr {$previous - 0.085}] [expr {$yb - 0.02}] [expr {$left + 0.085}] [expr {$yb + $w + 0.02}]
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
    slice_rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    if {$orient eq "v"} {
        slice_rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        slice_rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
    slice_rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# gate pad above or below a finger at y, optionally moved sideways to xpad
proc amp_gatepad {xg l y {xpad ""}} {
    if {$xpad eq ""} {
        set xpad $xg
    }
    set half [expr {$l / 2.0}]
    slice_rect poly [expr {min($xg - $half, $xpad - 0.135)}] [expr {$y - 0.165}] [expr {max($xg + $half, $xpad + 0.135)}] [expr {$y + 0.165}]
    amp_polycont $xpad $y h
}

# gate poly from the diffusion edge to a pad row
proc amp_gateline {xg l y1 y2} {
    set half [expr {$l / 2.0}]
    slice_rect poly [expr {$xg - $half}] $y1 [expr {$xg + $half}] $y2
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
    slice_rect $tap 0.9 [expr {$y - 0.17}] [expr {$x_end - 0.9}] [expr {$y + 0.17}]
    slice_rect $cont 1.05 [expr {$y - 0.085}] [expr {$x_end - 1.05}] [expr {$y + 0.085}]
    slice_rect li 0.95 [expr {$y - 0.165}] [expr {$x_end - 0.95}] [expr {$y + 0.165}]
    slice_rect mcon 1.05 [expr {$y - 0.085}] [expr {$x_end - 1.05}] [expr {$y + 0.085}]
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
    slice_rect li [expr {[lindex $cs 0] - 0.085}] [expr {min($yedge, $ypad - 0.085)}] [expr {[lindex $cs 1] + 0.085}] [expr {max($yedge, $ypad + 0.085)}]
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
        slice_rect poly $xg [expr {$ybn + $wn}] [expr {$xg + $lmin}] $ybp
    } elseif {$wn > 0} {
        slice_rect poly $xg [expr {$ybn + $wn}] [expr {$xg + $lmin}] [expr {$ypad + 0.165}]
    } else {
        slice_rect poly $xg [expr {$ypad - 0.165}] [expr {$xg + $lmin}] $ybp
    }
    if {$side eq "L"} {
        set xpad [expr {$x0 + 0.145}]
        slice_rect poly [expr {$xpad - 0.135}] [expr {$ypad - 0.165}] [expr {$xg + $lmin}] [expr {$ypad + 0.165}]
    } else {
        set xpad [expr {$xg + $lmin + 0.145}]
        slice_rect poly $xg [expr {$ypad - 0.165}] [expr {$xpad + 0.135}] [expr {$ypad + 0.165}]
    }
    amp_polycont $xpad $ypad
    dict set result pad $xpad
    return $result
}

proc draw_amp {slice_width} {
    # sizes
    set centre [expr {$slice_width / 2.0}]
    set rail_width 0.48
    set track_pitch 0.40

    set pre_w 4.0
    set pre_l 0.3
    set sa_w 3.75
    set sa_l 0.4
    set sn_w 2.0
    set sn_l 0.15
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

    # the decision buffers and the output latch are mirror images about the
    # centre line, with the q driver on it
    set half_columns {
        la1 -1.365 0.42 0.15 0.42
        la2 -2.365 0.42 0.15 0.42
        na  -3.365 0.42 0.15 0.42
        da  -4.365 0.42 0.15 0.84
        ena -5.365 0.42 0.15 0
    }
    set columns {
        qinv  -0.365 0.15 1.0 0.15 2.0 L
    }
    foreach {name x0 wn lp wp} $half_columns {
        set mirror [string map {a b} $name]
        set sides [expr {$name eq "ena" ? {R L} : {L R}}]
        lappend columns $name $x0 0.15 $wn $lp $wp [lindex $sides 0]
        lappend columns $mirror [expr {-$x0 - 0.73}] 0.15 $wn $lp $wp [lindex $sides 1]
    }
    foreach {name x0 ln wn lp wp side} $columns {
        set c($name) [amp_column [expr {$centre + $x0}] $ln $wn $lp $wp $side $ybn $ybp $ypad]
    }

    # supplies
    foreach {name end} {ena nR da nL na nL la2 nL qinv nL lb2 nR nb nR db nR enb nL} {
        amp_vwire li [dict get $c($name) $end] $rail1 [expr {$ybn + 0.2}] 0.17
    }
    foreach {name end} {da pL na pL la2 pR la1 pL qinv pL lb1 pR lb2 pL nb pR db pR} {
        amp_vwire li [dict get $c($name) $end] [expr {$ybp + 0.2}] $rail2 0.17
    }

    # outputs through the gap
    foreach {name end} {da R na R la1 R qinv R lb1 L nb L db L} {
        amp_vwire li [dict get $c($name) n$end] [expr {$ybn + 0.2}] [expr {$ybp + 0.2}] 0.17
    }
    foreach x [list [dict get $c(ena) nL] [dict get $c(enb) nR]] {
        amp_vwire li $x [expr {$ybn + 0.2}] [expr {$track(4) + 0.085}] 0.17
    }

    # series nodes of the nand latch
    amp_hwire li [expr {$ybn + 0.21}] [expr {[dict get $c(la2) nR] - 0.085}] [expr {[dict get $c(la1) nL] + 0.085}] 0.17
    amp_hwire li [expr {$ybn + 0.21}] [expr {[dict get $c(lb1) nR] - 0.085}] [expr {[dict get $c(lb2) nL] + 0.085}] 0.17

    # q_int and q_b between the pmos of each nand
    set ym [expr {$ybp + 0.21}]
    foreach {a b} {la2 pL la1 pR lb1 pL lb2 pR} {
        amp_mcon [dict get $c($a) $b] $ym
    }
    amp_hwire m1 $ym [dict get $c(la2) pL] [dict get $c(la1) pR]
    amp_hwire m1 $ym [dict get $c(lb1) pL] [dict get $c(lb2) pR]

    # adjacent inputs in li at the pad row
    foreach {from end to} {da R na db L nb} {
        amp_hwire li $ypad [dict get $c($from) n$end] [dict get $c($to) pad] 0.17
    }

    # tracks: net, track, list of {column end} where end is pad or a strip.
    # each net of the b side lies on the track that the a side's net has when
    # turned half a turn about the centre, so that both see the same neighbours
    set routes {
        dec_a  1 {ena pad da nR}
        dec_an 1 {na nR la1 pad}
        q_b    2 {la2 pad qinv pad lb1 nL}
        q_int  3 {la1 nR lb2 pad}
        dec_bn 4 {lb1 pad nb nL}
        dec_b  4 {db nL enb pad}
        sa_en  4 {ena nL}
        sa_en  1 {enb nR}
    }
    # a pad's li rises as far as its mirror image's does
    set stub_top {dec_a 4 dec_b 4 dec_an 4 dec_bn 4 q_b 3 q_int 3 sa_en 1}
    foreach {net t pins} $routes {
        set xs {}
        foreach {name end} $pins {
            set x [dict get $c($name) $end]
            lappend xs $x
            if {$end eq "pad"} {
                set top [expr {$name eq "qinv" ? $t : [dict get $stub_top $net]}]
                amp_vwire li $x $ypad [expr {$track($top) + 0.085}] 0.17
            }
            amp_mcon $x $track($t) h
        }
        amp_hwire m1 $track($t) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # nwell of the logic pmos, continued into the latch band above
    slice_rect nwell 0.7 [expr {$ybp - 0.31}] [expr {$slice_width - 0.7}] [expr {$rail2 + 0.55 + 1.0 + 0.31}]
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
        slice_rect poly [expr {[lindex $gates 0] - 0.075}] [expr {$ypp2 - 0.165}] [expr {[lindex $gates 1] + 0.075}] [expr {$ypp2 + 0.165}]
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

    # channel between the pmos and the cross-coupled nmos, bottom up: the two
    # enables, a vss shield that keeps sense enable off the latch nodes, the
    # latch nodes and a second shield, so that both outer tracks see the same
    for {set i 1} {$i <= 8} {incr i} {
        set chan($i) [expr {$ypp2 + 0.4 * $i}]
    }
    array set tk {sa_en 1 sae 2 s_a 4 sx_a 5 sx_b 6 s_b 7}
    set ysnp [expr {$chan(8) + 0.45}]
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
    slice_rect poly [expr {[lindex $g2 0] - $sn_l / 2.0}] [expr {$ysnp - 0.165}] [expr {[lindex $g2 1] + $sn_l / 2.0}] [expr {$ysnp + 0.165}]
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
    amp_vwire m2 [lindex $csa 2] $chan($tk(sx_b)) $y_sa_low 0.26
    # sx_a has more li edge over the substrate than sx_b, at its separate
    # outer contacts and risers, so sx_b gets a strip on the rail. the strip
    # ends 0.15 um short of the sx_a risers, wherever the gate length puts them
    set strip [expr {$centre - [lindex $c1 0] - 0.28}]
    amp_hwire m2 $rail3 [expr {$centre - $strip}] [expr {$centre + $strip}] 1.8
    amp_via1 [lindex $csa 2] $chan($tk(sx_b)) h

    # sx_a: up from the cross-coupled pair, over the rail, to the input pair
    foreach xa [list [lindex $csa 0] [lindex $csa 4]] xb [list [lindex $c1 0] [lindex $c3 1]] {
        amp_stack12 $xa $y_sa_low
        amp_stack12 $xb $ysn_mid
        amp_vwire m2 $xb [expr {$ysn_mid - 0.16}] [expr {$rail3 + 0.13}] 0.26
        amp_hwire m2 $rail3 $xa $xb 0.26
        amp_vwire m2 $xa [expr {$rail3 - 0.13}] [expr {$y_sa_low + 0.16}] 0.26
    }

    # strongarm channel tracks
    # the enable risers cross the tracks on the right, so a stub of each runs
    # mirrored on the left
    set x_sw_sae [lindex $gsw 0]
    set x_sw_en [lindex $gsw 1]
    amp_stack12 $x_sw_sae $ysad
    foreach x [list $x_sw_sae [expr {$slice_width - $x_sw_sae}]] {
        amp_vwire m2 $x $chan(2) $ysad 0.26
        amp_via1 $x $chan(2) h
    }
    amp_stack12 $x_sw_en $ysw_top
    foreach x [list [lindex $c1 1] [lindex $c3 0]] {
        amp_stack12 $x $ysn_mid
        amp_vwire m2 $x $chan($tk(s_a)) $ysn_mid 0.26
        amp_via1 $x $chan($tk(s_a)) h
    }
    # the decisions' risers pass between the enable risers
    set x_s_a_down [expr {$centre - 4.865}]
    set x_s_b_down [expr {$centre + 4.865}]
    # the enable comes up from the logic outside the decision risers
    set x_sa_en_up [expr {$centre + 6.2}]
    set channel_routes [list \
        sa_en uppad [list $x_pad(sa_en_a) $x_pad(sa_en_b)] via [list $x_sw_en [expr {$slice_width - $x_sw_en}]] \
        s_a up [list [lindex $pa3 0 0] [lindex $pa2 0 0] [lindex $pa1 0 1]] uppad [list $x_pad(sp2)] pad [list [lindex $c2 1]] via [list $x_s_a_down [lindex $c1 1] [lindex $c3 0]] \
        s_b up [list [lindex $pb3 0 2] [lindex $pb2 0 2] [lindex $pb1 0 0]] uppad [list $x_pad(sp1)] down [list [lindex $c2 0] [lindex $c2 2]] pad [list [lindex $c1 1] [lindex $c3 0]] via [list $x_s_b_down] \
        sx_a up [list [lindex $pa3 0 2] [lindex $pa2 0 2]] down [list [lindex $c1 0] [lindex $c3 1]] \
        sx_b up [list [lindex $pb3 0 0] [lindex $pb2 0 0]] via [list [lindex $csa 2]] \
        sae uppad [list $x_pad(sae_a) $x_pad(sae_b)] via [list $x_sw_sae [expr {$slice_width - $x_sw_sae}]] \
    ]
    set routes_left $channel_routes
    while {[llength $routes_left] > 0} {
        set net [lindex $routes_left 0]
        set t $tk($net)
        set routes_left [lrange $routes_left 1 end]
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
        # each track spans its mirror image too, so that both sides of a pair
        # run the same length beside the same neighbours
        set reach [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x - $centre)}}]]
        if {$net eq "sae"} {
            amp_hwire m1 $chan($t) 0 $slice_width 0.26
        } else {
            amp_hwire m1 $chan($t) [expr {$centre - $reach}] [expr {$centre + $reach}]
        }
    }
    foreach i {3 8} {
        amp_hwire m1 $chan($i) 0.25 [expr {$slice_width - 0.7}] 0.26
        amp_via1 0.38 $chan($i) h
    }

    # s_a, s_b and sa_en between the latch and the logic
    amp_via1 $x_s_a_down $chan($tk(s_a)) h
    amp_via1 $x_s_b_down $chan($tk(s_b)) h
    foreach x [list $x_s_a_down $x_s_b_down] net {s_a s_b} column {da db} {
        amp_vwire m2 $x $ypad $chan($tk($net)) 0.26
        amp_hwire m2 $ypad $x [dict get $c($column) pad] 0.26
        amp_stack12 [dict get $c($column) pad] $ypad
    }
    amp_hwire m1 $track(1) [dict get $c(enb) nR] $x_sa_en_up
    amp_via1 $x_sa_en_up $track(1) h
    amp_vwire m2 $x_sa_en_up $track(1) $chan(1) 0.26
    set x_sa_en_left [expr {$slice_width - $x_sa_en_up}]
    foreach x [list $x_sa_en_left $x_sa_en_up] {
        amp_via1 $x $chan(1) h
    }
    amp_hwire m1 $track(4) $x_sa_en_left [dict get $c(ena) nL]
    amp_via1 $x_sa_en_left $track(4) h
    amp_vwire m2 $x_sa_en_left $track(1) $chan(1) 0.26

    # verticals of the preamplifier, mirrored about the centre line
    set x_out_n [expr {$centre - 2.7}]
    set x_in_p [expr {$centre - 1.74}]
    set x_in_n [expr {$slice_width - $x_in_p}]
    set x_out_p [expr {$slice_width - $x_out_n}]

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
    box values [slice_grid $x_rln]um [slice_grid $yr0]um [slice_grid $x_rln]um [slice_grid $yr0]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 rln w 0.35 l $res_column_l nx $res_columns snake 1 guard 0
    select cell rln
    upsidedown
    select clear
    box values [slice_grid $x_rlp]um [slice_grid $yr0]um [slice_grid $x_rlp]um [slice_grid $yr0]um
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
    set ybn_k [expr {$rail5 + 0.5}]
    set ypad_k [expr {$ybn_k + 0.42 + 0.36}]
    foreach i {1 2} {
        set ktrack($i) [expr {$ypad_k + 0.08 + $i * $track_pitch}]
    }
    set ybp_k [expr {$ktrack(2) + 0.29}]
    set rail6 [expr {$ybp_k + 1.0 + 0.55}]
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
    # gate_az straight down to its lane, which spans both halves alike
    set x_gate_az $xrt(azi2p)
    amp_stack12 $x_gate_az $yinv
    amp_vwire m2 $x_gate_az $lane(4) $yinv 0.26
    amp_via1 $x_gate_az $lane(4) h
    amp_hwire m1 $lane(4) [expr {$slice_width - $x_gate_az}] $x_gate_az

    # enable keeper and pull-up under the band, beside the sa_en spine and
    # under the gate_az lane
    set columns {
        kin -1.85 0.15 0.42 0.15 0.42 L
        k1  -0.75 0.15 0.42 0.5 0.42 L
        k2   0.65 0.15 0.42 0.15 1.0 L
    }
    foreach {name x0 ln wn lp wp side} $columns {
        set c($name) [amp_column [expr {$centre + $x0}] $ln $wn $lp $wp $side $ybn_k $ybp_k $ypad_k]
    }
    foreach {name end} {kin nL k2 nL} {
        amp_vwire li [dict get $c($name) $end] $rail5 [expr {$ybn_k + 0.2}] 0.17
    }
    foreach {name end} {kin pL k1 pL k2 pR} {
        amp_vwire li [dict get $c($name) $end] [expr {$ybp_k + 0.2}] $rail6 0.17
    }
    amp_vwire li [dict get $c(kin) nR] [expr {$ybn_k + 0.2}] [expr {$ybp_k + 0.2}] 0.17
    amp_hwire li $ypad_k [dict get $c(kin) nR] [dict get $c(k1) pad] 0.17
    set x_sa_en_n [dict get $c(k1) nR]
    set x_sa_en_p [dict get $c(k1) pR]
    amp_vwire li $x_sa_en_n [expr {$ybn_k + 0.2}] $ktrack(2) 0.17
    amp_hwire li $ktrack(2) [expr {$x_sa_en_n - 0.085}] [expr {$x_sa_en_p + 0.085}] 0.17
    amp_vwire li $x_sa_en_p $ktrack(2) [expr {$ybp_k + 0.2}] 0.17
    amp_hwire li [expr {$ybp_k + 0.21}] [expr {[dict get $c(k1) pR] - 0.085}] [expr {[dict get $c(k2) pL] + 0.085}] 0.17
    set ym [expr {$ybn_k + 0.21}]
    amp_mcon [dict get $c(k1) nL] $ym
    amp_mcon [dict get $c(k2) nR] $ym
    amp_hwire m1 $ym [dict get $c(k1) nL] [dict get $c(k2) nR]
    set x [dict get $c(kin) pad]
    amp_vwire li $x $ypad_k [expr {$ktrack(1) + 0.085}] 0.17
    amp_mcon $x $ktrack(1) h
    amp_mcon $x_sa_en_n $ktrack(1) h
    amp_hwire m1 $ktrack(1) $x [expr {$slice_width - $x}]
    amp_via1 $centre $ktrack(1) h
    amp_via2 $centre $ktrack(1)
    amp_via3 $centre $ktrack(1)
    # the keeper's gate_az riser and the sa_en line have mirrored stubs, so
    # that both inputs and both outputs see them alike
    set x [dict get $c(k2) pad]
    amp_stack12 $x $ypad_k
    foreach xr [list $x [expr {$slice_width - $x}]] {
        amp_vwire m2 $xr $ypad_k $lane(4) 0.26
        amp_via1 $xr $lane(4) h
    }
    amp_vwire m2 [expr {$slice_width - $x_gate_az}] $lane(4) [expr {$yinv - 0.45}] 0.26
    amp_via1 [expr {$slice_width - $x_gate_az}] $lane(4) h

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
    # the inputs join their two quad gates on met2 and leave for the switches
    # through the capacitor's met4, well above the outputs
    amp_vwire m2 $x_in_p $y_in_p $yUp 0.26
    amp_hwire m2 $y_mid $xrt(azp) $x_in_p 0.26
    amp_stack12 $xrt(azp) $y_mid
    amp_vwire m2 $x_in_n $y_in_n $yUp 0.26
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

    # sa_en up the centre line to the output tie in the band, on met4
    # between the coupling capacitors, whose bottom plates keep met3 away
    foreach y [list $chan(1) $ysa3 $lane(5)] {
        amp_via1 $centre $y h
        amp_via2 $centre $y
        amp_via3 $centre $y
    }
    amp_vwire m4 $centre $chan(1) $lane(5) 0.3

    # nwell of the input band
    slice_rect nwell 0.7 [expr {$ybp_k - 0.31}] [expr {$slice_width - 0.7}] [expr {$yp5 + 2.0 + 0.31}]

    # q down to the bottom edge
    set x_q [dict get $c(qinv) nR]
    amp_stack12 $x_q [expr {$ybn + 0.5}]
    amp_vwire m2 $x_q 0 [expr {$ybn + 0.5}] 0.26

    set amp_geometry [list width $slice_width centre $centre cap_side $cap_side rail5 $rail5 y_in_p $y_in_p y_in_n $y_in_n height $height \
        x_in_p $x_in_p x_in_n $x_in_n plate_x [list $xrt(holdp) $xl(holdn)] yu1 $yu1 yu2 $yu2 \
        lanes [array get lane] yvb $yvb sae $chan(2) x_q $x_q y_mid $y_mid]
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
        box values [slice_grid [expr {$xorigin - $half_w}]]um [slice_grid [expr {$yc - $half_h}]]um [slice_grid [expr {$xorigin - $half_w}]]um [slice_grid [expr {$yc - $half_h}]]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cap_side l $cap_side
        if {$side < 0} {
            select cell $name
            sideways
            select clear
        }

        # bottom plate down to its plate line
        set yv [expr {$yc + $half_capm + 0.24}]
        slice_rect m3 [expr {$x_plate - 0.3}] [expr {$yc + 2.0}] [expr {$x_plate + 0.3}] [expr {$yv + 0.3}]
        amp_via2 $x_plate $yv
        set yplate [dict get $geometry [expr {$side < 0 ? "yu1" : "yu2"}]]
        amp_vwire m2 $x_plate $yv $yplate 0.26
        amp_via1 $x_plate $yplate h

        # top plate through met4 down to the input vertical
        set ys [dict get $geometry y_in_n]
        slice_rect m2 [expr {$x_in - 0.16}] [expr {[dict get $geometry y_in_p] - 0.16}] [expr {$x_in + 0.16}] [expr {$ys + 0.2}]
        amp_via2 $x_in $ys
        amp_via3 $x_in $ys
        set ym [dict get $geometry y_mid]
        amp_vwire m4 $x_in [expr {$ys - 0.25}] [expr {$ym + 0.25}] 0.5
        amp_via3 $x_in $ym
        amp_via2 $x_in $ym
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
        box values [slice_grid $x1]um [slice_grid $y1]um [slice_grid $x2]um [slice_grid $y2]um
        label $name c $layer
        dict set ports $name [list $layer [slice_grid $x1] [slice_grid $y1] [slice_grid $x2] [slice_grid $y2]]
    }

    # the top cell joins the vss strap to the columns' and runs vdd up from the vdd strap's top
    set straps [dict create vss [list [expr {$x_vss - 0.13}] [expr {$x_vss + 0.13}] $rail7] \
        vdd [list [expr {$x_vdd - 0.13}] [expr {$x_vdd + 0.13}] $rail6]]
    dict create height [slice_grid $height] ports $ports straps $straps
}

# top cell: amplifier at the bottom, columns above it, ports labelled on their own metal

proc slice_place {cell y} {
    box 0um 0um 0um 0um
    getcell $cell child 0 0 parent 0um [slice_grid $y]um
    select clear
}

# a port's label box, copied into the top cell over the child's metal
proc slice_port {name layer x1 y1 x2 y2} {
    slice_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc draw_slice {slice_width gap} {
    set amp [draw_amp $slice_width]
    set columns [draw_columns $slice_width]
    set amp_height [dict get $amp height]
    set base [expr {$amp_height + $gap}]
    set height [expr {$base + [dict get $columns height]}]

    cellname create sense_slice
    load sense_slice
    slice_place sense_amp 0
    slice_place sense_columns $base

    # data lines across the gap
    foreach name {dl dlb} {
        lassign [dict get $amp ports $name] layer x1 y1 x2 y2
        slice_rect metal2 $x1 [expr {$amp_height - 0.4}] $x2 [expr {$base + 0.4}]
    }

    # vss: the left straps of both halves joined across the gap
    lassign [dict get $amp straps vss] x1 x2 y_top
    lassign [dict get $columns straps vss] cx1 cx2 cy_bottom
    slice_rect metal2 [expr {min($x1, $cx1)}] [expr {$y_top - 0.3}] [expr {max($x2, $cx2)}] [expr {$base + $cy_bottom + 0.3}]

    # vdd: up the amplifier's right strap on metal3, across to a free spot on the columns' rail
    lassign [dict get $amp straps vdd] x1 x2 y_top
    lassign [dict get $columns ports vdd] layer - ry1 - ry2
    set rail_y [expr {$base + ($ry1 + $ry2) / 2.0}]
    set x [expr {($x1 + $x2) / 2.0}]
    set drop [dict get $columns vdd_drop]
    # metals first, since paint over a contact replaces it. magic paints a contact at its
    # metal size (via1 0.26, via2 0.28) and writes the smaller cut
    slice_rect metal2 [expr {$x - 0.14}] [expr {$y_top - 0.185}] [expr {$x + 0.14}] [expr {$y_top + 0.185}]
    slice_rect metal3 [expr {$x - 0.2}] [expr {$y_top - 0.2}] [expr {$x + 0.2}] [expr {$rail_y + 0.2}]
    slice_rect metal3 [expr {$drop - 0.2}] [expr {$rail_y - 0.2}] [expr {$x + 0.2}] [expr {$rail_y + 0.2}]
    slice_rect metal2 [expr {$drop - 0.19}] [expr {$rail_y - 0.19}] [expr {$drop + 0.19}] [expr {$rail_y + 0.19}]
    slice_rect metal1 [expr {$drop - 0.16}] [expr {$rail_y - 0.16}] [expr {$drop + 0.16}] [expr {$rail_y + 0.16}]
    slice_rect via2 [expr {$x - 0.14}] [expr {$y_top - 0.14}] [expr {$x + 0.14}] [expr {$y_top + 0.14}]
    slice_rect via2 [expr {$drop - 0.14}] [expr {$rail_y - 0.14}] [expr {$drop + 0.14}] [expr {$rail_y + 0.14}]
    slice_rect via1 [expr {$drop - 0.13}] [expr {$rail_y - 0.13}] [expr {$drop + 0.13}] [expr {$rail_y + 0.13}]

    # ports, the amplifier's and then the columns' less the data lines, vss and vdd
    dict for {name where} [dict get $amp ports] {
        if {$name in {dl dlb}} continue
        slice_port $name {*}$where
    }
    dict for {name where} [dict get $columns ports] {
        if {$name in {dl dlb vss vdd}} continue
        lassign $where layer x1 y1 x2 y2
        slice_port $name $layer $x1 [expr {$base + $y1}] $x2 [expr {$base + $y2}]
    }

    box 0um 0um [slice_grid $slice_width]um [slice_grid $height]um
    set outline {}
    foreach value [box values] { lappend outline [expr {$value / 2}] }
    property FIXED_BBOX $outline
}

if {[catch {
    draw_slice 18.48 1.0
    select top cell
    gds write sense_slice
} message]} {
    puts stderr "sense_slice: $message"
    exit 1
}
quit -noprompt
