* Kitwell top level, npn13G2 input variant: the drawn core and the off-core coils

.subckt kitwell_lna_hbt rfin rfout en iref vdd vss
Xcore b_in e1 s2 pk rfout en iref vdd vss lna_core_hbt

* coils, sized on the extracted core (note: Gain of the extracted npn13G2 core)
* Lb 0.5 nH: series base coil; less inductance lifts the top of the band
Xlb rfin b_in vss coil l=0.5n q=10
* Le 0.08 nH: emitter coil, sets the real part of the input with Q1's fT
Xle e1 vss vss coil l=0.08n q=10
* Lc 1.0 nH: CG source choke, tuned against s2's drawn capacitance
Xlc s2 vss vss coil l=1.0n q=10
* Lpk 2.3 nH: shunt peaking with RL2, as in the sg13_lv design
Xlpk pk vdd vss coil l=2.3n q=10
.ends kitwell_lna_hbt
