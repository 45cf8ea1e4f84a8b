* Resistive divider with a load capacitor
r1 in out 1k
r2 out 0 1k
c1 out 0 1p
