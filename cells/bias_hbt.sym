v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
T {vss} 5 80 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=en dir=in}
L 7 -100 -20 -80 -20 {}
T {en} -75 -25 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=iref dir=in}
L 7 -100 20 -80 20 {}
T {iref} -75 15 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=e1 dir=inout}
L 7 -100 60 -80 60 {}
T {e1} -75 55 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=bias_cs dir=out}
L 7 80 -60 100 -60 {}
T {bias_cs} 75 -65 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=bias_cg dir=out}
L 7 80 -20 100 -20 {}
T {bias_cg} 75 -25 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=bias_sf dir=out}
L 7 80 20 100 20 {}
T {bias_sf} 75 15 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=bias_sf_sink dir=out}
L 7 80 60 100 60 {}
T {bias_sf_sink} 75 55 0 1 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=charge dir=out}
L 7 -60 100 -60 120 {}
T {charge} -57 85 3 0 0.12 0.12 {}
B 5 -42.5 117.5 -37.5 122.5 {name=charge_n dir=out}
L 7 -40 100 -40 120 {}
T {charge_n} -37 85 3 0 0.12 0.12 {}
B 5 -22.5 117.5 -17.5 122.5 {name=charge_sf_n dir=out}
L 7 -20 100 -20 120 {}
T {charge_sf_n} -17 85 3 0 0.12 0.12 {}
B 5 17.5 117.5 22.5 122.5 {name=boost dir=out}
L 7 20 100 20 120 {}
T {boost} 23 85 3 0 0.12 0.12 {}
B 5 37.5 117.5 42.5 122.5 {name=en_n dir=out}
L 7 40 100 40 120 {}
T {en_n} 43 85 3 0 0.12 0.12 {}
T {@symname} -30 -40 0 0 0.3 0.3 {}
T {@name} -30 -60 0 0 0.2 0.2 {}
