* {{ label }}: I-V, charge and threshold sweeps
.lib "{{ models }}" {{ section }}
.option {{ options }}
.temp {{ temp }}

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

{% for device in devices %}
vs{{ loop.index0 }} d d{{ loop.index0 }} 0
x{{ loop.index0 }} d{{ loop.index0 }} g 0 b {{ device.model }} w={{ device.w }} l={{ device.l }} {{ device.junctions }}
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* I-V and charge grid at V_SB = 0
save v(g) v(d){% for device in devices %}{% set number = loop.index0 %} i(vs{{ number }}){% for name in quantities %} @m.x{{ number }}.m{{ device.model }}[{{ name }}]{% endfor %}{% endfor %}

dc vds {{ low }} {{ high }} {{ step }} vgs {{ low }} {{ high }} {{ step }}
wrdata grid.txt v(g) v(d){% for device in devices %}{% set number = loop.index0 %} i(vs{{ number }}){% for name in quantities %} @m.x{{ number }}.m{{ device.model }}[{{ name }}]{% endfor %}{% endfor %}

destroy all

* Threshold sweeps over V_SB at a low and a high drain voltage
save v(g) v(b){% for device in devices %} i(vs{{ loop.index0 }}){% endfor %}

{% for drain in drains %}
alter vds dc={{ drain.vds }}
dc vgs {{ gate_low }} {{ gate_top }} {{ threshold_step }} vsb 0 {{ vsb_top }} {{ vsb_step }}
wrdata {{ drain.file }} v(g) v(b){% for device in devices %} i(vs{{ loop.index0 }}){% endfor %}

destroy all
{% endfor %}
echo sweeps = 1
quit
.endc
.end
