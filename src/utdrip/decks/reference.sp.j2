* utdrip proof reference {{ cell }} {{ vector }} {{ corner.name }} {{ digest }}
.lib "{{ models }}" {{ corner.models }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.option gmin={{ gmin }} reltol={{ reltol }} vntol={{ vntol }} abstol={{ abstol }} itl1={{ itl1 }} itl2={{ itl2 }}

* Node 0 is ground in the first release and the supply level in the second. A branch
* far from node 0 carries the roundoff of the 50 ohm body resistors, so the total is read
* on the ground side of the first, and the supplies and the well in the second.
{% for name, net, level in sources -%}
{{ name }} {{ net }} 0 {{ level }}
{% endfor -%}
X1 {{ ports | join(" ") }} {{ cell }}
{% if holds %}
* STORED LEVEL
* Each hold is a conductance scaled by v(release), so it is exactly zero at the last point
* of the release sweep, which ngspice reaches by continuation from the held solution.
Vrelease release 0 1
{% for hold in holds -%}
Vlevel{{ loop.index }} level{{ loop.index }} 0 {{ hold.level }}
Bhold{{ loop.index }} {{ hold.node }} 0 I = v(release) * (v({{ hold.node }}) - v(level{{ loop.index }})) / {{ hold_ohms }}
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
echo UTDRIP BEGIN {{ vector }} reference
{% if holds -%}
dc Vrelease 1 0 -{{ release_step }}
{% else -%}
op
{% endif -%}
{% if holds -%}
print v(release){{ last }}
{% endif -%}
{% for group in printed -%}
print {% for name in group %}{{ name }}{{ last }} {% endfor %}
{% endfor -%}
echo UTDRIP END {{ vector }} reference

{% for name, net, level in shifted -%}
alter {{ name }} dc={{ level }}
{% endfor -%}
{% for hold in holds -%}
alter Vlevel{{ loop.index }} dc={{ hold.shifted }}
{% endfor -%}
echo UTDRIP BEGIN {{ vector }} supply
{% if holds -%}
dc Vrelease 1 0 -{{ release_step }}
{% else -%}
op
{% endif -%}
{% if holds -%}
print v(release){{ last }}
{% endif -%}
{% for group in printed -%}
print {% for name in group %}{{ name }}{{ last }} {% endfor %}
{% endfor -%}
echo UTDRIP END {{ vector }} supply
.endc
.end
