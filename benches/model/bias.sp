* Kitwell model block: bias settling after en rises and falls
.include blocks.spice
.options method=gear reltol=1e-4 interp

* supplies and bench reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref {iref}
Rref vbench iref 1meg
Ven en_drive 0 pulse(0 {vdd} 5n 200p 200p 100n 400n)
Ren en_drive en 100

* quiet 50 ohm ports
Rsrc rfin 0 50
Rload rfout 0 50

Xdut rfin rfout en iref vdd 0 bias_cs d1 d2 bias_sf gb sb g1 kitwell_probe

.control
set num_threads=1
set wr_singlescale
save v(en) i(Vdd) @r.xdut.xls.rs[i] @r.xdut.xlc.rs[i]
tran 0.05n 300n
let i_vdd = -i(Vdd)
let i_cs = @r.xdut.xls.rs[i]
let i_cg = @r.xdut.xlc.rs[i]
wrdata bias.txt v(en) i_vdd i_cs i_cg
.endc
.end
