# Placement and wiring shared by the drawn cores; each core's script sets its tables and sources this

set device_gap 1.5
set well_gap 3.0
set cap_gap 2.5
set row_gap 1.0
set track_space 0.45
set cap_drop 4.6
set wide_stub 1.0
set stub 0.26
# resistors longer than the tallest device of the row are drawn in segments
set longest_resistor 19.0

# full-length stripe vias come too close to the gate bars (M2.b) on all but the narrowest fingers
set plain {guard 1 conn_gates 1}
set short_stripes {viasrc 80 viadrn 80}
set no_vias {viasrc 0 viadrn 0}

# pmos master and copies of the shared bias block, interdigitated by unit between two
# tied-off dummies: name units drain, and the unit's parameters where they are not the default
set mirror_unit {w 5 l 0.3 nf 8}
set mirror [list \
    {MPM   4 pgate} \
    {MPCS  5 bias_cs} \
    {MPCG  3 bias_cg} \
    {MPSK  3 sink_rep} \
    [list MPB 2 $boost_drain] \
    {MPCS4 1 bias_cs  {w 5 l 0.3 nf 4}} \
    {MPCG5 1 bias_cg  {w 5 l 0.3 nf 5}} \
    [list MPB6 1 $boost_drain {w 5 l 0.3 nf 6}] \
    {MPT   1 timer    {w 5 l 0.3 nf 2}}]

# drawing helpers
proc q {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via {levels x1 y1 x2 y2} {
    foreach level $levels {
        rect via$level $x1 $y1 $x2 $y2
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name c $layer
    port make
}

proc place {gen name x y parameters} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sg13g2::$gen $name {*}$parameters
    select cell $name
    return [box values]
}

proc shift {name dy} {
    select cell $name
    if {$dy < 0} {
        move s [q [expr {-$dy}]]um
    } elseif {$dy > 0} {
        move n [q $dy]um
    }
}

proc spot {path} {
    goto $path
    return [lrange [box values] 0 1]
}

# a size given by name, from the core's size table where it has one
proc sized {entry field} {
    global sizes
    set key [lindex $entry $field]
    if {[info exists sizes] && [dict exists $sizes $key]} {
        lset entry $field [dict get $sizes $key]
    }
    return $entry
}

# a terminal reaches its trunk from (x, y): up on Metal4 or down on Metal2
proc stub {net x y width direction} {
    global stubs
    lappend stubs [list $net [q [expr {$x - $width / 2.0}]] [q [expr {$x + $width / 2.0}]] $y $direction]
}

proc is_supply {net} {
    return [expr {$net in {vdd vss}}]
}

# Metal5 columns are checked against each other at the end, because a vdd
# column crosses the vss rail and could meet a vss tab coming down from a cap
proc column {net x1 y1 x2 y2} {
    global columns
    rect metal5 $x1 $y1 $x2 $y2
    lappend columns [list $net $x1 $y1 $x2 $y2]
}

# supply tap: Via3 and Via4 arrays over a Metal3 area, then Metal5 up to the
# net's TopMetal1 rail and a TopVia1 array on it
proc supply_tap {net x1 y1 x2 y2 {width 0} {top ""}} {
    global rails

    # vias kept 0.06 um inside the metal, so every side is an endcap (V3.c1, V4.c1)
    set in_x [expr {$x2 - $x1 >= 0.34 ? 0.06 : 0.0}]
    set in_y [expr {$y2 - $y1 >= 0.34 ? 0.06 : 0.0}]
    via 3 [expr {$x1 + $in_x}] [expr {$y1 + $in_y}] [expr {$x2 - $in_x}] [expr {$y2 - $in_y}]
    if {$top ne ""} {
        set y1 [expr {$y1 - 0.05}]
        set y2 $top
        set in_y 0.06
    }
    rect metal4 $x1 $y1 $x2 $y2
    via 4 [expr {$x1 + $in_x}] [expr {$y1 + $in_y}] [expr {$x2 - $in_x}] [expr {$y2 - $in_y}]
    if {$width <= 0 || $width > $x2 - $x1} {
        set width [expr {$x2 - $x1}]
    }
    set width [expr {max($width, 0.62)}]
    set mid [expr {($x1 + $x2) / 2.0}]
    set cx1 [expr {$mid - $width / 2.0}]
    set cx2 [expr {$mid + $width / 2.0}]
    lassign [dict get $rails $net] ra rb
    column $net $cx1 $y1 $cx2 [expr {$rb - 0.1}]
    via 5 $cx1 [expr {$ra + 0.45}] $cx2 [expr {$rb - 0.45}]
}

# a signal terminal's stub to its trunk; the nets of the coil pads have none
proc connect {net x y width} {
    global pad_nets
    if {$net ni $pad_nets} {
        stub $net $x $y $width up
    }
}

# body or well tie at the top-left of a ring, up to Metal3
proc ring_tie {net x y} {
    global stub
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.08}] [expr {$x + 0.25}] [expr {$y + 0.42}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.03}] [expr {$x + 0.2}] [expr {$y + 0.37}]
    rect metal3 [expr {$x - 0.13}] [expr {$y - 0.03}] [expr {$x + 0.13}] [expr {$y + 0.57}]
    via {1 2} [expr {$x - 0.13}] [expr {$y + 0.02}] [expr {$x + 0.13}] [expr {$y + 0.32}]
    if {[is_supply $net]} {
        supply_tap $net [expr {$x - 0.13}] [expr {$y - 0.03}] [expr {$x + 0.13}] [expr {$y + 0.57}]
    } else {
        via 3 [expr {$x - 0.13}] [expr {$y + 0.02}] [expr {$x + 0.13}] [expr {$y + 0.32}]
        stub $net $x [expr {$y + 0.02}] $stub up
    }
}

# Metal4 over a strap of a heavy net, with a Via3 array, leaving room for a
# stub of another net that rises through it
proc heavy_strap {net x1 y1 x2 y2 {keep {}}} {
    set pieces [list [list $x1 $x2]]
    if {[llength $keep]} {
        lassign $keep k1 k2
        set pieces [list [list $x1 $k1] [list $k2 $x2]]
    }
    foreach piece $pieces {
        lassign $piece a b
        if {$b - $a < 0.62} {
            continue
        }
        rect metal4 $a $y1 $b $y2
        via 3 [expr {$a + 0.06}] [expr {$y1 + 0.06}] [expr {$b - 0.06}] [expr {$y2 - 0.06}]
    }
}

