# Kitwell drawn core with the npn13G2 input stage, placed and wired from the tables below

set core lna_core_hbt
units microns
snap internal
drc off
tech unlock *

# the kit's own npn13G2 cell, since Magic's npn generators give GDS that the kit's deck refuses
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load $core -silent

# device sizes, as in the schematic: npn13G2 by single-emitter instances, MOS w per
# finger, capacitors by side. RL1 is drawn as two halves of half its width, and
# resistors longer than the tallest device of the row are split into segments in series.
set sizes {
    Q1      {main 30 replica 2}
    RL1     {w 8 l 4.85}
    Rcc     {w 0.5 l 20}
    Rbr     {w 1 l 47.3}
    Rb1     {w 1 l 2.9}
    MTGN    {w 0.5 l 0.13 nf 1}
    MDCS    {w 2 l 0.13 nf 1}
    MTGP    {w 1 l 0.13 nf 2}
    MRBP    {w 0.5 l 0.13 nf 1}
    MRCG    {w 4 l 0.13 nf 1}
    MDCG    {w 2 l 0.13 nf 1}
    M2      {w 4 l 0.13 nf 14}
    RL2     {w 6 l 2.85}
    Rgb     {w 1 l 19}
    MSW     {w 1 l 0.13 nf 2}
    Mb      {w 4 l 0.13 nf 16}
    Mi      {w 4 l 0.13 nf 17}
    MRSK    {w 4 l 0.13 nf 1}
    MSB     {w 1 l 0.13 nf 1}
    MDSK    {w 2 l 0.13 nf 1}
    RSK     {w 1 l 3.6}
    MSFN    {w 2 l 0.13 nf 1}
    MFDSW   {w 2 l 0.13 nf 48}
    MFD2    {w 4 l 0.5 nf 16}
    MFD1    {w 2 l 0.5 nf 8}
    MREF2   {w 4 l 0.5 nf 4}
    MREF1   {w 2 l 0.5 nf 2}
    MEN1N   {w 2 l 0.13 nf 1}
    MEN2N   {w 1 l 0.13 nf 1}
    MTD     {w 4 l 0.13 nf 1}
    MFC1N   {w 0.5 l 0.13 nf 1}
    MFC2N   {w 0.5 l 0.13 nf 1}
    MFC3N   {w 1 l 0.13 nf 1}
    MFC4N   {w 2 l 0.13 nf 1}
    MFC5N   {w 4 l 0.13 nf 1}
    MFC6N   {w 1 l 0.13 nf 1}
    MEN1P   {w 4 l 0.13 nf 1}
    MEN2P   {w 2 l 0.13 nf 1}
    MPU     {w 2 l 0.13 nf 1}
    MSFP    {w 5 l 0.13 nf 4}
    MFC1P   {w 1 l 0.13 nf 1}
    MFC2P   {w 1 l 0.13 nf 1}
    MFC3P   {w 2 l 0.13 nf 1}
    MFC4P   {w 4 l 0.13 nf 1}
    MFC5P   {w 8 l 0.13 nf 1}
    MFC6P   {w 2 l 0.13 nf 1}
    Cin     50
    Cdec    36.5
    Cc1     25
    C01     40
    Cg2     25.8
    Cc      21
    Cout    60
    CCS     36.45
    CSK     18.2
    CT      17
}

