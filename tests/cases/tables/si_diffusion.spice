* nfet_01v8_lvt sweep at tt, 27 C, written by artsize tables
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option wnflag=1
.temp 27
vg g 0 0
vd d 0 0
vb0 0 b0 0
x0_0 d g 0 b0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.375p as=0.375p pd=2u ps=2u

.control
set num_threads=1
* A binary raw file holds every saved vector at full precision and takes a fraction of the
* time that printing them as text does.
set filetype=binary
save v(g) v(d)
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[gds]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[gmbs]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cgg]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cgs]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cgd]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cgb]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cdg]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cdd]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cds]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cdb]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[csg]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[csd]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[css]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[csb]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cbg]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cbd]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cbs]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cbb]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cgso]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cgdo]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cgbo]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[capbd]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[capbs]
dc vg 0.0 0.5 0.5 vd 0.0 0.5 0.5
write sweep0.raw

.endc
.end
