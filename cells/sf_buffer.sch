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
w=35.4e-6
l=35.4e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=d2}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=gb}
T {Cc 1.9 pF: 0.97 divider
against the Mb gate} 20 -70 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 0 0 0 {name=Mb[1:7]
l=0.13u
w=8u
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
T {Mb: 7 RF devices of 4 x 2u fingers. Body on
its source (isolated p-well, no isolbox drawn)
to avoid the body effect, about 0.5 into 50 Ohm} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mi
l=0.13u
w=34u
ng=17
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l9 lab=sb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=bias_sf_sink}
C {devices/lab_pin.sym} 920 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
T {Mi: 17 x 2u fingers, 17 times its
replica, which carries 0.4 mA} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cout
model=cap_cmim
w=44.7e-6
l=44.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=sb}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=rfout}
T {Cout 3 pF DC block} 1220 -70 0 0 0.2 0.2 {}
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
