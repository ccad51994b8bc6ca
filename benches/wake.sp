* Kitwell wake-up from power-down, 200 ps enable edge, -40 dBm tone at 6 GHz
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

* active from t = 0, down from 20 ns, enabled again at 90 ns. Every bias line and
* gate has settled to within 0.1 mV of its powered-down value 60 ns after en falls.
Ven en_drive 0 pwl(0 {vdd} 20n {vdd} 20.2n {held*vdd} 90n {held*vdd} 90.2n {vdd})
Ren en_drive en 100

* -40 dBm available from a 50 ohm source, from 70 ns on. The tone starts
* 20 ns before the edge so that the silent power-down runs in long steps.
* The run ends 80 ns after the edge, twice the wake-up limit.
Vsrc src 0 sin(0 6.3246m 6e9 70n)
Rsrc src rfin 50
Rload rfout 0 50

Xdut rfin rfout en iref vdd 0 kitwell_lna

* M1's gate, the follower's gate, the pulse and the bias lines. The schematic
* names subcell nets with dots (xcs.g1), the extracted core with underscores
* (xcs_g1); ngspice drops the .save of a name the netlist lacks, so both are listed
* and wake_nodes.raw holds whichever exist.
.save v(vdd) v(rfout) v(en) v(xdut.xcore.charge)
.save v(xdut.xcore.bias_cs) v(xdut.xcore.bias_cg) v(xdut.xcore.bias_sf)
.save v(xdut.xcore.bias_sf_sink)
.save v(xdut.xcore.xcs.g1) v(xdut.xcore.xsf.gb) v(xdut.xcore.xbias.pgate)
.save v(xdut.xcore.xcs_g1) v(xdut.xcore.xsf_gb) v(xdut.xcore.xbias_pgate)

.control
set num_threads=1

tran 4p 170n 0 20p
* fast-charge pulse, from the enable edge to the fall of charge
let half = v(vdd)[0]/2
meas tran pulse_s trig v(en) val=$&half rise=1 targ v(xdut.xcore.charge) val=$&half fall=1
let wake_pulse_ns = 1e9*pulse_s
print wake_pulse_ns
write wake_nodes.raw
linearize v(rfout) v(en)
wrdata wake_on.txt v(rfout)
wrdata wake_en.txt v(en)

alterparam held=1
reset
tran 4p 170n 0 20p
linearize v(rfout)
wrdata wake_ref.txt v(rfout)
.endc
.end
