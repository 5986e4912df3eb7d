* utdrip pin capacitance {{ cell }} {{ corner.name }}
.lib "{{ models }}" {{ corner.models }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.option gmin={{ gmin }} reltol={{ reltol }} vntol={{ vntol }} abstol={{ abstol }}

* Node 0 sits at the supply level, as in the states deck.
{% for name, net, level in sources -%}
{{ name }} {{ net }} 0 {{ level }}
{% endfor -%}
{% for name, net in inputs -%}
{{ name }} {{ net }} 0 PULSE({{ low }} {{ low }} {{ delay }} {{ edge }} {{ edge }} {{ width }} {{ period }})
{% endfor -%}
X1 {{ ports | join(" ") }} {{ cell }}

.control
set num_threads=1
set numdgt=10
{% for run in runs %}
{% for name, first, second in run.levels -%}
alter @{{ name }}[pulse] = [ {{ first }} {{ second }} {{ delay }} {{ edge }} {{ edge }} {{ width }} {{ period }} ]
{% endfor -%}
echo UTDRIP BEGIN {{ run.index }} {{ run.edge }}
tran {{ step }} {{ stop }}
meas tran charge integ i({{ run.source }}) from={{ start }} to={{ stop }}
print charge
echo UTDRIP END {{ run.index }} {{ run.edge }}
{% endfor %}
.endc
.end
