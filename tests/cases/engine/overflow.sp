* Figures that overflow to inf and nan
vin in 0 1
r1 in 0 1k

.control
op
let big = 1e308
let huge = big * 10
print huge
let nothing = huge - huge
print nothing
let level = v(in)
print level
quit
.endc
.end
