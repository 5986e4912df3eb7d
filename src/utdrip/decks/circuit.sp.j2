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