# MOS: straps on Metal3 over its own stripes, gate taken off the top bar
proc mos_wires {inst boundary parameters nets wide} {
    global stub wide_stub straps strap_nets strap_m5 heavy pad_nets
    lassign $boundary x0 y0 x1 y1
    lassign $nets drain gate source body
    set w [dict get $parameters w]
    set nf [dict get $parameters nf]
    set suffix [expr {$nf > 1 ? {0 1} : {{} {}}}]
    lassign [spot $inst/D[lindex $suffix 0]] first yc
    set pitch [expr {[lindex [spot $inst/S[lindex $suffix 1]] 0] - $first}]
    if {$nf == 1 && $w < 1} {
        narrow_wires $inst $boundary $nets $first $pitch $yc
        return
    }

    # 4 um fingers and wider get straps over most of the finger, so each
    # stripe carries three or more Via2 cuts
    set half [expr {min(($w - 0.37) / 2.0, 0.4 * $w - 0.05)}]
    if {$w >= 4} {
        set band [expr {$half - 0.25}]
    } else {
        set band [expr {min(0.6, $half - 0.11)}]
    }
    set drain_band [list [expr {$yc + $half - $band}] [expr {$yc + $half}]]
    set source_band [list [expr {$yc - $half}] [expr {$yc - $half + $band}]]

    # stripes and straps first, so a supply strap can keep clear of the
    # other terminal's stub where that stub crosses it
    set plan {}
    foreach role {d s} net [list $drain $source] {
        lassign [expr {$role eq "d" ? $drain_band : $source_band}] ya yb
        set xs {}
        for {set i [expr {$role eq "d" ? 0 : 1}]} {$i <= $nf} {incr i 2} {
            lappend xs [expr {$first + $i * $pitch}]
        }
        foreach x $xs {
            via 2 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
        }
        set left [expr {[lindex $xs 0] - 0.15}]
        set right [expr {[lindex $xs end] + 0.15}]
        if {$right - $left < 0.8} {
            set mid [expr {($left + $right) / 2.0}]
            set left [expr {$mid - 0.4}]
            set right [expr {$mid + 0.4}]
        }
        rect metal3 $left $ya $right $yb
        dict set straps $inst/$role [list $left $ya $right $yb]
        dict set strap_nets $inst/$role $net
        if {$wide && $role eq "d"} {
            set taps [list [lindex $xs end-1] $wide_stub]
        } elseif {$wide} {
            set taps [list [lindex $xs 0] $wide_stub]
        } elseif {$role eq "d"} {
            set taps [list [lindex $xs end] $stub]
        } else {
            set taps [list [lindex $xs 0] $stub]
        }
        lappend plan [list $role $net $left $ya $right $yb {*}$taps]
    }

    # the source's stub rises through the drain strap, which keeps clear of it
    lassign [lindex $plan 1] - source_net - - - - source_x source_width
    set keep {}
    if {![is_supply $source_net] && $source_net ni $pad_nets} {
        set keep [list [expr {$source_x - $source_width / 2.0 - 0.3}] \
            [expr {$source_x + $source_width / 2.0 + 0.3}]]
    }
    foreach item $plan {
        lassign $item role net left ya right yb x width
        if {[is_supply $net]} {
            set column_width [expr {$wide ? 0 : 1.0}]
            if {$yb - $ya < 0.5} {
                # a short strap is tapped where its stub was, with Metal4 up for area
                supply_tap $net [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb 0.62 [expr {$yb + 0.5}]
            } elseif {$role eq "d" && [llength $keep]} {
                foreach {a b} [list $left {*}$keep $right] {
                    if {$b - $a >= 0.62} {
                        supply_tap $net $a $ya $b $yb $column_width
                    }
                }
            } else {
                supply_tap $net $left $ya $right $yb $column_width
            }
            continue
        }
        if {$yb - $ya >= 0.5 && [dict exists $heavy $net]} {
            heavy_strap $net $left $ya $right $yb [expr {$role eq "d" ? $keep : {}}]
            if {[dict get $heavy $net] > 2} {
                # Metal5 keeps 0.6 um from the wide Metal5 over the device's other strap (M5.f)
                set y5a [expr {$ya + 0.11}]
                set y5b [expr {$yb - 0.11}]
                via 4 [expr {$left + 0.06}] [expr {$y5a + 0.06}] [expr {$right - 0.06}] [expr {$y5b - 0.06}]
                column $net $left $y5a $right $y5b
                dict set strap_m5 $inst/$role 1
            }
        }
        via 3 [expr {$x - $width / 2.0}] $ya [expr {$x + $width / 2.0}] $yb
        connect $net $x [expr {$ya - 0.05}] $width
    }

    lassign [spot $inst/G] xg yg
    if {$nf == 1 && ![string match *rf* [lindex [instance list celldef $inst] 0]]} {
        # the single-finger bottom gate pad alone is under the Metal2 minimum area
        rect metal2 [expr {$xg - 0.255}] [expr {$y0 + 0.225}] [expr {$xg + 0.255}] [expr {$y0 + 0.515}]
    }
    set xt [expr {$first + $nf * $pitch + 0.6}]
    rect metal2 $xg [expr {$yg - 0.1}] [expr {$xt + 0.2}] [expr {$yg + 0.1}]
    rect metal3 [expr {$xt - 0.13}] [expr {$yg - 0.16}] [expr {$xt + 0.13}] [expr {$yg + 0.6}]
    via 2 [expr {$xt - 0.13}] [expr {$yg - 0.1}] [expr {$xt + 0.13}] [expr {$yg + 0.1}]
    if {[is_supply $gate]} {
        supply_tap $gate [expr {$xt - 0.13}] [expr {$yg - 0.16}] [expr {$xt + 0.13}] [expr {$yg + 0.6}]
    } else {
        via 3 [expr {$xt - 0.13}] [expr {$yg - 0.1}] [expr {$xt + 0.13}] [expr {$yg + 0.1}]
        stub $gate $xt [expr {$yg - 0.16}] $stub up
    }

    ring_tie $body [expr {$x0 - 0.2}] $y1
}

# single fingers under 1 um: the generator's stripe vias would sit 0.105 um from
# the gate pads, so the stripes are taken up on Metal2 patches of our own instead
proc narrow_wires {inst boundary nets first pitch yc} {
    global straps
    lassign $boundary x0 y0 x1 y1
    lassign $nets drain gate source body
    foreach net [list $drain $source] role {d s} x [list $first [expr {$first + $pitch}]] side {-1 1} {
        set xs [expr {$x + $side * 0.4}]
        via 1 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
        rect metal2 [expr {min($x - $side * 0.15, $x + $side * 0.65)}] [expr {$yc - 0.1}] \
            [expr {max($x - $side * 0.15, $x + $side * 0.65)}] [expr {$yc + 0.1}]
        rect metal3 [expr {$xs - 0.1}] [expr {$yc - 0.16}] [expr {$xs + 0.1}] [expr {$yc + 0.6}]
        via 2 [expr {$xs - 0.1}] [expr {$yc - 0.1}] [expr {$xs + 0.1}] [expr {$yc + 0.1}]
        dict set straps $inst/$role [list [expr {$xs - 0.1}] [expr {$yc - 0.16}] [expr {$xs + 0.1}] [expr {$yc + 0.6}]]
        if {[is_supply $net]} {
            supply_tap $net [expr {$xs - 0.13}] [expr {$yc - 0.16}] [expr {$xs + 0.13}] [expr {$yc + 0.6}]
        } else {
            via 3 [expr {$xs - 0.1}] [expr {$yc - 0.1}] [expr {$xs + 0.1}] [expr {$yc + 0.1}]
            stub $net $xs [expr {$yc - 0.16}] 0.2 up
        }
    }

    lassign [spot $inst/G] xg yg
    rect metal2 [expr {$xg - 0.255}] [expr {$y0 + 0.225}] [expr {$xg + 0.255}] [expr {$y0 + 0.515}]
    rect metal2 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$y1 + 0.55}]
    rect metal3 [expr {$xg - 0.13}] [expr {$y1 + 0.15}] [expr {$xg + 0.13}] [expr {$y1 + 0.75}]
    via {2 3} [expr {$xg - 0.1}] [expr {$y1 + 0.2}] [expr {$xg + 0.1}] [expr {$y1 + 0.5}]
    stub $gate $xg [expr {$y1 + 0.15}] 0.2 up

    rect metal1 [expr {$x0 - 0.45}] [expr {$y1 - 0.08}] [expr {$x0 + 0.05}] [expr {$y1 + 0.42}]
    ring_tie $body [expr {$x0 - 0.45}] $y1
}

