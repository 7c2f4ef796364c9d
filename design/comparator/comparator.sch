v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Sizes are placeholders that artsize.netlist fills from sizes.json} -500 -1300 0 0 0.4 0.4 {}
T {triode devices: input and reference, IN+ side and IN- side} -200 -1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -200 -1000 0 0 {name=M1
W=\{\{M1.w\}\}
L=\{\{M1.l\}\}
nf=\{\{M1.nf\}\}
mult=\{\{M1.m\}\}
model=nfet_03v3_nvt
spiceprefix=X
}
N -180 -1030 -180 -1050 {lab=sp}
C {lab_pin.sym} -180 -1050 3 0 {name=l1 sig_type=std_logic lab=sp}
N -180 -970 -180 -950 {lab=ft}
C {lab_pin.sym} -180 -950 1 0 {name=l2 sig_type=std_logic lab=ft}
N -220 -1000 -240 -1000 {lab=inp}
C {lab_pin.sym} -240 -1000 0 0 {name=l3 sig_type=std_logic lab=inp}
N -180 -1000 -160 -1000 {lab=vss}
C {lab_pin.sym} -160 -1000 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -1000 0 0 {name=M2
W=\{\{M2.w\}\}
L=\{\{M2.l\}\}
nf=\{\{M2.nf\}\}
mult=\{\{M2.m\}\}
model=nfet_03v3_nvt
spiceprefix=X
}
N 20 -1030 20 -1050 {lab=sp}
C {lab_pin.sym} 20 -1050 3 0 {name=l5 sig_type=std_logic lab=sp}
N 20 -970 20 -950 {lab=ft}
C {lab_pin.sym} 20 -950 1 0 {name=l6 sig_type=std_logic lab=ft}
N -20 -1000 -40 -1000 {lab=refn}
C {lab_pin.sym} -40 -1000 0 0 {name=l7 sig_type=std_logic lab=refn}
N 20 -1000 40 -1000 {lab=vss}
C {lab_pin.sym} 40 -1000 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -1000 0 1 {name=M4
W=\{\{M4.w\}\}
L=\{\{M4.l\}\}
nf=\{\{M4.nf\}\}
mult=\{\{M4.m\}\}
model=nfet_03v3_nvt
spiceprefix=X
}
N 280 -1030 280 -1050 {lab=sn}
C {lab_pin.sym} 280 -1050 3 0 {name=l9 sig_type=std_logic lab=sn}
N 280 -970 280 -950 {lab=ft}
C {lab_pin.sym} 280 -950 1 0 {name=l10 sig_type=std_logic lab=ft}
N 320 -1000 340 -1000 {lab=refp}
C {lab_pin.sym} 340 -1000 0 1 {name=l11 sig_type=std_logic lab=refp}
N 280 -1000 260 -1000 {lab=vss}
C {lab_pin.sym} 260 -1000 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 -1000 0 1 {name=M3
W=\{\{M3.w\}\}
L=\{\{M3.l\}\}
nf=\{\{M3.nf\}\}
mult=\{\{M3.m\}\}
model=nfet_03v3_nvt
spiceprefix=X
}
N 480 -1030 480 -1050 {lab=sn}
C {lab_pin.sym} 480 -1050 3 0 {name=l13 sig_type=std_logic lab=sn}
N 480 -970 480 -950 {lab=ft}
C {lab_pin.sym} 480 -950 1 0 {name=l14 sig_type=std_logic lab=ft}
N 520 -1000 540 -1000 {lab=inn}
C {lab_pin.sym} 540 -1000 0 1 {name=l15 sig_type=std_logic lab=inn}
N 480 -1000 460 -1000 {lab=vss}
C {lab_pin.sym} 460 -1000 0 0 {name=l16 sig_type=std_logic lab=vss}
T {branch capacitors: top plate on the triode node,
bottom plate on vss} 800 -1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -1000 0 0 {name=C1
W=\{\{C1.w\}\}
L=\{\{C1.l\}\}
MF=\{\{C1.m\}\}
model=cap_mim_m3_1
spiceprefix=X
}
N 900 -1030 900 -1050 {lab=sp}
C {lab_pin.sym} 900 -1050 3 0 {name=l17 sig_type=std_logic lab=sp}
N 900 -970 900 -950 {lab=vss}
C {lab_pin.sym} 900 -950 1 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -1000 0 0 {name=C2
W=\{\{C2.w\}\}
L=\{\{C2.l\}\}
MF=\{\{C2.m\}\}
model=cap_mim_m3_1
spiceprefix=X
}
N 1100 -1030 1100 -1050 {lab=sn}
C {lab_pin.sym} 1100 -1050 3 0 {name=l19 sig_type=std_logic lab=sn}
N 1100 -970 1100 -950 {lab=vss}
C {lab_pin.sym} 1100 -950 1 0 {name=l20 sig_type=std_logic lab=vss}
T {latch: resets, cross-coupled pair, foot switch} -200 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -600 0 0 {name=M9
W=\{\{M9.w\}\}
L=\{\{M9.l\}\}
nf=\{\{M9.nf\}\}
mult=\{\{M9.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N -180 -630 -180 -650 {lab=vdd}
C {lab_pin.sym} -180 -650 3 0 {name=l21 sig_type=std_logic lab=vdd}
N -180 -570 -180 -550 {lab=ln}
C {lab_pin.sym} -180 -550 1 0 {name=l22 sig_type=std_logic lab=ln}
N -220 -600 -240 -600 {lab=latch}
C {lab_pin.sym} -240 -600 0 0 {name=l23 sig_type=std_logic lab=latch}
N -180 -600 -160 -600 {lab=vdd}
C {lab_pin.sym} -160 -600 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M7
W=\{\{M7.w\}\}
L=\{\{M7.l\}\}
nf=\{\{M7.nf\}\}
mult=\{\{M7.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -630 20 -650 {lab=vdd}
C {lab_pin.sym} 20 -650 3 0 {name=l25 sig_type=std_logic lab=vdd}
N 20 -570 20 -550 {lab=ln}
C {lab_pin.sym} 20 -550 1 0 {name=l26 sig_type=std_logic lab=ln}
N -20 -600 -40 -600 {lab=lp}
C {lab_pin.sym} -40 -600 0 0 {name=l27 sig_type=std_logic lab=lp}
N 20 -600 40 -600 {lab=vdd}
C {lab_pin.sym} 40 -600 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 1 {name=M8
W=\{\{M8.w\}\}
L=\{\{M8.l\}\}
nf=\{\{M8.nf\}\}
mult=\{\{M8.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 -630 280 -650 {lab=vdd}
C {lab_pin.sym} 280 -650 3 0 {name=l29 sig_type=std_logic lab=vdd}
N 280 -570 280 -550 {lab=lp}
C {lab_pin.sym} 280 -550 1 0 {name=l30 sig_type=std_logic lab=lp}
N 320 -600 340 -600 {lab=ln}
C {lab_pin.sym} 340 -600 0 1 {name=l31 sig_type=std_logic lab=ln}
N 280 -600 260 -600 {lab=vdd}
C {lab_pin.sym} 260 -600 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -600 0 1 {name=M10
W=\{\{M10.w\}\}
L=\{\{M10.l\}\}
nf=\{\{M10.nf\}\}
mult=\{\{M10.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 480 -630 480 -650 {lab=vdd}
C {lab_pin.sym} 480 -650 3 0 {name=l33 sig_type=std_logic lab=vdd}
N 480 -570 480 -550 {lab=lp}
C {lab_pin.sym} 480 -550 1 0 {name=l34 sig_type=std_logic lab=lp}
N 520 -600 540 -600 {lab=latch}
C {lab_pin.sym} 540 -600 0 1 {name=l35 sig_type=std_logic lab=latch}
N 480 -600 460 -600 {lab=vdd}
C {lab_pin.sym} 460 -600 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M5
W=\{\{M5.w\}\}
L=\{\{M5.l\}\}
nf=\{\{M5.nf\}\}
mult=\{\{M5.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 -430 20 -450 {lab=ln}
C {lab_pin.sym} 20 -450 3 0 {name=l37 sig_type=std_logic lab=ln}
N 20 -370 20 -350 {lab=sp}
C {lab_pin.sym} 20 -350 1 0 {name=l38 sig_type=std_logic lab=sp}
N -20 -400 -40 -400 {lab=lp}
C {lab_pin.sym} -40 -400 0 0 {name=l39 sig_type=std_logic lab=lp}
N 20 -400 40 -400 {lab=vss}
C {lab_pin.sym} 40 -400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -400 0 1 {name=M6
W=\{\{M6.w\}\}
L=\{\{M6.l\}\}
nf=\{\{M6.nf\}\}
mult=\{\{M6.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 280 -430 280 -450 {lab=lp}
C {lab_pin.sym} 280 -450 3 0 {name=l41 sig_type=std_logic lab=lp}
N 280 -370 280 -350 {lab=sn}
C {lab_pin.sym} 280 -350 1 0 {name=l42 sig_type=std_logic lab=sn}
N 320 -400 340 -400 {lab=ln}
C {lab_pin.sym} 340 -400 0 1 {name=l43 sig_type=std_logic lab=ln}
N 280 -400 260 -400 {lab=vss}
C {lab_pin.sym} 260 -400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M11
W=\{\{M11.w\}\}
L=\{\{M11.l\}\}
nf=\{\{M11.nf\}\}
mult=\{\{M11.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 -230 20 -250 {lab=ft}
C {lab_pin.sym} 20 -250 3 0 {name=l45 sig_type=std_logic lab=ft}
N 20 -170 20 -150 {lab=vss}
C {lab_pin.sym} 20 -150 1 0 {name=l46 sig_type=std_logic lab=vss}
N -20 -200 -40 -200 {lab=latch}
C {lab_pin.sym} -40 -200 0 0 {name=l47 sig_type=std_logic lab=latch}
N 20 -200 40 -200 {lab=vss}
C {lab_pin.sym} 40 -200 0 1 {name=l48 sig_type=std_logic lab=vss}
T {output latch: two NAND gates, OUTP side and OUTN side} 800 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -600 0 0 {name=M13
W=\{\{M13.w\}\}
L=\{\{M13.l\}\}
nf=\{\{M13.nf\}\}
mult=\{\{M13.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 920 -630 920 -650 {lab=vdd}
C {lab_pin.sym} 920 -650 3 0 {name=l53 sig_type=std_logic lab=vdd}
N 920 -570 920 -550 {lab=outp}
C {lab_pin.sym} 920 -550 1 0 {name=l54 sig_type=std_logic lab=outp}
N 880 -600 860 -600 {lab=ln}
C {lab_pin.sym} 860 -600 0 0 {name=l55 sig_type=std_logic lab=ln}
N 920 -600 940 -600 {lab=vdd}
C {lab_pin.sym} 940 -600 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -600 0 0 {name=M14
W=\{\{M14.w\}\}
L=\{\{M14.l\}\}
nf=\{\{M14.nf\}\}
mult=\{\{M14.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 1120 -630 1120 -650 {lab=vdd}
C {lab_pin.sym} 1120 -650 3 0 {name=l57 sig_type=std_logic lab=vdd}
N 1120 -570 1120 -550 {lab=outp}
C {lab_pin.sym} 1120 -550 1 0 {name=l58 sig_type=std_logic lab=outp}
N 1080 -600 1060 -600 {lab=outn}
C {lab_pin.sym} 1060 -600 0 0 {name=l59 sig_type=std_logic lab=outn}
N 1120 -600 1140 -600 {lab=vdd}
C {lab_pin.sym} 1140 -600 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -400 0 0 {name=M15
W=\{\{M15.w\}\}
L=\{\{M15.l\}\}
nf=\{\{M15.nf\}\}
mult=\{\{M15.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 920 -430 920 -450 {lab=outp}
C {lab_pin.sym} 920 -450 3 0 {name=l61 sig_type=std_logic lab=outp}
N 920 -370 920 -350 {lab=qp}
C {lab_pin.sym} 920 -350 1 0 {name=l62 sig_type=std_logic lab=qp}
N 880 -400 860 -400 {lab=ln}
C {lab_pin.sym} 860 -400 0 0 {name=l63 sig_type=std_logic lab=ln}
N 920 -400 940 -400 {lab=vss}
C {lab_pin.sym} 940 -400 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=M16
W=\{\{M16.w\}\}
L=\{\{M16.l\}\}
nf=\{\{M16.nf\}\}
mult=\{\{M16.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 920 -230 920 -250 {lab=qp}
C {lab_pin.sym} 920 -250 3 0 {name=l65 sig_type=std_logic lab=qp}
N 920 -170 920 -150 {lab=vss}
C {lab_pin.sym} 920 -150 1 0 {name=l66 sig_type=std_logic lab=vss}
N 880 -200 860 -200 {lab=outn}
C {lab_pin.sym} 860 -200 0 0 {name=l67 sig_type=std_logic lab=outn}
N 920 -200 940 -200 {lab=vss}
C {lab_pin.sym} 940 -200 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -600 0 1 {name=M18
W=\{\{M18.w\}\}
L=\{\{M18.l\}\}
nf=\{\{M18.nf\}\}
mult=\{\{M18.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 1480 -630 1480 -650 {lab=vdd}
C {lab_pin.sym} 1480 -650 3 0 {name=l69 sig_type=std_logic lab=vdd}
N 1480 -570 1480 -550 {lab=outn}
C {lab_pin.sym} 1480 -550 1 0 {name=l70 sig_type=std_logic lab=outn}
N 1520 -600 1540 -600 {lab=outp}
C {lab_pin.sym} 1540 -600 0 1 {name=l71 sig_type=std_logic lab=outp}
N 1480 -600 1460 -600 {lab=vdd}
C {lab_pin.sym} 1460 -600 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -600 0 1 {name=M17
W=\{\{M17.w\}\}
L=\{\{M17.l\}\}
nf=\{\{M17.nf\}\}
mult=\{\{M17.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 1680 -630 1680 -650 {lab=vdd}
C {lab_pin.sym} 1680 -650 3 0 {name=l73 sig_type=std_logic lab=vdd}
N 1680 -570 1680 -550 {lab=outn}
C {lab_pin.sym} 1680 -550 1 0 {name=l74 sig_type=std_logic lab=outn}
N 1720 -600 1740 -600 {lab=lp}
C {lab_pin.sym} 1740 -600 0 1 {name=l75 sig_type=std_logic lab=lp}
N 1680 -600 1660 -600 {lab=vdd}
C {lab_pin.sym} 1660 -600 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -400 0 1 {name=M19
W=\{\{M19.w\}\}
L=\{\{M19.l\}\}
nf=\{\{M19.nf\}\}
mult=\{\{M19.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 1680 -430 1680 -450 {lab=outn}
C {lab_pin.sym} 1680 -450 3 0 {name=l77 sig_type=std_logic lab=outn}
N 1680 -370 1680 -350 {lab=qn}
C {lab_pin.sym} 1680 -350 1 0 {name=l78 sig_type=std_logic lab=qn}
N 1720 -400 1740 -400 {lab=lp}
C {lab_pin.sym} 1740 -400 0 1 {name=l79 sig_type=std_logic lab=lp}
N 1680 -400 1660 -400 {lab=vss}
C {lab_pin.sym} 1660 -400 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -200 0 1 {name=M20
W=\{\{M20.w\}\}
L=\{\{M20.l\}\}
nf=\{\{M20.nf\}\}
mult=\{\{M20.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 1680 -230 1680 -250 {lab=qn}
C {lab_pin.sym} 1680 -250 3 0 {name=l81 sig_type=std_logic lab=qn}
N 1680 -170 1680 -150 {lab=vss}
C {lab_pin.sym} 1680 -150 1 0 {name=l82 sig_type=std_logic lab=vss}
N 1720 -200 1740 -200 {lab=outp}
C {lab_pin.sym} 1740 -200 0 1 {name=l83 sig_type=std_logic lab=outp}
N 1680 -200 1660 -200 {lab=vss}
C {lab_pin.sym} 1660 -200 0 0 {name=l84 sig_type=std_logic lab=vss}
C {ipin.sym} -500 -1100 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -1060 0 0 {name=p2 lab=inn}
C {ipin.sym} -500 -1020 0 0 {name=p3 lab=refp}
C {ipin.sym} -500 -980 0 0 {name=p4 lab=refn}
C {ipin.sym} -500 -940 0 0 {name=p5 lab=latch}
C {opin.sym} -500 -900 0 0 {name=p6 lab=outp}
C {opin.sym} -500 -860 0 0 {name=p7 lab=outn}
C {iopin.sym} -500 -820 0 0 {name=p8 lab=vdd}
C {iopin.sym} -500 -780 0 0 {name=p9 lab=vss}
