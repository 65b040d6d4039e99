# rx_mixlo layout

namespace eval mixer_lo {}

proc mixer_lo::draw {} {
    # device sizes
    set switch_w 2.0
    set switch_l 0.13
    set driver_n_w 3.0
    set driver_n_nf 4
    set driver_p_w 3.5
    set driver_p_nf 8
    set bias_w 0.5
    set bias_l 40
    set couple_w 20
    set gate_cap_w 16
    set gate_cap_l 8
    set switches 16

    # floorplan, in um from the lower-left corner
    set height 56.0
    set rail_w 5.0
    set axis 22.5
    set x_nmos 10.5
    set finger 0.51
    set half_n [expr {$driver_n_nf / 2 * $finger}]
    set half_p [expr {$driver_p_nf / 2 * $finger}]
    set x_pmos [expr {$x_nmos + $half_n + $half_p + 2.67}]
    set x_dp [expr {$x_pmos + $half_p + 1.58}]
    set x_cg [expr {$x_dp + $gate_cap_w / 2.0 + 1.1}]
    set x_gp [expr {$x_cg + $gate_cap_w / 2.0 + 1.6}]
    set x_row [expr {$x_gp + 1.95}]
    set pitch 1.1
    set last [expr {$switches + 1}]
    set x_riser [expr {$x_row + $last * $pitch + 1.95}]
    set x_bbp [expr {$x_riser + 1.6}]
    set x_bbn [expr {$x_bbp + 0.8}]
    set x_rf [expr {$x_bbn + 1.5}]
    set x_co [expr {$x_rf + 22.5}]
    set width [expr {$x_co + 23.0}]
    set y_co [expr {$axis + 5.0}]
    set dy_driver 5.0
    set dy_gp 2.52
    set dy_bias 11.1

    # gate bias resistors keep their place, so that their ends stay on the VSS spur and VGB
    set x_bias_end 41.8

    # start from an empty cell
    file delete -force rx_mixlo.mag
    drc off
    load rx_mixlo
    catch {cellname delete (UNNAMED)}

    # generated devices
    set switch_def [generate sg13_lv_nmos switch [list w $switch_w l $switch_l nf 1 botc 0]]
    set dummy_def [generate sg13_lv_nmos dummy [list w $switch_w l $switch_l nf 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0]]
    set nmos_def [generate sg13_lv_nmos driver_n [list w $driver_n_w l 0.13 nf $driver_n_nf \
            guard 1 conn_gates 1 viagl 100]]
    set pmos_def [generate sg13_lv_pmos driver_p [list w $driver_p_w l 0.13 nf $driver_p_nf \
            guard 1 conn_gates 1 viagr 100]]
    set bias_def [generate rppd bias [list w $bias_w l $bias_l bar 0 viagl 100]]
    set couple_def [generate cap_cmim couple [list w $couple_w l $couple_w nx 2 ny 2]]
    set gate_cap_def [generate cap_cmim gate_cap [list w $gate_cap_w l $gate_cap_l]]
    puts "rx_mixlo: devices generated"

    # Magic writes rppd without EXTBlock, so the block is added as a mask hint over the poly body.
    load $bias_def
    units microns
    set hint_x [expr {$bias_w / 2.0 + 0.18}]
    set hint_y [expr {$bias_l / 2.0 + 0.43 + 0.18}]
    property MASKHINTS_EXTBLOCK "-$hint_x -$hint_y $hint_x $hint_y"
    load rx_mixlo

    # supply straps
    pin VSS metal4 0 0 $width $rail_w
    pin VDD metal4 0 $height-$rail_w $width $height

    # Without a bottom gate contact the switch cell sits 0.095 um off centre, so P and N
    # copies are placed 0.19 um apart to line up their channels on the axis.
    set kinds [concat dummy [lrepeat [expr {$switches / 4}] P N N P] dummy]
    for {set k 0} {$k <= $last} {incr k} {
        set x [expr {$x_row + $k * $pitch}]
        switch [lindex $kinds $k] {
            P {
                place $switch_def 0 xs$k $x $axis+0.095
                cut 2 $x-0.255 $axis
                cut 2 $x+0.255 $axis+0.65
            }
            N {
                place $switch_def v xs$k $x $axis-0.095
                cut 2 $x-0.255 $axis
                cut 2 $x+0.255 $axis-0.65
            }
            dummy {
                place $dummy_def 0 xs$k $x $axis+0.095
                set out [expr {$k == 0 ? -1 : 1}]
                rect metal1 $x+$out*1.1 $axis-0.93 $x-$out*0.385 $axis+1.33
            }
        }
    }

    # substrate ring around the switches
    tap_ring $x_row-1.25 $axis-2.1 $x_row+$last*$pitch+1.25 $axis+2.1
    set x_tie [expr {$x_row + $last / 2.0 * $pitch}]
    stack $x_tie $axis-1.95 1 4
    rect metal4 $x_tie-0.5 0 $x_tie+0.5 $axis-1.8

    # RF, BBP and BBN buses, BBP as long as BBN to match their coupling to RF
    set x_first [expr {$x_row + $pitch}]
    rect metal3 $x_first-0.45 $axis-0.15 $x_rf $axis+0.15
    rect metal3 $x_first+0.06 $axis+0.5 $x_bbn+0.15 $axis+0.8
    rect metal3 $x_first+0.06 $axis-0.8 $x_bbn+0.15 $axis-0.5

    # baseband drops
    foreach {name x sign} [list BBP $x_bbp 1 BBN $x_bbn -1] {
        cut 2 $x $axis+$sign*0.65
        rect metal2 $x-0.15 $axis+$sign*0.65 $x+0.15 $rail_w+1.0
        cut 2 $x $rail_w+1.0
        pin $name metal3 $x-0.15 0 $x+0.15 $rail_w+1.1
    }
    puts "rx_mixlo: switch row drawn"

    # LO paths, P above the axis and N mirrored below
    foreach {half sign orient lo} {P 1 0 LOP N -1 v LON} {
        set yd [expr {$axis + $sign * $dy_driver}]

        # driver pair
        place $nmos_def $orient xdn$half $x_nmos $yd
        place $pmos_def $orient xdp$half $x_pmos $yd
        foreach {x half strap inner} [list $x_nmos $half_n 0.6 0.11 $x_pmos $half_p 0.55 0.07] {
            rect metal1 $x-$half-$strap+$inner $yd-1.1 $x-$half+$inner $yd+1.1
            rect metal1 $x+$half-$inner $yd-1.1 $x+$half-$inner+$strap $yd+1.1
        }

        # Diffusion columns alternate source and drain from the outer sources inwards.
        rect metal3 $x_nmos-$half_n+0.31 $yd-0.2 $x_dp+0.21 $yd+0.2
        foreach {x half fingers} [list $x_nmos $half_n $driver_n_nf $x_pmos $half_p $driver_p_nf] {
            for {set column 1} {$column < $fingers} {incr column 2} {
                cut 2 $x-$half+$column*$finger $yd
            }
        }
        stack $x_dp $yd 3 5
        rect metal5 $x_dp-0.21 $yd-0.3 $x_cg-$gate_cap_w/2.0-0.5 $yd+0.3

        # driver input
        rect metal2 $x_nmos+$half_n-0.21 $yd+$sign*1.575 $x_pmos-$half_p-0.31 $yd+$sign*2.07
        rect metal2 $x_pmos-$half_p-0.38 $yd+$sign*1.87 $x_pmos-$half_p+0.12 $yd+$sign*2.07
        cut 2 $x_nmos-0.255 $yd+$sign*1.72
        pin $lo metal3 0 $yd+$sign*1.57 $x_nmos-0.11 $yd+$sign*1.87

        # supply taps and the inner sources
        foreach {x half fingers tap} [list $x_nmos $half_n $driver_n_nf -1 $x_pmos $half_p $driver_p_nf 1] {
            set x_tap [expr {$x + $tap * ($half + 0.51)}]
            stack $x_tap $yd-$sign*1.2 2 4
            if {$fingers >= 4} {
                for {set column 2} {$column < $fingers} {incr column 2} {
                    cut 2 $x-$half+$column*$finger $yd-$sign*1.2
                }
                rect metal3 $x_tap $yd-$sign*1.05 $x-$tap*($half-2*$finger+0.15) $yd-$sign*1.35
            }
        }

        # TopMetal1 crosses a MIM edge square on, never along it, to keep MIM.e (0.6 um).
        place $gate_cap_def $orient xcg$half $x_cg $yd
        set yg [expr {$axis + $sign * $dy_gp}]
        rect metal6 $x_cg+$gate_cap_w/2.0-1.0 $yg-0.82 $x_gp+0.82 $yg+0.82
        stack $x_gp $yg 2 6

        # gate bus
        set yb [expr {$axis + $sign * 1.22}]
        rect metal2 $x_gp-0.15 $yb-0.145 $x_riser+0.15 $yb+0.145
        rect metal2 $x_gp-0.15 $yb $x_gp+0.15 $yg

        # gate bias resistor
        set yr [expr {$axis + $sign * $dy_bias}]
        place $bias_def [expr {$sign > 0 ? "90" : "90v"}] xb$half $x_bias_end-20.28 $yr
        rect metal2 $x_bias_end-0.15 $yb $x_bias_end+0.15 $yr
        stack $x_nmos-$half_n-0.51 $yr+$sign*0.81 2 4
    }

    # VGB
    set x_vgb [expr {$x_bias_end - 40.56}]
    rect metal2 $x_vgb-0.15 $axis-$dy_bias $x_vgb+0.15 $axis+$dy_bias
    cut 2 $x_vgb $axis-$dy_bias
    pin VGB metal3 $x_vgb-0.15 0 $x_vgb+0.15 $axis-$dy_bias+0.1

    # supply spurs
    rect metal4 $x_nmos-$half_n-1.01 0 $x_nmos-$half_n-0.01 $axis+$dy_bias+1.02
    rect metal4 $x_pmos+$half_p+0.01 $axis-$dy_driver-2.0 $x_pmos+$half_p+1.01 $height
    puts "rx_mixlo: LO paths drawn"

    # coupling capacitor, columns joined
    place $couple_def 0 xco $x_co $y_co
    foreach dy {-10.9 10.9} {
        rect metal6 $x_co-1.5 $y_co+$dy-1.0 $x_co+1.5 $y_co+$dy+1.0
        rect metal5 $x_co-0.4 $y_co+$dy-0.5 $x_co+0.4 $y_co+$dy+0.5
    }

    # RF into the top plate
    stack $x_rf $axis 3 6
    rect metal6 $x_rf $axis-0.82 $x_co-20.0 $axis+0.82

    # RF tap
    set x_tap [expr {$x_co - 10.9}]
    set y_tap [expr {$y_co + 22.71}]
    rect metal6 $x_tap-0.82 $y_co+20.0 $x_tap+0.82 $y_tap
    stack $x_tap $y_tap 3 6
    pin RF metal3 $x_tap-0.15 $y_tap-0.15 $x_tap+0.15 $height

    # D from the bottom plate
    rect metal5 $x_co+21.0 $axis-0.5 $x_co+22.51 $axis+0.5
    stack $x_co+22.3 $axis 3 5
    pin D metal3 $x_co+22.15 $axis-0.3 $width $axis+0.3

    # pin places that the core assembly labels again
    variable frame [dict create width $width axis $axis lo [expr {$x_nmos - 0.11}] \
            bbp $x_bbp bbn $x_bbn rf $x_tap d [expr {$x_co + 22.15}] vgb $x_vgb]
}

