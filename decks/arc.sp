* {{ cell }} arc {{ pin }} {{ edge }}{% if side %} with {{ side }}{% endif %}

.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.option {{ options }}
.temp {{ temp }}
.param vdd={{ vdd }} t1={{ t1 }} tr={{ points[0].tr }} ph={{ points[0].phase }} load={{ points[0].load }}

* Supplies, wells on their rails
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* Measured input: an edge from the operating point, its return, then the same edge again
vin {{ pin }} 0 pwl(0 {{ v0 }} {t1} {{ v0 }} {t1+tr} {{ v1 }} {t1+ph} {{ v1 }} {t1+ph+tr} {{ v0 }} {t1+2*ph} {{ v0 }} {t1+2*ph+tr} {{ v1 }})
{% for name, level in sides %}
v{{ name }} {{ name }} 0 {{ level }}
{% endfor %}

xdut {{ ports }} {{ cell }}

* Load, through a zero source that carries its current
vload y yl 0
cload yl 0 {load}

.control
save v({{ pin }}) v(y) i(vpwr) i(vload) i(vin)
{% for point in points %}
echo point = {{ loop.index0 }}
alterparam tr={{ point.tr }}
alterparam ph={{ point.phase }}
alterparam load={{ point.load }}
reset
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
meas tran tinfirst when v({{ pin }})={{ input_level }} {{ edge }}=1
meas tran toutfirst when v(y)={{ output_level }} {{ out_edge }}=1
meas tran tlowfirst when v(y)={{ low_level }} {{ out_edge }}=1
meas tran thighfirst when v(y)={{ high_level }} {{ out_edge }}=1
meas tran tin when v({{ pin }})={{ input_level }} {{ edge }}=1 td={{ point.before }}
meas tran tout when v(y)={{ output_level }} {{ out_edge }}=1 td={{ point.edge }}
meas tran tlow when v(y)={{ low_level }} {{ out_edge }}=1 td={{ point.edge }}
meas tran thigh when v(y)={{ high_level }} {{ out_edge }}=1 td={{ point.edge }}
meas tran vstart find v(y) at={{ point.edge }}
meas tran vend find v(y) at={{ point.end }}
meas tran qvpwr integ i(vpwr) from={{ point.start }} to={{ point.end }}
meas tran qload integ i(vload) from={{ point.start }} to={{ point.end }}
meas tran qin integ i(vin) from={{ point.start }} to={{ point.end }}
let idev = abs(i(vpwr) + {{ i_after }})
meas tran ipeak max idev from={{ point.start }} to={{ point.end }}
meas tran iend find idev at={{ point.end }}
let tstart = {{ point.start }}
let tend = {{ point.end }}
let tback = {{ point.back }}
print tinfirst toutfirst tlowfirst thighfirst tin tout tlow thigh vstart vend qvpwr qload qin ipeak iend tstart tend tback
destroy all
{% endfor %}
quit
.endc
.end
