v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -140 0 0 0.3 0.3 {}
C {devices/ipin.sym} -360 -80 0 0 {name=p_g_in lab=g_in}
C {devices/iopin.sym} -360 -40 0 0 {name=p_s1 lab=s1}
C {devices/opin.sym} -360 0 0 0 {name=p_d1 lab=d1}
C {devices/ipin.sym} -360 40 0 0 {name=p_bias_cs lab=bias_cs}
C {devices/iopin.sym} -360 80 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -360 120 0 0 {name=p_vss lab=vss}
T {Miller input stage} -40 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1[1:28]
l=0.13u
w=8u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {M1: 28 RF devices of 4 x 2u fingers, 7.8 mA.
Repeated so that the RF model's gate network
is per device. The width sets the match with Lg} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RL1
w=8e-6
l=1.9e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=d1}
T {RL1 70 Ohm: 0.55 V drop at 7.8 mA
leaves M1 headroom at 1.08 V. 8u wide
for under 1.2 mA/um at ff_hot} 320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rb1
w=1e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=bias_cs}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=g1}
T {Rb1 1.2 kOhm: far above the source,
and 6 ns with Cin for wake-up} 620 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Cin
model=cap_cmim
w=59e-6
l=59e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l9 lab=g_in}
C {devices/lab_pin.sym} 900 30 0 0 {name=l10 lab=g1}
T {Cin 5.2 pF DC block,
under 10 Ohm at 3.1 GHz} 920 -70 0 0 0.2 0.2 {}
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
