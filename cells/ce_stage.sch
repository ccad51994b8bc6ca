v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -140 0 0 0.3 0.3 {}
C {devices/ipin.sym} -360 -80 0 0 {name=p_b_in lab=b_in}
C {devices/iopin.sym} -360 -40 0 0 {name=p_e1 lab=e1}
C {devices/opin.sym} -360 0 0 0 {name=p_out1 lab=out1}
C {devices/ipin.sym} -360 40 0 0 {name=p_bias_cs lab=bias_cs}
C {devices/iopin.sym} -360 80 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -360 120 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -360 160 0 0 {name=p_charge lab=charge}
C {devices/ipin.sym} -360 200 0 0 {name=p_charge_n lab=charge_n}
T {common-emitter input stage} -40 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[1:30]
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=c1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=b1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=e1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Q1: 30 single-emitter npn13G2, 7.7 mA at tt, 15 times
the replica's two. One emitter an instance, so each has
its own area draw and I1 spreads by 7.3 % over mismatch} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RL1
w=16e-6
l=4.85e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=c1}
T {RL1 83 Ohm: the real part of the Miller match at 3.1 GHz;
0.66 V drop at ss_hot leaves Vce 0.42 V at 1.08 V. 16u wide
for the heads' contact rows (0.88 mA/um), two 8u halves} 320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cc1
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l35 lab=c1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l36 lab=out1}
T {Cc1 0.94 pF: in series with the CG stage's 2.4 pF C01 it
couples 0.68 pF, small enough to open the match at 3.1 GHz} 620 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=Rcc
w=0.5e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 170 0 0 {name=l37 lab=c1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l38 lab=out1}
T {Rcc 10 kOhm: holds out1 at c1's DC level with no current;
180 times Cc1's 55 Ohm at 3.1 GHz} 620 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rb1
w=1e-6
l=2.9e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l9 lab=bias_cs}
C {devices/lab_pin.sym} 900 30 0 0 {name=l10 lab=b1}
T {Rb1 820 Ohm: far above the source. Its base-current drop,
copied in the replica's base, is taken from MPCS's headroom} 920 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cin
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=b_in}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=b1}
T {Cin 3.7 pF DC block; with Lb it sets S11 at 3.1 GHz} 1220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=Cdec
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l14 lab=vss}
T {local decap, 2 pF} 1520 -70 0 0 0.2 0.2 {}
T {fast charge of b1} 1800 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MTGN
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=b1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l16 lab=bias_cs}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l17 lab=charge}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l18 lab=vss}
T {passes b1 while it is low, early in the pulse} 1930 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 160 0 0 {name=MTGP
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l19 lab=bias_cs}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l20 lab=b1}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l21 lab=charge_n}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l22 lab=bias_cs}
T {body on bias_cs in its own n-well; shorts Rb1 near 0.85 V,
where the nmos is off, so b1 sits at the replica's base} 1930 150 0 0 0.2 0.2 {}
T {During the pulse b1 is a second replica: Rb1 is shorted, and so is the replica's own base resistor,
so Q1's Vbe equals the replica's and Q1 does not saturate. The base charges from the replica's
current alone. A boost into b1 near 0.85 V would push the shared boost copy MPB out of saturation.} 1800 760 0 0 0.2 0.2 {}