# rppd: a full-width strap on each head, with a second Via1 row on Metal1 taken
# over the body and Via2 rows on Metal2 taken out over the guard ring
proc res_wires {inst boundary parameters nets} {
    global stub wide_stub straps strap_nets heavy
    lassign $boundary x0 y0 x1 y1
    lassign $nets top bottom body
    set w [dict get $parameters w]
    lassign [spot $inst/R1] - y_r1
    lassign [spot $inst/R2] - y_r2
    set centre [expr {($y_r1 + $y_r2) / 2.0}]
    foreach end {R1 R2} net [list $top $bottom] role {a b} {
        lassign [spot $inst/$end] xc yc
        set out [expr {$yc > $centre ? 1.0 : -1.0}]
        set xa [expr {$xc - $w / 2.0 + 0.05}]
        set xb [expr {$xc + $w / 2.0 - 0.05}]
        if {$w >= 2} {
            # inner Via1 row on Metal1 over the body, next to the contact row
            rect metal1 [expr {$xa + 0.1}] [expr {$yc - $out * 0.8}] [expr {$xb - 0.1}] [expr {$yc - $out * 0.145}]
            via 1 [expr {$xa + 0.1}] [expr {$yc - $out * 0.75}] [expr {$xb - 0.1}] [expr {$yc - $out * 0.33}]
            set ya [expr {min($yc - $out * 0.85, $yc + $out * 1.3)}]
            set yb [expr {max($yc - $out * 0.85, $yc + $out * 1.3)}]
            rect metal2 $xa $ya $xb $yb
            via 2 [expr {$xa + 0.06}] [expr {$ya + 0.06}] [expr {$xb - 0.06}] [expr {$yb - 0.06}]
        } else {
            set half [expr {$w / 2.0 - 0.1}]
            set xa [expr {$xc - $half}]
            set xb [expr {$xc + $half}]
            set ya [expr {$yc - 0.15}]
            set yb [expr {$yc + 0.45}]
            via 2 $xa [expr {$yc - 0.15}] $xb [expr {$yc + 0.15}]
        }
        rect metal3 $xa $ya $xb $yb
        dict set straps $inst/$role [list $xa $ya $xb $yb]
        dict set strap_nets $inst/$role $net
        if {[dict exists $heavy $net]} {
            heavy_strap $net $xa $ya $xb $yb
        }
        set sign [expr {$role eq "a" ? 1 : -1}]
        if {[is_supply $net]} {
            # the column keeps 0.6 um from the ring tie (M5.f)
            supply_tap $net $xa $ya $xb $yb [expr {$w - 2.0}]
        } elseif {$w >= 2} {
            set x [expr {$xc + $sign * $w / 4.0}]
            via 3 [expr {$x - $wide_stub / 2.0}] $ya [expr {$x + $wide_stub / 2.0}] $yb
            connect $net $x $ya $wide_stub
        } else {
            # the two heads' stubs run at different x, so neither crosses the other's Via3
            set x [expr {$xc + $sign * 0.25}]
            via 3 [expr {$x - 0.13}] [expr {$yc - 0.15}] [expr {$x + 0.13}] [expr {$yc + 0.15}]
            stub $net $x [expr {$yc - 0.15}] $stub up
        }
    }
    ring_tie $body [expr {$x0 - 0.2}] $y1
}

# npn13G2 arrays: the kit's cell repeated at 5.8 um, so that neighbours share
# their substrate ring; the replica pair sits at the RMS distance of the main
# units from the centre, where a linear and a quadratic gradient along the row
# both cancel, and a dummy closes each end
set npn_pitch 5.8

proc npn_pattern {counts nets} {
    set main [dict get $counts main]
    set replicas [expr {[dict exists $counts replica] ? [dict get $counts replica] : 0}]
    set pattern [lrepeat $main main]
    if {$replicas == 2} {
        set slots [expr {$main + 2}]
        set at [expr {round(($slots - 1) / 2.0 * (1.0 - 1.0 / sqrt(3.0)))}]
        set pattern [linsert $pattern $at replica]
        set pattern [linsert $pattern [expr {$slots - 1 - $at}] replica]
    } elseif {$replicas != 0} {
        error "an npn13G2 array takes a replica pair, not $replicas"
    }
    if {[dict exists $nets dummy]} {
        set pattern [list dummy {*}$pattern dummy]
    }
    return $pattern
}

