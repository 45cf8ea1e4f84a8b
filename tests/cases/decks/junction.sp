* Drain junction of {{ nmos }} with and without diffusion geometry

.lib "{{ models }}" {{ section }}
.option {{ options }}
.temp {{ temp }}

* Gate, source and bulk at 0, drain stepped by a few millivolts after the operating point
vdrainrule drainrule 0 pwl(0 0 {{ start }} 0 {{ stop }} {{ step_v }})
vdrainzero drainzero 0 pwl(0 0 {{ start }} 0 {{ stop }} {{ step_v }})
xrule drainrule 0 0 0 {{ nmos }} w={{ width }} l={{ length }} {{ rule }}
xzero drainzero 0 0 0 {{ nmos }} w={{ width }} l={{ length }} {{ zero }}

.control
op
let capbd_rule = @m.xrule.m{{ nmos }}[capbd]
let capbd_zero = @m.xzero.m{{ nmos }}[capbd]
print capbd_rule capbd_zero
tran {{ step }} {{ end }}
meas tran qrule integ i(vdrainrule) from=0 to={{ end }}
meas tran qzero integ i(vdrainzero) from=0 to={{ end }}
print qrule qzero
quit
.endc
.end
