* The input switch's two main devices, each alone at the bias of the tool's on-resistance at one
* signal voltage, with 10 mV from drain to source. tests/test_agree_tgate.py fills in the fields.
.lib {models} tt
.temp 27
.option wnflag=1

vsupply vdd 0 {vdd}
vsignal signal 0 {signal}
vnmos_drain nmos_drain 0 {nmos_drain}
vpmos_drain pmos_drain 0 {pmos_drain}
xn nmos_drain vdd signal 0 sky130_fd_pr__{nmos_type} L={nmos_l} W={nmos_w} nf={nmos_nf} m=1 {nmos_diffusion}
xp pmos_drain 0 signal vdd sky130_fd_pr__{pmos_type} L={pmos_l} W={pmos_w} nf={pmos_nf} m=1 {pmos_diffusion}

.control
set num_threads=1
op
let nmos = @m.xn.msky130_fd_pr__{nmos_type}[gds]
let pmos = @m.xp.msky130_fd_pr__{pmos_type}[gds]
echo "gds_n = $&nmos"
echo "gds_p = $&pmos"
.endc
.end
