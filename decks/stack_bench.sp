* {{ title }}
.include "{{ header }}"
.include "{{ netlist }}"
.option {{ options }}

{% if sweep %}
* Gate, drain and bulk against a grounded source; a PMOS deck mirrors every level
{% if mirrored %}
vgs 0 g 0
vds 0 d 0
vsb b 0 0
{% else %}
vgs g 0 0
vds d 0 0
vsb 0 b 0
{% endif %}
vs0 d d0 0
x0 d0 g 0 b {{ model }} {{ parameters }}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(g) v(b) i(vs0)
{% for drain in drains %}

* Gate in {{ step * 1000 }} mV steps at each V_SB, V_DS {{ drain.vds }} V
alter vds dc={{ drain.vds }}
dc vgs 0 {{ vdd }} {{ step }} vsb {{ vsb_low }} {{ vsb_high }} {{ vsb_step }}
wrdata {{ drain.file }} v(g) v(b) i(vs0)
destroy all
{% endfor %}
echo sweeps = 1
quit
.endc
.end
{% else %}
* Gates of the NMOS stacks, gates of the PMOS stack and the supply
vg g 0 0
vgp gp 0 {vdd}
vsup sup 0 {vdd}

{% for stack in stacks %}
* {{ stack.title }}
{{ stack.output_source }}
{% for line in stack.lines %}
{{ line }}
{% endfor %}

{% endfor %}
.control
option numdgt=9
{% for point in points %}

* V_G {{ point.gate }} V
alter vg dc={{ point.gate }}
alter vgp dc={{ point.pmos_gate }}
op
echo point = {{ loop.index0 }}
{% for probe in probes %}
let {{ probe.name }} = {{ probe.expression }}
{% endfor %}
print{% for probe in probes %} {{ probe.name }}{% endfor %}

destroy all
{% endfor %}
quit
.endc
.end
{% endif %}
