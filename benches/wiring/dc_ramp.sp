* Kitwell wiring: the rc-extracted core enabled, at its operating point, reached from zero
.include amplifier.spice
.options method=gear reltol=1e-4

* supplies and bench reference
Vdd vdd 0 pwl 0 0 5n {vdd}
Vbench vbench 0 pwl 0 0 5n {vdd}
Iref vbench iref {iref}
Rref vbench iref 1meg
Ven en_drive 0 pwl 0 0 5n {vdd}
Ren en_drive en 100

* quiet 50 ohm ports
Rsrc rfin 0 50
Rload rfout 0 50

* the amplifier of the core under test, written by the bench
.include dut.spice

.control
set num_threads=1
set filetype=ascii
* from zero with the supplies ramped, since the npn13G2 self-heating model stalls
* the operating point at ss_cold; at 60 ns the figures at ss_cold agree with those
* at 80 ns within 0.01 %
tran 0.5n 60n 59.5n uic
write wiring.raw
.endc
.end
