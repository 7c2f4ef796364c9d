* nfet_01v8_lvt sweep at tt, 27 C, written by artsize tables
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option wnflag=1
.temp 27
vg g 0 0
vd d 0 0
vb0 0 b0 0
x0_0 d g 0 b0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 nf=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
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
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cdd]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cgso]
save @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cgdo]
dc vg 0.0 0.5 0.5 vd 0.0 0.5 0.5
wrdata sweep0.txt v(g) v(d) @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[gm] @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[gds] @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[vth] @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cdd] @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.x0_0.msky130_fd_pr__nfet_01v8_lvt[cgdo]
.endc
.end
