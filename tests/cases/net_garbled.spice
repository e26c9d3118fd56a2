* bridge with a line that is no device, resistor or capacitor
.subckt bridge a vss
X1 a__t vss cap_cmim l=10u w=10u
Rw0 a a__n1 1
Rw1 a__n1 a__t 10
L1 a__t a 1n
.ends bridge
