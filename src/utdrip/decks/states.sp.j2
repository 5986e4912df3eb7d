* utdrip states {{ title }} {{ corner.name }} gmin {{ gmin }}
{% include "circuit.sp.j2" -%}
.control
set num_threads=1
set numdgt=12
option itl1={{ itl1 }} itl2={{ itl2 }}
{% for line in limits -%}
{{ line }}
{% endfor -%}
* ngspice refuses a save line of more than about a thousand names
save all
{% for group in probes | batch(100) -%}
save {{ group | join(" ") }}
{% endfor -%}
{% for phase in phases %}
* {{ phase.title }}
{% for line in phase.setup -%}
{{ line }}
{% endfor -%}
{% for state in states %}
{% for line in state.alters -%}
{{ line }}
{% endfor -%}
{% for obs in phase.observations -%}
{% if named -%}
alter @Erest[gain] = {{ 0 if obs.start is none else 1 }}
{% endif -%}
{% if obs.start is not none -%}
{% for node in free_nodes -%}
{% if not node.named -%}
alter Vstart{{ loop.index }} dc={{ obs.start }}
{% endif -%}
{% endfor -%}
{% endif -%}
{% for line in state.holds -%}
{{ line }}
{% endfor -%}
echo UTDRIP BEGIN {{ state.index }} {{ obs.name }}
{{ obs.analysis }}
{% if obs.suffix -%}
print v(hold){{ obs.suffix }}
{% endif -%}
{% for group in state.print_groups -%}
print {% for name in group %}{{ name }}{{ obs.suffix }} {% endfor %}
{% endfor -%}
{% for line in obs.after -%}
{{ line }}
{% endfor -%}
echo UTDRIP END {{ state.index }} {{ obs.name }}
{% endfor -%}
{% endfor -%}
{% endfor %}
.endc
.end
