* the fold source of the OTA with its diffusions in SI units, which the kit's .option scale=1.0u scales to nothing
.subckt fold_source foldp vp vdd
XM4 foldp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=297 nf=198 m=1 ad=74.25p as=74.25p pd=396u ps=396u
.ends