# Metal2 riser from y up to the tap row, a Metal3 tap and the stub to the trunk
proc npn_riser {net x y1 y2 tap} {
    global stub npn_taps
    lappend npn_taps $x
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {$tap + 0.25}]
    rect metal3 [expr {$x - 0.13}] [expr {$tap - 0.16}] [expr {$x + 0.13}] [expr {$tap + 0.6}]
    via {2 3} [expr {$x - 0.1}] [expr {$tap - 0.1}] [expr {$x + 0.1}] [expr {$tap + 0.1}]
    stub $net $x [expr {$tap - 0.16}] $stub up
}

# Each unit has its collector bar taken up to a Metal2 patch over the device and
# its base bar down to one below it, and its emitter pad widened on Metal2. The
# main units' terminals join Metal3 straps (collector above the emitter, base
# below it), with Metal4 under the collector's and the coil pad over the
# emitter's, and the replicas' emitters join the same strap. A replica's
# collector and base rise on Metal2 to taps above the collector strap, the
# collector from the unit's centre and the base in the gap on its left. A
# dummy's terminals are one Metal2 plate on vss.
proc npn_row {name x0 top counts nets} {
    global npn_pitch straps strap_nets wide_stub npn_taps
    set npn_taps {}
    set pattern [npn_pattern $counts $nets]
    set count [llength $pattern]
    lassign [dict get $nets main] main_c main_b main_e

    # bands of the unit, from its emitter centre
    set tap 3.75
    set y0 [expr {$top - $tap - 0.6}]
    set c_strap {1.6 3.3}
    set e_strap {-0.78 0.77}
    set b_strap {-2.95 -1.55}
    set first [expr {$x0 + 3.35}]

    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {$first + $i * $npn_pitch}]
    }
    set inner [lsearch -all -not $pattern dummy]
    set left [expr {[lindex $centres [lindex $inner 0]] - 2.3}]
    set right [expr {[lindex $centres [lindex $inner end]] + 2.3}]
    set outer_left [expr {[lindex $centres 0] - 2.3}]
    set outer_right [expr {[lindex $centres end] + 2.3}]

    foreach kind $pattern xc $centres {
        box values [q $xc]um [q $y0]um [q $xc]um [q $y0]um
        getcell npn13G2 child 0 0
        identify ${name}_[lsearch -exact $centres $xc]
        lassign [dict get $nets $kind] net_c net_b net_e

        # collector up and base down to Metal2 patches, emitter pad widened
        rect metal1 [expr {$xc - 0.975}] [expr {$y0 + 1.01}] [expr {$xc + 0.975}] [expr {$y0 + 2.4}]
        via 1 [expr {$xc - 0.9}] [expr {$y0 + 1.35}] [expr {$xc + 0.9}] [expr {$y0 + 2.34}]
        rect metal2 [expr {$xc - 1.5}] [expr {$y0 + 1.3}] [expr {$xc + 1.5}] [expr {$y0 + 2.4}]
        rect metal1 [expr {$xc - 0.925}] [expr {$y0 - 2.4}] [expr {$xc + 0.925}] [expr {$y0 - 1.01}]
        via 1 [expr {$xc - 0.85}] [expr {$y0 - 2.34}] [expr {$xc + 0.85}] [expr {$y0 - 1.35}]
        rect metal2 [expr {$xc - 1.5}] [expr {$y0 - 2.95}] [expr {$xc + 1.5}] [expr {$y0 - 1.3}]

        if {$kind eq "dummy"} {
            rect metal2 [expr {$xc - 1.5}] [expr {$y0 - 2.95}] [expr {$xc + 1.5}] [expr {$y0 + 2.4}]
            rect metal3 [expr {$xc - 1.5}] [expr {$y0 - 2.95}] [expr {$xc + 1.5}] [expr {$y0 + 0.77}]
            via 2 [expr {$xc - 1.44}] [expr {$y0 - 2.89}] [expr {$xc + 1.44}] [expr {$y0 + 0.71}]
            supply_tap $net_c [expr {$xc - 1.5}] [expr {$y0 - 2.95}] [expr {$xc + 1.5}] [expr {$y0 + 0.77}]
            continue
        }
        rect metal2 [expr {$xc - 2.3}] [expr {$y0 - 0.785}] [expr {$xc + 2.3}] [expr {$y0 + 0.77}]

        # emitter on the strap, collector and base on theirs or on risers
        if {$net_e ne $main_e} {
            error "the emitters of $name must all be on $main_e"
        }
        via 2 [expr {$xc - 2.24}] [expr {$y0 - 0.72}] [expr {$xc + 2.24}] [expr {$y0 + 0.71}]
        set slot [expr {$xc - $npn_pitch / 2.0}]
        if {$net_c eq $main_c} {
            via 2 [expr {$xc - 1.44}] [expr {$y0 + 1.66}] [expr {$xc + 1.44}] [expr {$y0 + 2.34}]
        } else {
            npn_riser $net_c $xc [expr {$y0 + 1.3}] [expr {$y0 + 2.4}] [expr {$y0 + $tap}]
        }
        if {$net_b eq $main_b} {
            via 2 [expr {$xc - 1.44}] [expr {$y0 - 2.89}] [expr {$xc + 1.44}] [expr {$y0 - 1.61}]
        } else {
            rect metal2 [expr {$slot - 0.15}] [expr {$y0 - 2.95}] [expr {$xc - 1.5}] [expr {$y0 - 2.45}]
            npn_riser $net_b $slot [expr {$y0 - 2.95}] [expr {$y0 - 2.45}] [expr {$y0 + $tap}]
        }
    }

    # collector strap over every unit, so the bars to the load reach it from
    # the gaps beside the array; emitter and base straps over the main units
    # and replicas
    lassign $c_strap ya yb
    set ya [expr {$y0 + $ya}]
    set yb [expr {$y0 + $yb}]
    rect metal3 $outer_left $ya $outer_right $yb
    heavy_strap $main_c $outer_left $ya $outer_right $yb
    dict set strap_nets $name/c $main_c

    lassign $e_strap ya yb
    set ya [expr {$y0 + $ya}]
    set yb [expr {$y0 + $yb}]
    rect metal3 $left $ya $right $yb
    dict set straps $name/e [list $left $ya $right $yb]
    dict set strap_nets $name/e $main_e

    lassign $b_strap ya yb
    rect metal3 $left [expr {$y0 + $ya}] $right [expr {$y0 + $yb}]

    # base risers in every fourth gap between two main units, and the
    # collector's stub from the unit nearest the middle
    set middle [expr {$count / 2}]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $pattern $i-1] ne "main" || [lindex $pattern $i] ne "main" || $i % 4 != 2} {
            continue
        }
        set slot [expr {[lindex $centres $i] - $npn_pitch / 2.0}]
        via 2 [expr {$slot - 0.1}] [expr {$y0 - 2.89}] [expr {$slot + 0.1}] [expr {$y0 - 1.61}]
        npn_riser $main_b $slot [expr {$y0 - 2.95}] [expr {$y0 - 1.55}] [expr {$y0 + $tap}]
    }
    while {[lindex $pattern $middle] ne "main"} {
        incr middle
    }
    set xs [lindex $centres $middle]
    connect $main_c $xs [expr {$y0 + [lindex $c_strap 0]}] $wide_stub

    # signoff's rc extraction joins every npn13G2 collector at one point of the
    # net, a device terminal of Magic's choosing unless the net carries a label,
    # so the strap is labelled where the stub leaves it
    box values [q [expr {$xs - 0.5}]]um [q [expr {$y0 + 1.5}]]um [q [expr {$xs + 0.5}]]um [q [expr {$y0 + 2.5}]]um
    label $main_c c metal3

    # at both ends, clear of the taps, the strap rises almost to the top of the
    # array, so that the bars to the load are nearly as tall as the load's
    # heads; it stops 0.3 um short of the ring tie beside the load
    set ear_top [expr {$top - 0.3}]
    set ya [expr {$y0 + [lindex $c_strap 0]}]
    set yb [expr {$y0 + [lindex $c_strap 1]}]
    set taps [lsort -real $npn_taps]
    foreach {a b} [list $outer_left [expr {[lindex $taps 0] - 0.45}] \
            [expr {[lindex $taps end] + 0.45}] $outer_right] {
        rect metal3 $a $yb $b $ear_top
        heavy_strap $main_c $a [expr {$yb - 0.5}] $b $ear_top
    }
    dict set straps $name/c [list $outer_left $ya $outer_right $ear_top]

    set boundary [list $x0 [expr {$y0 - 3.33}] [expr {[lindex $centres end] + 3.35}] $top]
    puts "placed $name at $boundary"
    return $boundary
}

