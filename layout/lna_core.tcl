# Kitwell drawn core, placed and wired from the tables below

units microns
snap internal
drc off
tech unlock *
load lna_core -silent

# bottom row, left to right: name generator count parameters nets (d g s b, or a b body)
set bottom_row {
    {pin_g_in  gap    1 {width 6}                     {g_in}}
    {pin_s1    gap    1 {width 6}                     {s1}}
    {M1        rfnmos 2 {w 4 l 0.13 nf 18}            {d1 g1 s1 vss}                wide}
    {MRCS      nmos   1 {w 4 l 0.13 nf 2}             {bias_cs bias_cs vss vss}}
    {MNB       nmos   1 {w 4 l 0.13 nf 1}             {g1 g1 boost_tail vss}}
    {MNBS      nmos   1 {w 5 l 0.13 nf 4}             {boost_tail charge vss vss}}
    {MTGN      nmos   2 {w 0.5 l 0.13 nf 1}           {g1 charge bias_cs vss}}
    {MDCS      nmos   1 {w 2 l 0.13 nf 1}             {bias_cs en_n vss vss}}
    {Rb1       rppd   1 {w 1 l 4.35}                  {bias_cs g1 vss}}
    {MTGP      pmos   1 {w 1 l 0.13 nf 2}             {g1 charge_n bias_cs bias_cs}}
    {MPBS      pmos   1 {w 4 l 0.13 nf 2}             {g1 charge_n boost vdd}}
    {RL1       rppd   1 {w 9.8 l 2.5}                 {vdd d1 vss}}
    {M2        rfnmos 1 {w 4 l 0.13 nf 14}            {d2 bias_cg s2 vss}           wide}
    {MRCG      nmos   1 {w 4 l 0.13 nf 1}             {bias_cg bias_cg vss vss}}
    {MDCG      nmos   1 {w 2 l 0.13 nf 1}             {bias_cg en_n vss vss}}
    {pin_s2    gap    1 {width 6}                     {s2}}
    {RL2       rppd   1 {w 5 l 2.33}                  {pk d2 vss}}
    {pin_pk    gap    1 {width 6}                     {pk}}
    {Rgb       rppd   1 {w 1 l 19}                    {bias_sf gb vss}}
    {MSW       pmos   1 {w 1 l 0.13 nf 2}             {gb charge_sf_n bias_sf vdd}}
    {Mb        isonmos 1 {w 4 l 0.13 nf 16}           {vdd gb sb sb}                wide}
    {Mi        nmos   1 {w 4 l 0.13 nf 17}            {sb bias_sf_sink vss vss}}
    {MRSK      nmos   1 {w 4 l 0.13 nf 1}             {sink_rep sink_rep vss vss}}
    {MSB       nmos   1 {w 1 l 0.13 nf 1}             {sb en_n vss vss}}
    {pin_rfout gap    1 {width 6}                     {rfout}}
    {MDSK      nmos   1 {w 2 l 0.13 nf 1}             {bias_sf_sink en_n vss vss}}
    {RSK       rppd   1 {w 1 l 3.6}                   {sink_rep bias_sf_sink vss}}
    {MSFN      nmos   1 {w 2 l 0.13 nf 1}             {bias_sf en_n vss vss}}
    {MFDSW     nmos   1 {w 2 l 0.13 nf 48}            {pgate en_buf feed_drain vss}}
    {MFD2      nmos   1 {w 4 l 0.5 nf 16}             {feed_drain iref feed_mid vss}}
    {MFD1      nmos   1 {w 2 l 0.5 nf 8}              {feed_mid iref vss vss}}
    {MREF2     nmos   1 {w 4 l 0.5 nf 4}              {iref iref ref_mid vss}}
    {MREF1     nmos   1 {w 2 l 0.5 nf 2}              {ref_mid iref vss vss}}
    {MEN1N     nmos   1 {w 2 l 0.13 nf 1}             {en_n en vss vss}}
    {MEN2N     nmos   1 {w 1 l 0.13 nf 1}             {en_buf en_n vss vss}}
    {MTD       nmos   1 {w 4 l 0.13 nf 1}             {timer en_n vss vss}}
    {MFC1N     nmos   1 {w 0.5 l 0.13 nf 1}           {pulse_a timer vss vss}}
    {MFC2N     nmos   1 {w 0.5 l 0.13 nf 1}           {pulse_b pulse_a vss vss}}
    {MFC3N     nmos   1 {w 1 l 0.13 nf 1}             {pulse_c pulse_b vss vss}}
    {MFC4N     nmos   1 {w 2 l 0.13 nf 1}             {charge_n pulse_c vss vss}}
    {MFC5N     nmos   1 {w 4 l 0.13 nf 1}             {charge charge_n vss vss}}
    {MFC6N     nmos   1 {w 1 l 0.13 nf 1}             {charge_sf_n pulse_c vss vss}}
    {MEN1P     pmos   1 {w 4 l 0.13 nf 1}             {en_n en vdd vdd}}
    {MEN2P     pmos   1 {w 2 l 0.13 nf 1}             {en_buf en_n vdd vdd}}
    {MPU       pmos   1 {w 2 l 0.13 nf 1}             {pgate en_buf vdd vdd}}
    {MSFP      pmos   1 {w 5 l 0.13 nf 4}             {bias_sf en_n vdd vdd}}
    {MFC1P     pmos   1 {w 1 l 0.13 nf 1}             {pulse_a timer vdd vdd}}
    {MFC2P     pmos   1 {w 1 l 0.13 nf 1}             {pulse_b pulse_a vdd vdd}}
    {MFC3P     pmos   1 {w 2 l 0.13 nf 1}             {pulse_c pulse_b vdd vdd}}
    {MFC4P     pmos   1 {w 4 l 0.13 nf 1}             {charge_n pulse_c vdd vdd}}
    {MFC5P     pmos   1 {w 8 l 0.13 nf 1}             {charge charge_n vdd vdd}}
    {MFC6P     pmos   1 {w 2 l 0.13 nf 1}             {charge_sf_n pulse_c vdd vdd}}
    mirror
}

