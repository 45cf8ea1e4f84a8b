* Series stack of {{ model }}, every gate and the output at {{ vdd }} V

.lib "{{ models }}" {{ section }}
.option {{ options }}
.temp {{ temp }}

* Output held at VDD through a 0 V sense source, bulk on the rail
vout out 0 {{ vdd }}
vsense out n{{ devices | length }} 0
vgate g 0 {{ vdd }}
{% for device in devices %}
x{{ loop.index0 }} n{{ loop.index }} g {{ 'n%d' % loop.index0 if loop.index0 else 0 }} 0 {{ model }} w={{ device.w }} l={{ device.l }} {{ device.junctions }}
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