# a long resistor as segments side by side in one ring, joined head to head on
# Metal1 and Metal2 at alternate ends, with its two ends tapped as a narrow
# resistor's heads
proc series_wires {inst boundary parameters nets segments} {
    global stub
    lassign $boundary x0 y0 x1 y1
    lassign $nets first last body
    set half [expr {[dict get $parameters w] / 2.0 - 0.1}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set end [expr {$k % 2 ? "R1" : "R2"}]
        lassign [spot $inst/${end}_$k] xa yc
        lassign [spot $inst/${end}_[expr {$k + 1}]] xb
        rect metal1 [expr {$xa - $half}] [expr {$yc - 0.145}] [expr {$xb + $half}] [expr {$yc + 0.145}]
        rect metal2 [expr {$xa - $half}] [expr {$yc - 0.185}] [expr {$xb + $half}] [expr {$yc + 0.185}]
    }
    set last_end [expr {$segments % 2 ? "R2" : "R1"}]
    foreach terminal [list R1_0 ${last_end}_[expr {$segments - 1}]] net [list $first $last] {
        lassign [spot $inst/$terminal] xc yc
        rect metal2 [expr {$xc - $half - 0.03}] [expr {$yc - 0.185}] [expr {$xc + $half + 0.03}] [expr {$yc + 0.3}]
        rect metal3 [expr {$xc - $half}] [expr {$yc - 0.15}] [expr {$xc + $half}] [expr {$yc + 0.45}]
        via 2 [expr {$xc - $half}] [expr {$yc - 0.15}] [expr {$xc + $half}] [expr {$yc + 0.15}]
        via 3 [expr {$xc - 0.13}] [expr {$yc - 0.15}] [expr {$xc + 0.13}] [expr {$yc + 0.15}]
        stub $net $xc [expr {$yc - 0.15}] $stub up
    }
    ring_tie $body [expr {$x0 - 0.2}] $y1
}

# isolated p-well: deep n-well, n-well ring tied to vdd, substrate tap beside it
proc iso_wires {boundary} {
    lassign $boundary x0 y0 x1 y1
    set dx0 [expr {$x0 - 1.6}]
    set dy0 [expr {$y0 - 1.6}]
    set dx1 [expr {$x1 + 1.6}]
    set dy1 [expr {$y1 + 1.6}]
    rect dnwell $dx0 $dy0 $dx1 $dy1
    foreach {ax ay bx by} [list \
            [expr {$dx0 - 0.425}] [expr {$dy0 - 0.425}] [expr {$dx0 + 0.725}] [expr {$dy1 + 0.425}] \
            [expr {$dx1 - 0.725}] [expr {$dy0 - 0.425}] [expr {$dx1 + 0.425}] [expr {$dy1 + 0.425}] \
            [expr {$dx0 - 0.425}] [expr {$dy0 - 0.425}] [expr {$dx1 + 0.425}] [expr {$dy0 + 0.725}] \
            [expr {$dx0 - 0.425}] [expr {$dy1 - 0.725}] [expr {$dx1 + 0.425}] [expr {$dy1 + 0.425}]] {
        rect nwell $ax $ay $bx $by
    }
    box values [q $dx0]um [q $dy0]um [q $dx1]um [q $dy1]um
    sg13g2::guard_ring_draw nsc nsd
    ring_tie vdd [expr {$dx0 + 0.6}] $dy1

    set tx [expr {$dx0 - 1.6}]
    box values [q [expr {$tx - 0.15}]]um [q $dy0]um [q [expr {$tx + 0.15}]]um [q $dy1]um
    sg13g2::subconn_draw
    ring_tie vss $tx $dy1
}

