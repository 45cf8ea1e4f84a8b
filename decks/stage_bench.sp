* {{ cell }} stage bench, input {{ pin }} at {{ slew_ps }} ps
.include "{{ header }}"
.include "{{ netlist }}"
.option {{ options }}
.param vdd={{ vdd }}

* Supplies, the first stage on its own source so its charge can be read
vpwr vpwr 0 {vdd}
vdut vdut 0 {vdd}
vgnd vgnd 0 0

* Input edge from the operating point, then its return
vin in 0 pwl(0 0 {{ t1 }} 0 {{ t1_end }} {vdd} {{ t2 }} {vdd} {{ t2_end }} 0)

* Chain of identical stages, side pins at VPWR
{% for stage in stages %}
{{ stage }}
{% endfor %}

.control
save v(in) v(y1) i(vdut)
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran delay_fall trig v(in) val={{ input_level }} rise=1 targ v(y1) val={{ output_level }} fall=1
meas tran slew_fall trig v(y1) val={{ upper }} fall=1 targ v(y1) val={{ lower }} fall=1
meas tran delay_rise trig v(in) val={{ input_level }} fall=1 targ v(y1) val={{ output_level }} rise=1
meas tran slew_rise trig v(y1) val={{ lower }} rise=1 targ v(y1) val={{ upper }} rise=1
meas tran charge_fall integ i(vdut) from=0 to={{ middle }}
meas tran charge_rise integ i(vdut) from={{ middle }} to={{ end }}
meas tran settled_fall find v(y1) at={{ middle }}
meas tran settled_rise find v(y1) at={{ end }}
print delay_fall slew_fall delay_rise slew_rise charge_fall charge_rise settled_fall settled_rise
quit
.endc
.end
