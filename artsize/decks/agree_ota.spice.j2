* OTA agreement at {{ title }}, written by artsize agree
{{ library }}
.include {{ netlist }}
.option wnflag=1
.param vdd={{ points[0].vdd }} vcmi={{ vcmi }} vcmo={{ vcmo }}

* open loop, 2 pF and the grounded feedback capacitor on each side
vsupply_open vdd_open 0 {vdd}
vcmo_open vcmo_open 0 {vcmo}
vcmi_open cm_open 0 {vcmi}
xopen inp_open inn_open outp_open outn_open vcmo_open 0 vdd_open vdd_open 0 ota
cload_p_open outp_open 0 {{ load }}
cload_n_open outn_open 0 {{ load }}
cback_p_open outp_open 0 {{ feedback }}
cback_n_open outn_open 0 {{ feedback }}
* The DC point is held by a very large RC on the differential output, fed back to the inputs
* round VCMI. A resistor from each output to the opposite input would also close the common
* mode through the input pair, and the operating point then latches with both outputs low.
* Each hold is clamped to 0.25 V either way of its input's level, which the operating point
* never nears. The kit's res_xhigh_po body falls towards zero resistance at about 1 kV across
* it, and with an unbounded hold the DC solve found a spurious solution with the CMFB sense
* node there and the inputs driven past the rails.
edifference_open difference_open 0 outp_open outn_open 1
rhold_open difference_open held_open 1e9
chold_open held_open 0 1
vac_p_open drive_p_open cm_open dc 0 ac 0.5
vac_n_open drive_n_open cm_open dc 0 ac -0.5
bhold_p_open inp_open drive_p_open v = -0.5 * max(-0.5, min(0.5, v(held_open)))
bhold_n_open inn_open drive_n_open v = 0.5 * max(-0.5, min(0.5, v(held_open)))

* closed capacitive loop at the design's feedback factor, opened at the output end of each Cf,
* where each output keeps the load that Cf in series with Cs presents
vsupply_loop vdd_loop 0 {vdd}
vcmo_loop vcmo_loop 0 {vcmo}
vcmi_loop cm_loop 0 {vcmi}
xloop inp_loop inn_loop outp_loop outn_loop vcmo_loop 0 vdd_loop vdd_loop 0 ota
cload_p_loop outp_loop 0 {{ load }}
cload_n_loop outn_loop 0 {{ load }}
creplica_p_loop outp_loop 0 {{ replica }}
creplica_n_loop outn_loop 0 {{ replica }}
vtest_p_loop test_p_loop 0 dc 0 ac 0.5
vtest_n_loop test_n_loop 0 dc 0 ac -0.5
cback_p_loop test_p_loop inn_loop {{ feedback }}
cback_n_loop test_n_loop inp_loop {{ feedback }}
csample_p_loop inp_loop 0 {{ sample }}
csample_n_loop inn_loop 0 {{ sample }}
edifference_loop difference_loop 0 outp_loop outn_loop 1
rhold_loop difference_loop held_loop 1e9
chold_loop held_loop 0 1
bhold_p_loop bias_p_loop cm_loop v = -0.5 * max(-0.5, min(0.5, v(held_loop)))
bhold_n_loop bias_n_loop cm_loop v = 0.5 * max(-0.5, min(0.5, v(held_loop)))
rbias_p_loop inp_loop bias_p_loop 1e9
rbias_n_loop inn_loop bias_n_loop 1e9


.control
set num_threads=1
{% for point in points %}
* {{ point.name }}
alterparam vdd={{ point.vdd }}
reset
option temp={{ point.temp }}
* operating point
op
let supply_current = -i(vsupply_open)
let output_common_mode = (v(outp_open) + v(outn_open)) / 2
let output_difference = v(outp_open) - v(outn_open)
echo "{{ point.prefix }}supply_current = $&supply_current"
echo "{{ point.prefix }}output_common_mode = $&output_common_mode"
echo "{{ point.prefix }}output_difference = $&output_difference"
{% for device in devices %}
{% for quantity in quantities %}
let {{ quantity }}_{{ device.name }} = abs(@m.xopen.{{ device.path }}[{{ quantity }}])
echo "{{ point.prefix }}{{ quantity }}_{{ device.name }} = ${{ '&' }}{{ quantity }}_{{ device.name }}"
{% endfor %}
{% endfor %}
* open-loop gain and unity-gain frequency
ac dec 40 1 10e9
let open_loop = v(outp_open) - v(outn_open)
let open_loop_db = db(open_loop)
let dc_gain = mag(open_loop[0])
let dc_gain_real = real(open_loop[0])
echo "{{ point.prefix }}dc_gain = $&dc_gain"
echo "{{ point.prefix }}dc_gain_real = $&dc_gain_real"
meas ac ugf when open_loop_db=0
echo "{{ point.prefix }}ugf = $&ugf"
* loop gain at the feedback network
let loop_gain = -(v(outp_loop) - v(outn_loop)) / (v(test_p_loop) - v(test_n_loop))
let loop_gain_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac crossover when loop_gain_db=0
meas ac crossover_phase find loop_phase at=crossover
let phase_margin = 180 + crossover_phase
echo "{{ point.prefix }}crossover = $&crossover"
echo "{{ point.prefix }}phase_margin = $&phase_margin"
* both fixtures at 10 MHz, for a hand check of the feedback factor
let open_loop_magnitude = mag(open_loop)
let loop_gain_magnitude = mag(loop_gain)
meas ac open_loop_10m find open_loop_magnitude at=10e6
meas ac loop_gain_10m find loop_gain_magnitude at=10e6
meas ac loop_phase_10m find loop_phase at=10e6
echo "{{ point.prefix }}open_loop_10m = $&open_loop_10m"
echo "{{ point.prefix }}loop_gain_10m = $&loop_gain_10m"
echo "{{ point.prefix }}loop_phase_10m = $&loop_phase_10m"
destroy all
{% endfor %}
.endc
.end
