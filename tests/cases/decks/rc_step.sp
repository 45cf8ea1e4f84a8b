* Switched resistor discharging a linear capacitor

.option {{ options }}

* Input step and the switch it closes
vin a 0 pwl(0 0 {{ start }} 0 {{ end }} {{ vdd }})
bswitch y 0 i = v(y) / {{ resistance }} * min(max(v(a) / {{ vdd }}, 0), 1)
cload y 0 {{ capacitance }}
.ic v(y)={{ vdd }}

.control
tran {{ step }} {{ stop }} 0 {{ step }} uic
meas tran tin when v(a)={{ half }} rise=1
meas tran tout when v(y)={{ half }} fall=1
print tin tout
quit
.endc
.end
