* Kitwell model block: input-referred noise at 6 GHz
.include blocks.spice

* supplies and bench reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref {iref}
Rref vbench iref 1meg
Ven en_drive 0 {vdd}
Ren en_drive en 100

* source at the corner temperature, silent load
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50
Rload rfout 0 50 noisy=0

Xdut rfin rfout en iref vdd 0 bias_cs d1 d2 bias_sf gb sb g1 kitwell_probe

.control
set num_threads=1
set wr_singlescale
noise v(rfout) Vsrc lin 3 5.9e9 6.1e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
