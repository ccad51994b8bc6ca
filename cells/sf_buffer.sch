v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -400 -140 0 0 0.3 0.3 {}
C {devices/ipin.sym} -360 -80 0 0 {name=p_d2 lab=d2}
C {devices/opin.sym} -360 -40 0 0 {name=p_rfout lab=rfout}
C {devices/ipin.sym} -360 0 0 0 {name=p_bias_sf lab=bias_sf}
C {devices/ipin.sym} -360 40 0 0 {name=p_bias_sf_sink lab=bias_sf_sink}
C {devices/iopin.sym} -360 80 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -360 120 0 0 {name=p_vss lab=vss}
T {source-follower buffer} -40 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cc
model=cap_cmim
w=21e-6
l=21e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=d2}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=gb}
T {Cc 0.66 pF: about 0.92 divider against the Mb gate;
its plate to substrate loads d2 and gb, so kept small} 20 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rgb
w=1e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=bias_sf}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=gb}
T {Rgb 5 kOhm: isolates the gate
from bias_sf at RF} 320 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 0 0 0 {name=Mb[1:4]
l=0.13u
w=16u
ng=4
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=gb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=sb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=sb}
T {Mb: 4 RF devices of 4 x 4u fingers. Body on
its source (isolated p-well, no isolbox drawn).
Wide for a small overdrive, so sb sits high enough for Mi} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mi
l=0.13u
w=68u
ng=17
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l9 lab=sb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=bias_sf_sink}
C {devices/lab_pin.sym} 920 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
T {Mi: 17 x 4u fingers, 17 times its replica at 0.3 mA.
66 mV above saturation at ss_hot} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cout
model=cap_cmim
w=60e-6
l=60e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=sb}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=rfout}
T {Cout 5.4 pF DC block, 10 Ohm at 3.1 GHz} 1220 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=Cdec
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l16 lab=vss}
T {local decap, 2 pF} 1520 -70 0 0 0.2 0.2 {}
T {fast charge of gb and sb pull-down} 1800 -180 0 0 0.3 0.3 {}
C {devices/ipin.sym} -360 160 0 0 {name=p_charge_sf_n lab=charge_sf_n}
C {devices/ipin.sym} -360 200 0 0 {name=p_en_n lab=en_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MSW
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=qMSWt lab=bias_sf}
C {devices/lab_pin.sym} 1820 30 0 1 {name=qMSWb lab=gb}
C {devices/lab_pin.sym} 1780 0 0 0 {name=qMSWg lab=charge_sf_n}
C {devices/lab_pin.sym} 1820 0 0 1 {name=qMSWu lab=vdd}
T {small because every fF on gb lands on pk} 1930 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 160 0 0 {name=MSB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 130 0 1 {name=qMSBt lab=sb}
C {devices/lab_pin.sym} 1820 190 0 1 {name=qMSBb lab=vss}
C {devices/lab_pin.sym} 1780 160 0 0 {name=qMSBg lab=en_n}
C {devices/lab_pin.sym} 1820 160 0 1 {name=qMSBu lab=vss}
T {holds sb at vss in power-down} 1930 150 0 0 0.2 0.2 {}
