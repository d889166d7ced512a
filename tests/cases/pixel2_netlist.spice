* two 5 x 5 um photodiodes, as extracted; pd0 carries 5 fF of wiring
.subckt pixel2 vss pd0 pd1
X0 vss pd0 dantenna l=5u w=5u
X1 vss pd1 dantenna
+ l=5u w=5u
X2 pd0 vss cap_cmim l=6u w=6u
Cw0 pd0 vss 3e-15
Cw1 pd0 pd1 2.0f
Cw2 pd1 vss 1e-15
.ends pixel2
