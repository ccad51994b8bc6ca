* Kitwell model block, npn13G2 input variant: bias settling after en rises and falls
.include blocks.spice
.options method=gear reltol=1e-4 interp

* supplies and bench reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref {iref}
Rref vbench iref 1meg
Ven en_drive 0 pulse(0 {vdd} 5n 200p 200p 100n 400n)
Ren en_drive en 100

* quiet 50 ohm ports
Rsrc rfin 0 50
Rload rfout 0 50

* out1 reaches DC only through Rcc. With en low and Q1 at zero current, the first Newton pass
* from zero finds the matrix singular at out1 (at tt), so out1 starts at vdd, where Rcc holds it.
* The log's note on a NaN temperature comes from Q1's self-heating in those first iterations;
* gmin stepping clears it, as in every deck of this variant.
.nodeset v(out1)={vdd}

Xdut rfin rfout en iref vdd 0 bias_cs out1 d2 bias_sf gb sb b1 kitwell_probe

.control
set num_threads=1
set wr_singlescale
save v(en) i(Vdd) @r.xdut.xle.rs[i] @r.xdut.xlc.rs[i]
tran 0.05n 300n
let i_vdd = -i(Vdd)
let i_ce = @r.xdut.xle.rs[i]
let i_cg = @r.xdut.xlc.rs[i]
wrdata bias.txt v(en) i_vdd i_ce i_cg
.endc
.end
