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

* Charge integrators, 1 V a femtocoulomb and idle at the operating point. Each is stepped with the
* circuit's own integration method, so it holds the charge of the solution as stepped, where a
* trapezoid through the time points misreads a fast edge taken in a few long steps.
bqvpwr 0 qvpwr i={time > 0 ? i(vpwr) : 0}
cqvpwr qvpwr 0 1e-15
rqvpwr qvpwr 0 1e12
bqvload 0 qvload i={time > 0 ? i(vload) : 0}
cqvload qvload 0 1e-15
rqvload qvload 0 1e12
{% for name in inputs %}
bqv{{ name }} 0 qv{{ name }} i={time > 0 ? i(v{{ name }}) : 0}
cqv{{ name }} qv{{ name }} 0 1e-15
rqv{{ name }} qv{{ name }} 0 1e12
{% endfor %}

.control
save v(y) i(vpwr) i(vgnd) i(vload) v(qvpwr) v(qvload){% for name in inputs %} v({{ name }}) i(v{{ name }}) v(qv{{ name }}){% endfor %}{% for node in probes %} v(xdut.{{ node }}){% endfor %}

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
option trtol={{ point.trtol }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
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
meas tran qvpwr0 find v(qvpwr) at={{ point.start }}
meas tran qvpwr1 find v(qvpwr) at={{ point.end }}
meas tran qload0 find v(qvload) at={{ point.start }}
meas tran qload1 find v(qvload) at={{ point.end }}
meas tran qin0 find v(qv{{ point.pin }}) at={{ point.start }}
meas tran qin1 find v(qv{{ point.pin }}) at={{ point.end }}
{% for node in point.nodes %}
meas tran v_{{ node }} find v(xdut.{{ node }}) at={{ point.end }}
{% endfor %}
{% for read in point.reads %}
meas tran qvpwr1_{{ read.tag }} find v(qvpwr) at={{ read.end }}
meas tran qload1_{{ read.tag }} find v(qvload) at={{ read.end }}
meas tran ivpwr_{{ read.tag }} find i(vpwr) at={{ read.end }}
{% for node in point.nodes %}
meas tran v_{{ node }}_{{ read.tag }} find v(xdut.{{ node }}) at={{ read.end }}
{% endfor %}
{% endfor %}
let qvpwr = (qvpwr1 - qvpwr0) * 1e-15
let qload = (qload1 - qload0) * 1e-15
let qin = (qin1 - qin0) * 1e-15
{% for read in point.reads %}
let qvpwr_{{ read.tag }} = (qvpwr1_{{ read.tag }} - qvpwr0) * 1e-15
let qload_{{ read.tag }} = (qload1_{{ read.tag }} - qload0) * 1e-15
let tend_{{ read.tag }} = {{ read.end }}
{% endfor %}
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
{% if point.reads or point.nodes %}
print{% for node in point.nodes %} v_{{ node }}{% endfor %}{% for read in point.reads %} qvpwr_{{ read.tag }} qload_{{ read.tag }} ivpwr_{{ read.tag }} tend_{{ read.tag }}{% for node in point.nodes %} v_{{ node }}_{{ read.tag }}{% endfor %}{% endfor %}

{% endif %}
destroy all
{% endfor %}
quit
.endc
.end
