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
C {devices/opin.sym} -560 80 0 0 {name=p_bias_cs lab=bias_cs}
C {devices/opin.sym} -560 120 0 0 {name=p_bias_cg lab=bias_cg}
C {devices/opin.sym} -560 160 0 0 {name=p_bias_sf lab=bias_sf}
C {devices/opin.sym} -560 200 0 0 {name=p_bias_sf_sink lab=bias_sf_sink}
T {enable buffers} -40 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MEN1P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=p2 lab=en_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=p3 lab=en}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 lab=vdd}
T {2:1 pmos, drives seven gates on en_n} 130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MEN1N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 130 0 1 {name=p5 lab=en_n}
C {devices/lab_pin.sym} 20 190 0 1 {name=p6 lab=vss}
C {devices/lab_pin.sym} -20 160 0 0 {name=p7 lab=en}
C {devices/lab_pin.sym} 20 160 0 1 {name=p8 lab=vss}
T {half the pmos width} 130 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MEN2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 1 {name=p9 lab=vdd}
C {devices/lab_pin.sym} 20 350 0 1 {name=p10 lab=en_buf}
C {devices/lab_pin.sym} -20 320 0 0 {name=p11 lab=en_n}
C {devices/lab_pin.sym} 20 320 0 1 {name=p12 lab=vdd}
T {drives MFDSW and MPU} 130 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MEN2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 450 0 1 {name=p13 lab=en_buf}
C {devices/lab_pin.sym} 20 510 0 1 {name=p14 lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=p15 lab=en_n}
C {devices/lab_pin.sym} 20 480 0 1 {name=p16 lab=vss}
T {half the pmos width} 130 470 0 0 0.2 0.2 {}
T {reference and feeder} 660 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MREF2
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=p17 lab=iref}
C {devices/lab_pin.sym} 720 30 0 1 {name=p18 lab=ref_mid}
C {devices/lab_pin.sym} 680 0 0 0 {name=p19 lab=iref}
C {devices/lab_pin.sym} 720 0 0 1 {name=p20 lab=vss}
T {upper half of the iref diode, 4x MREF1's width} 830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 160 0 0 {name=MREF1
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 130 0 1 {name=p21 lab=ref_mid}
C {devices/lab_pin.sym} 720 190 0 1 {name=p22 lab=vss}
C {devices/lab_pin.sym} 680 160 0 0 {name=p23 lab=iref}
C {devices/lab_pin.sym} 720 160 0 1 {name=p24 lab=vss}
T {iref diode, 100 uA, never switched off} 830 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=MFD2
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 290 0 1 {name=p25 lab=feed_drain}
C {devices/lab_pin.sym} 720 350 0 1 {name=p26 lab=feed_mid}
C {devices/lab_pin.sym} 680 320 0 0 {name=p27 lab=iref}
C {devices/lab_pin.sym} 720 320 0 1 {name=p28 lab=vss}
T {4:1 copy of MREF2} 830 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=MFD1
l=0.5u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 450 0 1 {name=p29 lab=feed_mid}
C {devices/lab_pin.sym} 720 510 0 1 {name=p30 lab=vss}
C {devices/lab_pin.sym} 680 480 0 0 {name=p31 lab=iref}
C {devices/lab_pin.sym} 720 480 0 1 {name=p32 lab=vss}
T {4:1 copy of MREF1, 0.4 mA} 830 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 640 0 0 {name=MFDSW
l=0.13u
w=96u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 610 0 1 {name=p33 lab=pgate}
C {devices/lab_pin.sym} 720 670 0 1 {name=p34 lab=feed_drain}
C {devices/lab_pin.sym} 680 640 0 0 {name=p35 lab=en_buf}
C {devices/lab_pin.sym} 720 640 0 1 {name=p36 lab=vss}
T {feeder switch, wide so that MFD2 stays saturated at 1.08 V} 830 630 0 0 0.2 0.2 {}
T {The diode and feeder are stacked pairs. A plain feeder sits about 0.3 V below the diode's Vds at ss,
where the drain conductance of these devices costs 8 % of its current. Stacking keeps MREF1 and MFD1 at the same small Vds.} 660 770 0 0 0.2 0.2 {}
T {pmos mirror, 40u / 0.3u per 0.1 mA} 1360 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPU
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=p37 lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 1 {name=p38 lab=pgate}
C {devices/lab_pin.sym} 1380 0 0 0 {name=p39 lab=en_buf}
C {devices/lab_pin.sym} 1420 0 0 1 {name=p40 lab=vdd}
T {pulls pgate to vdd, within 10 mV in 5 ns} 1530 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=MPM
l=0.3u
w=160u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 130 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 1420 190 0 1 {name=p42 lab=pgate}
C {devices/lab_pin.sym} 1380 160 0 0 {name=p43 lab=pgate}
C {devices/lab_pin.sym} 1420 160 0 1 {name=p44 lab=vdd}
T {master, 0.4 mA, 5 um fingers. Wide and short for a low Vsg,
which leaves the feeder its headroom at 1.08 V} 1530 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=MPCS
l=0.3u
w=220u
ng=44
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 290 0 1 {name=p45 lab=vdd}
C {devices/lab_pin.sym} 1420 350 0 1 {name=p46 lab=bias_cs}
C {devices/lab_pin.sym} 1380 320 0 0 {name=p47 lab=pgate}
C {devices/lab_pin.sym} 1420 320 0 1 {name=p48 lab=vdd}
T {about 11/8 of master, 0.54 mA} 1530 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MPCG
l=0.3u
w=145u
ng=29
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 450 0 1 {name=p49 lab=vdd}
C {devices/lab_pin.sym} 1420 510 0 1 {name=p50 lab=bias_cg}
C {devices/lab_pin.sym} 1380 480 0 0 {name=p51 lab=pgate}
C {devices/lab_pin.sym} 1420 480 0 1 {name=p52 lab=vdd}
T {about 9/10 of master, 0.36 mA} 1530 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 640 0 0 {name=MPSK
l=0.3u
w=120u
ng=24
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 610 0 1 {name=p53 lab=vdd}
C {devices/lab_pin.sym} 1420 670 0 1 {name=p54 lab=sink_rep}
C {devices/lab_pin.sym} 1380 640 0 0 {name=p55 lab=pgate}
C {devices/lab_pin.sym} 1420 640 0 1 {name=p56 lab=vdd}
T {3/4 of master, 0.3 mA} 1530 630 0 0 0.2 0.2 {}
T {replicas} 2060 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 160 0 0 {name=MRCG
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 130 0 1 {name=p61 lab=bias_cg}
C {devices/lab_pin.sym} 2120 190 0 1 {name=p62 lab=vss}
C {devices/lab_pin.sym} 2080 160 0 0 {name=p63 lab=bias_cg}
C {devices/lab_pin.sym} 2120 160 0 1 {name=p64 lab=vss}
T {replica of M2, 1 of its 14 fingers (1:14), same L and 4u finger} 2230 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=MRSK
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 290 0 1 {name=p65 lab=sink_rep}
C {devices/lab_pin.sym} 2120 350 0 1 {name=p66 lab=vss}
C {devices/lab_pin.sym} 2080 320 0 0 {name=p67 lab=sink_rep}
C {devices/lab_pin.sym} 2120 320 0 1 {name=p68 lab=vss}
T {replica of Mi, 1 of its 17 fingers (1:17), same L and 4u finger, so Mi runs at its density} 2230 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 500 0 0 {name=CCS
model=cap_cmim
w=36.45e-6
l=36.45e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 470 0 0 {name=p69 lab=bias_cs}
C {devices/lab_pin.sym} 2100 530 0 0 {name=p70 lab=vss}
T {2 pF decap at the replica. Without it the 5:1 pmos copy would put
25 times the noise of one mirror device on M1's gate.} 2250 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 680 0 0 {name=RSK
w=1e-6
l=3.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2100 650 0 0 {name=p71 lab=sink_rep}
C {devices/lab_pin.sym} 2100 710 0 0 {name=p72 lab=bias_sf_sink}
T {1 kOhm} 2250 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 860 0 0 {name=CSK
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 830 0 0 {name=p73 lab=bias_sf_sink}
C {devices/lab_pin.sym} 2100 890 0 0 {name=p74 lab=vss}
T {0.5 pF after the resistor} 2250 850 0 0 0.2 0.2 {}
T {follower gate and pull-downs} 2760 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MSFP
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=p75 lab=vdd}
C {devices/lab_pin.sym} 2820 30 0 1 {name=p76 lab=bias_sf}
C {devices/lab_pin.sym} 2780 0 0 0 {name=p77 lab=en_n}
C {devices/lab_pin.sym} 2820 0 0 1 {name=p78 lab=vdd}
T {130 Ohm at ss_cold, small against the 5 kOhm load} 2930 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 160 0 0 {name=MSFN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 130 0 1 {name=p79 lab=bias_sf}
C {devices/lab_pin.sym} 2820 190 0 1 {name=p80 lab=vss}
C {devices/lab_pin.sym} 2780 160 0 0 {name=p81 lab=en_n}
C {devices/lab_pin.sym} 2820 160 0 1 {name=p82 lab=vss}
T {holds bias_sf at vss in power-down} 2930 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 320 0 0 {name=MDCS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 290 0 1 {name=p83 lab=bias_cs}
C {devices/lab_pin.sym} 2820 350 0 1 {name=p84 lab=vss}
C {devices/lab_pin.sym} 2780 320 0 0 {name=p85 lab=en_n}
C {devices/lab_pin.sym} 2820 320 0 1 {name=p86 lab=vss}
T {pull-down, M1 gate below 10 mV in 30 ns} 2930 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 480 0 0 {name=MDCG
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 450 0 1 {name=p87 lab=bias_cg}
C {devices/lab_pin.sym} 2820 510 0 1 {name=p88 lab=vss}
C {devices/lab_pin.sym} 2780 480 0 0 {name=p89 lab=en_n}
C {devices/lab_pin.sym} 2820 480 0 1 {name=p90 lab=vss}
T {pull-down, 4 ns to vss} 2930 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 640 0 0 {name=MDSK
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 610 0 1 {name=p91 lab=bias_sf_sink}
C {devices/lab_pin.sym} 2820 670 0 1 {name=p92 lab=vss}
C {devices/lab_pin.sym} 2780 640 0 0 {name=p93 lab=en_n}
C {devices/lab_pin.sym} 2820 640 0 1 {name=p94 lab=vss}
T {pull-down, 3 ns to vss} 2930 630 0 0 0.2 0.2 {}
T {fast-charge pulse} 3500 -180 0 0 0.3 0.3 {}
C {devices/opin.sym} -560 240 0 0 {name=p_charge lab=charge}
C {devices/opin.sym} -560 280 0 0 {name=p_charge_n lab=charge_n}
C {devices/opin.sym} -560 320 0 0 {name=p_charge_sf_n lab=charge_sf_n}
C {devices/opin.sym} -560 360 0 0 {name=p_boost lab=boost}
C {devices/opin.sym} -560 400 0 0 {name=p_en_n lab=en_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MPT
l=0.3u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=qMPTt lab=vdd}
C {devices/lab_pin.sym} 3520 30 0 1 {name=qMPTb lab=timer}
C {devices/lab_pin.sym} 3480 0 0 0 {name=qMPTg lab=pgate}
C {devices/lab_pin.sym} 3520 0 0 1 {name=qMPTu lab=vdd}
T {1/16 of the master, same 5 um fingers and L, 25 uA into the timer} 3630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 170 0 0 {name=CT
model=cap_cmim
w=17e-6
l=17e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3500 140 0 0 {name=qCTt lab=timer}
C {devices/lab_pin.sym} 3500 200 0 0 {name=qCTb lab=vss}
T {0.43 pF, about 16 ns of pulse at ss_cold} 3650 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 320 0 0 {name=MTD
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 290 0 1 {name=qMTDt lab=timer}
C {devices/lab_pin.sym} 3520 350 0 1 {name=qMTDb lab=vss}
C {devices/lab_pin.sym} 3480 320 0 0 {name=qMTDg lab=en_n}
C {devices/lab_pin.sym} 3520 320 0 1 {name=qMTDu lab=vss}
T {empties the timer within 1 ns of en falling} 3630 310 0 0 0.2 0.2 {}
T {The timer starts only when pgate falls, so the pulse follows the master's own delay and current.} 3500 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 0 0 0 {name=MFC1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 -30 0 1 {name=qMFC1Pt lab=vdd}
C {devices/lab_pin.sym} 4320 30 0 1 {name=qMFC1Pb lab=pulse_a}
C {devices/lab_pin.sym} 4280 0 0 0 {name=qMFC1Pg lab=timer}
C {devices/lab_pin.sym} 4320 0 0 1 {name=qMFC1Pu lab=vdd}
T {small, the timer ramp is slow} 4430 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 160 0 0 {name=MFC1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 130 0 1 {name=qMFC1Nt lab=pulse_a}
C {devices/lab_pin.sym} 4320 190 0 1 {name=qMFC1Nb lab=vss}
C {devices/lab_pin.sym} 4280 160 0 0 {name=qMFC1Ng lab=timer}
C {devices/lab_pin.sym} 4320 160 0 1 {name=qMFC1Nu lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 320 0 0 {name=MFC2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 290 0 1 {name=qMFC2Pt lab=vdd}
C {devices/lab_pin.sym} 4320 350 0 1 {name=qMFC2Pb lab=pulse_b}
C {devices/lab_pin.sym} 4280 320 0 0 {name=qMFC2Pg lab=pulse_a}
C {devices/lab_pin.sym} 4320 320 0 1 {name=qMFC2Pu lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 480 0 0 {name=MFC2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 450 0 1 {name=qMFC2Nt lab=pulse_b}
C {devices/lab_pin.sym} 4320 510 0 1 {name=qMFC2Nb lab=vss}
C {devices/lab_pin.sym} 4280 480 0 0 {name=qMFC2Ng lab=pulse_a}
C {devices/lab_pin.sym} 4320 480 0 1 {name=qMFC2Nu lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 640 0 0 {name=MFC3P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 610 0 1 {name=qMFC3Pt lab=vdd}
C {devices/lab_pin.sym} 4320 670 0 1 {name=qMFC3Pb lab=pulse_c}
C {devices/lab_pin.sym} 4280 640 0 0 {name=qMFC3Pg lab=pulse_b}
C {devices/lab_pin.sym} 4320 640 0 1 {name=qMFC3Pu lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 800 0 0 {name=MFC3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 770 0 1 {name=qMFC3Nt lab=pulse_c}
C {devices/lab_pin.sym} 4320 830 0 1 {name=qMFC3Nb lab=vss}
C {devices/lab_pin.sym} 4280 800 0 0 {name=qMFC3Ng lab=pulse_b}
C {devices/lab_pin.sym} 4320 800 0 1 {name=qMFC3Nu lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 0 0 0 {name=MFC4P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 -30 0 1 {name=qMFC4Pt lab=vdd}
C {devices/lab_pin.sym} 5020 30 0 1 {name=qMFC4Pb lab=charge_n}
C {devices/lab_pin.sym} 4980 0 0 0 {name=qMFC4Pg lab=pulse_c}
C {devices/lab_pin.sym} 5020 0 0 1 {name=qMFC4Pu lab=vdd}
T {drives charge_n (MTGP, MPBS, MFC5)} 5130 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 160 0 0 {name=MFC4N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 130 0 1 {name=qMFC4Nt lab=charge_n}
C {devices/lab_pin.sym} 5020 190 0 1 {name=qMFC4Nb lab=vss}
C {devices/lab_pin.sym} 4980 160 0 0 {name=qMFC4Ng lab=pulse_c}
C {devices/lab_pin.sym} 5020 160 0 1 {name=qMFC4Nu lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 320 0 0 {name=MFC5P
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 290 0 1 {name=qMFC5Pt lab=vdd}
C {devices/lab_pin.sym} 5020 350 0 1 {name=qMFC5Pb lab=charge}
C {devices/lab_pin.sym} 4980 320 0 0 {name=qMFC5Pg lab=charge_n}
C {devices/lab_pin.sym} 5020 320 0 1 {name=qMFC5Pu lab=vdd}
T {drives charge (MTGN, MNBS)} 5130 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 480 0 0 {name=MFC5N
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 450 0 1 {name=qMFC5Nt lab=charge}
C {devices/lab_pin.sym} 5020 510 0 1 {name=qMFC5Nb lab=vss}
C {devices/lab_pin.sym} 4980 480 0 0 {name=qMFC5Ng lab=charge_n}
C {devices/lab_pin.sym} 5020 480 0 1 {name=qMFC5Nu lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 640 0 0 {name=MFC6P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 610 0 1 {name=qMFC6Pt lab=vdd}
C {devices/lab_pin.sym} 5020 670 0 1 {name=qMFC6Pb lab=charge_sf_n}
C {devices/lab_pin.sym} 4980 640 0 0 {name=qMFC6Pg lab=pulse_c}
C {devices/lab_pin.sym} 5020 640 0 1 {name=qMFC6Pu lab=vdd}
T {own driver for MSW} 5130 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 800 0 0 {name=MFC6N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5020 770 0 1 {name=qMFC6Nt lab=charge_sf_n}
C {devices/lab_pin.sym} 5020 830 0 1 {name=qMFC6Nb lab=vss}
C {devices/lab_pin.sym} 4980 800 0 0 {name=qMFC6Ng lab=pulse_c}
C {devices/lab_pin.sym} 5020 800 0 1 {name=qMFC6Nu lab=vss}
T {charge falls one stage after charge_n rises, so the boost stops (MPBS) before its diode opens (MNBS)
and g1 keeps the replica voltage. MSW has its own driver because a shared line couples gb to g1.} 4300 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 0 0 0 {name=MPB
l=0.3u
w=110u
ng=22
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 -30 0 1 {name=qMPBt lab=vdd}
C {devices/lab_pin.sym} 5720 30 0 1 {name=qMPBb lab=boost}
C {devices/lab_pin.sym} 5680 0 0 0 {name=qMPBg lab=pgate}
C {devices/lab_pin.sym} 5720 0 0 1 {name=qMPBu lab=vdd}
T {half of MPCS, 0.275 mA into g1 during the pulse} 5830 -10 0 0 0.2 0.2 {}
