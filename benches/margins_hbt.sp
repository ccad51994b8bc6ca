* Kitwell npn13G2 input variant operating point: Vce of the bipolar devices and saturation margins
.include lna/coil.spice
.include lna/kitwell_lna_hbt.spice

* supplies and bench reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref {iref}
Rref vbench iref 1meg
Ven en_drive 0 {vdd}
Ren en_drive en 100

* ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Xdut rfin rfout en iref vdd 0 kitwell_lna_hbt

.control
set num_threads=1
op
let v_follower = v(xdut.xcore.xsf.sb)
print v_follower

* Vce at the terminals and Vbc at the model's inner junction, in mV (one instance of each repeated device).
let vce_q1_mv = 1000*(v(xdut.xcore.xce.c1) - v(xdut.e1))
let vbc_q1_mv = 1000*@q.xdut.xcore.xce.xq1_1_.qnpn13g2[vbc]
let vce_qr_mv = 1000*(v(xdut.xcore.bias_cs) - v(xdut.e1))
let vbc_qr_mv = 1000*@q.xdut.xcore.xbias.xqr_1_.qnpn13g2[vbc]
print vce_q1_mv vbc_q1_mv vce_qr_mv vbc_qr_mv

* saturation margins, Vds - Vdsat in mV
let margin_m2_mv = 1000*@n.xdut.xcore.xcg.xm2_1_.nsg13_lv_nmos[vsat]
let margin_mb_mv = 1000*@n.xdut.xcore.xsf.xmb_1_.nsg13_lv_nmos[vsat]
let margin_mi_mv = 1000*@n.xdut.xcore.xsf.xmi.nsg13_lv_nmos[vsat]
let margin_mpcs_mv = 1000*@n.xdut.xcore.xbias.xbias.xmpcs.nsg13_lv_pmos[vsat]
let margin_mpcg_mv = 1000*@n.xdut.xcore.xbias.xbias.xmpcg.nsg13_lv_pmos[vsat]
let margin_mpsk_mv = 1000*@n.xdut.xcore.xbias.xbias.xmpsk.nsg13_lv_pmos[vsat]
let margin_mfd2_mv = 1000*@n.xdut.xcore.xbias.xbias.xmfd2.nsg13_lv_nmos[vsat]
print margin_m2_mv margin_mb_mv margin_mi_mv margin_mpcs_mv margin_mpcg_mv margin_mpsk_mv margin_mfd2_mv
.endc
.end
