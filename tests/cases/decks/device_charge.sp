* Gate and drain charge of {{ nmos }} and {{ pmos }} over full swings

.lib "{{ models }}" {{ section }}
.option {{ options }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}

* NMOS gate swing, drain, source and bulk at 0
vgaten gaten 0 pwl(0 0 {{ start }} 0 {{ stop }} {{ vdd }})
xgaten 0 gaten 0 0 {{ nmos }} w={{ width }} l={{ length }} {{ junctions }}

* NMOS drain swing, gate held at 0 through its own source
vholdn holdn 0 0
vdrainn drainn 0 pwl(0 0 {{ start }} 0 {{ stop }} {{ vdd }})
xdrainn drainn holdn 0 0 {{ nmos }} w={{ width }} l={{ length }} {{ junctions }}

* PMOS gate swing, drain, source and bulk at VDD
vgatep gatep 0 pwl(0 {{ vdd }} {{ start }} {{ vdd }} {{ stop }} 0)
xgatep vdd gatep vdd vdd {{ pmos }} w={{ width }} l={{ length }} {{ junctions }}

* PMOS drain swing, gate held at VDD through its own source
vholdp holdp 0 {{ vdd }}
vdrainp drainp 0 pwl(0 {{ vdd }} {{ start }} {{ vdd }} {{ stop }} 0)
xdrainp drainp holdp vdd vdd {{ pmos }} w={{ width }} l={{ length }} {{ junctions }}

.control
tran {{ step }} {{ end }}
{% for source in ("gaten", "holdn", "drainn", "gatep", "holdp", "drainp") %}
meas tran q{{ source }} integ i(v{{ source }}) from=0 to={{ end }}
{% endfor %}
print qgaten qholdn qdrainn qgatep qholdp qdrainp
quit
.endc
.end
