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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 0 60 0 80 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=outp dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=outn dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=tail dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {@symname} -50 -85 0 0 0.25 0.25 {}
T {@name} -50 65 0 0 0.2 0.2 {}
T {inp} -55 -46 0 0 0.2 0.2 {}
T {inn} -55 -26 0 0 0.2 0.2 {}
T {outp} 55 -46 0 1 0.2 0.2 {}
T {outn} 55 -26 0 1 0.2 0.2 {}
T {tail} -10 40 0 0 0.2 0.2 {}
T {vss} -55 34 0 0 0.2 0.2 {}
