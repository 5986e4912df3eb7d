* utdrip temperature {{ title }} {{ process }} gmin {{ gmin }}
{% include "circuit.sp.j2" -%}
* Every written row carries the temperature it was solved at.
Btemperature temperature 0 V=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* A step that needs more Newton iterations than the default 50 would otherwise fall back
* to stepping, and that fallback can't be tied to its step.
option itl1={{ itl1 }} itl2={{ itl2 }}
* ngspice refuses a save line of more than about a thousand names
save all
{% for group in probes | batch(100) -%}
save {{ group | join(" ") }}
{% endfor -%}
{% for sweep in sweeps %}
{% for line in sweep.alters -%}
{{ line }}
{% endfor -%}
{% if named -%}
alter @Erest[gain] = {{ 0 if sweep.start is none else 1 }}
{% endif -%}
{% for line in sweep.starts -%}
{{ line }}
{% endfor -%}
{% for line in sweep.holds -%}
{{ line }}
{% endfor -%}
echo UTDRIP BEGIN {{ sweep.index }} {{ sweep.name }}
{{ sweep.analysis }}
wrdata {{ sweep.data }} {{ columns | join(" ") }}
echo UTDRIP END {{ sweep.index }} {{ sweep.name }}
{% endfor %}
.endc
.end
