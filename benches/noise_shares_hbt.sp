* Kitwell npn13G2 input variant, noise shares of the core's devices at 10.6 GHz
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
noise v(rfout) Vsrc lin 1 10.6e9 10.6e9 1
let total = onoise_spectrum^2
let noise_pct_q1 = 0
let noise_pct_qr = 0
let noise_pct_m2 = 0
let noise_pct_mb = 0

* Q1, QR, M2 and Mb are repeated instances, so their shares are summed.
* $idx[] ends the variable name before the underscore of xq1_1_.
let k = 1
while k <= 30
  set idx = "$&k"
  let noise_pct_q1 = noise_pct_q1 + 100*"onoise_q.xdut.xcore.xce.xq1_$idx[]_.qnpn13g2"^2/total
  let k = k + 1
end
let k = 1
while k <= 2
  set idx = "$&k"
  let noise_pct_qr = noise_pct_qr + 100*"onoise_q.xdut.xcore.xbias.xqr_$idx[]_.qnpn13g2"^2/total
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

let noise_pct_rl1 = 100*onoise_n.xdut.xcore.xce.xrl1.nr1^2/total
let noise_pct_rb1 = 100*onoise_n.xdut.xcore.xce.xrb1.nr1^2/total
let noise_pct_rcc = 100*onoise_n.xdut.xcore.xce.xrcc.nr1^2/total
let noise_pct_rl2 = 100*onoise_n.xdut.xcore.xcg.xrl2.nr1^2/total
let noise_pct_mi = 100*onoise_n.xdut.xcore.xsf.xmi.nsg13_lv_nmos^2/total
let noise_pct_rgb = 100*onoise_n.xdut.xcore.xsf.xrgb.nr1^2/total
let noise_pct_rbr = 100*onoise_n.xdut.xcore.xbias.xrbr.nr1^2/total
let noise_pct_mpcs = 100*onoise_n.xdut.xcore.xbias.xbias.xmpcs.nsg13_lv_pmos^2/total
print noise_pct_q1 noise_pct_rl1 noise_pct_rb1 noise_pct_rcc noise_pct_m2 noise_pct_rl2 noise_pct_mb noise_pct_mi noise_pct_rgb noise_pct_qr noise_pct_rbr noise_pct_mpcs
.endc
.end
