* one section by hand: a fine string of two units (6 ohm of wire) across a coarse unit (30 ohm of wire)
.subckt ladder VREFH VREFL T16 VSS
Rw0 VREFL n1 1.0
X0 n1 n2 VSS rppd l=3.71u w=4u postsim=1
Rw1 n2 n3 2.0
Rw2 n2 n3 2.0
X1 n3 n4 VSS rppd l=3.71u w=4u postsim=1
Rw3 n4 n5 4.0
Rw4 VREFL c1 10.0
X2 c1 c2 VSS rppd l=20.06u w=0.5u postsim=1
Rw5 c2 c3 20.0
Cw0 n1 VSS 1e-15
Rfloat0 n4 0 1e15
.ends ladder
