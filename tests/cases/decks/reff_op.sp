* {{ cell }} on-current of each pull network at one operating point

.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.option {{ options }}
.temp {{ temp }}

* Supplies, wells on their rails
vpwr vpwr 0 {{ vdd }}
vgnd vgnd 0 0
vhigh high 0 {{ vdd }}

* Pull-down on: input at VDD, output held at VDD through a 0 V sense source
xdown high ydown vpwr vgnd vpwr vgnd {{ cell }}
vsensen high ydown 0

* Pull-up on: input at 0, output held at 0 through a 0 V sense source
xup vgnd yup vpwr vgnd vpwr vgnd {{ cell }}
vsensep yup vgnd 0

.control
op
let ion_n = i(vsensen)
let ion_p = i(vsensep)
print ion_n ion_p
quit
.endc
.end
