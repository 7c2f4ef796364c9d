v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Sizes are placeholders that artsize.netlist fills from sizes.json} 0 -360 0 0 0.3 0.3 {}
T {c0 is the top plate (met4) on mid,
c1 the bottom plate (met3) on a} 420 -180 0 0 0.25 0.25 {}
N 300 -230 300 -280 {lab=a}
N 300 -170 300 -120 {lab=mid}
N 300 -120 300 -70 {lab=mid}
N 300 -10 300 60 {lab=b}
N 280 -40 220 -40 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 2 0 {name=Cc
W=\{\{Cc.w\}\}
L=\{\{Cc.l\}\}
MF=\{\{Cc.m\}\}
model=cap_mim_m3_1
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -40 0 0 {name=Rz
L=\{\{Rz.l\}\}
mult=\{\{Rz.m\}\}
model=res_high_po_0p69
spiceprefix=X
}
C {iopin.sym} 300 -280 3 0 {name=p1 lab=a}
C {iopin.sym} 300 60 1 0 {name=p2 lab=b}
C {iopin.sym} 220 -40 2 0 {name=p3 lab=vss}
C {lab_pin.sym} 300 -120 0 0 {name=l1 sig_type=std_logic lab=mid}
