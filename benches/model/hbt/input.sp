* Kitwell model block, npn13G2 input variant: input impedance and gain to out1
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

Xdut rfin rfout en iref vdd 0 bias_cs out1 d2 bias_sf gb sb b1 c1 kitwell_probe_held

.control
set num_threads=1
set wr_singlescale
op
let v_iref = v(iref)
let v_base = v(b1)
let v_collector = v(c1)
let v_follower = v(bias_sf)
let v_source = v(sb)
wrdata op.txt v_iref v_base v_collector v_follower v_source

* the transfer sweep holds e1 at ground, so Q1's drive here is b1 against e1, which Le lifts
ac lin 76 3.1e9 10.6e9
let i_in = -i(Vsrc)
let v_be = v(b1) - v(xdut.e1)
wrdata input.txt real(v(rfin)) imag(v(rfin)) real(i_in) imag(i_in) real(v(out1)) imag(v(out1)) real(v_be) imag(v_be)
.endc
.end
