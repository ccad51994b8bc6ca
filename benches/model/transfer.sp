* Kitwell model block: input stage drain current against gate voltage, drain held
.include blocks.spice
.include transfer_point.spice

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

* gate set through its bias line, drain held at its operating point
Vgate bias_cs step {vgate}
Vstep step 0 0
Vdrain d1 0 {vdrain}

Xdut rfin rfout en iref vdd 0 bias_cs d1 d2 bias_sf gb sb g1 kitwell_probe

.control
set num_threads=1
set wr_singlescale
dc Vstep -0.06 0.06 0.0025
let i_drain = -i(Vdrain)
wrdata transfer.txt i_drain
.endc
.end
