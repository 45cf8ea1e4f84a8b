* Junction strips and body charges of {{ models | join(", ") }}
.lib "{{ models_path }}" {{ section }}
.option {{ options }}
.temp {{ temp }}

* Drains swept against grounded gates, sources and bulks; a PMOS drain is mirrored
vd d 0 0
ed dm 0 d 0 -1

{% for device in devices %}
x{{ loop.index0 }} {{ "dm" if device.mirrored else "d" }} 0 0 0 {{ device.model }} w={{ device.w }} l={{ device.l }} ad={{ device.ad }} as={{ device.ad }} pd={{ device.pd }} ps={{ device.pd }}
{% endfor %}

* Gate and bulk swept with drain and source at 0 V; a PMOS mirrors both
vg g 0 0
vb 0 b 0
eg gm 0 g 0 -1
eb bm 0 b 0 -1
{% for device in body %}
xb{{ loop.index0 }} 0 {{ "gm" if device.mirrored else "g" }} 0 {{ "bm" if device.mirrored else "b" }} {{ device.model }} w={{ device.w }} l={{ device.l }}
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(d){% for device in devices %} @m.x{{ loop.index0 }}.m{{ device.model }}[capbd]{% endfor %}

dc vd {{ low }} {{ high }} {{ step }}
wrdata strips.txt v(d){% for device in devices %} @m.x{{ loop.index0 }}.m{{ device.model }}[capbd]{% endfor %}

destroy all

save v(g) v(b){% for device in body %}{% set number = loop.index0 %}{% for name in charges %} @m.xb{{ number }}.m{{ device.model }}[{{ name }}]{% endfor %}{% endfor %}

dc vg {{ gate_low }} {{ high }} {{ step }} vb 0 {{ high }} {{ step }}
wrdata body.txt v(g) v(b){% for device in body %}{% set number = loop.index0 %}{% for name in charges %} @m.xb{{ number }}.m{{ device.model }}[{{ name }}]{% endfor %}{% endfor %}

echo sweeps = 1
quit
.endc
.end
