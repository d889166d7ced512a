* one photodiode extracted at 4 x 5 um, the other missing
.subckt pixel2 vss pd0 pd1
X0 vss pd0 dantenna l=5u w=4u
.ends pixel2
