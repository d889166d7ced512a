* ==============================================================================
* top.spice: known MIM areas
* ==============================================================================
.subckt channel vdd vss
XCP0  a vss        cap_cmim w=10u l=10u            $ 100 um2
Xbank vdd vss      bank
Xpix  vdd vss      pixel2
Xpost vdd vss      post
.ends channel

.subckt bank vdd vss
XC1 vdd vss cap_cmim w=75u l=75u m=4
XC2 vdd vss
+ cap_cmim w=75e-6 l=75e-6
XR  vdd vss rsil w=2u l=5u
.ends bank
