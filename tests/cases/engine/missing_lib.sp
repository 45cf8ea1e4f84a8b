* Divider that loads a model library that does not exist
.lib "tests/cases/engine/nowhere/models.lib.spice" tt
vin in 0 1
r1 in out 1k
r2 out 0 1k

.control
op
let vout = v(out)
print vout
quit
.endc
.end