# capacitor plates: bottom plate tab on Metal5, top plate tab on TopMetal1;
# a vss plate goes down on Metal5 to the vss rail, and a vdd top plate joins
# the vdd rail on TopMetal1
proc cap_wires {x0 y0 x1 nets tabs} {
    global wide_stub rails
    lassign $nets top bottom
    set xb [expr {$tabs eq "left" ? $x0 + 2.0 : $x1 - 2.0}]
    set xt [expr {$tabs eq "right" ? $x1 - 5.0 : $x0 + 5.0}]
    if {![is_supply $top]} {
        global columns
        lappend columns [list $top [expr {$xt - 0.6}] [expr {$y0 - 4.2}] [expr {$xt + 0.6}] [expr {$y0 - 1.8}]]
    }
    if {[is_supply $bottom]} {
        set xb [free_x $bottom $xb [expr {$x0 + 1.0}] [expr {$x1 - 1.0}] 1.0]
        lassign [dict get $rails $bottom] ra rb
        column $bottom [expr {$xb - 0.5}] [expr {$ra + 0.1}] [expr {$xb + 0.5}] [expr {$y0 + 0.05}]
        via 5 [expr {$xb - 0.5}] [expr {$ra + 0.45}] [expr {$xb + 0.5}] [expr {$rb - 0.45}]
    } else {
        rect metal5 [expr {$xb - 0.5}] [expr {$y0 - 4.1}] [expr {$xb + 0.5}] [expr {$y0 + 0.05}]
        via {2 3 4} [expr {$xb - 0.5}] [expr {$y0 - 4.1}] [expr {$xb + 0.5}] [expr {$y0 - 3.1}]
        stub $bottom $xb [expr {$y0 - 3.1}] $wide_stub down
    }

    if {[is_supply $top]} {
        lassign [dict get $rails $top] ra rb
        rect metal6 [expr {$xt - 2.0}] [expr {$rb - 1.0}] [expr {$xt + 2.0}] [expr {$y0 + 1.5}]
        return
    }
    rect metal6 [expr {$xt - 1.0}] [expr {$y0 - 3.1}] [expr {$xt + 1.0}] [expr {$y0 + 1.5}]
    rect metal5 [expr {$xt - 0.6}] [expr {$y0 - 4.2}] [expr {$xt + 0.6}] [expr {$y0 - 1.8}]
    via 5 [expr {$xt - 0.31}] [expr {$y0 - 2.61}] [expr {$xt + 0.31}] [expr {$y0 - 1.99}]
    via {2 3 4} [expr {$xt - 0.5}] [expr {$y0 - 4.1}] [expr {$xt + 0.5}] [expr {$y0 - 3.1}]
    stub $top $xt [expr {$y0 - 3.1}] $wide_stub down
}

# the nearest x for a Metal5 column of this net that keeps clear of the others
proc free_x {net preferred low high width} {
    global columns
    for {set step 0} {$step < 400} {incr step} {
        foreach sign {1 -1} {
            set x [expr {$preferred + $sign * $step * 0.25}]
            if {$x < $low || $x > $high} {
                continue
            }
            set clear 1
            foreach item $columns {
                lassign $item other ax1 ay1 ax2 ay2
                if {$other ne $net && $x + $width / 2.0 + 0.7 > $ax1 && $x - $width / 2.0 - 0.7 < $ax2} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return $x
            }
        }
    }
    error "no room for a $net column between $low and $high"
}

# a side over 30 um is split into abutting squares that share both plates
proc capacitor {name x0 y0 side nets tabs} {
    set count [expr {int(ceil($side / 30.0))}]
    set unit [expr {floor(100.0 * $side / $count) / 100.0}]
    set pitch [expr {$unit + 1.2}]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            place cap_cmim ${name}_$i$j [expr {$x0 + $i * $pitch}] [expr {$y0 + $j * $pitch}] [list w $unit l $unit]
        }
    }
    set x1 [expr {$x0 + $count * $pitch}]
    set y1 [expr {$y0 + $count * $pitch}]
    if {$count > 1} {
        rect metal5 $x0 $y0 $x1 $y1
        rect metal6 [expr {$x0 + 0.8}] [expr {$y0 + 0.8}] [expr {$x1 - 0.8}] [expr {$y1 - 0.8}]
    }
    cap_wires $x0 $y0 $x1 $nets $tabs
    return $x1
}

# pin stack in a gap of the bottom row: a Metal4 pad that rises to the trunk,
# and the stack up to a TopMetal2 pad
proc pin_stack {x yc} {
    via 4 [expr {$x - 1.2}] [expr {$yc - 1.2}] [expr {$x + 1.2}] [expr {$yc + 1.2}]
    rect metal4 [expr {$x - 1.2}] [expr {$yc - 1.2}] [expr {$x + 1.2}] [expr {$yc + 1.2}]
    rect metal5 [expr {$x - 1.2}] [expr {$yc - 1.2}] [expr {$x + 1.2}] [expr {$yc + 1.2}]
    via 5 [expr {$x - 1.2}] [expr {$yc - 1.2}] [expr {$x + 1.2}] [expr {$yc + 1.2}]
    rect metal6 [expr {$x - 1.65}] [expr {$yc - 1.65}] [expr {$x + 1.65}] [expr {$yc + 1.65}]
    via 6 [expr {$x - 1.65}] [expr {$yc - 1.65}] [expr {$x + 1.65}] [expr {$yc + 1.65}]
    rect metal7 [expr {$x - 2.0}] [expr {$yc - 2.0}] [expr {$x + 2.0}] [expr {$yc + 2.0}]
}

