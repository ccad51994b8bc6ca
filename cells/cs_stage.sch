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
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1[1:9]
l=0.13u
w=16u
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
T {M1: 9 RF devices of 4 x 4u fingers, 9.2 mA.
Repeated so that the RF model's gate network is per
device. 4u fingers carry less fixed capacitance per um} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RL1
w=16e-6
l=4.25e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=d1}
T {RL1 73 Ohm: 0.66 V drop at 9.0 mA leaves
M1 156 mV of margin at ss_hot. 16u wide: each head has
one contact row (0.88 mA/um, 10.3 mA at ff_hot), and the
row's resistance sets the vdd drop at RL1. Drawn as two
8u halves, one each side of M1} 320 -70 0 0 0.2 0.2 {}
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
w=37.5e-6
l=37.5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l9 lab=g_in}
C {devices/lab_pin.sym} 900 30 0 0 {name=l10 lab=g1}
T {Cin 2.1 pF DC block, 24 Ohm at 3.1 GHz: its Metal5
plate to substrate loads g1, so no larger than S21 needs} 920 -70 0 0 0.2 0.2 {}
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
T {fast charge of g1} 1500 -180 0 0 0.3 0.3 {}
C {devices/ipin.sym} -360 160 0 0 {name=p_charge lab=charge}
C {devices/ipin.sym} -360 200 0 0 {name=p_charge_n lab=charge_n}
C {devices/ipin.sym} -360 240 0 0 {name=p_boost lab=boost}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MTGN
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=qMTGNt lab=g1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=qMTGNb lab=bias_cs}
C {devices/lab_pin.sym} 1480 0 0 0 {name=qMTGNg lab=charge}
C {devices/lab_pin.sym} 1520 0 0 1 {name=qMTGNu lab=vss}
T {passes g1 below 0.4 V at ss_cold} 1630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 160 0 0 {name=MTGP
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 130 0 1 {name=qMTGPt lab=bias_cs}
C {devices/lab_pin.sym} 1520 190 0 1 {name=qMTGPb lab=g1}
C {devices/lab_pin.sym} 1480 160 0 0 {name=qMTGPg lab=charge_n}
C {devices/lab_pin.sym} 1520 160 0 1 {name=qMTGPu lab=bias_cs}
T {body on bias_cs in its own n-well, passes g1 above 0.55 V} 1630 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 320 0 0 {name=MPBS
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 290 0 1 {name=qMPBSt lab=boost}
C {devices/lab_pin.sym} 1520 350 0 1 {name=qMPBSb lab=g1}
C {devices/lab_pin.sym} 1480 320 0 0 {name=qMPBSg lab=charge_n}
C {devices/lab_pin.sym} 1520 320 0 1 {name=qMPBSu lab=vdd}
T {small on g1, MPB keeps about 0.2 V} 1630 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=MNB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 450 0 1 {name=qMNBt lab=g1}
C {devices/lab_pin.sym} 1520 510 0 1 {name=qMNBb lab=boost_tail}
C {devices/lab_pin.sym} 1480 480 0 0 {name=qMNBg lab=g1}
C {devices/lab_pin.sym} 1520 480 0 1 {name=qMNBu lab=vss}
T {one of the two 4 um fingers of MRCS, at its density} 1630 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 640 0 0 {name=MNBS
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 610 0 1 {name=qMNBSt lab=boost_tail}
C {devices/lab_pin.sym} 1520 670 0 1 {name=qMNBSb lab=vss}
C {devices/lab_pin.sym} 1480 640 0 0 {name=qMNBSg lab=charge}
C {devices/lab_pin.sym} 1520 640 0 1 {name=qMNBSu lab=vss}
T {under 10 mV at the boost current} 1630 630 0 0 0.2 0.2 {}
T {During the pulse g1 is a second replica. MPB feeds 0.29 mA through MPBS into MNB,
so g1 charges at up to 0.8 mA with bias_cs and cannot overshoot.
Each switch drain sits on g1 with its small inner diffusion.} 1500 760 0 0 0.2 0.2 {}
T {replica of M1} 2100 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MRCS
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l40 lab=bias_cs}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l41 lab=s1}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l42 lab=bias_cs}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l43 lab=vss}
T {MRCS: 2 of M1's 36 fingers (1:18), same L and 4u fingers,
one source stripe between two drains like each of M1's.
Source on M1's source strap, so the s1 strap, pin and Ls
do not shift the copy} 2230 -40 0 0 0.2 0.2 {}