# pmos master and copies, interdigitated by unit between two tied-off dummies:
# name units drain, and the unit's parameters where they are not the default
set mirror_unit {w 5 l 0.3 nf 8}
set mirror {
    {MPM   4 pgate}
    {MPCS  5 bias_cs}
    {MPCG  3 bias_cg}
    {MPSK  3 sink_rep}
    {MPB   2 boost}
    {MPCS4 1 bias_cs  {w 5 l 0.3 nf 4}}
    {MPCG5 1 bias_cg  {w 5 l 0.3 nf 5}}
    {MPB6  1 boost    {w 5 l 0.3 nf 6}}
    {MPT   1 timer    {w 5 l 0.3 nf 2}}
}

# top row, left to right: name side nets (top plate, bottom plate), and where
# the plate taps sit when not both at the left (apart: top left, bottom right)
set top_row {
    {Cin    37.5  {g_in g1}          apart}
    {C01    40    {d1 s2}}
    {Cg2    25.8  {bias_cg vss}}
    {Cc     21    {d2 gb}}
    {Cout   60    {sb rfout}}
    {CCS    36.45 {bias_cs vss}}
    {Cdec1  36.5  {vdd vss}}
    {Cdec2  36.5  {vdd vss}}
    {Cdec3  36.5  {vdd vss}}
    {CSK    18.2  {bias_sf_sink vss}}
    {CT     17    {timer vss}}
}

# channel trunks from the bottom up: net width
set trunks {
    {vss 2.0} {s1 2.0} {bias_cs 0.3} {d1 1.0} {en_n 0.3} {g1 0.6} {bias_cg 0.3}
    {s2 1.0} {iref 0.3} {d2 1.0} {feed_mid 0.3} {pk 1.0} {ref_mid 0.3} {gb 0.6}
    {feed_drain 0.3} {sb 1.0} {en_buf 0.3} {rfout 1.0} {bias_sf 0.3}
    {bias_sf_sink 0.3} {sink_rep 0.3} {pgate 0.3} {en 0.3}
    {charge 0.3} {charge_n 0.3} {charge_sf_n 0.3} {boost 0.3} {boost_tail 0.3}
    {timer 0.3} {pulse_a 0.3} {pulse_b 0.3} {pulse_c 0.3} {g_in 1.0} {vdd 2.0}
}

# ports in schematic order, and where each ends
set ports {
    {g_in bottom} {s1 bottom} {s2 bottom} {pk bottom} {rfout bottom}
    {en right} {iref right} {vdd right} {vss right}
}

set device_gap 1.5
set well_gap 3.0
set cap_gap 2.5
set row_gap 1.0
set track_space 0.45
set cap_drop 4.6
set wide_stub 1.0
set stub 0.26

# full-length stripe vias come too close to the gate bars (M2.b) on all but the narrowest fingers
set plain {guard 1 conn_gates 1}
set short_stripes {viasrc 80 viadrn 80}
set no_vias {viasrc 0 viadrn 0}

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

# a terminal reaches its trunk from (x, y): up on Metal4 or down on Metal2
proc stub {net x y width direction} {
    global stubs
    lappend stubs [list $net [q [expr {$x - $width / 2.0}]] [q [expr {$x + $width / 2.0}]] $y $direction]
}

