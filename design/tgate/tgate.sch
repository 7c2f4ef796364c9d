v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Sizes are placeholders that artsize.netlist fills from sizes.json} -300 -900 0 0 0.4 0.4 {}
T {NMOS: dummy on a, main device, dummy on b} 0 -750 0 0 0.3 0.3 {}
T {PMOS: dummy on a, main device, dummy on b} 0 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=input_nd1
W=\{\{input_nd1.w\}\}
L=\{\{input_nd1.l\}\}
nf=\{\{input_nd1.nf\}\}
mult=\{\{input_nd1.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 -630 20 -650 {lab=a}
C {lab_pin.sym} 20 -650 3 0 {name=l1 sig_type=std_logic lab=a}
N 20 -570 20 -550 {lab=a}
C {lab_pin.sym} 20 -550 1 0 {name=l2 sig_type=std_logic lab=a}
N -20 -600 -40 -600 {lab=clkb}
C {lab_pin.sym} -40 -600 0 0 {name=l3 sig_type=std_logic lab=clkb}
N 20 -600 40 -600 {lab=vss}
C {lab_pin.sym} 40 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -600 0 0 {name=input_n
W=\{\{input_n.w\}\}
L=\{\{input_n.l\}\}
nf=\{\{input_n.nf\}\}
mult=\{\{input_n.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 320 -630 320 -650 {lab=a}
C {lab_pin.sym} 320 -650 3 0 {name=l5 sig_type=std_logic lab=a}
N 320 -570 320 -550 {lab=b}
C {lab_pin.sym} 320 -550 1 0 {name=l6 sig_type=std_logic lab=b}
N 280 -600 260 -600 {lab=clk}
C {lab_pin.sym} 260 -600 0 0 {name=l7 sig_type=std_logic lab=clk}
N 320 -600 340 -600 {lab=vss}
C {lab_pin.sym} 340 -600 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -600 0 0 {name=input_nd2
W=\{\{input_nd2.w\}\}
L=\{\{input_nd2.l\}\}
nf=\{\{input_nd2.nf\}\}
mult=\{\{input_nd2.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 620 -630 620 -650 {lab=b}
C {lab_pin.sym} 620 -650 3 0 {name=l9 sig_type=std_logic lab=b}
N 620 -570 620 -550 {lab=b}
C {lab_pin.sym} 620 -550 1 0 {name=l10 sig_type=std_logic lab=b}
N 580 -600 560 -600 {lab=clkb}
C {lab_pin.sym} 560 -600 0 0 {name=l11 sig_type=std_logic lab=clkb}
N 620 -600 640 -600 {lab=vss}
C {lab_pin.sym} 640 -600 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=input_pd1
W=\{\{input_pd1.w\}\}
L=\{\{input_pd1.l\}\}
nf=\{\{input_pd1.nf\}\}
mult=\{\{input_pd1.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -330 20 -350 {lab=a}
C {lab_pin.sym} 20 -350 3 0 {name=l13 sig_type=std_logic lab=a}
N 20 -270 20 -250 {lab=a}
C {lab_pin.sym} 20 -250 1 0 {name=l14 sig_type=std_logic lab=a}
N -20 -300 -40 -300 {lab=clk}
C {lab_pin.sym} -40 -300 0 0 {name=l15 sig_type=std_logic lab=clk}
N 20 -300 40 -300 {lab=vdd}
C {lab_pin.sym} 40 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=input_p
W=\{\{input_p.w\}\}
L=\{\{input_p.l\}\}
nf=\{\{input_p.nf\}\}
mult=\{\{input_p.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 320 -330 320 -350 {lab=b}
C {lab_pin.sym} 320 -350 3 0 {name=l17 sig_type=std_logic lab=b}
N 320 -270 320 -250 {lab=a}
C {lab_pin.sym} 320 -250 1 0 {name=l18 sig_type=std_logic lab=a}
N 280 -300 260 -300 {lab=clkb}
C {lab_pin.sym} 260 -300 0 0 {name=l19 sig_type=std_logic lab=clkb}
N 320 -300 340 -300 {lab=vdd}
C {lab_pin.sym} 340 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=input_pd2
W=\{\{input_pd2.w\}\}
L=\{\{input_pd2.l\}\}
nf=\{\{input_pd2.nf\}\}
mult=\{\{input_pd2.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 620 -330 620 -350 {lab=b}
C {lab_pin.sym} 620 -350 3 0 {name=l21 sig_type=std_logic lab=b}
N 620 -270 620 -250 {lab=b}
C {lab_pin.sym} 620 -250 1 0 {name=l22 sig_type=std_logic lab=b}
N 580 -300 560 -300 {lab=clk}
C {lab_pin.sym} 560 -300 0 0 {name=l23 sig_type=std_logic lab=clk}
N 620 -300 640 -300 {lab=vdd}
C {lab_pin.sym} 640 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {iopin.sym} -300 -800 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -760 0 0 {name=p2 lab=b}
C {ipin.sym} -300 -720 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -680 0 0 {name=p4 lab=clkb}
C {iopin.sym} -300 -640 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -600 0 0 {name=p6 lab=vss}
