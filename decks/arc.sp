* {{ cell }} arcs, {{ points|length }} points{% if states %} and static current in {{ states|length }} states{% endif %}

.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.option {{ options }}
.temp {{ temp }}
.param vdd={{ vdd }} t1={{ t1 }} tr=1e-11 ph=1e-9 load=1e-15
{% for name in inputs %}
.param a_{{ name }}=0 b_{{ name }}=0
{% endfor %}

* Supplies, wells on their rails
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* Inputs: each moves from a to b, back and to b again, so a side input has a = b
{% for name in inputs %}
v{{ name }} {{ name }} 0 pwl(0 {a_{{ name }}} {t1} {a_{{ name }}} {t1+tr} {b_{{ name }}} {t1+ph} {b_{{ name }}} {t1+ph+tr} {a_{{ name }}} {t1+2*ph} {a_{{ name }}} {t1+2*ph+tr} {b_{{ name }}})
{% endfor %}

xdut {{ ports }} {{ cell }}

* Load, through a zero source that carries its current
vload y yl 0
cload yl 0 {load}

.control
save v(y) i(vpwr) i(vgnd) i(vload){% for name in inputs %} v({{ name }}) i(v{{ name }}){% endfor %}

{% for state in states %}
echo point = {{ loop.index0 }}
{% for name, level in state %}
alterparam a_{{ name }}={{ level }}
{% endfor %}
reset
op
let ivpwr = -i(vpwr)
let ivgnd = i(vgnd)
let vy = v(y)
print ivpwr ivgnd vy
destroy all
{% endfor %}
{% for point in points %}
echo point = {{ states|length + loop.index0 }}
* {{ point.label }}
{% for name, first, second in point.levels %}
alterparam a_{{ name }}={{ first }}
alterparam b_{{ name }}={{ second }}
{% endfor %}
alterparam tr={{ point.tr }}
alterparam ph={{ point.phase }}
alterparam load={{ point.load }}
reset
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
meas tran tinfirst when v({{ point.pin }})={{ point.input_level }} {{ point.edge }}=1
{% if point.hidden %}
meas tran tin when v({{ point.pin }})={{ point.input_level }} {{ point.edge }}=1 td={{ point.before }}
meas tran vstart find v(y) at={{ point.edge_time }}
meas tran vend find v(y) at={{ point.end }}
meas tran vlow min v(y) from={{ point.start }} to={{ point.end }}
meas tran vhigh max v(y) from={{ point.start }} to={{ point.end }}
{% else %}
meas tran toutfirst when v(y)={{ point.output_level }} {{ point.out_edge }}=1
meas tran tlowfirst when v(y)={{ point.low_level }} {{ point.out_edge }}=1
meas tran thighfirst when v(y)={{ point.high_level }} {{ point.out_edge }}=1
meas tran tin when v({{ point.pin }})={{ point.input_level }} {{ point.edge }}=1 td={{ point.before }}
meas tran tout when v(y)={{ point.output_level }} {{ point.out_edge }}=1 td={{ point.edge_time }}
meas tran tlow when v(y)={{ point.low_level }} {{ point.out_edge }}=1 td={{ point.edge_time }}
meas tran thigh when v(y)={{ point.high_level }} {{ point.out_edge }}=1 td={{ point.edge_time }}
meas tran vstart find v(y) at={{ point.edge_time }}
meas tran vend find v(y) at={{ point.end }}
{% endif %}
meas tran qvpwr integ i(vpwr) from={{ point.start }} to={{ point.end }}
meas tran qload integ i(vload) from={{ point.start }} to={{ point.end }}
meas tran qin integ i(v{{ point.pin }}) from={{ point.start }} to={{ point.end }}
meas tran imax max i(vpwr) from={{ point.start }} to={{ point.end }}
meas tran imin min i(vpwr) from={{ point.start }} to={{ point.end }}
meas tran iendraw find i(vpwr) at={{ point.end }}
let tstart = {{ point.start }}
let tend = {{ point.end }}
let tback = {{ point.back }}
{% if point.hidden %}
print tinfirst tin vstart vend vlow vhigh qvpwr qload qin imax imin iendraw tstart tend tback
{% else %}
print tinfirst toutfirst tlowfirst thighfirst tin tout tlow thigh vstart vend qvpwr qload qin imax imin iendraw tstart tend tback
{% endif %}
destroy all
{% endfor %}
quit
.endc
.end
