v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Sizes are placeholders that artsize.netlist fills from sizes.json} 100 -300 0 0 0.3 0.3 {}
T {MD stands for the four dummies,
one at each end of each ABBA row} 900 -200 0 0 0.25 0.25 {}
N 100 0 180 0 {lab=inp}
N 720 0 800 0 {lab=inn}
N 220 -30 220 -160 {lab=outn}
N 680 -30 680 -160 {lab=outp}
N 220 30 220 100 {lab=tail}
N 680 30 680 100 {lab=tail}
N 220 100 450 100 {lab=tail}
N 450 100 680 100 {lab=tail}
N 450 100 450 180 {lab=tail}
N 220 0 260 0 {lab=vss}
N 640 0 680 0 {lab=vss}
N 1020 -30 1020 -80 {lab=tail}
N 1020 30 1020 80 {lab=tail}
N 1020 0 1060 0 {lab=vss}
N 940 0 980 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1
W=\{\{M1.w\}\}
L=\{\{M1.l\}\}
nf=\{\{M1.nf\}\}
mult=\{\{M1.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 1 {name=M2
W=\{\{M2.w\}\}
L=\{\{M2.l\}\}
nf=\{\{M2.nf\}\}
mult=\{\{M2.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MD
W=\{\{MD.w\}\}
L=\{\{MD.l\}\}
nf=\{\{MD.nf\}\}
mult=\{\{MD.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
C {ipin.sym} 100 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 800 0 0 1 {name=p2 lab=inn}
C {opin.sym} 680 -160 3 0 {name=p3 lab=outp}
C {opin.sym} 220 -160 3 0 {name=p4 lab=outn}
C {iopin.sym} 450 180 1 0 {name=p5 lab=tail}
C {iopin.sym} 100 180 1 0 {name=p6 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -80 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 80 0 1 {name=l4 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 0 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l6 sig_type=std_logic lab=vss}