# body or well tie at the top-left of a ring, up to Metal3
proc ring_tie {net x y} {
    global stub
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.08}] [expr {$x + 0.25}] [expr {$y + 0.42}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.03}] [expr {$x + 0.2}] [expr {$y + 0.37}]
    rect metal3 [expr {$x - 0.13}] [expr {$y - 0.03}] [expr {$x + 0.13}] [expr {$y + 0.57}]
    via {1 2 3} [expr {$x - 0.13}] [expr {$y + 0.02}] [expr {$x + 0.13}] [expr {$y + 0.32}]
    stub $net $x [expr {$y + 0.02}] $stub up
}

# MOS: straps on Metal3 over its own stripes, gate taken off the top bar
proc mos_wires {inst boundary parameters nets wide} {
    global stub wide_stub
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
    set half [expr {min(($w - 0.37) / 2.0, 0.4 * $w - 0.05)}]
    set band [expr {min(0.6, $half - 0.11)}]
    set drain_band [list [expr {$yc + $half - $band}] [expr {$yc + $half}]]
    set source_band [list [expr {$yc - $half}] [expr {$yc - $half + $band}]]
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
        if {$wide && $role eq "d"} {
            set taps [list [lindex $xs end-1] $wide_stub]
        } elseif {$wide} {
            set taps [list [lindex $xs 0] $wide_stub]
        } elseif {$role eq "d"} {
            set taps [list [lindex $xs end] $stub]
        } else {
            set taps [list [lindex $xs 0] $stub]
        }
        lassign $taps x width
        via 3 [expr {$x - $width / 2.0}] $ya [expr {$x + $width / 2.0}] $yb
        stub $net $x [expr {$ya - 0.05}] $width up
    }

    lassign [spot $inst/G] xg yg
    if {$nf == 1 && ![string match *rf* [lindex [instance list celldef $inst] 0]]} {
        # the single-finger bottom gate pad alone is under the Metal2 minimum area
        rect metal2 [expr {$xg - 0.255}] [expr {$y0 + 0.225}] [expr {$xg + 0.255}] [expr {$y0 + 0.515}]
    }
    set xt [expr {$first + $nf * $pitch + 0.6}]
    rect metal2 $xg [expr {$yg - 0.1}] [expr {$xt + 0.2}] [expr {$yg + 0.1}]
    rect metal3 [expr {$xt - 0.13}] [expr {$yg - 0.16}] [expr {$xt + 0.13}] [expr {$yg + 0.6}]
    via {2 3} [expr {$xt - 0.13}] [expr {$yg - 0.1}] [expr {$xt + 0.13}] [expr {$yg + 0.1}]
    stub $gate $xt [expr {$yg - 0.16}] $stub up

    ring_tie $body [expr {$x0 - 0.2}] $y1
}

