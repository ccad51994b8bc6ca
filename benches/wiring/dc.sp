* Kitwell wiring: the rc-extracted core enabled, at its operating point
.include amplifier.spice
.options method=gear reltol=1e-4

* supplies and bench reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref {iref}
Rref vbench iref 1meg
Ven en_drive 0 {vdd}
Ren en_drive en 100

* quiet 50 ohm ports
Rsrc rfin 0 50
Rload rfout 0 50

* the amplifier of the core under test, written by the bench
.include dut.spice

.control
set num_threads=1
set filetype=ascii
* the operating point from a transient, since a failed .op would not say so
tran 0.5n 40n 39.5n
write wiring.raw
.endc
.end
