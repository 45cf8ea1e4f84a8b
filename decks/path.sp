* {{ path }} direct transient at {{ points|length }} input slews, {{ nets|length - 1 }} stages
{% for line in includes %}
{{ line }}
{% endfor %}
.option {{ options }}
.param vdd={{ vdd }} lead={{ lead }} ramp=1e-11 phase=1e-9 cl={{ load }}

* Supplies, wells on their rails
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* din rises after the lead and falls one phase later
vdin din 0 pwl(0 0 {lead} 0 {lead+ramp} {vdd} {lead+phase} {vdd} {lead+phase+ramp} 0)

xpath din dout vpwr vgnd {{ path }}

* Fixed load on dout
cload dout 0 {cl}

.control
option numdgt=9
save{% for net in nets %} v({{ net.node }}){% endfor %}

{% for point in points %}

echo point = {{ loop.index0 }}
* slew {{ point.slew }} ns
alterparam ramp={{ point.ramp }}
alterparam phase={{ point.phase }}
reset
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}

* Each route net crosses after each din edge and settles before the next
{% for net in nets %}
meas tran trise{{ loop.index0 }} when v({{ net.node }})={{ net.rise_level }} {{ net.rise }}=1 td={{ point.first }}
meas tran tfall{{ loop.index0 }} when v({{ net.node }})={{ net.fall_level }} {{ net.fall }}=1 td={{ point.second }}
meas tran vrise{{ loop.index0 }} find v({{ net.node }}) at={{ point.second }}
meas tran vfall{{ loop.index0 }} find v({{ net.node }}) at={{ point.end }}
{% endfor %}
{% for net in nets %}
print trise{{ loop.index0 }} tfall{{ loop.index0 }} vrise{{ loop.index0 }} vfall{{ loop.index0 }}
{% endfor %}
destroy all
{% endfor %}
quit
.endc
.end
