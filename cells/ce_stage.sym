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
B 5 -82.5 -42.5 -77.5 -37.5 {name=b_in dir=in}
L 7 -80 -40 -60 -40 {}
T {b_in} -55 -45 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=e1 dir=inout}
L 7 -80 0 -60 0 {}
T {e1} -55 -5 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=out1 dir=out}
L 7 60 0 80 0 {}
T {out1} 35 -5 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bias_cs dir=in}
L 7 -80 40 -60 40 {}
T {bias_cs} -55 35 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 7 0 -80 0 -60 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 7 0 60 0 80 {}
T {vss} 5 45 0 0 0.15 0.15 {}
B 5 -42.5 77.5 -37.5 82.5 {name=charge dir=in}
L 7 -40 60 -40 80 {}
T {charge} -37 45 3 0 0.12 0.12 {}
B 5 -22.5 77.5 -17.5 82.5 {name=charge_n dir=in}
L 7 -20 60 -20 80 {}
T {charge_n} -17 45 3 0 0.12 0.12 {}
T {@symname} -30 -20 0 0 0.2 0.2 {}
T {@name} -30 10 0 0 0.2 0.2 {}
