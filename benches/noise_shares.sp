* Kitwell noise shares of the core's devices at 10.6 GHz
.include lna/coil.spice
.include lna/kitwell_lna.spice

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

Xdut rfin rfout en iref vdd 0 kitwell_lna

.control
set num_threads=1
noise v(rfout) Vsrc lin 1 10.6e9 10.6e9 1
let total = onoise_spectrum^2
let noise_pct_m1 = 0
let noise_pct_m2 = 0
let noise_pct_mb = 0

* M1, M2 and Mb are repeated instances, so their shares are summed.
* $idx[] ends the variable name before the underscore of xm1_1_.
let k = 1
while k <= 9
  set idx = "$&k"
  let noise_pct_m1 = noise_pct_m1 + 100*"onoise_n.xdut.xcore.xcs.xm1_$idx[]_.nsg13_lv_nmos"^2/total
  let k = k + 1
end
let k = 1
while k <= 7
  set idx = "$&k"
  let noise_pct_m2 = noise_pct_m2 + 100*"onoise_n.xdut.xcore.xcg.xm2_$idx[]_.nsg13_lv_nmos"^2/total
  let k = k + 1
end
let k = 1
while k <= 4
  set idx = "$&k"
  let noise_pct_mb = noise_pct_mb + 100*"onoise_n.xdut.xcore.xsf.xmb_$idx[]_.nsg13_lv_nmos"^2/total
  let k = k + 1
end

let noise_pct_rl1 = 100*onoise_n.xdut.xcore.xcs.xrl1.nr1^2/total
let noise_pct_rb1 = 100*onoise_n.xdut.xcore.xcs.xrb1.nr1^2/total
let noise_pct_rl2 = 100*onoise_n.xdut.xcore.xcg.xrl2.nr1^2/total
let noise_pct_mi = 100*onoise_n.xdut.xcore.xsf.xmi.nsg13_lv_nmos^2/total
let noise_pct_rgb = 100*onoise_n.xdut.xcore.xsf.xrgb.nr1^2/total
let noise_pct_m1_replica = 100*onoise_n.xdut.xcore.xcs.xmrcs.nsg13_lv_nmos^2/total
let noise_pct_m1_copy = 100*onoise_n.xdut.xcore.xbias.xmpcs.nsg13_lv_pmos^2/total
print noise_pct_m1 noise_pct_rl1 noise_pct_rb1 noise_pct_m2 noise_pct_rl2 noise_pct_mb noise_pct_mi noise_pct_rgb noise_pct_m1_replica noise_pct_m1_copy
.endc
.end
