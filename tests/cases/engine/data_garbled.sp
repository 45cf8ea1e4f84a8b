* Data file written by echo, with a word where a number belongs
.include "{{ netlist }}"

vin in 0 0.5

.control
op
echo v(in) v(out) > divider.txt
echo 0.5 0.25 >> divider.txt
echo 0.5 half >> divider.txt
echo swept = 1
quit
.endc
.end
