* {{ title }}
.include "{{ header }}"
.include "{{ netlist }}"
.option {{ options }}

{% if idsat %}
* Gate and drain of each device at VDD, through a current sense; a PMOS sits below its grounded source
{% for device in devices %}
{% if device.mirrored %}
vg{{ loop.index0 }} 0 g{{ loop.index0 }} {vdd}
{% else %}
vg{{ loop.index0 }} g{{ loop.index0 }} 0 {vdd}
{% endif %}
vs{{ loop.index0 }} g{{ loop.index0 }} d{{ loop.index0 }} 0
x{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} 0 0 {{ device.model }} w={{ device.w }} l={{ device.l }} {{ device.junctions }}
{% endfor %}

.control
option numdgt=9
op
{% for device in devices %}
let idsat_{{ device.name }} = i(vs{{ loop.index0 }})
print idsat_{{ device.name }}
{% endfor %}
quit
.endc
.end
{% else %}
* Gate and drain against a grounded source; a PMOS deck mirrors every level
{% if mirrored %}
vgs 0 g 0
vds 0 d 0
{% else %}
vgs g 0 0
vds d 0 0
{% endif %}

* The cell, its other device tied to Y so that it carries no channel current
vscell d y 0
{{ cell_line }}

* Kit devices between the swept sizes
{% for device in devices %}
vs{{ loop.index0 }} d d{{ loop.index0 }} 0
x{{ loop.index0 }} d{{ loop.index0 }} g 0 0 {{ device.model }} w={{ device.w }} l={{ device.l }} {{ device.junctions }}
{% endfor %}

.control
option numdgt=9
{% for point in points %}

* V_GS {{ point.vgs }} V, V_DS {{ point.vds }} V
alter vgs dc={{ point.vgs }}
alter vds dc={{ point.vds }}
op
echo point = {{ loop.index0 }}
{% for probe in probes %}
let {{ probe.name }}_id = i({{ probe.sense }})
{% for quantity in quantities %}
let {{ probe.name }}_{{ quantity }} = @m.{{ probe.path }}[{{ quantity }}]
{% endfor %}
print {{ probe.name }}_id{% for quantity in quantities %} {{ probe.name }}_{{ quantity }}{% endfor %}

{% endfor %}
destroy all
{% endfor %}
quit
.endc
.end
{% endif %}
