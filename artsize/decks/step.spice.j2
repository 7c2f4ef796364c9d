* OTA fold step at {{ point }}, written by artsize step
{{ corner }}
.include {{ netlist }}
.option wnflag=1
.temp {{ temp }}
.param vdd={{ vdd }} vcmi={{ vcmi }} vcmo={{ vcmo }}

* supplies, phase 2
vsupply vdd 0 {vdd}
vcmi cm 0 {vcmi}
vcmo vcmo 0 {vcmo}
xota inp inn outp outn vcmo 0 vdd vdd 0 ota

* drive step
vdrive_p drive_p cm pwl(0 0 {{ edge }} 0 {{ edge_end }} {{ drive_p }})
vdrive_n drive_n cm pwl(0 0 {{ edge }} 0 {{ edge_end }} {{ drive_n }})

* capacitive loop
csample_p drive_p inp {{ sample }}
csample_n drive_n inn {{ sample }}
cback_p outp inn {{ feedback }}
cback_n outn inp {{ feedback }}
cload_p outp 0 {{ load }}
cload_n outn 0 {{ load }}

* The DC point is held by a very large RC on the differential output, fed back to the inputs
* round VCMI, so that it sets the operating point and stays frozen through the transient. The
* hold is clamped as in the agreement deck, against the same spurious DC solution.
edifference difference 0 outp outn 1
rhold difference held 1e9
chold held 0 1
bhold_p bias_p cm v = -0.5 * max(-0.5, min(0.5, v(held)))
bhold_n bias_n cm v = 0.5 * max(-0.5, min(0.5, v(held)))
rbias_p inp bias_p 1e9
rbias_n inn bias_n 1e9


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A vector that is not saved is written as its last value on every row.
save {{ cascodes | join(" ") }} inp inn outp outn
op
{% for name, path in currents %}
let current_{{ name | lower }} = {{ path }}
echo "{{ name }} = ${{ '&' }}current_{{ name | lower }}"
{% endfor %}
tran {{ step }} {{ stop }} 0 {{ max_step }}
wrdata {{ waveform }} {{ cascodes | join(" ") }} v(inp) v(inn) v(outp) v(outn)
.endc
.end
