* Kitwell model block: common-gate stage, gain from d1 to d2
.include blocks.spice

* supplies and bench reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref {iref}
Rref vbench iref 1meg
Ven en_drive 0 {vdd}
Ren en_drive en 100

* quiet 50 ohm ports, test current into d1 beside M1's own
Rsrc rfin 0 50
Rload rfout 0 50
Itest 0 d1 dc 0 ac 1

Xdut rfin rfout en iref vdd 0 bias_cs d1 d2 bias_sf gb sb g1 kitwell_probe

.control
set num_threads=1
set wr_singlescale
ac lin 76 3.1e9 10.6e9
wrdata cg.txt real(v(d1)) imag(v(d1)) real(v(d2)) imag(v(d2))
.endc
.end
