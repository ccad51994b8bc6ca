* Kitwell npn13G2 input variant, S-parameters, 0.5 to 20 GHz between 50 ohm ports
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
let Rbase = 50

* branch currents at the operating point
op
let i_vdd_ma = -1000*i(Vdd)
let i_ce_ma = 1000*@r.xdut.xle.rs[i]
let i_cg_ma = 1000*@r.xdut.xlc.rs[i]
let i_rest_ma = i_vdd_ma - i_ce_ma - i_cg_ma
* c1 read through Rcc, which carries no DC current, since out1 is a net of
* the core itself and keeps its name in the extracted netlist
let v_c1 = v(xdut.xcore.out1)
let v_d2 = v(xdut.xcore.d2)
print i_vdd_ma i_ce_ma i_cg_ma i_rest_ma v_c1 v_d2

sp lin 391 0.5e9 20e9
wrs2p sp.s2p
.endc
.end
