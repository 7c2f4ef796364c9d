v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Test case: the symbol does not exist} 0 -120 0 0 0.3 0.3 {}
N 20 -30 20 -60 {lab=d}
N 20 30 20 60 {lab=vss}
N -20 0 -60 0 {lab=vss}
N 20 0 60 0 {lab=vss}
C {sky130_fd_pr/nokit_nfet.sym} 0 0 0 0 {name=M1
W=\{\{M1.w\}\}
L=\{\{M1.l\}\}
nf=\{\{M1.nf\}\}
mult=\{\{M1.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
C {iopin.sym} 20 -60 3 0 {name=p1 lab=d}
C {iopin.sym} 20 60 1 0 {name=p2 lab=vss}
C {lab_pin.sym} 60 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=vss}
