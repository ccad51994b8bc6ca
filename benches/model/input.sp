* Kitwell model block: input stage, input impedance and gain to d1
.include blocks.spice

* supplies and bench reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref {iref}
Rref vbench iref 1meg
Ven en_drive 0 {vdd}
Ren en_drive en 100

* 50 ohm source, next stages in place
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50
Rload rfout 0 50

Xdut rfin rfout en iref vdd 0 bias_cs d1 d2 bias_sf gb sb g1 kitwell_probe

.control
set num_threads=1
set wr_singlescale
op
let v_iref = v(iref)
let v_gate = v(bias_cs)
let v_drain = v(d1)
let v_follower = v(bias_sf)
let v_source = v(sb)
wrdata op.txt v_iref v_gate v_drain v_follower v_source

ac lin 76 3.1e9 10.6e9
let i_in = -i(Vsrc)
wrdata input.txt real(v(rfin)) imag(v(rfin)) real(i_in) imag(i_in) real(v(d1)) imag(v(d1)) real(v(g1)) imag(v(g1))
.endc
.end
