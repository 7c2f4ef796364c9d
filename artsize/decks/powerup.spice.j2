* OTA power-up at {{ process }}, rc {{ rc }}, written by artsize powerup
{{ corner }}
.include {{ netlist }}
* The operating point steps the sources rather than gmin when Newton alone fails. ngspice's
* gmin stepping at tt, rc high strayed to where the kit's res_xhigh_po body falls towards zero
* resistance, at about 1 kV, and printed an error before it recovered. A .nodeset would also
* set the start of the uic transients, which must start from 0 V.
.option wnflag=1 gminsteps=0
.param vdd={{ cases[0].vdd }} ramp={{ cases[0].ramp }} vcmi={{ vcmi }} vcmo={{ vcmo }}

* Every source ramps from 0 V with the supply, and phase 1 holds the reset switches on.
* Each source's dc value is its final one, for the operating point.
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vclock ph1 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vcmi cm 0 dc {vcmi} pwl(0 0 {ramp} {vcmi})
vcmo vcmo 0 dc {vcmo} pwl(0 0 {ramp} {vcmo})
xota cm cm outp outn vcmo ph1 0 vdd 0 ota
cload_p outp 0 {{ load }}
cload_n outn 0 {{ load }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% for case in cases %}
* {{ case.name }}
alterparam vdd={{ case.vdd }}
alterparam ramp={{ case.ramp }}
reset
option temp={{ case.temp }}
* Name the device currents after every reset, which forgets them. A vector that is not saved is
* written as its last value on every row.
save {{ reference }} {{ injector }} outp outn vdd
op
let reference = abs({{ reference }})
let common_mode = (v(outp) + v(outn)) / 2
echo "{{ case.name }} reference = $&reference"
echo "{{ case.name }} common_mode = $&common_mode"
* uic starts the transient with every node at 0 V.
tran {{ case.step }} {{ case.stop }} 0 {{ case.max_step }} uic
wrdata {{ case.name }}.txt {{ reference }} {{ injector }} v(outp) v(outn) v(vdd)
destroy all
{% endfor %}
.endc
.end
