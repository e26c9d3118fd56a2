* bridge, a mesh worked out by hand
.subckt bridge a vss
X1 a__t vss__t1 cap_cmim l=10u w=10u
X2 a__n2 vss__t1 vss__sub rppd l=1u w=1u postsim=1
XQ1 vss a a vss npn13g2 nx=1
Rw0 a a__n1 1
Rw1 a a__n2 10
Rw2 a__n1 a__n2 1
Rw3 a__n1 a__t 10
Rw4 a__n2 a__t 1
Rw5 vss vss__t1 0.5
Rw6 vss__t1 vss__sub 3000
Cw0 a__t vss 1e-15
Rfloat0 net_1 0 1e15
.ends bridge
