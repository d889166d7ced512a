.subckt pixel2 vdd vss
XC1_0 sn0 vss cap_cmim w=8u l=8u
XC1_1 sn1 vss cap_cmim w=8u l=8u
XCD_0 pd0 vss cap_cmim w=6u l=6u
XCD_1 pd1 vss cap_cmim w=6u l=6u
XM1 a b c d sg13_hv_pmos w=4u l=0.5u
.ends pixel2

.subckt post vdd vss
XM1 a b c d sg13_hv_nmos w=4u l=0.6u
.ends post
