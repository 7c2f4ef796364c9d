* The input switch, written from design/tgate/sizes.json in the form that artsize.netlist gives, for
* the agreement check until the netlist of design/tgate/tgate.sch takes its place.
* tests/test_agree_tgate.py holds it to the sizes and to the connections of the specification.
.subckt tgate a b clk clkb vdd vss
Xinput_n a clk b vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=27 nf=18 m=1 ad=6.75 as=6.75 pd=36 ps=36
Xinput_p a clkb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=81 nf=54 m=1 ad=20.25 as=20.25 pd=108 ps=108
Xinput_nd1 a clkb a vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=13.5 nf=9 m=1 ad=3.375 as=3.375 pd=18 ps=18
Xinput_nd2 b clkb b vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=13.5 nf=9 m=1 ad=3.375 as=3.375 pd=18 ps=18
Xinput_pd1 a clk a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40.5 nf=27 m=1 ad=10.125 as=10.125 pd=54 ps=54
Xinput_pd2 b clk b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40.5 nf=27 m=1 ad=10.125 as=10.125 pd=54 ps=54
.ends
