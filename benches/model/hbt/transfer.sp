* Kitwell model block, npn13G2 input variant: Q1's collector current against its base voltage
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

* b1 and c1 held at their operating point (vgate and vdrain) and b1 swept.
* The base is set directly rather than through bias_cs, because Rb1 would drop Q1's base current.
* The sweep spans a quarter of the sg13_lv design's, since Q1's current rises e-fold every 26 mV.
Vbase b1 step {vgate}
Vstep step 0 0
Vcollector c1 0 {vdrain}

Xdut rfin rfout en iref vdd 0 bias_cs out1 d2 bias_sf gb sb b1 c1 kitwell_probe_held

.control
set num_threads=1
set wr_singlescale
dc Vstep -0.015 0.015 0.001
let i_collector = -i(Vcollector)
wrdata transfer.txt i_collector
.endc
.end
