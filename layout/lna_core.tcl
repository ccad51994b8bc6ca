# Kitwell drawn core, placed and wired from the tables below

set core lna_core
units microns
snap internal
drc off
tech unlock *
load $core -silent

# bottom row, left to right: name generator count parameters nets (d g s b, or a b body)
set bottom_row {
    {pin_g_in  gap    1 {width 6}                     {g_in}}
    {RL1a      rppd   1 {w 8 l 4.25}                  {d1 vdd vss}}
    {M1        rfnmos 2 {w 4 l 0.13 nf 18}            {d1 g1 s1 vss}                wide}
    {RL1b      rppd   1 {w 8 l 4.25}                  {d1 vdd vss}}
    {MRCS      nmos   1 {w 4 l 0.13 nf 2}             {bias_cs bias_cs s1 vss}}
    {MNB       nmos   1 {w 4 l 0.13 nf 1}             {g1 g1 boost_tail vss}}
    {MNBS      nmos   1 {w 5 l 0.13 nf 4}             {boost_tail charge vss vss}}
    {MTGN      nmos   2 {w 0.5 l 0.13 nf 1}           {g1 charge bias_cs vss}}
    {MDCS      nmos   1 {w 2 l 0.13 nf 1}             {bias_cs en_n vss vss}}
    {Rb1       rppd   1 {w 1 l 4.35}                  {bias_cs g1 vss}}
    {MTGP      pmos   1 {w 1 l 0.13 nf 2}             {bias_cs charge_n g1 bias_cs}}
    {well_space gap   1 {width 1.0}                   {}}
    {MPBS      pmos   1 {w 4 l 0.13 nf 2}             {boost charge_n g1 vdd}}
    {MRCG      nmos   1 {w 4 l 0.13 nf 1}             {bias_cg bias_cg vss vss}}
    {MDCG      nmos   1 {w 2 l 0.13 nf 1}             {bias_cg en_n vss vss}}
    {M2        rfnmos 1 {w 4 l 0.13 nf 14}            {d2 bias_cg s2 vss}           wide}
    {RL2       rppd   1 {w 6 l 2.85}                  {d2 pk vss}}
    {Rgb       rppd   1 {w 1 l 19}                    {bias_sf gb vss}}
    {MSW       pmos   1 {w 1 l 0.13 nf 2}             {gb charge_sf_n bias_sf vdd}}
    {Mb        isonmos 1 {w 4 l 0.13 nf 16}           {vdd gb sb sb}                wide}
    {Mi        nmos   1 {w 4 l 0.13 nf 17}            {vss bias_sf_sink sb vss}     wide}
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

# Metal3 bars for the DC current paths that must not run through the channel:
# each load resistor to its drains (RL1 as two halves, so each of M1's cells
# carries only its own current), the follower to its sink (Mi is drawn with sb
# on its lower strap for it), and each Kelvin replica to its device's source strap
set bars {
    {RL1a/a M1_0/d} {M1_0/d M1_1/d} {M1_1/d RL1b/a} {M1_1/s MRCS/s} {M2/d RL2/a}
    {Mi/d MRSK/s} {Mb/s Mi/s}
}

# nets whose current runs along straps and bars: Metal4 doubles them, and
# Metal5 triples them on d1 (half of M1's current on each side) and sb (the
# follower's 5.2 mA); s1 is here for the replica's Kelvin bar across RL1b.
# Straps under 0.5 um get none.
set heavy {d1 3 d2 2 sb 3 s1 2}

# coil pins drawn as TopMetal2 pads over their own device or resistor head
set pads {
    {s1 {M1_0/s M1_1/s}} {s2 {M2/s}} {pk {RL2/b}}
}

# the net on the boost copy's drain, for the bias block's pmos mirror bank
set boost_drain boost

# top row, left to right: name side nets (top plate, bottom plate), and where
# the plate taps sit when not both at the left (apart: top left, bottom right)
set top_row {
    {Cin    37.5  {g_in g1}          apart}
    {Cdec1  36.5  {vdd vss}}
    {C01    40    {d1 s2}}
    {Cg2    25.8  {bias_cg vss}}
    {Cc     21    {d2 gb}}
    {Cdec2  36.5  {vdd vss}}
    {Cout   60    {sb rfout}}
    {Cdec3  36.5  {vdd vss}}
    {CCS    36.45 {bias_cs vss}}
    {CSK    18.2  {bias_sf_sink vss}}
    {CT     17    {timer vss}}
}

# channel trunks from the bottom up: net width
set trunks {
    {bias_cs 0.3} {d1 1.0} {en_n 0.3} {g1 0.6} {bias_cg 0.3}
    {s2 1.0} {iref 0.3} {d2 1.0} {feed_mid 0.3} {ref_mid 0.3} {gb 0.6}
    {feed_drain 0.3} {sb 1.0} {en_buf 0.3} {rfout 1.0} {bias_sf 0.3}
    {bias_sf_sink 0.3} {sink_rep 0.3} {pgate 0.3} {en 0.3}
    {charge 0.3} {charge_n 0.3} {charge_sf_n 0.3} {boost 0.3} {boost_tail 0.3}
    {timer 0.3} {pulse_a 0.3} {pulse_b 0.3} {pulse_c 0.3} {g_in 1.0}
}

# ports in schematic order, and where each ends; vdd and vss are labelled on
# their TopMetal2 rails beside each stage
set ports {
    {g_in bottom} {rfout bottom} {en right} {iref right}
}
set supply_labels {RL1a M2 Mi MPCG_11}

source [file join [file dirname [info script]] common.tcl]