# coil pin over its own device: the straps' Via3 and Via4 arrays, then Metal5,
# TopMetal1 and TopMetal2 over the straps and below the row, down to the edge
proc device_pad {net names bottom_edge} {
    global straps
    set x1 1e9
    set x2 -1e9
    set y1 1e9
    set y2 -1e9
    foreach name $names {
        lassign [dict get $straps $name] ax1 ay1 ax2 ay2
        rect metal4 $ax1 $ay1 $ax2 $ay2
        via {3 4} $ax1 $ay1 $ax2 $ay2
        set x1 [expr {min($x1, $ax1)}]
        set y1 [expr {min($y1, $ay1)}]
        set x2 [expr {max($x2, $ax2)}]
        set y2 [expr {max($y2, $ay2)}]
    }
    if {$x2 - $x1 < 4.0} {
        set mid [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$mid - 2.0}]
        set x2 [expr {$mid + 2.0}]
    }
    set low [expr {$bottom_edge + 4.0}]
    column $net $x1 $low $x2 $y2
    via 5 $x1 $low $x2 $y2
    rect metal6 [expr {$x1 - 0.45}] [expr {$low - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    via 6 [expr {$x1 - 0.45}] [expr {$low - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    rect metal7 [expr {$x1 - 0.5}] $bottom_edge [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    label_port $net metal7 [expr {$x1 - 0.5}] $bottom_edge [expr {$x2 + 0.5}] [expr {$bottom_edge + 4.0}]
}

# Metal3 bar between two straps, straight over the height they share, or
# stepped through the gap between them where they share too little
proc bar {from to} {
    global straps strap_nets strap_m5 heavy
    set layers metal3
    if {[dict exists $heavy [dict get $strap_nets $from]]} {
        lappend layers metal4
    }
    if {[dict exists $strap_m5 $from] && [dict exists $strap_m5 $to]} {
        lappend layers metal5
    }
    lassign [dict get $straps $from] ax1 ay1 ax2 ay2
    lassign [dict get $straps $to] bx1 by1 bx2 by2
    set left [expr {min($ax2, $bx2) - 0.1}]
    set right [expr {max($ax1, $bx1) + 0.1}]
    set ya [expr {max($ay1, $by1)}]
    set yb [expr {min($ay2, $by2)}]
    # in the gap the bar grows downward, where nothing else is drawn (the gate
    # taps and ring ties sit above the straps)
    set low [expr {max(min($ay1, $by1), $ya - 0.6)}]
    set high $yb
    foreach layer $layers {
        if {$yb - $ya >= 0.3} {
            rect $layer $left $ya $right $yb
            rect $layer [expr {$left + 0.1}] $low [expr {$right - 0.1}] $high
            continue
        }
        set middle [expr {($left + $right) / 2.0}]
        set half [expr {min($ay2 - $ay1, $by2 - $by1) / 2.0}]
        set near [expr {$ax2 < $bx1 ? [list $ay1 $ay2] : [list $by1 $by2]}]
        set far [expr {$ax2 < $bx1 ? [list $by1 $by2] : [list $ay1 $ay2]}]
        rect $layer $left [lindex $near 0] [expr {$middle + $half}] [lindex $near 1]
        rect $layer [expr {$middle - $half}] [lindex $far 0] $right [lindex $far 1]
        rect $layer [expr {$middle - $half}] [expr {min($ay1, $by1)}] [expr {$middle + $half}] [expr {max($ay2, $by2)}]
    }
}

# channel tracks
set stubs {}
set y 0.6
foreach trunk $trunks {
    lassign $trunk net width
    dict set track $net [list $y [expr {$y + $width}]]
    set y [expr {$y + $width + $track_space}]
}
set channel_top $y

# supply rails over the channel, TopMetal1 under TopMetal2: vss below, vdd above.
# The TopMetal1 rails are 2.0 um apart (TM1.b needs 1.64 um). The TopMetal2 rails
# are over 5 um wide and run the length of the core, so they keep 5.0 um apart
# (TM2.bR, for lines over 5.0 um wide on a parallel run over 50 um), and each
# stops 1.5 um short of its TopMetal1 rail on the inner side.
set middle [expr {($channel_top + 0.6) / 2.0}]
set rails [dict create vss [list 0.6 [expr {$middle - 1.0}]] vdd [list [expr {$middle + 1.0}] [expr {$channel_top - 0.2}]]]
set top_rails [dict create vss [list 0.6 [expr {$middle - 2.5}]] vdd [list [expr {$middle + 2.5}] [expr {$channel_top - 0.2}]]]
set pad_nets {}
foreach entry $pads {
    set net [lindex $entry 0]
    if {![dict exists $track $net]} {
        lappend pad_nets $net
    }
}
set columns {}
set straps [dict create]
set strap_nets [dict create]
set strap_m5 [dict create]

# expand the mirror bank into units
set units {}
set remaining {}
foreach entry $mirror {
    lassign $entry name count drain parameters
    dict set remaining $name $count
    dict set mirror_drain $name $drain
    dict set mirror_size $name [expr {[llength $parameters] ? $parameters : $mirror_unit}]
}
set dummy {vdd vdd vdd vdd}
lappend units [list MPD0 pmos 1 $mirror_unit $dummy]
set index 0
while {[llength [dict filter $remaining value {[1-9]*}]]} {
    foreach entry $mirror {
        set name [lindex $entry 0]
        if {[dict get $remaining $name] > 0} {
            dict incr remaining $name -1
            lappend units [list ${name}_$index pmos 1 [dict get $mirror_size $name] \
                [list [dict get $mirror_drain $name] pgate vdd vdd]]
            incr index
        }
    }
}
lappend units [list MPD1 pmos 1 $mirror_unit $dummy]
set row {}
foreach entry $bottom_row {
    if {$entry eq "mirror"} {
        lappend row {*}$units
    } else {
        lappend row [sized $entry 3]
    }
}

# bottom row
set top_edge [expr {-$row_gap}]
set x 0.0
set previous ""
set bottom_edge $top_edge
set pin_x [dict create]
foreach entry $row {
    lassign $entry name gen count parameters nets option
    set wide [expr {$option eq "wide"}]
    if {$gen eq "gap"} {
        set width [dict get $parameters width]
        if {[llength $nets]} {
            dict set pin_x [lindex $nets 0] [expr {$x + $width / 2.0}]
        }
        set x [expr {$x + $width}]
        set previous gap
        continue
    }
    set kind [expr {$gen eq "pmos" ? "pmos" : "nmos"}]
    if {$previous ne "" && $previous ne "gap" && $previous ne $kind} {
        set x [expr {$x + $well_gap - $device_gap}]
    }
    set previous $kind
    if {$gen eq "npn"} {
        set boundary [npn_row $name [expr {$x + 0.45}] [expr {$top_edge - 0.45}] $parameters $nets]
        dict set lefts $name [lindex $boundary 0]
        set bottom_edge [expr {min($bottom_edge, [lindex $boundary 1] - 1.45)}]
        set x [expr {[lindex $boundary 2] + $device_gap}]
        continue
    }
    for {set unit 0} {$unit < $count} {incr unit} {
        set inst [expr {$count > 1 ? "${name}_$unit" : $name}]
        switch $gen {
            nmos { set cell sg13_lv_nmos; set extra $plain }
            pmos { set cell sg13_lv_pmos; set extra $plain }
            rfnmos - isonmos { set cell sg13_lv_rfnmos; set extra {} }
            rppd { set cell rppd; set extra {bar 0} }
        }
        set margin [expr {$gen eq "isonmos" ? 5.3 : 0.45}]
        set top_margin [expr {$gen eq "isonmos" ? 2.6 : 0.45}]
        set x [expr {$x + $margin}]
        if {$gen in {nmos pmos} && [dict get $parameters w] >= 2} {
            lappend extra {*}$short_stripes
        } elseif {$gen in {nmos pmos} && [dict get $parameters w] < 1} {
            lappend extra {*}$no_vias
        }
        set drawn $parameters
        set segments 1
        if {$gen eq "rppd" && [dict get $parameters l] > $longest_resistor} {
            set segments [expr {int(ceil([dict get $parameters l] / $longest_resistor))}]
            dict set drawn l [expr {[dict get $parameters l] / $segments}]
            dict set drawn nx $segments
        }
        lassign [place $cell $inst $x 0 [concat $extra $drawn]] bx0 by0 bx1 by1
        dict set placed $inst 1
        set height [expr {$by1 - $by0 - 0.92}]
        set dy [expr {$top_edge - $top_margin - $height}]
        shift $inst $dy
        set boundary [list $x $dy [expr {$bx1 - 0.46}] [expr {$dy + $height}]]
        puts "placed $inst at $boundary"
        dict set lefts $inst $x
        set bottom_edge [expr {min($bottom_edge, $dy - $top_margin - 1.0)}]
        if {$gen eq "rppd" && $segments > 1} {
            series_wires $inst $boundary $parameters $nets $segments
        } elseif {$gen eq "rppd"} {
            res_wires $inst $boundary $parameters $nets
        } else {
            mos_wires $inst $boundary $parameters $nets $wide
        }
        if {$gen eq "isonmos"} {
            iso_wires $boundary
        }
        set x [expr {[lindex $boundary 2] + ($gen eq "isonmos" ? 2.6 : 0.0) + $device_gap}]
    }
}
set right_edge $x

# top row
set cap_y [expr {$channel_top + $cap_drop}]
set x $cap_gap
foreach entry $top_row {
    lassign [sized $entry 1] name side nets tabs over
    if {$tabs eq ""} {
        set tabs left
    }
    if {$over ne ""} {
        set x [expr {max($x, [dict get $lefts $over])}]
    }
    set x [expr {[capacitor $name $x $cap_y $side $nets $tabs] + $cap_gap}]
}
set right_edge [expr {max($right_edge, $x) + 2.0}]

# Metal3 bars, and the coil pads over their devices
foreach pair $bars {
    bar {*}$pair
}
foreach entry $pads {
    device_pad {*}$entry $bottom_edge
}

# gap pins: the pad at the row, a Metal4 rise to the trunk, TopMetal2 to the edge
set pin_y [expr {$top_edge - 3.5}]
foreach port $ports {
    lassign $port net side
    if {$side ne "bottom"} {
        continue
    }
    set xp [dict get $pin_x $net]
    pin_stack $xp $pin_y
    stub $net $xp [expr {$pin_y + 1.2}] 2.4 up
    rect metal7 [expr {$xp - 2.0}] $bottom_edge [expr {$xp + 2.0}] $pin_y
    label_port $net metal7 [expr {$xp - 2.0}] $bottom_edge [expr {$xp + 2.0}] [expr {$bottom_edge + 4.0}]
}

# trunks and stubs
set span [dict create]
foreach item $stubs {
    lassign $item net xa xb
    if {![dict exists $track $net]} {
        error "net $net has no trunk"
    }
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] left right
        dict set span $net [list [expr {min($left, $xa)}] [expr {max($right, $xb)}]]
    } else {
        dict set span $net [list $xa $xb]
    }
}
foreach port $ports {
    lassign $port net side
    if {$side eq "right"} {
        set xa [expr {$right_edge - 1.0}]
        set xb $right_edge
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] left right
            set xa [expr {min($left, $xa)}]
            set xb [expr {max($right, $xb)}]
        }
        dict set span $net [list $xa $xb]
    }
}
dict for {net extent} $span {
    lassign [dict get $track $net] ya yb
    rect metal3 [lindex $extent 0] $ya [lindex $extent 1] $yb
}
foreach item $stubs {
    lassign $item net xa xb y direction
    lassign [dict get $track $net] ya yb
    set inset [expr {$yb - $ya > 0.5 ? 0.05 : 0.0}]
    if {$direction eq "up"} {
        rect metal4 $xa $y $xb $yb
        via 3 $xa [expr {$ya + $inset}] $xb [expr {$yb - $inset}]
    } else {
        rect metal2 $xa $ya $xb $y
        via 2 $xa [expr {$ya + $inset}] $xb [expr {$yb - $inset}]
    }
}

