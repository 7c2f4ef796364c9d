* {{ device.name }} sweep at {{ corner }}, {{ temp }} C, written by artsize tables
.lib {{ library }} {{ corner }}
.option wnflag=1
.temp {{ temp }}
{% if device.polarity == "n" %}
vg g 0 0
vd d 0 0
{% for vsb in vsbs %}
vb{{ loop.index0 }} 0 b{{ loop.index0 }} {{ vsb }}
{% endfor %}
{% else %}
* PMOS sources are turned round so that every swept value is a magnitude.
vg 0 g 0
vd 0 d 0
{% for vsb in vsbs %}
vb{{ loop.index0 }} b{{ loop.index0 }} 0 {{ vsb }}
{% endfor %}
{% endif %}
{% for instance in instances %}
{{ instance.name }} d g 0 b{{ instance.body }} {{ device.model }} w={{ width }} l={{ instance.length }} nf=1 {{ diffusion }}
{% endfor %}

.control
set num_threads=1
* A binary raw file holds every saved vector at full precision and takes a fraction of the
* time that printing them as text does.
set filetype=binary
save v(g) v(d)
{% for vector in vectors %}
save {{ vector }}
{% endfor %}
{% for sweep in sweeps %}
dc vg {{ vgs.start }} {{ vgs.stop }} {{ vgs.step }} vd {{ sweep.start }} {{ sweep.stop }} {{ sweep.step }}
write {{ sweep.file }}

{% endfor %}
.endc
.end
