* Divider with a source line that lost a node
vin in 0 1
r1 in out 1k
r2 out 0 1k
vsense out

.control
op
let vout = v(out)
print vout
quit
.endc
.end
