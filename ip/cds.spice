* ==============================================================================
* cds.spice: auto-zeroed switched-capacitor CDS amplifier
* ==============================================================================
* out = vref + Vos - (Cs/Cf) (Vrst - Vsig). Every switch is a transmission gate
* because inn and out rest at VREF = 2.0 V, where an NMOS alone with a 3.0 V gate
* barely conducts at slow_cold.

.subckt cds vdd vss col vref out az smp en vbn vbnc vbp vbpc

* ---- local complements ----
XMEP   en_n  en    vdd   vdd  sg13_hv_pmos w=1u    l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN   en_n  en    vss   vss  sg13_hv_nmos w=0.5u  l=0.6u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMAP   az_n  az    vdd   vdd  sg13_hv_pmos w=2u    l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAN   az_n  az    vss   vss  sg13_hv_nmos w=1u    l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSP   smp_n smp   vdd   vdd  sg13_hv_pmos w=2u    l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSN   smp_n smp   vss   vss  sg13_hv_nmos w=1u    l=0.6u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- sample switch, col to Cs ----
XSSN   col   smp   cs    vss  sg13_hv_nmos w=2u    l=0.6u ng=1      $ carries the low col levels
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSSP   col   smp_n cs    vdd  sg13_hv_pmos w=4u    l=0.5u ng=1      $ carries the reset level
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- capacitors ----
XCS    cs    inn               cap_cmim     w=28.87u l=28.87u         $ Cs 1.25 pF
XCF    inn   out               cap_cmim     w=25.82u l=25.82u         $ Cf 1.00 pF
XCR    vref  vss               cap_cmim     w=36.51u l=36.51u         $ VREF decoupling 2 pF, 20 ns

* ---- auto-zero switch, inn to out ----
* Wide because its resistance sits in the unity loop against Cs; its injection
* lands at VREF every read, so it is an offset and not a gain error.
XAZP   out   az_n  inn   vdd  sg13_hv_pmos w=10u   l=0.5u ng=1      $ 0.7 kohm at 2 V
+ as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XAZN   out   az    inn   vss  sg13_hv_nmos w=5u    l=0.6u ng=1
+ as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

* ---- power-down clamps ----
* Cs and Cf would otherwise hang between open switches. Both plates of each go
* to vss (out through the ota's own clamp). MDI is long and narrow: it sits on
* the summing node, which sits 2 V above vss in use.
XMDS   cs    en_n  vss   vss  sg13_hv_nmos w=0.5u  l=0.6u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDI   inn   en_n  vss   vss  sg13_hv_nmos w=0.5u  l=1u   ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- amplifier ----
XAMP   vdd vss vref inn out vbn vbnc vbp vbpc en  ota

.ends cds
