* Divider sweep whose written vector overflows to inf above 0 V
.include "{{ netlist }}"

vin in 0 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vin 0 1 0.1
let huge = v(out) * 1e308 * 100
wrdata divider.txt v(out) huge
echo swept = 1
quit
.endc
.end
