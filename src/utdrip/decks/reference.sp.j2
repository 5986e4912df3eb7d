* utdrip proof reference {{ cell }} {{ corner.name }} {{ digest }}
.lib "{{ models }}" {{ corner.models }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.option gmin={{ gmin }} reltol={{ reltol }} vntol={{ vntol }} abstol={{ abstol }} itl1={{ itl1 }} itl2={{ itl2 }}

* Every solve sets each source to its level. Node 0 is ground in the first solve of a state
* and the supply level in the second. A branch far from node 0 carries the roundoff of the
* 50 ohm body resistors, so the total is read on the ground side of the first, and the
* supplies and the well in the second.
{% for name, net in sources -%}
{{ name }} {{ net }} 0 0
{% endfor -%}
X1 {{ ports | join(" ") }} {{ cell }}
{% if holds %}
* STORED LEVEL
* Each hold is a conductance scaled by v(release), so it is exactly zero at the last point
* of the release sweep, which ngspice reaches by continuation from the held solution.
Vrelease release 0 1
{% for node in holds -%}
Vlevel{{ loop.index }} level{{ loop.index }} 0 0
Bhold{{ loop.index }} {{ node }} 0 I = v(release) * (v({{ node }}) - v(level{{ loop.index }})) / {{ hold_ohms }}
{% endfor -%}
{% endif %}
.control
set num_threads=1
set numdgt=12
* ngspice refuses a save line of more than about a thousand names
save all
{% for group in probes | batch(100) -%}
save {{ group | join(" ") }}
{% endfor -%}
{% for state in states %}
* {{ state.label }}
{% for solve in state.solves -%}
{% for name, level in solve.levels -%}
alter {{ name }} dc={{ level }}
{% endfor -%}
echo UTDRIP BEGIN {{ state.tag }} {{ solve.name }}
{% if holds -%}
dc Vrelease 1 0 -{{ release_step }}
print v(release){{ last }}
{% else -%}
op
{% endif -%}
{% for group in printed -%}
print {% for name in group %}{{ name }}{{ last }} {% endfor %}
{% endfor -%}
echo UTDRIP END {{ state.tag }} {{ solve.name }}
{% endfor -%}
{% endfor %}
.endc
.end
