v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 -52.5 -40 -42.5 -40 {}
L 4 -47.5 -45 -47.5 -35 {}
L 4 -52.5 40 -42.5 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {vdd} 2.5 -57.5 0 0 0.15 0.15 {layer=7}
T {vss} 2.5 42.5 0 0 0.15 0.15 {layer=7}
T {inp} -77.5 -52.5 0 0 0.15 0.15 {layer=7}
T {inn} -77.5 27.5 0 0 0.15 0.15 {layer=7}
T {out} 62.5 -12.5 0 0 0.15 0.15 {layer=7}
T {@symname} -40 -7.5 0 0 0.2 0.2 {}
T {@name} 10 -80 0 0 0.2 0.2 {}