# coordinates are expressions, evaluated in the caller
proc mixer_lo::um {value} {
    return [format %.3fum [uplevel 1 [list expr $value]]]
}

proc mixer_lo::rect {layer x1 y1 x2 y2} {
    lassign [lmap v [list $x1 $y1 $x2 $y2] {uplevel 1 [list expr $v]}] x1 y1 x2 y2
    box [um min($x1,$x2)] [um min($y1,$y2)] [um max($x1,$x2)] [um max($y1,$y2)]
    paint $layer
}

proc mixer_lo::square {layer x y size} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    set half [expr {$size / 2.0}]
    rect $layer $x-$half $y-$half $x+$half $y+$half
}

# single via on a wire, endcaps as the kit draws them
proc mixer_lo::cut {level x y} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    rect metal$level $x-0.1 $y-0.145 $x+0.1 $y+0.145
    rect metal[expr {$level + 1}] $x-0.145 $y-0.1 $x+0.145 $y+0.1
    square via$level $x $y 0.2
}

# Inner pads of a stack are 0.42 um square to meet the 0.144 um2 minimum metal area.
proc mixer_lo::stack {x y from to} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    for {set m $from} {$m <= $to} {incr m} {
        if {$m == 6} {
            set size 1.64
        } elseif {$m == 5 && $to == 6} {
            set size 0.62
        } elseif {$m == $from || $m == $to} {
            set size 0.3
        } else {
            set size 0.42
        }
        square metal$m $x $y $size
    }
    for {set m $from} {$m < $to} {incr m} {
        square via$m $x $y [expr {$m == 5 ? 0.62 : 0.2}]
    }
}

