* Divider output at {{ vin }} V
.option {{ options }}
.temp {{ temp }}
.include "{{ netlist }}"

vin in 0 {{ vin }}

.control
tran {{ step }} 100n
meas tran vout find v(out) at=100n
print vout
quit
.endc
.end
