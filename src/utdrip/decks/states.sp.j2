* utdrip states {{ title }} {{ corner.name }} gmin {{ gmin }}
.lib "{{ models }}" {{ corner.models }}
{% for instance in instances -%}
.include "{{ instance.netlist }}"
{% endfor -%}
.temp {{ corner.temp }}
.option gmin={{ gmin }} reltol={{ reltol }} vntol={{ vntol }} abstol={{ abstol }}

* Node 0 sits at the supply level, so supply and well currents are not lost
* to roundoff of VDD across the 50 ohm body resistors (rbodymod=1).
{% for instance in instances %}
* {{ instance.cell }}
{% for name, net, level in instance.sources -%}
{{ name }} {{ net }} 0 {{ level }}
{% endfor -%}
{% for name, net in instance.inputs -%}
{{ name }} {{ net }} 0 0
{% endfor -%}
{{ instance.instance | upper }} {{ instance.nets | join(" ") }} {{ instance.cell }}
{% endfor %}
* START HOLDS
Vhold hold 0 0
{% if named -%}
* Nodes at a stored level are held on every release; the others follow Erest, whose
* gain is 0 when they are left free.
Erest rest 0 hold 0 1
{% endif -%}
.model start_switch sw vt=0.5 vh=0.1 ron={{ hold_ohms }} roff=1e30
{% for node in free_nodes -%}
Vstart{{ loop.index }} start{{ loop.index }} 0 0
Sstart{{ loop.index }} {{ node.spice }} start{{ loop.index }} {{ "rest" if named and not node.named else "hold" }} 0 start_switch
{% endfor %}
.control
set num_threads=1
set numdgt=12
save all {{ probes | join(" ") }}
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
