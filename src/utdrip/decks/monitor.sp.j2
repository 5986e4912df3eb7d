* utdrip monitor {{ corner.name }} gmin {{ gmin }}
.lib "{{ models }}" {{ corner.models }}
.temp {{ corner.temp }}
.option gmin={{ gmin }} reltol={{ reltol }} vntol={{ vntol }} abstol={{ abstol }}

* Source and bulk of every device sit at node 0, so the source terminal carries the channel
* current alone. The p-channel gate and drain follow the n-channel ones mirrored.
Vgn gn 0 {{ start }}
Egp gp 0 gn 0 -1
Vdn dn 0 {{ low }}
Vdp dp 0 -{{ low }}
{% for device in devices %}
* {{ device.name }}
Vd{{ loop.index }} d{{ loop.index }} {{ "dn" if device.polarity == "n" else "dp" }} 0
Vs{{ loop.index }} s{{ loop.index }} 0 0
Vb{{ loop.index }} b{{ loop.index }} 0 0
X{{ loop.index }} d{{ loop.index }} {{ "gn" if device.polarity == "n" else "gp" }} s{{ loop.index }} b{{ loop.index }} {{ device.model }} {{ device.geometry }}
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{% for bias in biases %}
alter Vdn dc={{ bias.vds }}
alter Vdp dc=-{{ bias.vds }}
echo UTDRIP BEGIN {{ bias.name }} sweep
dc Vgn {{ start }} {{ stop }} {{ step }}
wrdata {{ bias.name }}.txt {% for device in devices %}i(Vs{{ loop.index }}) i(Vd{{ loop.index }}) i(Vb{{ loop.index }}) {% endfor %}

echo UTDRIP END {{ bias.name }} sweep
{% endfor %}
.endc
.end
