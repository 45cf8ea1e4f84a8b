* On-current of {{ nmos }} and {{ pmos }} at |VGS| = |VDS| = {{ vdd }} V
.lib "{{ models }}" {{ section }}
.option {{ options }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
{% for device in devices %}
{% if device.kind == "n" %}
vm{{ loop.index }} vdd d{{ loop.index }} 0
xm{{ loop.index }} d{{ loop.index }} vdd 0 0 {{ nmos }} w={{ device.w }} l={{ device.l }} {{ device.junctions }}
{% else %}
vm{{ loop.index }} d{{ loop.index }} 0 0
xm{{ loop.index }} d{{ loop.index }} 0 vdd vdd {{ pmos }} w={{ device.w }} l={{ device.l }} {{ device.junctions }}
{% endif %}
{% endfor %}

.control
op
{% for device in devices %}
let {{ device.name }} = abs(i(vm{{ loop.index }}))
print {{ device.name }}
{% endfor %}
quit
.endc
.end
