* Drain current of single devices, each at its own gate and drain bias

.lib "{{ models }}" {{ section }}
.option {{ options }}
.temp {{ temp }}

{% for device in devices %}
{% set n = loop.index0 %}
* {{ device.name }}: {{ device.model }} W = {{ device.w }} L = {{ device.l }} at |V_GS| = {{ device.vgs }}, |V_DS| = {{ device.vds }}
{% if device.mirrored %}
vs{{ n }} s{{ n }} 0 {{ vdd }}
vg{{ n }} g{{ n }} 0 {{ "%.9g" | format(vdd - device.vgs) }}
vd{{ n }} d{{ n }} 0 {{ "%.9g" | format(vdd - device.vds) }}
vsense{{ n }} dn{{ n }} d{{ n }} 0
{% else %}
vs{{ n }} s{{ n }} 0 0
vg{{ n }} g{{ n }} 0 {{ device.vgs }}
vd{{ n }} d{{ n }} 0 {{ device.vds }}
vsense{{ n }} d{{ n }} dn{{ n }} 0
{% endif %}
x{{ n }} dn{{ n }} g{{ n }} s{{ n }} s{{ n }} {{ device.model }} w={{ device.w }} l={{ device.l }} {{ device.junctions }}

{% endfor %}
.control
option numdgt=9
op
{% for device in devices %}
let {{ device.name }} = i(vsense{{ loop.index0 }})
{% endfor %}
print{% for device in devices %} {{ device.name }}{% endfor %}

quit
.endc
.end
