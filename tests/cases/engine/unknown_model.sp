* Divider clamped by a diode of an unknown model
vin in 0 1
r1 in out 1k
r2 out 0 1k
d1 out 0 nosuchdiode

.control
op
let vout = v(out)
print vout
quit
.endc
.end
