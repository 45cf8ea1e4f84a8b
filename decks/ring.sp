* {{ cell }} ring of {{ stages | length }} stages at fanout {{ fanout }}
{% for line in includes %}
{{ line }}
{% endfor %}
.option {{ options }}
.param vdd={{ vdd }}

* Supplies, every cell and well on one source
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* Ring stages
{% for line in stages %}
{{ line }}
{% endfor %}
{% if loads %}

* Extra inputs on each node, outputs left open
{% for line in loads %}
{{ line }}
{% endfor %}
{% endif %}

* Alternating start, one inconsistent pair in an odd ring
.ic {{ start }}

.control
save {{ saved }} i(vpwr)
tran {{ step }} {{ stop }} 0 {{ step }}

* Count rising crossings of y0 before any measure, because a failed measure is an error
let above = v(y0) gt {{ output_level }}
let n = length(above)
let edges = above[1,n-1] - above[0,n-2]
let rises = floor(mean(edges gt 0) * (n - 1) + 0.5)
print rises
if rises ge {{ needed }}
  meas tran t_start when v(y0)={{ output_level }} rise={{ first }}
  meas tran t_end when v(y0)={{ output_level }} rise={{ needed }}
  meas tran i_supply avg i(vpwr) from=$&t_start to=$&t_end
{% for node in nodes %}
  meas tran rise_in{{ loop.index0 }} when v({{ node }})={{ input_level }} rise=1 td=$&t_start
  meas tran fall_in{{ loop.index0 }} when v({{ node }})={{ input_level }} fall=1 td=$&t_start
  meas tran rise_out{{ loop.index0 }} when v({{ node }})={{ output_level }} rise=1 td=$&t_start
  meas tran fall_out{{ loop.index0 }} when v({{ node }})={{ output_level }} fall=1 td=$&t_start
  meas tran rise_low{{ loop.index0 }} when v({{ node }})={{ slew_low }} rise=1 td=$&t_start
  meas tran rise_high{{ loop.index0 }} when v({{ node }})={{ slew_high }} rise=1 td=$&rise_low{{ loop.index0 }}
  meas tran fall_high{{ loop.index0 }} when v({{ node }})={{ slew_high }} fall=1 td=$&t_start
  meas tran fall_low{{ loop.index0 }} when v({{ node }})={{ slew_low }} fall=1 td=$&fall_high{{ loop.index0 }}
{% endfor %}
{% if probes %}
* Internal nets of the stage driven by {{ probed_input }}, where {{ probed_input }} leaves each rail
  meas tran leaves_rise when v({{ probed_input }})={{ leave_low }} rise=1 td=$&t_start
  meas tran leaves_fall when v({{ probed_input }})={{ leave_high }} fall=1 td=$&t_start
{% for probe in probes %}
  meas tran node_rise_{{ probe.net }} find {{ probe.vector }} at=$&leaves_rise
  meas tran node_fall_{{ probe.net }} find {{ probe.vector }} at=$&leaves_fall
{% endfor %}
{% endif %}
  print t_start t_end i_supply
{% for node in nodes %}
  print rise_in{{ loop.index0 }} fall_in{{ loop.index0 }} rise_out{{ loop.index0 }} fall_out{{ loop.index0 }}
  print rise_low{{ loop.index0 }} rise_high{{ loop.index0 }} fall_high{{ loop.index0 }} fall_low{{ loop.index0 }}
{% endfor %}
{% if probes %}
  print leaves_rise leaves_fall
{% for probe in probes %}
  print node_rise_{{ probe.net }} node_fall_{{ probe.net }}
{% endfor %}
{% endif %}
end
quit
.endc
.end
