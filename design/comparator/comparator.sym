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
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inp dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=refp dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=refn dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=latch dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=outn dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -90 -125 0 0 0.25 0.25 {}
T {@name} -90 105 0 0 0.2 0.2 {}
T {inp} -95 -66 0 0 0.2 0.2 {}
T {inn} -95 -46 0 0 0.2 0.2 {}
T {refp} -95 -6 0 0 0.2 0.2 {}
T {refn} -95 14 0 0 0.2 0.2 {}
T {latch} -95 54 0 0 0.2 0.2 {}
T {outp} 95 -46 0 1 0.2 0.2 {}
T {outn} 95 -26 0 1 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