proc mixer_lo::pin {name layer x1 y1 x2 y2} {
    rect $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {uplevel 1 [list expr $v]}]
    label $name c $layer
    port make
}

# generated cell definition, without the instance gencell leaves behind
proc mixer_lo::generate {device name parameters} {
    box 0 0 0 0
    magic::gencell sg13g2::$device $name {*}[dict merge [sg13g2::${device}_defaults] $parameters]
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}

proc mixer_lo::place {def orient name x y} {
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

proc mixer_lo::tap_ring {x1 y1 x2 y2} {
    lassign [lmap v [list $x1 $y1 $x2 $y2] {uplevel 1 [list expr $v]}] x1 y1 x2 y2
    foreach {a b c d} [list $x1 $y1 $x2 $y1+0.3  $x1 $y2-0.3 $x2 $y2 \
                            $x1 $y1 $x1+0.3 $y2  $x2-0.3 $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect psc $a+0.07 $b+0.07 $c-0.07 $d-0.07
        rect metal1 $a $b $c $d
    }
}

mixer_lo::draw
writeall force

# Write GDS only when run alone, because a second GDS write in one Magic session loses most
# of the pSD on every rppd.
if {![info exists ::core_build]} {
    gds write rx_mixlo
    puts "rx_mixlo: written to rx_mixlo.gds"
}
