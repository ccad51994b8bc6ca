* Kitwell npn13G2 input variant through the enable edge: Vce of Q1 and the timer copy's margin
.include lna/coil.spice
.include lna/kitwell_lna_hbt.spice

* supplies and bench reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref {iref}
Rref vbench iref 1meg

* powered down at t = 0, enabled from 2 ns
Ven en_drive 0 pwl(0 0 2n 0 2.2n {vdd})
Ren en_drive en 100

Rsrc rfin 0 50
Rload rfout 0 50

Xdut rfin rfout en iref vdd 0 kitwell_lna_hbt

.save v(vdd) v(en) v(xdut.xcore.charge) v(xdut.xcore.charge_n) v(xdut.xcore.xce.c1) v(xdut.e1)
.save v(xdut.xcore.xce.b1)
.save @q.xdut.xcore.xce.xq1_1_.qnpn13g2[vbc]
.save @n.xdut.xcore.xbias.xbias.xmpt.nsg13_lv_pmos[vsat]

.control
set num_threads=1
tran 5p 50n 0 20p
let half = v(vdd)[0]/2
let early = 0.1*v(vdd)[0]
meas tran edge when v(en)=$&half rise=1
meas tran pulse_end when v(xdut.xcore.charge)=$&half fall=1
let pulse_ns = 1e9*(pulse_end - edge)
print pulse_ns

* the timer's window closes as charge_n starts to rise
meas tran inside when v(xdut.xcore.charge_n)=$&early rise=1
let vce_q1 = v(xdut.xcore.xce.c1) - v(xdut.e1)
let vbc_q1 = @q.xdut.xcore.xce.xq1_1_.qnpn13g2[vbc]
let margin_mpt = @n.xdut.xcore.xbias.xbias.xmpt.nsg13_lv_pmos[vsat]
meas tran vce_q1_min min vce_q1 from=edge to=50n
meas tran vbc_q1_max max vbc_q1 from=edge to=50n
meas tran margin_mpt_min min margin_mpt from=edge to=inside

let vce_q1_min_mv = 1000*vce_q1_min
let vbc_q1_max_mv = 1000*vbc_q1_max
let margin_mpt_mv = 1000*margin_mpt_min
print vce_q1_min_mv vbc_q1_max_mv margin_mpt_mv
.endc
.end
