* Gate charge of {{ nmos }} and {{ pmos }} over a full swing

.lib "{{ models }}" {{ section }}
.option {{ options }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}

* NMOS with drain, source and bulk at 0, gate ramped up
vgaten gaten 0 pwl(0 0 {{ start }} 0 {{ stop }} {{ vdd }})
xn 0 gaten 0 0 {{ nmos }} w={{ width }} l={{ length }} {{ junctions }}

* PMOS with drain, source and bulk at VDD, gate ramped down
vgatep gatep 0 pwl(0 {{ vdd }} {{ start }} {{ vdd }} {{ stop }} 0)
xp vdd gatep vdd vdd {{ pmos }} w={{ width }} l={{ length }} {{ junctions }}

.control
tran {{ step }} {{ end }}
meas tran qgaten integ i(vgaten) from=0 to={{ end }}
meas tran qgatep integ i(vgatep) from=0 to={{ end }}
print qgaten qgatep
quit
.endc
.end
