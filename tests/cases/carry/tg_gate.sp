* {{ model }} {{ width }}/{{ length }} um with both ends at {{ ends }} V and its bulk at {{ bulk }} V: gate charge over a gate ramp
.lib "{{ models }}" {{ section }}
.option {{ options }}
.temp {{ temp }}

vends ends 0 {{ ends }}
vbulk bulk 0 {{ bulk }}
vgate gate 0 pwl(0 {{ first }} 1n {{ first }} 2n {{ last }} 4n {{ last }})
x1 ends gate ends bulk {{ model }} w={{ width }} l={{ length }} ad=0.48195 as=0.48195 pd=4.8 ps=4.8

.control
tran 1p 4n
meas tran charge integ i(vgate) from=0.5n to=3.5n
print charge
quit
.endc
.end
