* nand3_x1 with C in the loop: a falling and a rising input edge into a load capacitor
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.option {{ options }}
.temp {{ temp }}

* Supplies, A and B at VPWR
vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0

* C falls, is held low, then rises
vc c 0 pwl(0 {{ vdd }} {{ t1 }} {{ vdd }} {{ t1_end }} 0 {{ t2 }} 0 {{ t2_end }} {{ vdd }})
x1 vpwr vpwr c y vpwr vgnd vpwr vgnd nand3_x1
cload y 0 {{ load }}

.control
save v(c) v(y) v(x1.n1) v(x1.n2)
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran leaves when v(c)={{ level }} rise=1
meas tran n1 find v(x1.n1) at=leaves
meas tran n2 find v(x1.n2) at=leaves
print leaves n1 n2
quit
.endc
.end
