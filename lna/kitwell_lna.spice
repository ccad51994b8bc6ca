* Kitwell top level: the drawn core and the off-core coils

.subckt kitwell_lna rfin rfout en iref vdd vss
Xcore g_in s1 s2 pk rfout en iref vdd vss lna_core

* coils, sized on the extracted core (note: Gain of the extracted core)
* Lg 0.58 nH: series gate coil, peaks the input against g1's capacitance at 10.6 GHz
Xlg rfin g_in vss coil l=0.58n q=10
* Ls 0.03 nH: M1's source return; more degenerates M1 and costs S21 (note: S21 at ss_hot)
Xls s1 vss vss coil l=0.03n q=10
* Lc 1.8 nH: CG source choke; tunes s2's drawn capacitance near the top of the band,
* and 1.8 nH holds the worst of tt, ss_hot, ss_hot_bcs and tt_lowv_hot highest
Xlc s2 vss vss coil l=1.8n q=10
* Lpk 2.3 nH: shunt peaking with RL2 against the capacitance at d2 and gb
Xlpk pk vdd vss coil l=2.3n q=10
.ends kitwell_lna
