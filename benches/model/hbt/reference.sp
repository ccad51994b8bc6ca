* Kitwell model reference, npn13G2 input variant: the amplifier's S21 at 6 GHz on the transistors
.include amplifier.spice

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
set wr_singlescale
sp lin 76 3.1e9 10.6e9
wrdata reference.txt real(s_2_1) imag(s_2_1) real(s_1_1) imag(s_1_1)
.endc
.end