# supply rails, each TopMetal1 and TopMetal2 with a TopVia2 array where they overlap
dict for {net extent} $rails {
    lassign $extent ya yb
    lassign [dict get $top_rails $net] ta tb
    rect metal6 0 $ya $right_edge $yb
    via 6 0.5 [expr {$ta + 0.5}] [expr {$right_edge - 0.5}] [expr {$tb - 0.5}]
    rect metal7 0 $ta $right_edge $tb
}

# Metal5 columns: of different nets they must keep their spacing (0.21 um, or
# 0.6 um beside a line over 5 um wide for a run over 10 um, M5.f); of the same
# net a gap under that is filled
set count [llength $columns]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $columns $i] net_a ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $columns $j] net_b bx1 by1 bx2 by2
        set run [expr {min($ay2, $by2) - max($ay1, $by1)}]
        set wide [expr {max($ax2 - $ax1, $bx2 - $bx1) > 5.0 && $run > 10.0}]
        set space [expr {$wide ? 0.6 : 0.21}]
        set gap [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
        if {$run <= -0.21 || $gap >= $space} {
            continue
        }
        if {$net_a ne $net_b} {
            error "Metal5 of $net_a at ($ax1, $ay1; $ax2, $ay2) is $gap um from $net_b at ($bx1, $by1; $bx2, $by2)"
        }
        if {$gap > 0 && $run > 0} {
            rect metal5 [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}]
        }
    }
}

# ports: en and iref at the right end of their trunks, vdd and vss on their
# TopMetal2 rails beside each stage
foreach port $ports {
    lassign $port net side
    if {$side eq "right"} {
        lassign [dict get $track $net] ya yb
        label_port $net metal3 [expr {$right_edge - 1.0}] $ya $right_edge $yb
    }
}
foreach net {vdd vss} {
    lassign [dict get $top_rails $net] ya yb
    set first 1
    foreach name $supply_labels {
        select cell $name
        lassign [box values] x1 - x2 -
        set xc [expr {($x1 + $x2) / 2.0}]
        box values [q [expr {$xc - 2.0}]]um [q [expr {$ya + 1.0}]]um [q [expr {$xc + 2.0}]]um [q [expr {$yb - 1.0}]]um
        label $net c metal7
        if {$first} {
            port make
            set first 0
        }
    }
}

select top cell
puts "$core: [box values]"
save $core
gds write $core.gds
quit -noprompt
