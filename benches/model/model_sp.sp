* Kitwell model: S-parameters over the band
.include model_card.spice

Vdd vdd 0 {vdd}
Iref 0 iref {iref}
Ven en 0 {vdd}

* ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Ndut rfin rfout en iref vdd 0 kitwell

.control
set num_threads=1
set wr_singlescale
sp lin 76 3.1e9 10.6e9
wrdata model_sp.txt real(s_2_1) imag(s_2_1) real(s_1_1) imag(s_1_1)
.endc
.end
