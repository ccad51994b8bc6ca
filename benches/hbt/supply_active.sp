* Kitwell npn13G2 input variant, supply current while enabled, for the mismatch samples
.include lna/coil.spice
.include lna/kitwell_lna_hbt.spice
* interp writes the output on the tstep grid, as in the supply bench
.options method=gear reltol=1e-4 interp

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

Xdut rfin rfout en iref vdd 0 kitwell_lna_hbt

* the supply bench's first 100 ns, up to its power-down
.control
set num_threads=1
save i(Vdd)
tran 0.1n 100n
wrdata supply.txt i(Vdd)
.endc
.end
