* Kitwell npn13G2 input variant, supply current, enabled, powered down and enabled again
.include lna/coil.spice
.include lna/kitwell_lna_hbt.spice
* interp writes the output on the tstep grid. Without it the RF model's timestep
* cuts after en falls can repeat a time point, which the reduction refuses.
.options method=gear reltol=1e-4 interp

* supplies and bench reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref {iref}
Rref vbench iref 1meg
* down from 100 ns, enabled again at 420 ns, after the power-down window
Ven en_drive 0 pulse({vdd} 0 100n 200p 200p 319.8n 1)
Ren en_drive en 100

* quiet 50 ohm ports
Rsrc rfin 0 50
Rload rfout 0 50

Xdut rfin rfout en iref vdd 0 kitwell_lna_hbt

.control
set num_threads=1
save i(Vdd) @r.xdut.xle.rs[i] @r.xdut.xlc.rs[i] i(Vbench)
tran 0.1n 500n
wrdata supply.txt i(Vdd)

* branch currents, enabled and powered down
let i_ce = @r.xdut.xle.rs[i]
let i_cg = @r.xdut.xlc.rs[i]
let i_bench = -i(Vbench)
meas tran avg_ce_on avg i_ce from=50n to=90n
meas tran avg_cg_on avg i_cg from=50n to=90n
meas tran avg_bench_pd avg i_bench from=300n to=400n
meas tran avg_ce_pd avg i_ce from=300n to=400n
meas tran avg_cg_pd avg i_cg from=300n to=400n
let i_ce_ma = 1000*avg_ce_on
let i_cg_ma = 1000*avg_cg_on
let i_bench_pd_ua = 1e6*avg_bench_pd
let i_ce_pd_ua = 1e6*avg_ce_pd
let i_cg_pd_ua = 1e6*avg_cg_pd
print i_ce_ma i_cg_ma i_bench_pd_ua i_ce_pd_ua i_cg_pd_ua
.endc
.end
