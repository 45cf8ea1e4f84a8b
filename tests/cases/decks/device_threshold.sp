* {{ model }} W = {{ w }} L = {{ l }} um constant-current threshold from a fine gate sweep

.lib "{{ models }}" {{ section }}
.option {{ options }}
.temp {{ temp }}

vgate gate 0 0

{% for probe in probes %}
{% set n = loop.index0 %}
* {{ probe.name }}: V_DS = {{ probe.vds }} V, V_SB = {{ probe.vsb }} V
vd{{ n }} d{{ n }} 0 {{ probe.vds }}
vb{{ n }} b{{ n }} 0 {{ -probe.vsb }}
vsense{{ n }} d{{ n }} dn{{ n }} 0
x{{ n }} dn{{ n }} gate 0 b{{ n }} {{ model }} w={{ w }} l={{ l }} {{ junctions }}

{% endfor %}
.control
option numdgt=9
dc vgate 0 {{ vdd }} {{ step }}
{% for probe in probes %}
meas dc {{ probe.name }} find v(gate) when i(vsense{{ loop.index0 }})={{ target }} rise=1
{% endfor %}
print{% for probe in probes %} {{ probe.name }}{% endfor %}

quit
.endc
.end
