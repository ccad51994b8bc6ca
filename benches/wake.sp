* Kitwell wake-up, 200 ps enable edge, -40 dBm tone at 6 GHz
.include lna/coil.spice
.include lna/kitwell_lna.spice
.options method=gear reltol=1e-4

* held = 1 keeps en high for the reference run
.param held=0

* supplies and bench reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref {iref}
Rref vbench iref 1meg
Ven en_drive 0 pulse({held*vdd} {vdd} 5n 200p 200p 1 2)
Ren en_drive en 100

* -40 dBm available from a 50 ohm source
Vsrc src 0 sin(0 6.3246m 6e9)
Rsrc src rfin 50
Rload rfout 0 50

Xdut rfin rfout en iref vdd 0 kitwell_lna

.control
set num_threads=1
save v(rfout) v(en)

tran 4p 120n
linearize v(rfout) v(en)
wrdata wake_on.txt v(rfout)
wrdata wake_en.txt v(en)

alterparam held=1
reset
tran 4p 120n
linearize v(rfout)
wrdata wake_ref.txt v(rfout)
.endc
.end
