v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -600 -140 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -80 0 0 {name=p_b_in lab=b_in}
C {devices/iopin.sym} -560 -40 0 0 {name=p_e1 lab=e1}
C {devices/iopin.sym} -560 0 0 0 {name=p_s2 lab=s2}
C {devices/iopin.sym} -560 40 0 0 {name=p_pk lab=pk}
C {devices/opin.sym} -560 80 0 0 {name=p_rfout lab=rfout}
C {devices/ipin.sym} -560 120 0 0 {name=p_en lab=en}
C {devices/ipin.sym} -560 160 0 0 {name=p_iref lab=iref}
C {devices/iopin.sym} -560 200 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -560 240 0 0 {name=p_vss lab=vss}
C {cells/ce_stage.sym} 0 0 0 0 {name=Xce}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 lab=b_in}
C {devices/lab_pin.sym} -80 0 0 0 {name=l2 lab=e1}
C {devices/lab_pin.sym} 80 0 0 1 {name=l3 lab=out1}
C {devices/lab_pin.sym} -80 40 0 0 {name=l4 lab=bias_cs}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 0 80 0 0 {name=l6 lab=vss}
C {cells/cg_stage.sym} 400 0 0 0 {name=Xcg}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l7 lab=out1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=s2}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l9 lab=pk}
C {devices/lab_pin.sym} 480 0 0 1 {name=l10 lab=d2}
C {devices/lab_pin.sym} 320 40 0 0 {name=l11 lab=bias_cg}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 400 80 0 0 {name=l13 lab=vss}
C {cells/sf_buffer.sym} 800 0 0 0 {name=Xsf}
C {devices/lab_pin.sym} 720 -20 0 0 {name=l14 lab=d2}
C {devices/lab_pin.sym} 880 0 0 1 {name=l15 lab=rfout}
C {devices/lab_pin.sym} 720 20 0 0 {name=l16 lab=bias_sf}
C {devices/lab_pin.sym} 720 40 0 0 {name=l17 lab=bias_sf_sink}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 800 80 0 0 {name=l19 lab=vss}
C {cells/bias_hbt.sym} 400 400 0 0 {name=Xbias}
C {devices/lab_pin.sym} 400 280 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 400 520 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 300 380 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 300 420 0 0 {name=l23 lab=iref}
C {devices/lab_pin.sym} 500 340 0 1 {name=l24 lab=bias_cs}
C {devices/lab_pin.sym} 500 380 0 1 {name=l25 lab=bias_cg}
C {devices/lab_pin.sym} 500 420 0 1 {name=l26 lab=bias_sf}
C {devices/lab_pin.sym} 500 460 0 1 {name=l27 lab=bias_sf_sink}
C {devices/lab_pin.sym} -40 80 0 0 {name=l28 lab=charge}
C {devices/lab_pin.sym} -20 80 0 0 {name=l29 lab=charge_n}
C {devices/lab_pin.sym} 760 80 0 0 {name=l31 lab=charge_sf_n}
C {devices/lab_pin.sym} 780 80 0 0 {name=l32 lab=en_n}
C {devices/lab_pin.sym} 340 520 0 0 {name=l33 lab=charge}
C {devices/lab_pin.sym} 360 520 0 0 {name=l34 lab=charge_n}
C {devices/lab_pin.sym} 380 520 0 0 {name=l35 lab=charge_sf_n}
C {devices/lab_pin.sym} 420 520 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 440 520 0 0 {name=l37 lab=en_n}
C {devices/lab_pin.sym} 300 460 0 0 {name=l38 lab=e1}
T {Q1's replica in the bias block has its emitter on e1, Kelvin to Q1's emitter strap} 300 600 0 0 0.2 0.2 {}
T {The shared bias block's boost copy MPB is not used here: its drain sits on vdd, so it carries no current} 300 640 0 0 0.2 0.2 {}
