* {{ cell }} stage bench, {{ points|length }} points on {{ chains|length }} chains
.include "{{ header }}"
.include "{{ netlist }}"
.option {{ options }}
.param vdd={{ vdd }} t1={{ start }} tr=1e-11 ph=1e-9
{% for chain in chains %}
.param on_{{ chain.tag }}=0
{% endfor %}

* Supplies, the first stage of each chain on its own source so its charge can be read
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{% for chain in chains %}
vdut_{{ chain.tag }} dut_{{ chain.tag }} 0 {vdd}
{% endfor %}

* Inputs: the chain of the point toggles rise, fall, rise, fall, one edge a phase, and the rest stay low
{% for chain in chains %}
vin_{{ chain.tag }} in_{{ chain.tag }} 0 pwl(0 0 {t1} 0 {t1+tr} {on_{{ chain.tag }}*vdd} {t1+ph} {on_{{ chain.tag }}*vdd} {t1+ph+tr} 0 {t1+2*ph} 0 {t1+2*ph+tr} {on_{{ chain.tag }}*vdd} {t1+3*ph} {on_{{ chain.tag }}*vdd} {t1+3*ph+tr} 0)
{% endfor %}

* Chains of three identical stages, one for each input
{% for chain in chains %}
{% for stage in chain.stages %}
{{ stage }}
{% endfor %}
{% endfor %}

* Charge integrators of the first stages' supplies, 1 V a femtocoulomb and idle at the operating
* point. Each is stepped with the circuit's own integration method, so it holds the charge of the
* solution as stepped.
{% for chain in chains %}
bq_{{ chain.tag }} 0 q_{{ chain.tag }} i={time > 0 ? i(vdut_{{ chain.tag }}) : 0}
cq_{{ chain.tag }} q_{{ chain.tag }} 0 1e-15
rq_{{ chain.tag }} q_{{ chain.tag }} 0 1e12
{% endfor %}

.control
save{% for chain in chains %} v(in_{{ chain.tag }}) v(y1_{{ chain.tag }}) v(q_{{ chain.tag }}){% for net in nets %} v(x1_{{ chain.tag }}.{{ net }}){% endfor %}{% endfor %}

{% for point in points %}
echo point = {{ loop.index0 }}
* {{ point.label }}
{% for chain in chains %}
alterparam on_{{ chain.tag }}={{ 1 if chain.tag == point.tag else 0 }}
{% endfor %}
alterparam tr={{ point.tr }}
alterparam ph={{ point.phase }}
reset
option trtol={{ point.trtol }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.max_step }}
{% for edge in point.edges %}
meas tran tin_{{ edge.name }} when v(in_{{ point.tag }})={{ input_level }} {{ edge.input }}=2
meas tran tmid_{{ edge.name }} when v(y1_{{ point.tag }})={{ output_level }} {{ edge.output }}=1 td={{ edge.at }}
meas tran tfirst_{{ edge.name }} when v(y1_{{ point.tag }})={{ edge.first }} {{ edge.output }}=1 td={{ edge.at }}
meas tran tsecond_{{ edge.name }} when v(y1_{{ point.tag }})={{ edge.second }} {{ edge.output }}=1 td={{ edge.at }}
meas tran qbegin_{{ edge.name }} find v(q_{{ point.tag }}) at={{ edge.begin }}
meas tran qend_{{ edge.name }} find v(q_{{ point.tag }}) at={{ edge.end }}
meas tran settled_{{ edge.name }} find v(y1_{{ point.tag }}) at={{ edge.end }}
meas tran tleave_{{ edge.name }} when v(in_{{ point.tag }})={{ edge.leave }} {{ edge.input }}=2
{% for net in nets %}
meas tran v_{{ net }}_{{ edge.name }} find v(x1_{{ point.tag }}.{{ net }}) at=$&tleave_{{ edge.name }}
{% endfor %}
let delay_{{ edge.name }} = tmid_{{ edge.name }} - tin_{{ edge.name }}
let slew_{{ edge.name }} = tsecond_{{ edge.name }} - tfirst_{{ edge.name }}
let charge_{{ edge.name }} = (qend_{{ edge.name }} - qbegin_{{ edge.name }}) * 1e-15
print delay_{{ edge.name }} slew_{{ edge.name }} charge_{{ edge.name }} settled_{{ edge.name }} tleave_{{ edge.name }}{% for net in nets %} v_{{ net }}_{{ edge.name }}{% endfor %}

{% endfor %}
destroy all
{% endfor %}
quit
.endc
.end