# bottom row, left to right: name generator count size nets (d g s b, a b body,
# or for an npn13G2 array the nets c b e of each kind of unit: main, replica, dummy)
set bottom_row {
    {pin_b_in  gap    1 {width 6}  {b_in}}
    {RL1a      rppd   1 RL1        {c1 vdd vss}}
    {Q1        npn    1 Q1         {main {c1 b1 e1} replica {bias_cs br e1} dummy {vss vss vss}}}
    {RL1b      rppd   1 RL1        {c1 vdd vss}}
    {Rcc       rppd   1 Rcc        {c1 out1 vss}}
    {Rbr       rppd   1 Rbr        {bias_cs br vss}}
    {MTGN      nmos   2 MTGN       {b1 charge bias_cs vss}}
    {MDCS      nmos   1 MDCS       {bias_cs en_n vss vss}}
    {Rb1       rppd   1 Rb1        {bias_cs b1 vss}}
    {MTGP      pmos   1 MTGP       {bias_cs charge_n b1 bias_cs}}
    {MRBP      pmos   1 MRBP       {br charge_n bias_cs bias_cs}}
    {MRCG      nmos   1 MRCG       {bias_cg bias_cg vss vss}}
    {MDCG      nmos   1 MDCG       {bias_cg en_n vss vss}}
    {M2        rfnmos 1 M2         {d2 bias_cg s2 vss}           wide}
    {RL2       rppd   1 RL2        {d2 pk vss}}
    {Rgb       rppd   1 Rgb        {bias_sf gb vss}}
    {MSW       pmos   1 MSW        {gb charge_sf_n bias_sf vdd}}
    {Mb        isonmos 1 Mb        {vdd gb sb sb}                wide}
    {Mi        nmos   1 Mi         {vss bias_sf_sink sb vss}     wide}
    {MRSK      nmos   1 MRSK       {sink_rep sink_rep vss vss}}
    {MSB       nmos   1 MSB        {sb en_n vss vss}}
    {pin_rfout gap    1 {width 6}  {rfout}}
    {MDSK      nmos   1 MDSK       {bias_sf_sink en_n vss vss}}
    {RSK       rppd   1 RSK        {sink_rep bias_sf_sink vss}}
    {MSFN      nmos   1 MSFN       {bias_sf en_n vss vss}}
    {MFDSW     nmos   1 MFDSW      {pgate en_buf feed_drain vss}}
    {MFD2      nmos   1 MFD2       {feed_drain iref feed_mid vss}}
    {MFD1      nmos   1 MFD1       {feed_mid iref vss vss}}
    {MREF2     nmos   1 MREF2      {iref iref ref_mid vss}}
    {MREF1     nmos   1 MREF1      {ref_mid iref vss vss}}
    {MEN1N     nmos   1 MEN1N      {en_n en vss vss}}
    {MEN2N     nmos   1 MEN2N      {en_buf en_n vss vss}}
    {MTD       nmos   1 MTD        {timer en_n vss vss}}
    {MFC1N     nmos   1 MFC1N      {pulse_a timer vss vss}}
    {MFC2N     nmos   1 MFC2N      {pulse_b pulse_a vss vss}}
    {MFC3N     nmos   1 MFC3N      {pulse_c pulse_b vss vss}}
    {MFC4N     nmos   1 MFC4N      {charge_n pulse_c vss vss}}
    {MFC5N     nmos   1 MFC5N      {charge charge_n vss vss}}
    {MFC6N     nmos   1 MFC6N      {charge_sf_n pulse_c vss vss}}
    {MEN1P     pmos   1 MEN1P      {en_n en vdd vdd}}
    {MEN2P     pmos   1 MEN2P      {en_buf en_n vdd vdd}}
    {MPU       pmos   1 MPU        {pgate en_buf vdd vdd}}
    {MSFP      pmos   1 MSFP       {bias_sf en_n vdd vdd}}
    {MFC1P     pmos   1 MFC1P      {pulse_a timer vdd vdd}}
    {MFC2P     pmos   1 MFC2P      {pulse_b pulse_a vdd vdd}}
    {MFC3P     pmos   1 MFC3P      {pulse_c pulse_b vdd vdd}}
    {MFC4P     pmos   1 MFC4P      {charge_n pulse_c vdd vdd}}
    {MFC5P     pmos   1 MFC5P      {charge charge_n vdd vdd}}
    {MFC6P     pmos   1 MFC6P      {charge_sf_n pulse_c vdd vdd}}
    mirror
}

# Metal3 bars for the DC current paths that must not run through the channel:
# Q1's collector strap to each half of RL1, the follower to its sink (Mi is
# drawn with sb on its lower strap for it) and MRSK to Mi's source strap
set bars {
    {RL1a/a Q1/c} {Q1/c RL1b/a} {M2/d RL2/a} {Mi/d MRSK/s} {Mb/s Mi/s}
}

# nets whose current runs along straps and bars: Metal4 doubles them, and
# Metal5 triples them on sb (the follower's 5.2 mA). Straps under 0.5 um get none.
set heavy {c1 2 d2 2 sb 3}

# coil pins drawn as TopMetal2 pads over their own device or resistor head
set pads {
    {e1 {Q1/e}} {s2 {M2/s}} {pk {RL2/b}}
}

# the net on the boost copy's drain: the variant leaves the copy idle on vdd
set boost_drain vdd

# top row, left to right: name size nets (top plate, bottom plate), where the
# plate taps sit when not both at the left (apart: top left, bottom right), and
# the device of the bottom row that the capacitor must not start left of, so
# that the stages' coupling capacitors sit over their own devices
set top_row {
    {Cin    Cin   {b_in b1}          apart}
    {Cdec1  Cdec  {vdd vss}}
    {CCS    CCS   {bias_cs vss}}
    {Cg2    Cg2   {bias_cg vss}}
    {Cc1    Cc1   {c1 out1}          left  RL1b}
    {Cdec2  Cdec  {vdd vss}          left  MTGN_0}
    {C01    C01   {out1 s2}          left  M2}
    {Cc     Cc    {d2 gb}}
    {Cout   Cout  {sb rfout}}
    {CSK    CSK   {bias_sf_sink vss}}
    {CT     CT    {timer vss}}
    {Cdec3  Cdec  {vdd vss}}
}

# channel trunks from the bottom up: net width
set trunks {
    {bias_cs 0.3} {c1 1.0} {out1 1.0} {en_n 0.3} {b1 1.0} {br 0.3} {bias_cg 0.3}
    {s2 1.0} {iref 0.3} {d2 1.0} {feed_mid 0.3} {ref_mid 0.3} {gb 0.6}
    {feed_drain 0.3} {sb 1.0} {en_buf 0.3} {rfout 1.0} {bias_sf 0.3}
    {bias_sf_sink 0.3} {sink_rep 0.3} {pgate 0.3} {en 0.3}
    {charge 0.3} {charge_n 0.3} {charge_sf_n 0.3}
    {timer 0.3} {pulse_a 0.3} {pulse_b 0.3} {pulse_c 0.3} {b_in 1.0}
}

# ports in schematic order, and where each ends; vdd and vss are labelled on
# their TopMetal2 rails beside each stage
set ports {
    {b_in bottom} {rfout bottom} {en right} {iref right}
}
set supply_labels {RL1a M2 Mi MPCG_11}

source [file join [file dirname [info script]] common.tcl]
