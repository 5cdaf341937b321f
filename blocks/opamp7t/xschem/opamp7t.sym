v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
T {inp} -90 -52 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in}
T {inn} -90 28 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {out} 90 -12 0 0 0.2 0.2 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {vdd} 0 -92 0 0 0.2 0.2 {}
L 4 -40 80 -40 60 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
T {vss} -40 68 0 0 0.2 0.2 {}
L 4 40 80 40 60 {}
B 5 37.5 77.5 42.5 82.5 {name=ibias dir=inout}
T {ibias} 40 68 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} -30 10 0 0 0.2 0.2 {}
