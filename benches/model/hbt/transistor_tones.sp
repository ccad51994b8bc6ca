* Kitwell npn13G2 input variant: two tones at 6.00 and 6.01 GHz on the transistors, outside CI
.include amplifier.spice
.include tones.spice

* supplies and bench reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref {iref}
Rref vbench iref 1meg
Ven en_drive 0 {vdd}
Ren en_drive en 100

* equal tones from 50 ohm
Vlow src mid sin(0 {tone_volts} 6.00e9)
Vhigh mid 0 sin(0 {tone_volts} 6.01e9)
Rsrc src rfin 50
Rload rfout 0 50

Xdut rfin rfout en iref vdd 0 kitwell_lna_hbt

.control
set num_threads=1
set wr_singlescale
save v(rfout)
tran 2p 130n 0 2p
linearize v(rfout)
wrdata transistor_tones.txt v(rfout)
.endc
.end
