* Divider step response crossing {{ level }} V
.include "{{ netlist }}"

vin in 0 pulse(0 1 1n 1n 1n 50n 100n)

.control
tran 10p 20n
meas tran tcross when v(out)={{ level }} rise=1
print tcross
quit
.endc
.end