# single fingers under 1 um: the generator's stripe vias would sit 0.105 um from
# the gate pads, so the stripes are taken up on Metal2 patches of our own instead
proc narrow_wires {inst boundary nets first pitch yc} {
    lassign $boundary x0 y0 x1 y1
    lassign $nets drain gate source body
    foreach net [list $drain $source] x [list $first [expr {$first + $pitch}]] side {-1 1} {
        set xs [expr {$x + $side * 0.4}]
        via 1 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
        rect metal2 [expr {min($x - $side * 0.15, $x + $side * 0.65)}] [expr {$yc - 0.1}] \
            [expr {max($x - $side * 0.15, $x + $side * 0.65)}] [expr {$yc + 0.1}]
        rect metal3 [expr {$xs - 0.1}] [expr {$yc - 0.16}] [expr {$xs + 0.1}] [expr {$yc + 0.6}]
        via {2 3} [expr {$xs - 0.1}] [expr {$yc - 0.1}] [expr {$xs + 0.1}] [expr {$yc + 0.1}]
        stub $net $xs [expr {$yc - 0.16}] 0.2 up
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

# rppd: one tap on each end pad, the far one reached over the body
proc res_wires {inst boundary parameters nets} {
    global stub wide_stub
    lassign $boundary x0 y0 x1 y1
    lassign $nets top bottom body
    set w [dict get $parameters w]
    set width [expr {$w >= 2 ? $wide_stub : $stub}]
    set offset [expr {$w >= 2 ? $w / 4.0 : 0.25}]
    foreach end {R1 R2} net [list $top $bottom] sign {1 -1} {
        lassign [spot $inst/$end] xc yc
        set x [expr {$xc + $sign * $offset}]
        set xa [expr {$x - $width / 2.0}]
        set xb [expr {$x + $width / 2.0}]
        rect metal3 $xa [expr {$yc - 0.15}] $xb [expr {$yc + 0.45}]
        via {2 3} $xa [expr {$yc - 0.15}] $xb [expr {$yc + 0.15}]
        stub $net $x [expr {$yc - 0.15}] $width up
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

# capacitor plates: bottom plate tab on Metal5, top plate tab on TopMetal1
proc cap_wires {x0 y0 x1 nets tabs} {
    global wide_stub
    lassign $nets top bottom
    set xb [expr {$tabs eq "left" ? $x0 + 2.0 : $x1 - 2.0}]
    rect metal5 [expr {$xb - 0.5}] [expr {$y0 - 4.1}] [expr {$xb + 0.5}] [expr {$y0 + 0.05}]
    via {2 3 4} [expr {$xb - 0.5}] [expr {$y0 - 4.1}] [expr {$xb + 0.5}] [expr {$y0 - 3.1}]
    stub $bottom $xb [expr {$y0 - 3.1}] $wide_stub down

    set xt [expr {$tabs eq "right" ? $x1 - 5.0 : $x0 + 5.0}]
    rect metal6 [expr {$xt - 1.0}] [expr {$y0 - 3.1}] [expr {$xt + 1.0}] [expr {$y0 + 1.5}]
    rect metal5 [expr {$xt - 0.6}] [expr {$y0 - 4.2}] [expr {$xt + 0.6}] [expr {$y0 - 1.8}]
    via 5 [expr {$xt - 0.31}] [expr {$y0 - 2.61}] [expr {$xt + 0.31}] [expr {$y0 - 1.99}]
    via {2 3 4} [expr {$xt - 0.5}] [expr {$y0 - 4.1}] [expr {$xt + 0.5}] [expr {$y0 - 3.1}]
    stub $top $xt [expr {$y0 - 3.1}] $wide_stub down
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

# pin stack from a Metal3 trunk to a TopMetal2 pad
proc pin_stack {x ya yb} {
    set yc [expr {($ya + $yb) / 2.0}]
    via 3 [expr {$x - 1.2}] $ya [expr {$x + 1.2}] $yb
    rect metal4 [expr {$x - 1.2}] [expr {$yc - 1.2}] [expr {$x + 1.2}] [expr {$yc + 1.2}]
    via {4 5} [expr {$x - 1.2}] [expr {$yc - 1.2}] [expr {$x + 1.2}] [expr {$yc + 1.2}]
    rect metal6 [expr {$x - 1.65}] [expr {$yc - 1.65}] [expr {$x + 1.65}] [expr {$yc + 1.65}]
    via 6 [expr {$x - 1.65}] [expr {$yc - 1.65}] [expr {$x + 1.65}] [expr {$yc + 1.65}]
    rect metal7 [expr {$x - 2.0}] [expr {$yc - 2.0}] [expr {$x + 2.0}] [expr {$yc + 2.0}]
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
        lappend row $entry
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
        lassign [place $cell $inst $x 0 [concat $extra $parameters]] bx0 by0 bx1 by1
        set height [expr {$by1 - $by0 - 0.92}]
        set dy [expr {$top_edge - $top_margin - $height}]
        shift $inst $dy
        set boundary [list $x $dy [expr {$bx1 - 0.46}] [expr {$dy + $height}]]
        puts "placed $inst at $boundary"
        set bottom_edge [expr {min($bottom_edge, $dy - $top_margin - 1.0)}]
        if {$gen eq "rppd"} {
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
    lassign $entry name side nets tabs
    if {$tabs eq ""} {
        set tabs left
    }
    set x [expr {[capacitor $name $x $cap_y $side $nets $tabs] + $cap_gap}]
}
set right_edge [expr {max($right_edge, $x) + 2.0}]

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
    } else {
        set xa [expr {[dict get $pin_x $net] - 1.2}]
        set xb [expr {$xa + 2.4}]
    }
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] left right
        set xa [expr {min($left, $xa)}]
        set xb [expr {max($right, $xb)}]
    }
    dict set span $net [list $xa $xb]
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

# ports
foreach port $ports {
    lassign $port net side
    lassign [dict get $track $net] ya yb
    if {$side eq "right"} {
        label_port $net metal3 [expr {$right_edge - 1.0}] $ya $right_edge $yb
    } else {
        set xp [dict get $pin_x $net]
        pin_stack $xp $ya $yb
        rect metal7 [expr {$xp - 2.0}] $bottom_edge [expr {$xp + 2.0}] [expr {($ya + $yb) / 2.0}]
        label_port $net metal7 [expr {$xp - 2.0}] $bottom_edge [expr {$xp + 2.0}] [expr {$bottom_edge + 4.0}]
    }
}

select top cell
puts "lna_core: [box values]"
save lna_core
gds write lna_core.gds
quit -noprompt
