* {{ cell }} static supply current in every input state

.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.option {{ options }}
.temp {{ temp }}

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
{% for name in inputs %}
v{{ name }} {{ name }} 0 0
{% endfor %}
xdut {{ ports }} {{ cell }}

.control
{% for state in states %}
echo point = {{ loop.index0 }}
{% for name, level in state %}
alter v{{ name }} dc = {{ level }}
{% endfor %}
op
let ivpwr = -i(vpwr)
let ivgnd = i(vgnd)
let vy = v(y)
print ivpwr ivgnd vy
destroy all
{% endfor %}
quit
.endc
.end
