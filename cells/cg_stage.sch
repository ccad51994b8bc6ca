v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -140 0 0 0.3 0.3 {}
C {devices/ipin.sym} -360 -80 0 0 {name=p_d1 lab=d1}
C {devices/iopin.sym} -360 -40 0 0 {name=p_s2 lab=s2}
C {devices/iopin.sym} -360 0 0 0 {name=p_pk lab=pk}
C {devices/opin.sym} -360 40 0 0 {name=p_d2 lab=d2}
C {devices/ipin.sym} -360 80 0 0 {name=p_bias_cg lab=bias_cg}
C {devices/iopin.sym} -360 120 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -360 160 0 0 {name=p_vss lab=vss}
T {common-gate stage} -40 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C01
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=d1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=s2}
T {C01 2.4 pF: passes M1's signal current
to the CG source down to 3.1 GHz} 20 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 0 0 0 {name=M2[1:7]
l=0.13u
w=8u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 lab=d2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=bias_cg}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=s2}
C {devices/lab_pin.sym} 320 0 0 1 {name=l6 lab=vss}
T {M2: 7 RF devices of 2 x 4u fingers, 4.4 mA at tt; 4u fingers
carry less strap and fringe capacitance per um than 2u.
Minimum L keeps its capacitance at s2 and d2 low} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cg2
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=bias_cg}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=vss}
T {Cg2 1 pF: AC ground at the gate.
It is also the wake-up load of bias_cg} 620 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RL2
w=6e-6
l=2.85e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l9 lab=pk}
C {devices/lab_pin.sym} 900 30 0 0 {name=l10 lab=d2}
T {RL2 135 Ohm: with Lpk 2.3 nH it holds the
gain up to 10.6 GHz. 0.58 V drop. 6u wide for its
head's contact row, 4.8 mA at ff_hot} 920 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cdec
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=vss}
T {local decap, 2 pF} 1220 -70 0 0 0.2 0.2 {}
