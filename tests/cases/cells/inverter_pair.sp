* inv_x1 and inv_x4 at the same electrical effort, one input ramp each

.lib "{{ models }}" {{ section }}
{% for cell in cells %}
.include "{{ cell.netlist }}"
{% endfor %}
.option {{ options }}
.temp {{ temp }}

vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0

* Each cell has its own input source, so its own input charge can be read
{% for cell in cells %}
vin_{{ cell.name }} a_{{ cell.name }} 0 pwl(0 0 {{ t1 }} 0 {{ t1_end }} {{ vdd }} {{ t2 }} {{ vdd }} {{ t2_end }} 0)
x{{ cell.name }} a_{{ cell.name }} y_{{ cell.name }} vpwr vgnd vpwr vgnd {{ cell.name }}
c{{ cell.name }} y_{{ cell.name }} 0 {{ cell.load }}
{% endfor %}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
{% for cell in cells %}
meas tran qrise_{{ cell.name }} integ i(vin_{{ cell.name }}) from={{ before_t1 }} to={{ before_t2 }}
meas tran qfall_{{ cell.name }} integ i(vin_{{ cell.name }}) from={{ before_t2 }} to={{ stop }}
meas tran tin_{{ cell.name }} when v(a_{{ cell.name }})={{ half }} rise=1
meas tran tout_{{ cell.name }} when v(y_{{ cell.name }})={{ half }} fall=1
meas tran vlow_{{ cell.name }} find v(y_{{ cell.name }}) at={{ before_t2 }}
meas tran vhigh_{{ cell.name }} find v(y_{{ cell.name }}) at={{ stop }}
print qrise_{{ cell.name }} qfall_{{ cell.name }} tin_{{ cell.name }} tout_{{ cell.name }} vlow_{{ cell.name }} vhigh_{{ cell.name }}
{% endfor %}
quit
.endc
.end
