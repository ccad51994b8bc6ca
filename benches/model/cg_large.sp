* Kitwell model block: common-gate stage, compression from d1 to d2 at 6 GHz
.include blocks.spice
.include cg_level.spice

* supplies and bench reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref {iref}
Rref vbench iref 1meg
Ven en_drive 0 {vdd}
Ren en_drive en 100

* quiet 50 ohm ports, a 6 GHz test current into d1 beside M1's own
Rsrc rfin 0 50
Rload rfout 0 50
Itest 0 d1 dc 0 sin(0 {test_amps} 6e9)

Xdut rfin rfout en iref vdd 0 bias_cs d1 d2 bias_sf gb sb g1 kitwell_probe

.control
set num_threads=1
set wr_singlescale
save v(d1) v(d2)
tran 2p 6n 0 2p
linearize v(d1) v(d2)
wrdata cg_large.txt v(d1) v(d2)
.endc
.end
