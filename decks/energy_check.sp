* {{ cell }} energy check, {{ points|length }} points
.include "{{ header }}"
.include "{{ netlist }}"
.option {{ options }}
.param lead={{ lead }} ramp=1e-11 hold=1e-9 cl=1e-15
{% for pin in inputs %}
.param from_{{ pin }}=0 to_{{ pin }}=0
{% endfor %}

* Supplies, wells on their rails
vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0

* Inputs toggle out and back before the measured edge, and a side input has from = to
{% for pin in inputs %}
vin_{{ pin }} in_{{ pin }} 0 pwl(0 {from_{{ pin }}} {lead} {from_{{ pin }}} {lead+ramp} {to_{{ pin }}} {lead+hold} {to_{{ pin }}} {lead+hold+ramp} {from_{{ pin }}} {lead+2*hold} {from_{{ pin }}} {lead+2*hold+ramp} {to_{{ pin }}})
{% endfor %}

{{ instance }}

* Ideal load, its current read through a zero source
vload y load 0
cload load 0 {cl}

.control
option numdgt=9
save v(y) i(vpwr) i(vload){% for pin in inputs %} v(in_{{ pin }}){% endfor %}

{% for point in points %}

echo point = {{ loop.index0 }}
* {{ point.label }}

* Static current after the edge
{% for pin, level in point.after %}
alterparam from_{{ pin }}={{ level }}
alterparam to_{{ pin }}={{ level }}
{% endfor %}
reset
op
let iafter = i(vpwr)
print iafter
destroy all

* Static current before the edge, the state the transient starts from
{% for pin, first, second in point.levels %}
alterparam from_{{ pin }}={{ first }}
alterparam to_{{ pin }}={{ second }}
{% endfor %}
alterparam ramp={{ point.ramp }}
alterparam hold={{ point.hold }}
alterparam cl={{ point.load }}
reset
op
let ibefore = i(vpwr)
print ibefore
destroy all

* Toggle and measured edge
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
meas tran qsupply integ i(vpwr) from={{ point.start }} to={{ point.end }}
meas tran qload integ i(vload) from={{ point.start }} to={{ point.end }}
meas tran tcross when v({{ point.probe }})={{ point.level }} {{ point.cross }}=1 td={{ point.edge_time }}
meas tran vbefore find v(y) at={{ point.edge_time }}
meas tran vend find v(y) at={{ point.end }}
meas tran iend find i(vpwr) at={{ point.end }}
meas tran ihigh max i(vpwr) from={{ point.start }} to={{ point.end }}
meas tran ilow min i(vpwr) from={{ point.start }} to={{ point.end }}
let tstart = {{ point.start }}
let tend = {{ point.end }}

* Charges again over twice the settled window, from the same transient
meas tran qsupply2 integ i(vpwr) from={{ point.start }} to={{ point.end2 }}
meas tran qload2 integ i(vload) from={{ point.start }} to={{ point.end2 }}
let tend2 = {{ point.end2 }}
print qsupply qload tcross vbefore vend iend ihigh ilow tstart tend qsupply2 qload2 tend2
destroy all
{% endfor %}
quit
.endc
.end
