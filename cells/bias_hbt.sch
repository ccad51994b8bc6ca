v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -600 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 -80 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -560 -40 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -560 0 0 0 {name=p_en lab=en}
C {devices/ipin.sym} -560 40 0 0 {name=p_iref lab=iref}
C {devices/iopin.sym} -560 80 0 0 {name=p_e1 lab=e1}
C {devices/opin.sym} -560 120 0 0 {name=p_bias_cs lab=bias_cs}
C {devices/opin.sym} -560 160 0 0 {name=p_bias_cg lab=bias_cg}
C {devices/opin.sym} -560 200 0 0 {name=p_bias_sf lab=bias_sf}
C {devices/opin.sym} -560 240 0 0 {name=p_bias_sf_sink lab=bias_sf_sink}
C {devices/opin.sym} -560 280 0 0 {name=p_charge lab=charge}
C {devices/opin.sym} -560 320 0 0 {name=p_charge_n lab=charge_n}
C {devices/opin.sym} -560 360 0 0 {name=p_charge_sf_n lab=charge_sf_n}
C {devices/opin.sym} -560 400 0 0 {name=p_boost lab=boost}
C {devices/opin.sym} -560 440 0 0 {name=p_en_n lab=en_n}
T {the sg13_lv bias block: enable logic, reference, mirrors, fast-charge pulse, pull-downs} -40 -220 0 0 0.3 0.3 {}
C {cells/bias.sym} 0 0 0 0 {name=Xbias}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 120 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} -100 20 0 0 {name=l4 lab=iref}
C {devices/lab_pin.sym} 100 -60 0 1 {name=l5 lab=bias_cs}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l6 lab=bias_cg}
C {devices/lab_pin.sym} 100 20 0 1 {name=l7 lab=bias_sf}
C {devices/lab_pin.sym} 100 60 0 1 {name=l8 lab=bias_sf_sink}
C {devices/lab_pin.sym} -60 120 0 0 {name=l9 lab=charge}
C {devices/lab_pin.sym} -40 120 0 0 {name=l10 lab=charge_n}
C {devices/lab_pin.sym} -20 120 0 0 {name=l11 lab=charge_sf_n}
C {devices/lab_pin.sym} 20 120 0 0 {name=l12 lab=boost}
C {devices/lab_pin.sym} 40 120 0 0 {name=l13 lab=en_n}
T {Its pmos copy MPCS feeds bias_cs, and its pull-down MDCS holds bias_cs, and so Q1's base line, at vss in power-down.} -40 180 0 0 0.2 0.2 {}
T {replica of Q1} 700 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QR[1:2]
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l14 lab=bias_cs}
C {devices/lab_pin.sym} 680 0 0 0 {name=l15 lab=br}
C {devices/lab_pin.sym} 720 30 0 1 {name=l16 lab=e1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l17 lab=vss}
T {QR: 2 single-emitter npn13G2, 1:15 to Q1, at Q1's density.
Emitters on Q1's emitter strap (Kelvin), so the strap, the pin and Le do not shift the copy} 760 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rbr
w=1e-6
l=47.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l18 lab=bias_cs}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l19 lab=br}
T {Rbr 12.3 kOhm, 15 times Rb1 at Rb1's width: the replica's base
current drops as much as Q1's does on Rb1, so the copy tracks beta} 1020 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MRBP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l20 lab=bias_cs}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 lab=br}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=charge_n}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l23 lab=bias_cs}
T {shorts Rbr during the fast-charge pulse, as MTGP shorts Rb1,
so Q1's Vbe equals the replica's in both phases; body on bias_cs} 1420 -10 0 0 0.2 0.2 {}
