* npn13G2 input variant's core, cut down to a few devices of each cell
.subckt lna_core_hbt b_in e1 s2 pk rfout en iref vdd vss
*.PININFO b_in:I e1:B s2:B pk:B rfout:O en:I iref:I vdd:B vss:B
Xce b_in e1 out1 bias_cs vdd vss charge charge_n boost ce_stage
Xcg out1 s2 pk d2 bias_cg vdd vss cg_stage
Xsf d2 rfout bias_sf bias_sf_sink vdd vss charge_sf_n en_n sf_buffer
Xbias vdd vss en iref e1 bias_cs bias_cg bias_sf bias_sf_sink charge charge_n charge_sf_n boost
+ en_n bias_hbt
.ends

.subckt ce_stage b_in e1 out1 bias_cs vdd vss charge charge_n boost
XQ1_1_ c1 b1 e1 vss npn13G2 Nx=1
XQ1_2_ c1 b1 e1 vss npn13G2 Nx=1
XRL1 vdd c1 vss rppd w=16e-6 l=5.0e-6 m=1 b=0
XCc1 c1 out1 cap_cmim w=19e-6 l=19e-6 m=1
XRcc c1 out1 vss rppd w=0.5e-6 l=20e-6 m=1 b=0
XRb1 bias_cs b1 vss rppd w=1e-6 l=4.35e-6 m=1 b=0
XCin b_in b1 cap_cmim w=45e-6 l=45e-6 m=1
.ends

.subckt cg_stage d1 s2 pk d2 bias_cg vdd vss
XC01 d1 s2 cap_cmim w=40e-6 l=40e-6 m=1
XM2_1_ d2 bias_cg s2 vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 rfmode=1
XRL2 pk d2 vss rppd w=6e-6 l=2.85e-6 m=1 b=0
.ends

.subckt sf_buffer d2 rfout bias_sf bias_sf_sink vdd vss charge_sf_n en_n
XCc d2 gb cap_cmim w=21e-6 l=21e-6 m=1
XRgb bias_sf gb vss rppd w=1e-6 l=19e-6 m=1 b=0
XMb_1_ vdd gb sb sb sg13_lv_nmos w=16u l=0.13u ng=4 m=1 rfmode=1
XMi sb bias_sf_sink vss vss sg13_lv_nmos w=68u l=0.13u ng=17 m=1
XCout sb rfout cap_cmim w=60e-6 l=60e-6 m=1
.ends

.subckt bias_hbt vdd vss en iref e1 bias_cs bias_cg bias_sf bias_sf_sink charge charge_n
+ charge_sf_n boost en_n
XQR_1_ bias_cs br e1 vss npn13G2 Nx=1
XRbr bias_cs br vss rppd w=1e-6 l=69.0e-6 m=1 b=0
.ends
