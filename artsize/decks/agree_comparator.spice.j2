* comparator thresholds at {{ point }}, written by artsize agree comparator
{{ library }}
.include {{ netlist }}
.option wnflag=1
.temp {{ temp }}

* supply, references and strobe
vsupply vdd 0 {{ vdd }}
vrefp refp 0 {{ vrefp }}
vrefn refn 0 {{ vrefn }}
vlatch latch 0 pwl(0 0 {{ strobe }} 0 {{ strobe_end }} {{ vdd }})

* upper comparator, and the lower one with REF+ and REF- swapped
vinp_upper inp_upper 0 {{ common }}
vinn_upper inn_upper 0 {{ common }}
xupper inp_upper inn_upper refp refn latch outp_upper outn_upper vdd 0 comparator
vinp_lower inp_lower 0 {{ common }}
vinn_lower inn_lower 0 {{ common }}
xlower inp_lower inn_lower refn refp latch outp_lower outn_lower vdd 0 comparator

.control
set num_threads=1
{% for side in sides %}
* {{ side.name }}: its decision at both ends of the window, then a bisection between them
set below = {{ side.low }}
set above = {{ side.high }}
set least = {{ vdd }}
foreach difference {{ side.low }} {{ side.high }}
  let plus = {{ common }} + $difference / 2
  let minus = {{ common }} - $difference / 2
  alter vinp_{{ side.name }} dc = $&plus
  alter vinn_{{ side.name }} dc = $&minus
  tran {{ step }} {{ stop }} 0 {{ step }}
  let last = length(v(outp_{{ side.name }})) - 1
  let decision = v(outp_{{ side.name }})[last] - v(outn_{{ side.name }})[last]
  echo "{{ side.name }}_end_$difference = $&decision"
  destroy all
end
repeat {{ steps }}
  let middle = ($below + $above) / 2
  let plus = {{ common }} + middle / 2
  let minus = {{ common }} - middle / 2
  alter vinp_{{ side.name }} dc = $&plus
  alter vinn_{{ side.name }} dc = $&minus
  tran {{ step }} {{ stop }} 0 {{ step }}
  let last = length(v(outp_{{ side.name }})) - 1
  let decision = v(outp_{{ side.name }})[last] - v(outn_{{ side.name }})[last]
  let size = abs(decision)
  if size < $least
    set least = $&size
  end
  if decision > 0
    set above = $&middle
  else
    set below = $&middle
  end
  destroy all
end
echo "{{ side.name }}_below = $below"
echo "{{ side.name }}_above = $above"
echo "{{ side.name }}_least = $least"
{% endfor %}
.endc
.end
