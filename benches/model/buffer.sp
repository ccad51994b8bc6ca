* Kitwell model block: follower, gain from d2 to rfout and output impedance
.include blocks.spice

* supplies and bench reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref {iref}
Rref vbench iref 1meg
Ven en_drive 0 {vdd}
Ren en_drive en 100

* quiet 50 ohm ports, test currents into d2 and rfout
Rsrc rfin 0 50
Rload rfout 0 50
Idrive 0 d2 dc 0 ac 1
Iback 0 rfout dc 0 ac 0

Xdut rfin rfout en iref vdd 0 bias_cs d1 d2 bias_sf gb sb g1 kitwell_probe

.control
set num_threads=1
set wr_singlescale
ac lin 76 3.1e9 10.6e9
wrdata buffer.txt real(v(d2)) imag(v(d2)) real(v(rfout)) imag(v(rfout)) real(v(gb)) imag(v(gb))

* output impedance, with the drive at d2 off
alter Idrive acmag=0
alter Iback acmag=1
ac lin 76 3.1e9 10.6e9
wrdata output.txt real(v(rfout)) imag(v(rfout))
.endc
.end
