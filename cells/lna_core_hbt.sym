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
B 5 -102.5 -82.5 -97.5 -77.5 {name=b_in dir=in}
L 7 -100 -80 -80 -80 {}
T {b_in} -75 -85 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=e1 dir=inout}
L 7 -100 -40 -80 -40 {}
T {e1} -75 -45 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=s2 dir=inout}
L 7 -100 0 -80 0 {}
T {s2} -75 -5 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=pk dir=inout}
L 7 80 40 100 40 {}
T {pk} 50 35 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=rfout dir=out}
L 7 80 -40 100 -40 {}
T {rfout} 50 -45 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
L 7 -100 40 -80 40 {}
T {en} -75 35 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=iref dir=in}
L 7 -100 80 -80 80 {}
T {iref} -75 75 0 0 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 7 0 -120 0 -100 {}
T {vdd} 5 -98 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 7 0 100 0 120 {}
T {vss} 5 85 0 0 0.15 0.15 {}
T {@symname} -30 -20 0 0 0.2 0.2 {}
T {@name} -30 10 0 0 0.2 0.2 {}
