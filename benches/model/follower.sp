* Kitwell model block: follower output current against gate voltage, 50 ohm load at DC
.include blocks.spice
.include follower_point.spice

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

* gate set through its bias line; the output's RF load stands at DC as 50 ohm
* to the source's own operating voltage, so the bias does not move
Vgate bias_sf step {vfollower}
Vstep step 0 0
Rdc sb sbref 50
Vsource sbref 0 {vsource}

Xdut rfin rfout en iref vdd 0 bias_cs d1 d2 bias_sf gb sb g1 kitwell_probe

.control
set num_threads=1
set wr_singlescale
dc Vstep -0.06 0.06 0.0025
let i_out = i(Vsource)
wrdata follower.txt i_out
.endc
.end
