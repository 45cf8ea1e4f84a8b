* {{ cell }} fanout sweep on pin {{ pin }}{% for side in sides %}, {{ side }}{% endfor %}, h = {{ benches | map(attribute="h") | join(", ") }}

.lib "{{ models }}" {{ section }}
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.option {{ options }}
.temp {{ temp }}

* Supplies, wells on their rails
vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0

{% if inverting %}
* Driver input: a fall, so the cell's output falls, then a rise once it has settled
{% else %}
* Driver input: a fall, so the cell's output rises, then a rise once it has settled
{% endif %}
vin in 0 pwl(0 {{ vdd }} {{ t1 }} {{ vdd }} {{ t1_end }} 0 {{ t2 }} 0 {{ t2_end }} {{ vdd }})

{% for bench in benches %}
* h = {{ bench.h }}
xdrive{{ bench.h }} in a{{ bench.h }} vpwr vgnd vpwr vgnd {{ driver }}
xdut{{ bench.h }} {{ bench.dut }} {{ cell }}
{% for ports in bench.loads %}
xload{{ bench.h }}_{{ loop.index0 }} {{ ports }} {{ cell }}
{% endfor %}

{% endfor %}
.control
save{% for bench in benches %} v(a{{ bench.h }}) v(y{{ bench.h }}){% endfor %}

tran {{ step }} {{ stop }} 0 {{ step }}
{% for bench in benches %}
meas tran fall_h{{ bench.h }} trig v(a{{ bench.h }}) val={{ half }} {{ fall_input }}=1 targ v(y{{ bench.h }}) val={{ half }} fall=1
meas tran rise_h{{ bench.h }} trig v(a{{ bench.h }}) val={{ half }} {{ rise_input }}=1 targ v(y{{ bench.h }}) val={{ half }} rise=1
meas tran low_h{{ bench.h }} find v(y{{ bench.h }}) at={{ low_at }}
meas tran high_h{{ bench.h }} find v(y{{ bench.h }}) at={{ high_at }}
{% endfor %}
print{% for bench in benches %} fall_h{{ bench.h }} rise_h{{ bench.h }} low_h{{ bench.h }} high_h{{ bench.h }}{% endfor %}

quit
.endc
.end
