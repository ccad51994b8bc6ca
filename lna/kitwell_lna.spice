* Kitwell top level: the drawn core and the off-core coils

.subckt kitwell_lna rfin rfout en iref vdd vss
Xcore g_in s1 s2 pk rfout en iref vdd vss lna_core

* coils
Xlg rfin g_in vss coil l=0.58n q=10
Xls s1 vss vss coil l=0.03n q=10
Xlc s2 vss vss coil l=3.1n q=10
Xlpk pk vdd vss coil l=2.3n q=10
.ends kitwell_lna
