v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Sizes are placeholders that artsize.netlist fills from sizes.json} -200 -1300 0 0 0.4 0.4 {}
T {bias: beta multiplier, cascode bias replicas, second-stage source bias, start-up} -200 -1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -1000 0 0 {name=MB3
W=\{\{MB3.w\}\}
L=\{\{MB3.l\}\}
nf=\{\{MB3.nf\}\}
mult=\{\{MB3.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N -180 -1030 -180 -1050 {lab=vdd}
C {lab_pin.sym} -180 -1050 3 0 {name=l1 sig_type=std_logic lab=vdd}
N -180 -970 -180 -950 {lab=va}
C {lab_pin.sym} -180 -950 1 0 {name=l2 sig_type=std_logic lab=va}
N -220 -1000 -240 -1000 {lab=vp}
C {lab_pin.sym} -240 -1000 0 0 {name=l3 sig_type=std_logic lab=vp}
N -180 -1000 -160 -1000 {lab=vdd}
C {lab_pin.sym} -160 -1000 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1000 0 0 {name=MB4
W=\{\{MB4.w\}\}
L=\{\{MB4.l\}\}
nf=\{\{MB4.nf\}\}
mult=\{\{MB4.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -1030 20 -1050 {lab=vdd}
C {lab_pin.sym} 20 -1050 3 0 {name=l5 sig_type=std_logic lab=vdd}
N 20 -970 20 -950 {lab=vp}
C {lab_pin.sym} 20 -950 1 0 {name=l6 sig_type=std_logic lab=vp}
N -20 -1000 -40 -1000 {lab=vp}
C {lab_pin.sym} -40 -1000 0 0 {name=l7 sig_type=std_logic lab=vp}
N 20 -1000 40 -1000 {lab=vdd}
C {lab_pin.sym} 40 -1000 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -800 0 0 {name=MB1
W=\{\{MB1.w\}\}
L=\{\{MB1.l\}\}
nf=\{\{MB1.nf\}\}
mult=\{\{MB1.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N -180 -830 -180 -850 {lab=va}
C {lab_pin.sym} -180 -850 3 0 {name=l9 sig_type=std_logic lab=va}
N -180 -770 -180 -750 {lab=vss}
C {lab_pin.sym} -180 -750 1 0 {name=l10 sig_type=std_logic lab=vss}
N -220 -800 -240 -800 {lab=va}
C {lab_pin.sym} -240 -800 0 0 {name=l11 sig_type=std_logic lab=va}
N -180 -800 -160 -800 {lab=vss}
C {lab_pin.sym} -160 -800 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -800 0 0 {name=MB2
W=\{\{MB2.w\}\}
L=\{\{MB2.l\}\}
nf=\{\{MB2.nf\}\}
mult=\{\{MB2.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 -830 20 -850 {lab=vp}
C {lab_pin.sym} 20 -850 3 0 {name=l13 sig_type=std_logic lab=vp}
N 20 -770 20 -750 {lab=vr}
C {lab_pin.sym} 20 -750 1 0 {name=l14 sig_type=std_logic lab=vr}
N -20 -800 -40 -800 {lab=va}
C {lab_pin.sym} -40 -800 0 0 {name=l15 sig_type=std_logic lab=va}
N 20 -800 40 -800 {lab=vss}
C {lab_pin.sym} 40 -800 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 20 -640 0 0 {name=RB
L=\{\{RB.l\}\}
mult=\{\{RB.m\}\}
model=res_high_po_0p69
spiceprefix=X
}
N 20 -670 20 -690 {lab=vr}
C {lab_pin.sym} 20 -690 3 0 {name=l17 sig_type=std_logic lab=vr}
N 20 -610 20 -590 {lab=vss}
C {lab_pin.sym} 20 -590 1 0 {name=l18 sig_type=std_logic lab=vss}
N 0 -640 -20 -640 {lab=vss}
C {lab_pin.sym} -20 -640 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -1000 0 0 {name=RU
L=\{\{RU.l\}\}
mult=\{\{RU.m\}\}
model=res_xhigh_po_0p35
spiceprefix=X
}
N 200 -1030 200 -1050 {lab=vdd}
C {lab_pin.sym} 200 -1050 3 0 {name=l20 sig_type=std_logic lab=vdd}
N 200 -970 200 -950 {lab=su}
C {lab_pin.sym} 200 -950 1 0 {name=l21 sig_type=std_logic lab=su}
N 180 -1000 160 -1000 {lab=vss}
C {lab_pin.sym} 160 -1000 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -800 0 0 {name=MS1
W=\{\{MS1.w\}\}
L=\{\{MS1.l\}\}
nf=\{\{MS1.nf\}\}
mult=\{\{MS1.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 200 -830 200 -850 {lab=su}
C {lab_pin.sym} 200 -850 3 0 {name=l23 sig_type=std_logic lab=su}
N 200 -770 200 -750 {lab=vss}
C {lab_pin.sym} 200 -750 1 0 {name=l24 sig_type=std_logic lab=vss}
N 160 -800 140 -800 {lab=va}
C {lab_pin.sym} 140 -800 0 0 {name=l25 sig_type=std_logic lab=va}
N 200 -800 220 -800 {lab=vss}
C {lab_pin.sym} 220 -800 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -800 0 0 {name=MS2
W=\{\{MS2.w\}\}
L=\{\{MS2.l\}\}
nf=\{\{MS2.nf\}\}
mult=\{\{MS2.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 400 -830 400 -850 {lab=vp}
C {lab_pin.sym} 400 -850 3 0 {name=l27 sig_type=std_logic lab=vp}
N 400 -770 400 -750 {lab=vss}
C {lab_pin.sym} 400 -750 1 0 {name=l28 sig_type=std_logic lab=vss}
N 360 -800 340 -800 {lab=su}
C {lab_pin.sym} 340 -800 0 0 {name=l29 sig_type=std_logic lab=su}
N 400 -800 420 -800 {lab=vss}
C {lab_pin.sym} 420 -800 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -400 0 0 {name=MB6
W=\{\{MB6.w\}\}
L=\{\{MB6.l\}\}
nf=\{\{MB6.nf\}\}
mult=\{\{MB6.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N -180 -430 -180 -450 {lab=vdd}
C {lab_pin.sym} -180 -450 3 0 {name=l31 sig_type=std_logic lab=vdd}
N -180 -370 -180 -350 {lab=zp}
C {lab_pin.sym} -180 -350 1 0 {name=l32 sig_type=std_logic lab=zp}
N -220 -400 -240 -400 {lab=vbpc}
C {lab_pin.sym} -240 -400 0 0 {name=l33 sig_type=std_logic lab=vbpc}
N -180 -400 -160 -400 {lab=vdd}
C {lab_pin.sym} -160 -400 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -240 0 0 {name=MB7
W=\{\{MB7.w\}\}
L=\{\{MB7.l\}\}
nf=\{\{MB7.nf\}\}
mult=\{\{MB7.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N -180 -270 -180 -290 {lab=zp}
C {lab_pin.sym} -180 -290 3 0 {name=l35 sig_type=std_logic lab=zp}
N -180 -210 -180 -190 {lab=vbpc}
C {lab_pin.sym} -180 -190 1 0 {name=l36 sig_type=std_logic lab=vbpc}
N -220 -240 -240 -240 {lab=vbpc}
C {lab_pin.sym} -240 -240 0 0 {name=l37 sig_type=std_logic lab=vbpc}
N -180 -240 -160 -240 {lab=vdd}
C {lab_pin.sym} -160 -240 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -80 0 0 {name=MB5
W=\{\{MB5.w\}\}
L=\{\{MB5.l\}\}
nf=\{\{MB5.nf\}\}
mult=\{\{MB5.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N -180 -110 -180 -130 {lab=vbpc}
C {lab_pin.sym} -180 -130 3 0 {name=l39 sig_type=std_logic lab=vbpc}
N -180 -50 -180 -30 {lab=vss}
C {lab_pin.sym} -180 -30 1 0 {name=l40 sig_type=std_logic lab=vss}
N -220 -80 -240 -80 {lab=va}
C {lab_pin.sym} -240 -80 0 0 {name=l41 sig_type=std_logic lab=va}
N -180 -80 -160 -80 {lab=vss}
C {lab_pin.sym} -160 -80 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MB8
W=\{\{MB8.w\}\}
L=\{\{MB8.l\}\}
nf=\{\{MB8.nf\}\}
mult=\{\{MB8.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 -430 20 -450 {lab=vdd}
C {lab_pin.sym} 20 -450 3 0 {name=l43 sig_type=std_logic lab=vdd}
N 20 -370 20 -350 {lab=vbnc}
C {lab_pin.sym} 20 -350 1 0 {name=l44 sig_type=std_logic lab=vbnc}
N -20 -400 -40 -400 {lab=vp}
C {lab_pin.sym} -40 -400 0 0 {name=l45 sig_type=std_logic lab=vp}
N 20 -400 40 -400 {lab=vdd}
C {lab_pin.sym} 40 -400 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -240 0 0 {name=MB9
W=\{\{MB9.w\}\}
L=\{\{MB9.l\}\}
nf=\{\{MB9.nf\}\}
mult=\{\{MB9.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 -270 20 -290 {lab=vbnc}
C {lab_pin.sym} 20 -290 3 0 {name=l47 sig_type=std_logic lab=vbnc}
N 20 -210 20 -190 {lab=zn}
C {lab_pin.sym} 20 -190 1 0 {name=l48 sig_type=std_logic lab=zn}
N -20 -240 -40 -240 {lab=vbnc}
C {lab_pin.sym} -40 -240 0 0 {name=l49 sig_type=std_logic lab=vbnc}
N 20 -240 40 -240 {lab=vss}
C {lab_pin.sym} 40 -240 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=MB10
W=\{\{MB10.w\}\}
L=\{\{MB10.l\}\}
nf=\{\{MB10.nf\}\}
mult=\{\{MB10.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 -110 20 -130 {lab=zn}
C {lab_pin.sym} 20 -130 3 0 {name=l51 sig_type=std_logic lab=zn}
N 20 -50 20 -30 {lab=vss}
C {lab_pin.sym} 20 -30 1 0 {name=l52 sig_type=std_logic lab=vss}
N -20 -80 -40 -80 {lab=vbnc}
C {lab_pin.sym} -40 -80 0 0 {name=l53 sig_type=std_logic lab=vbnc}
N 20 -80 40 -80 {lab=vss}
C {lab_pin.sym} 40 -80 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=MB12
W=\{\{MB12.w\}\}
L=\{\{MB12.l\}\}
nf=\{\{MB12.nf\}\}
mult=\{\{MB12.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -430 220 -450 {lab=vdd}
C {lab_pin.sym} 220 -450 3 0 {name=l55 sig_type=std_logic lab=vdd}
N 220 -370 220 -350 {lab=vpo}
C {lab_pin.sym} 220 -350 1 0 {name=l56 sig_type=std_logic lab=vpo}
N 180 -400 160 -400 {lab=vpo}
C {lab_pin.sym} 160 -400 0 0 {name=l57 sig_type=std_logic lab=vpo}
N 220 -400 240 -400 {lab=vdd}
C {lab_pin.sym} 240 -400 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -80 0 0 {name=MB11
W=\{\{MB11.w\}\}
L=\{\{MB11.l\}\}
nf=\{\{MB11.nf\}\}
mult=\{\{MB11.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 -110 220 -130 {lab=vpo}
C {lab_pin.sym} 220 -130 3 0 {name=l59 sig_type=std_logic lab=vpo}
N 220 -50 220 -30 {lab=vss}
C {lab_pin.sym} 220 -30 1 0 {name=l60 sig_type=std_logic lab=vss}
N 180 -80 160 -80 {lab=va}
C {lab_pin.sym} 160 -80 0 0 {name=l61 sig_type=std_logic lab=va}
N 220 -80 240 -80 {lab=vss}
C {lab_pin.sym} 240 -80 0 1 {name=l62 sig_type=std_logic lab=vss}
T {folded-cascode first stage and class-A second stage} 600 -1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -1000 0 0 {name=M4
W=\{\{M4.w\}\}
L=\{\{M4.l\}\}
nf=\{\{M4.nf\}\}
mult=\{\{M4.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 720 -1030 720 -1050 {lab=vdd}
C {lab_pin.sym} 720 -1050 3 0 {name=l63 sig_type=std_logic lab=vdd}
N 720 -970 720 -950 {lab=foldp}
C {lab_pin.sym} 720 -950 1 0 {name=l64 sig_type=std_logic lab=foldp}
N 680 -1000 660 -1000 {lab=vp}
C {lab_pin.sym} 660 -1000 0 0 {name=l65 sig_type=std_logic lab=vp}
N 720 -1000 740 -1000 {lab=vdd}
C {lab_pin.sym} 740 -1000 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -840 0 0 {name=M6
W=\{\{M6.w\}\}
L=\{\{M6.l\}\}
nf=\{\{M6.nf\}\}
mult=\{\{M6.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 720 -870 720 -890 {lab=foldp}
C {lab_pin.sym} 720 -890 3 0 {name=l67 sig_type=std_logic lab=foldp}
N 720 -810 720 -790 {lab=o1p}
C {lab_pin.sym} 720 -790 1 0 {name=l68 sig_type=std_logic lab=o1p}
N 680 -840 660 -840 {lab=vbpc}
C {lab_pin.sym} 660 -840 0 0 {name=l69 sig_type=std_logic lab=vbpc}
N 720 -840 740 -840 {lab=vdd}
C {lab_pin.sym} 740 -840 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -680 0 0 {name=M8
W=\{\{M8.w\}\}
L=\{\{M8.l\}\}
nf=\{\{M8.nf\}\}
mult=\{\{M8.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 720 -710 720 -730 {lab=o1p}
C {lab_pin.sym} 720 -730 3 0 {name=l71 sig_type=std_logic lab=o1p}
N 720 -650 720 -630 {lab=yp}
C {lab_pin.sym} 720 -630 1 0 {name=l72 sig_type=std_logic lab=yp}
N 680 -680 660 -680 {lab=vbnc}
C {lab_pin.sym} 660 -680 0 0 {name=l73 sig_type=std_logic lab=vbnc}
N 720 -680 740 -680 {lab=vss}
C {lab_pin.sym} 740 -680 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -520 0 0 {name=M10
W=\{\{M10.w\}\}
L=\{\{M10.l\}\}
nf=\{\{M10.nf\}\}
mult=\{\{M10.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 720 -550 720 -570 {lab=yp}
C {lab_pin.sym} 720 -570 3 0 {name=l75 sig_type=std_logic lab=yp}
N 720 -490 720 -470 {lab=vss}
C {lab_pin.sym} 720 -470 1 0 {name=l76 sig_type=std_logic lab=vss}
N 680 -520 660 -520 {lab=vcmfb}
C {lab_pin.sym} 660 -520 0 0 {name=l77 sig_type=std_logic lab=vcmfb}
N 720 -520 740 -520 {lab=vss}
C {lab_pin.sym} 740 -520 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -1000 0 0 {name=M14
W=\{\{M14.w\}\}
L=\{\{M14.l\}\}
nf=\{\{M14.nf\}\}
mult=\{\{M14.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 470 -1030 470 -1050 {lab=vdd}
C {lab_pin.sym} 470 -1050 3 0 {name=l79 sig_type=std_logic lab=vdd}
N 470 -970 470 -950 {lab=outp}
C {lab_pin.sym} 470 -950 1 0 {name=l80 sig_type=std_logic lab=outp}
N 430 -1000 410 -1000 {lab=vpo}
C {lab_pin.sym} 410 -1000 0 0 {name=l81 sig_type=std_logic lab=vpo}
N 470 -1000 490 -1000 {lab=vdd}
C {lab_pin.sym} 490 -1000 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 -520 0 0 {name=M12
W=\{\{M12.w\}\}
L=\{\{M12.l\}\}
nf=\{\{M12.nf\}\}
mult=\{\{M12.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 470 -550 470 -570 {lab=outp}
C {lab_pin.sym} 470 -570 3 0 {name=l83 sig_type=std_logic lab=outp}
N 470 -490 470 -470 {lab=vss}
C {lab_pin.sym} 470 -470 1 0 {name=l84 sig_type=std_logic lab=vss}
N 430 -520 410 -520 {lab=o1p}
C {lab_pin.sym} 410 -520 0 0 {name=l85 sig_type=std_logic lab=o1p}
N 470 -520 490 -520 {lab=vss}
C {lab_pin.sym} 490 -520 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -1000 0 1 {name=M5
W=\{\{M5.w\}\}
L=\{\{M5.l\}\}
nf=\{\{M5.nf\}\}
mult=\{\{M5.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 1480 -1030 1480 -1050 {lab=vdd}
C {lab_pin.sym} 1480 -1050 3 0 {name=l87 sig_type=std_logic lab=vdd}
N 1480 -970 1480 -950 {lab=foldn}
C {lab_pin.sym} 1480 -950 1 0 {name=l88 sig_type=std_logic lab=foldn}
N 1520 -1000 1540 -1000 {lab=vp}
C {lab_pin.sym} 1540 -1000 0 1 {name=l89 sig_type=std_logic lab=vp}
N 1480 -1000 1460 -1000 {lab=vdd}
C {lab_pin.sym} 1460 -1000 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -840 0 1 {name=M7
W=\{\{M7.w\}\}
L=\{\{M7.l\}\}
nf=\{\{M7.nf\}\}
mult=\{\{M7.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 1480 -870 1480 -890 {lab=foldn}
C {lab_pin.sym} 1480 -890 3 0 {name=l91 sig_type=std_logic lab=foldn}
N 1480 -810 1480 -790 {lab=o1n}
C {lab_pin.sym} 1480 -790 1 0 {name=l92 sig_type=std_logic lab=o1n}
N 1520 -840 1540 -840 {lab=vbpc}
C {lab_pin.sym} 1540 -840 0 1 {name=l93 sig_type=std_logic lab=vbpc}
N 1480 -840 1460 -840 {lab=vdd}
C {lab_pin.sym} 1460 -840 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -680 0 1 {name=M9
W=\{\{M9.w\}\}
L=\{\{M9.l\}\}
nf=\{\{M9.nf\}\}
mult=\{\{M9.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 1480 -710 1480 -730 {lab=o1n}
C {lab_pin.sym} 1480 -730 3 0 {name=l95 sig_type=std_logic lab=o1n}
N 1480 -650 1480 -630 {lab=yn}
C {lab_pin.sym} 1480 -630 1 0 {name=l96 sig_type=std_logic lab=yn}
N 1520 -680 1540 -680 {lab=vbnc}
C {lab_pin.sym} 1540 -680 0 1 {name=l97 sig_type=std_logic lab=vbnc}
N 1480 -680 1460 -680 {lab=vss}
C {lab_pin.sym} 1460 -680 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -520 0 1 {name=M11
W=\{\{M11.w\}\}
L=\{\{M11.l\}\}
nf=\{\{M11.nf\}\}
mult=\{\{M11.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 1480 -550 1480 -570 {lab=yn}
C {lab_pin.sym} 1480 -570 3 0 {name=l99 sig_type=std_logic lab=yn}
N 1480 -490 1480 -470 {lab=vss}
C {lab_pin.sym} 1480 -470 1 0 {name=l100 sig_type=std_logic lab=vss}
N 1520 -520 1540 -520 {lab=vcmfb}
C {lab_pin.sym} 1540 -520 0 1 {name=l101 sig_type=std_logic lab=vcmfb}
N 1480 -520 1460 -520 {lab=vss}
C {lab_pin.sym} 1460 -520 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 -1000 0 1 {name=M15
W=\{\{M15.w\}\}
L=\{\{M15.l\}\}
nf=\{\{M15.nf\}\}
mult=\{\{M15.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 1730 -1030 1730 -1050 {lab=vdd}
C {lab_pin.sym} 1730 -1050 3 0 {name=l103 sig_type=std_logic lab=vdd}
N 1730 -970 1730 -950 {lab=outn}
C {lab_pin.sym} 1730 -950 1 0 {name=l104 sig_type=std_logic lab=outn}
N 1770 -1000 1790 -1000 {lab=vpo}
C {lab_pin.sym} 1790 -1000 0 1 {name=l105 sig_type=std_logic lab=vpo}
N 1730 -1000 1710 -1000 {lab=vdd}
C {lab_pin.sym} 1710 -1000 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 -520 0 1 {name=M13
W=\{\{M13.w\}\}
L=\{\{M13.l\}\}
nf=\{\{M13.nf\}\}
mult=\{\{M13.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 1730 -550 1730 -570 {lab=outn}
C {lab_pin.sym} 1730 -570 3 0 {name=l107 sig_type=std_logic lab=outn}
N 1730 -490 1730 -470 {lab=vss}
C {lab_pin.sym} 1730 -470 1 0 {name=l108 sig_type=std_logic lab=vss}
N 1770 -520 1790 -520 {lab=o1n}
C {lab_pin.sym} 1790 -520 0 1 {name=l109 sig_type=std_logic lab=o1n}
N 1730 -520 1710 -520 {lab=vss}
C {lab_pin.sym} 1710 -520 0 0 {name=l110 sig_type=std_logic lab=vss}
C {ota_input_pair.sym} 1100 -300 0 0 {name=xpair}
N 1020 -340 980 -340 {lab=inp}
C {lab_pin.sym} 980 -340 0 0 {name=l111 sig_type=std_logic lab=inp}
N 1020 -320 980 -320 {lab=inn}
C {lab_pin.sym} 980 -320 0 0 {name=l112 sig_type=std_logic lab=inn}
N 1180 -340 1220 -340 {lab=foldn}
C {lab_pin.sym} 1220 -340 0 1 {name=l113 sig_type=std_logic lab=foldn}
N 1180 -320 1220 -320 {lab=foldp}
C {lab_pin.sym} 1220 -320 0 1 {name=l114 sig_type=std_logic lab=foldp}
N 1100 -220 1100 -180 {lab=tail}
C {lab_pin.sym} 1100 -180 1 0 {name=l115 sig_type=std_logic lab=tail}
N 1020 -260 980 -260 {lab=vss}
C {lab_pin.sym} 980 -260 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -80 0 0 {name=M3
W=\{\{M3.w\}\}
L=\{\{M3.l\}\}
nf=\{\{M3.nf\}\}
mult=\{\{M3.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 1100 -110 1100 -130 {lab=tail}
C {lab_pin.sym} 1100 -130 3 0 {name=l117 sig_type=std_logic lab=tail}
N 1100 -50 1100 -30 {lab=vss}
C {lab_pin.sym} 1100 -30 1 0 {name=l118 sig_type=std_logic lab=vss}
N 1060 -80 1040 -80 {lab=va}
C {lab_pin.sym} 1040 -80 0 0 {name=l119 sig_type=std_logic lab=va}
N 1100 -80 1120 -80 {lab=vss}
C {lab_pin.sym} 1120 -80 0 1 {name=l120 sig_type=std_logic lab=vss}
C {ota_compensation.sym} 700 -300 0 0 {name=xcompp}
N 640 -320 600 -320 {lab=outp}
C {lab_pin.sym} 600 -320 0 0 {name=l121 sig_type=std_logic lab=outp}
N 760 -320 800 -320 {lab=o1p}
C {lab_pin.sym} 800 -320 0 1 {name=l122 sig_type=std_logic lab=o1p}
N 700 -240 700 -200 {lab=vss}
C {lab_pin.sym} 700 -200 1 0 {name=l123 sig_type=std_logic lab=vss}
C {ota_compensation.sym} 1500 -300 0 0 {name=xcompn}
N 1440 -320 1400 -320 {lab=outn}
C {lab_pin.sym} 1400 -320 0 0 {name=l124 sig_type=std_logic lab=outn}
N 1560 -320 1600 -320 {lab=o1n}
C {lab_pin.sym} 1600 -320 0 1 {name=l125 sig_type=std_logic lab=o1n}
N 1500 -240 1500 -200 {lab=vss}
C {lab_pin.sym} 1500 -200 1 0 {name=l126 sig_type=std_logic lab=vss}
T {common-mode feedback: RC sense, native pair, folded PMOS loads into NMOS diodes} 2000 -1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 -1000 0 0 {name=RS1
L=\{\{RS1.l\}\}
mult=\{\{RS1.m\}\}
model=res_xhigh_po_0p35
spiceprefix=X
}
N 2100 -1030 2100 -1050 {lab=outp}
C {lab_pin.sym} 2100 -1050 3 0 {name=l127 sig_type=std_logic lab=outp}
N 2100 -970 2100 -950 {lab=sense}
C {lab_pin.sym} 2100 -950 1 0 {name=l128 sig_type=std_logic lab=sense}
N 2080 -1000 2060 -1000 {lab=vss}
C {lab_pin.sym} 2060 -1000 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2260 -1000 0 0 {name=RS2
L=\{\{RS2.l\}\}
mult=\{\{RS2.m\}\}
model=res_xhigh_po_0p35
spiceprefix=X
}
N 2260 -1030 2260 -1050 {lab=outn}
C {lab_pin.sym} 2260 -1050 3 0 {name=l130 sig_type=std_logic lab=outn}
N 2260 -970 2260 -950 {lab=sense}
C {lab_pin.sym} 2260 -950 1 0 {name=l131 sig_type=std_logic lab=sense}
N 2240 -1000 2220 -1000 {lab=vss}
C {lab_pin.sym} 2220 -1000 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 -1000 0 0 {name=CS1
W=\{\{CS1.w\}\}
L=\{\{CS1.l\}\}
MF=\{\{CS1.m\}\}
model=cap_mim_m3_1
spiceprefix=X
}
N 2420 -1030 2420 -1050 {lab=sense}
C {lab_pin.sym} 2420 -1050 3 0 {name=l133 sig_type=std_logic lab=sense}
N 2420 -970 2420 -950 {lab=outp}
C {lab_pin.sym} 2420 -950 1 0 {name=l134 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 -1000 0 0 {name=CS2
W=\{\{CS2.w\}\}
L=\{\{CS2.l\}\}
MF=\{\{CS2.m\}\}
model=cap_mim_m3_1
spiceprefix=X
}
N 2540 -1030 2540 -1050 {lab=sense}
C {lab_pin.sym} 2540 -1050 3 0 {name=l135 sig_type=std_logic lab=sense}
N 2540 -970 2540 -950 {lab=outn}
C {lab_pin.sym} 2540 -950 1 0 {name=l136 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 -1000 0 0 {name=MC4
W=\{\{MC4.w\}\}
L=\{\{MC4.l\}\}
nf=\{\{MC4.nf\}\}
mult=\{\{MC4.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 2760 -1030 2760 -1050 {lab=vdd}
C {lab_pin.sym} 2760 -1050 3 0 {name=l137 sig_type=std_logic lab=vdd}
N 2760 -970 2760 -950 {lab=cmd1}
C {lab_pin.sym} 2760 -950 1 0 {name=l138 sig_type=std_logic lab=cmd1}
N 2720 -1000 2700 -1000 {lab=vp}
C {lab_pin.sym} 2700 -1000 0 0 {name=l139 sig_type=std_logic lab=vp}
N 2760 -1000 2780 -1000 {lab=vdd}
C {lab_pin.sym} 2780 -1000 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 -1000 0 1 {name=MC5
W=\{\{MC5.w\}\}
L=\{\{MC5.l\}\}
nf=\{\{MC5.nf\}\}
mult=\{\{MC5.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 3120 -1030 3120 -1050 {lab=vdd}
C {lab_pin.sym} 3120 -1050 3 0 {name=l141 sig_type=std_logic lab=vdd}
N 3120 -970 3120 -950 {lab=cmd2}
C {lab_pin.sym} 3120 -950 1 0 {name=l142 sig_type=std_logic lab=cmd2}
N 3160 -1000 3180 -1000 {lab=vp}
C {lab_pin.sym} 3180 -1000 0 1 {name=l143 sig_type=std_logic lab=vp}
N 3120 -1000 3100 -1000 {lab=vdd}
C {lab_pin.sym} 3100 -1000 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 -840 0 0 {name=MC6
W=\{\{MC6.w\}\}
L=\{\{MC6.l\}\}
nf=\{\{MC6.nf\}\}
mult=\{\{MC6.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 2760 -870 2760 -890 {lab=cmd1}
C {lab_pin.sym} 2760 -890 3 0 {name=l145 sig_type=std_logic lab=cmd1}
N 2760 -810 2760 -790 {lab=vcmfb}
C {lab_pin.sym} 2760 -790 1 0 {name=l146 sig_type=std_logic lab=vcmfb}
N 2720 -840 2700 -840 {lab=vbpc}
C {lab_pin.sym} 2700 -840 0 0 {name=l147 sig_type=std_logic lab=vbpc}
N 2760 -840 2780 -840 {lab=vdd}
C {lab_pin.sym} 2780 -840 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 -840 0 1 {name=MC7
W=\{\{MC7.w\}\}
L=\{\{MC7.l\}\}
nf=\{\{MC7.nf\}\}
mult=\{\{MC7.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 3120 -870 3120 -890 {lab=cmd2}
C {lab_pin.sym} 3120 -890 3 0 {name=l149 sig_type=std_logic lab=cmd2}
N 3120 -810 3120 -790 {lab=vcmfb2}
C {lab_pin.sym} 3120 -790 1 0 {name=l150 sig_type=std_logic lab=vcmfb2}
N 3160 -840 3180 -840 {lab=vbpc}
C {lab_pin.sym} 3180 -840 0 1 {name=l151 sig_type=std_logic lab=vbpc}
N 3120 -840 3100 -840 {lab=vdd}
C {lab_pin.sym} 3100 -840 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 -680 0 0 {name=MC8
W=\{\{MC8.w\}\}
L=\{\{MC8.l\}\}
nf=\{\{MC8.nf\}\}
mult=\{\{MC8.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 2760 -710 2760 -730 {lab=vcmfb}
C {lab_pin.sym} 2760 -730 3 0 {name=l153 sig_type=std_logic lab=vcmfb}
N 2760 -650 2760 -630 {lab=vss}
C {lab_pin.sym} 2760 -630 1 0 {name=l154 sig_type=std_logic lab=vss}
N 2720 -680 2700 -680 {lab=vcmfb}
C {lab_pin.sym} 2700 -680 0 0 {name=l155 sig_type=std_logic lab=vcmfb}
N 2760 -680 2780 -680 {lab=vss}
C {lab_pin.sym} 2780 -680 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3140 -680 0 1 {name=MC9
W=\{\{MC9.w\}\}
L=\{\{MC9.l\}\}
nf=\{\{MC9.nf\}\}
mult=\{\{MC9.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 3120 -710 3120 -730 {lab=vcmfb2}
C {lab_pin.sym} 3120 -730 3 0 {name=l157 sig_type=std_logic lab=vcmfb2}
N 3120 -650 3120 -630 {lab=vss}
C {lab_pin.sym} 3120 -630 1 0 {name=l158 sig_type=std_logic lab=vss}
N 3160 -680 3180 -680 {lab=vcmfb2}
C {lab_pin.sym} 3180 -680 0 1 {name=l159 sig_type=std_logic lab=vcmfb2}
N 3120 -680 3100 -680 {lab=vss}
C {lab_pin.sym} 3100 -680 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2860 -420 0 0 {name=MC1
W=\{\{MC1.w\}\}
L=\{\{MC1.l\}\}
nf=\{\{MC1.nf\}\}
mult=\{\{MC1.m\}\}
model=nfet_03v3_nvt
spiceprefix=X
}
N 2880 -450 2880 -470 {lab=cmd1}
C {lab_pin.sym} 2880 -470 3 0 {name=l161 sig_type=std_logic lab=cmd1}
N 2880 -390 2880 -370 {lab=cms}
C {lab_pin.sym} 2880 -370 1 0 {name=l162 sig_type=std_logic lab=cms}
N 2840 -420 2820 -420 {lab=sense}
C {lab_pin.sym} 2820 -420 0 0 {name=l163 sig_type=std_logic lab=sense}
N 2880 -420 2900 -420 {lab=vss}
C {lab_pin.sym} 2900 -420 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3020 -420 0 1 {name=MC2
W=\{\{MC2.w\}\}
L=\{\{MC2.l\}\}
nf=\{\{MC2.nf\}\}
mult=\{\{MC2.m\}\}
model=nfet_03v3_nvt
spiceprefix=X
}
N 3000 -450 3000 -470 {lab=cmd2}
C {lab_pin.sym} 3000 -470 3 0 {name=l165 sig_type=std_logic lab=cmd2}
N 3000 -390 3000 -370 {lab=cms}
C {lab_pin.sym} 3000 -370 1 0 {name=l166 sig_type=std_logic lab=cms}
N 3040 -420 3060 -420 {lab=vcmo}
C {lab_pin.sym} 3060 -420 0 1 {name=l167 sig_type=std_logic lab=vcmo}
N 3000 -420 2980 -420 {lab=vss}
C {lab_pin.sym} 2980 -420 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -240 0 0 {name=MC3
W=\{\{MC3.w\}\}
L=\{\{MC3.l\}\}
nf=\{\{MC3.nf\}\}
mult=\{\{MC3.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 2940 -270 2940 -290 {lab=cms}
C {lab_pin.sym} 2940 -290 3 0 {name=l169 sig_type=std_logic lab=cms}
N 2940 -210 2940 -190 {lab=vss}
C {lab_pin.sym} 2940 -190 1 0 {name=l170 sig_type=std_logic lab=vss}
N 2900 -240 2880 -240 {lab=va}
C {lab_pin.sym} 2880 -240 0 0 {name=l171 sig_type=std_logic lab=va}
N 2940 -240 2960 -240 {lab=vss}
C {lab_pin.sym} 2960 -240 0 1 {name=l172 sig_type=std_logic lab=vss}
T {phase-1 reset: outputs together, first-stage outputs together} 2000 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 100 0 0 {name=MR1N
W=\{\{MR1N.w\}\}
L=\{\{MR1N.l\}\}
nf=\{\{MR1N.nf\}\}
mult=\{\{MR1N.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 2120 70 2120 50 {lab=outp}
C {lab_pin.sym} 2120 50 3 0 {name=l173 sig_type=std_logic lab=outp}
N 2120 130 2120 150 {lab=outn}
C {lab_pin.sym} 2120 150 1 0 {name=l174 sig_type=std_logic lab=outn}
N 2080 100 2060 100 {lab=ph1}
C {lab_pin.sym} 2060 100 0 0 {name=l175 sig_type=std_logic lab=ph1}
N 2120 100 2140 100 {lab=vss}
C {lab_pin.sym} 2140 100 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 100 0 0 {name=MR1P
W=\{\{MR1P.w\}\}
L=\{\{MR1P.l\}\}
nf=\{\{MR1P.nf\}\}
mult=\{\{MR1P.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 2320 70 2320 50 {lab=outn}
C {lab_pin.sym} 2320 50 3 0 {name=l177 sig_type=std_logic lab=outn}
N 2320 130 2320 150 {lab=outp}
C {lab_pin.sym} 2320 150 1 0 {name=l178 sig_type=std_logic lab=outp}
N 2280 100 2260 100 {lab=ph1b}
C {lab_pin.sym} 2260 100 0 0 {name=l179 sig_type=std_logic lab=ph1b}
N 2320 100 2340 100 {lab=vdd}
C {lab_pin.sym} 2340 100 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 100 0 0 {name=MR2N
W=\{\{MR2N.w\}\}
L=\{\{MR2N.l\}\}
nf=\{\{MR2N.nf\}\}
mult=\{\{MR2N.m\}\}
model=nfet_01v8_lvt
spiceprefix=X
}
N 2520 70 2520 50 {lab=o1p}
C {lab_pin.sym} 2520 50 3 0 {name=l181 sig_type=std_logic lab=o1p}
N 2520 130 2520 150 {lab=o1n}
C {lab_pin.sym} 2520 150 1 0 {name=l182 sig_type=std_logic lab=o1n}
N 2480 100 2460 100 {lab=ph1}
C {lab_pin.sym} 2460 100 0 0 {name=l183 sig_type=std_logic lab=ph1}
N 2520 100 2540 100 {lab=vss}
C {lab_pin.sym} 2540 100 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 100 0 0 {name=MR2P
W=\{\{MR2P.w\}\}
L=\{\{MR2P.l\}\}
nf=\{\{MR2P.nf\}\}
mult=\{\{MR2P.m\}\}
model=pfet_01v8_lvt
spiceprefix=X
}
N 2720 70 2720 50 {lab=o1n}
C {lab_pin.sym} 2720 50 3 0 {name=l185 sig_type=std_logic lab=o1n}
N 2720 130 2720 150 {lab=o1p}
C {lab_pin.sym} 2720 150 1 0 {name=l186 sig_type=std_logic lab=o1p}
N 2680 100 2660 100 {lab=ph1b}
C {lab_pin.sym} 2660 100 0 0 {name=l187 sig_type=std_logic lab=ph1b}
N 2720 100 2740 100 {lab=vdd}
C {lab_pin.sym} 2740 100 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {ipin.sym} -700 -1100 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -1060 0 0 {name=p2 lab=inn}
C {opin.sym} -700 -1020 0 0 {name=p3 lab=outp}
C {opin.sym} -700 -980 0 0 {name=p4 lab=outn}
C {ipin.sym} -700 -940 0 0 {name=p5 lab=vcmo}
C {ipin.sym} -700 -900 0 0 {name=p6 lab=ph1}
C {ipin.sym} -700 -860 0 0 {name=p7 lab=ph1b}
C {iopin.sym} -700 -820 0 0 {name=p8 lab=vdd}
C {iopin.sym} -700 -780 0 0 {name=p9 lab=vss}
