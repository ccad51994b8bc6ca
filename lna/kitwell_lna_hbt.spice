* Kitwell top level, npn13G2 input variant: the drawn core and the off-core coils

.subckt kitwell_lna_hbt rfin rfout en iref vdd vss
Xcore b_in e1 s2 pk rfout en iref vdd vss lna_core_hbt

* coils, from the schematic probe of the variant (architecture, "The npn13G2 input variant")
* Lb 0.85 nH: series base coil, resonates Q1's input capacitance in the band
Xlb rfin b_in vss coil l=0.85n q=10
* Le 0.10 nH: emitter coil, sets the real part of the input with Q1's fT
Xle e1 vss vss coil l=0.10n q=10
* Lc 1.8 nH: CG source choke, as in the sg13_lv design
Xlc s2 vss vss coil l=1.8n q=10
* Lpk 2.3 nH: shunt peaking with RL2, as in the sg13_lv design
Xlpk pk vdd vss coil l=2.3n q=10
.ends kitwell_lna_hbt
