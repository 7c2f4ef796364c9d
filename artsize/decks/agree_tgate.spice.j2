* tgate on-resistance at {{ point }}, written by artsize agree tgate
{{ library }}
.include {{ netlist }}
.option wnflag=1
.temp {{ temp }}

* supply and clocks, the switch closed
vsupply vdd 0 {{ vdd }}
vclk clk 0 {{ vdd }}
vclkb clkb 0 0

* b held {{ drop }} V below a, the current read through vdelta
va a 0 {{ start }}
ecopy copy 0 a 0 1
vdelta copy b {{ drop }}
xswitch a b clk clkb vdd 0 tgate

.control
set num_threads=1
dc va {{ start }} {{ stop }} {{ step }}
let ron = {{ drop }} / abs(i(vdelta))
let count = length(ron)
echo "sweep_points = $&count"
{% for probe in probes %}
let signal = v(a)[{{ probe.index }}]
let value = ron[{{ probe.index }}]
echo "signal_{{ probe.name }} = $&signal"
echo "ron_{{ probe.name }} = $&value"
{% endfor %}
.endc
.end
