v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d2 dir=in}
L 7 -80 -20 -60 -20 {}
T {d2} -55 -25 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=rfout dir=out}
L 7 60 0 80 0 {}
T {rfout} 20 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=bias_sf dir=in}
L 7 -80 20 -60 20 {}
T {bias_sf} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bias_sf_sink dir=in}
L 7 -80 40 -60 40 {}
T {bias_sf_sink} -55 35 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 7 0 -80 0 -60 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
T {vss} 5 45 0 0 0.15 0.15 {}
B 5 -42.5 77.5 -37.5 82.5 {name=charge_sf_n dir=in}
L 7 -40 60 -40 80 {}
T {charge_sf_n} -37 45 3 0 0.12 0.12 {}
B 5 -22.5 77.5 -17.5 82.5 {name=en_n dir=in}
L 7 -20 60 -20 80 {}
T {en_n} -17 45 3 0 0.12 0.12 {}
T {@symname} -30 -20 0 0 0.2 0.2 {}
T {@name} -30 10 0 0 0.2 0.2 {}
