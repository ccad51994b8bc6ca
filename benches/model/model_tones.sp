* Kitwell model: two tones at 6.00 and 6.01 GHz for IIP3
.include model_card.spice
.include tones.spice
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

Vdd vdd 0 {vdd}
Iref 0 iref {iref}
Ven en 0 {vdd}

* equal tones from 50 ohm
Vlow src mid sin(0 {tone_volts} 6.00e9)
Vhigh mid 0 sin(0 {tone_volts} 6.01e9)
Rsrc src rfin 50
Rload rfout 0 50

Ndut rfin rfout en iref vdd 0 kitwell

.control
set num_threads=1
set wr_singlescale
tran 2p 130n 0 2p
linearize v(rfout)
wrdata model_tones.txt v(rfout)
.endc
.end
