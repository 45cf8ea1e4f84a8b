* Divider swept in {{ step }} V steps, written to {{ file }}
.include "{{ netlist }}"

vin in 0 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vin 0 1 {{ step }}
wrdata {{ file }} v(in) v(out)
echo swept = 1
quit
.endc
.end
