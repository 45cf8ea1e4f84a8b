* Terminal charges of {{ model }} W = {{ width }} L = {{ length }} over one slow bias step

.lib "{{ models }}" {{ section }}
.option {{ options }}
.temp {{ temp }}

* Drive every terminal through a 0 V sense source, so i(vs...) is the current into the device
{% for terminal in terminals %}
vdrive{{ terminal.node }} drive{{ terminal.node }} 0 pwl(0 {{ terminal.before }} {{ start }} {{ terminal.before }} {{ stop }} {{ terminal.after }})
vs{{ terminal.node }} drive{{ terminal.node }} {{ terminal.node }} 0
{% endfor %}
x1 d g s b {{ model }} w={{ width }} l={{ length }} {{ junctions }}

.control
tran {{ step }} {{ end }}
{% for terminal in terminals %}
meas tran q{{ terminal.node }} integ i(vs{{ terminal.node }}) from=0 to={{ end }}
meas tran i{{ terminal.node }} find i(vs{{ terminal.node }}) at={{ end }}
{% endfor %}
print{% for terminal in terminals %} q{{ terminal.node }} i{{ terminal.node }}{% endfor %}

quit
.endc
.end
