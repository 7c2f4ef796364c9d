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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -40 -80 -40 -60 {}
L 4 -40 60 -40 80 {}
L 4 40 -80 40 -60 {}
L 4 40 60 40 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=a dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=b dir=inout}
B 5 -42.5 -82.5 -37.5 -77.5 {name=clk dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=clkb dir=in}
B 5 37.5 -82.5 42.5 -77.5 {name=vdd dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
T {@symname} -75 -85 0 0 0.25 0.25 {}
T {@name} -75 65 0 0 0.2 0.2 {}
T {a} -75 -6 0 0 0.2 0.2 {}
T {b} 75 -6 0 1 0.2 0.2 {}
T {clk} -35 -55 0 0 0.2 0.2 {}
T {clkb} -35 40 0 0 0.2 0.2 {}
T {vdd} 45 -55 0 0 0.2 0.2 {}
T {vss} 45 40 0 0 0.2 0.2 {}
