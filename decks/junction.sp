* {{ cell }} node {{ node }}: junction charge drawn from the wells between {{ pairs|length }} pairs of node voltages

.lib "{{ models }}" {{ section }}
.option {{ options }}
.temp {{ temp }}

* Wells on their rails, the node swept
vwellp vpwr 0 {{ vdd }}
vwelln vgnd 0 0
vnode node 0 0

* Every device with a terminal on the node, each terminal but its bulk on the node, so only the
* node-side junctions are read
{% for device in devices %}
x{{ loop.index0 }} node node node {{ device.bulk }} {{ device.model }} {{ device.geometry }}
{% endfor %}

.control
save{% for device in devices %}{% for terminal in device.terminals %} @m.x{{ device.index }}.m{{ device.model }}[cap{{ terminal }}]{% endfor %}{% endfor %}

dc vnode 0 {{ vdd }} {{ step }}
let cwell = 0{% for device in devices if device.bulk == "vpwr" %}{% for terminal in device.terminals %} + @m.x{{ device.index }}.m{{ device.model }}[cap{{ terminal }}]{% endfor %}{% endfor %}

{% for low, high in pairs %}
meas dc qwell{{ loop.index0 }} integ cwell from={{ low }} to={{ high }}
{% endfor %}
meas dc cwellrail find cwell at={{ top }}
print{% for pair in pairs %} qwell{{ loop.index0 }}{% endfor %} cwellrail
quit
.endc
.end
