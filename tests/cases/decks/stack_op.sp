* Series stack of {{ model }}, the output and every gate not given at {{ vdd }} V

.lib "{{ models }}" {{ section }}
.option {{ options }}
.temp {{ temp }}

* Output held at VDD through a 0 V sense source, bulk on the rail
vout out 0 {{ vdd }}
vsense out n{{ devices | length }} 0
{% for device in devices %}
vg{{ loop.index0 }} g{{ loop.index0 }} 0 {{ device.gate if device.gate is defined else vdd }}
x{{ loop.index0 }} n{{ loop.index }} g{{ loop.index0 }} {{ 'n%d' % loop.index0 if loop.index0 else 0 }} 0 {{ model }} w={{ device.w }} l={{ device.l }} {{ device.junctions }}
{% endfor %}

.control
op
let istack = i(vsense)
print istack
{% for device in devices[1:] %}
let vnode{{ loop.index }} = v(n{{ loop.index }})
print vnode{{ loop.index }}
{% endfor %}
quit
.endc
.end
