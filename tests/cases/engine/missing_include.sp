* Divider whose netlist file does not exist
.include "tests/cases/engine/nowhere.spice"
vin in 0 1

.control
op
let vout = v(out)
print vout
quit
.endc
.end
