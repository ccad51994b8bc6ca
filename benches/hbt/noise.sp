* Kitwell npn13G2 input variant, noise figure, 3.1 to 10.6 GHz
.include lna/coil.spice
.include lna/kitwell_lna_hbt.spice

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

Xdut rfin rfout en iref vdd 0 kitwell_lna_hbt

.control
set num_threads=1
* 0.1 GHz steps put the 6 GHz spot figure on a grid point
noise v(rfout) Vsrc lin 76 3.1e9 10.6e9
setplot noise1
wrdata noise.txt inoise_spectrum

* source and coil shares at 10.6 GHz, in percent of the output noise
noise v(rfout) Vsrc lin 1 10.6e9 10.6e9 1
let total = onoise_spectrum^2
let noise_pct_source = 100*onoise_rsrc^2/total
let noise_pct_lb = 100*(onoise_r.xdut.xlb.rs^2 + onoise_r.xdut.xlb.rp^2)/total
let noise_pct_le = 100*(onoise_r.xdut.xle.rs^2 + onoise_r.xdut.xle.rp^2)/total
let noise_pct_lc = 100*(onoise_r.xdut.xlc.rs^2 + onoise_r.xdut.xlc.rp^2)/total
let noise_pct_lpk = 100*(onoise_r.xdut.xlpk.rs^2 + onoise_r.xdut.xlpk.rp^2)/total
print noise_pct_source noise_pct_lb noise_pct_le noise_pct_lc noise_pct_lpk
.endc
.end
