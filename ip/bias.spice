* ==============================================================================
* bias.spice: cascoded bias mirror from IREF with power-down
* ==============================================================================
* Every bias is derived from IREF in a chain with no loop (vbnc, then vbp and
* vbpc, then vbn), so the block has no zero-current state and needs no start-up.
*
* Power-down state: sinks off (vbn at vss), PMOS sources and cascodes off (vbp,
* vbpc at vdd), NMOS cascodes on (vbnc at vdd). With the NMOS cascodes on, the
* node under each one follows a node that is clamped (tail, mirror and output
* in the ota, vbn here, col in colsrc), so no stack mid-node floats between two
* off devices. The cascode reference vbnci stays at vss inside, behind MPASS,
* so that MB2, MX and MY conduct nothing.

.subckt bias vdd vss iref en vbn vbnc vbp vbpc

* ---- enable complement ----
XMENP  en_n  en    vdd   vdd  sg13_hv_pmos w=1.0u  l=0.5u ng=1        $ local inverter only
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN  en_n  en    vss   vss  sg13_hv_nmos w=0.5u  l=0.6u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- IREF into the cascode-gate diode ----
* MB2 is a quarter of the sink unit's W/L, so vbnc = Vt + 2 Vov and the sinks
* sit about 0.3 V above vss under their cascodes. MB lifts the iref pin two
* diodes above vss, where a PMOS path switch still has 2 V of drive. In
* power-down MSW opens the path: the generator's output rises to its rail and
* carries nothing, where dumping IREF to vss would cost 10 uA asleep.
XMSW   iref  en_n  irs   vdd  sg13_hv_pmos w=2u    l=0.5u ng=1      $ path switch, 20 mV at 10 uA
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB    irs   irs   vbnci vss  sg13_hv_nmos w=2.5u  l=1u   ng=1      $ level shift, any size
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMB2   vbnci vbnci vss   vss  sg13_hv_nmos w=1.25u l=2u   ng=1      $ unit W/L / 4
+ as=0.43p ad=0.43p ps=3.18u pd=3.18u

* ---- vbp and vbpc references ----
XMX    vbp   vbnci vss   vss  sg13_hv_nmos w=1.25u l=2u   ng=1      $ copy of MB2, feeds vbp
+ as=0.43p ad=0.43p ps=3.18u pd=3.18u
XMPC3  vbp   vbpc  p3    vdd  sg13_hv_pmos w=10u   l=0.5u ng=1      $ PMOS cascode unit
+ as=3.4p  ad=3.4p  ps=20.7u pd=20.7u
XMP3   p3    vbp   vdd   vdd  sg13_hv_pmos w=10u   l=1u   ng=1      $ source unit, Vov 0.27 V
+ as=3.4p  ad=3.4p  ps=20.7u pd=20.7u
XMY    vbpc  vbnci vss   vss  sg13_hv_nmos w=1.25u l=2u   ng=1      $ copy of MB2, feeds vbpc
+ as=0.43p ad=0.43p ps=3.18u pd=3.18u
XMPB   vbpc  vbpc  vdd   vdd  sg13_hv_pmos w=2.5u  l=1.5u ng=1      $ unit W/L / 6, 0.35 V on the sources
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ---- vbn reference, drain voltage matched to the sinks ----
XMP1   p1    vbp   vdd   vdd  sg13_hv_pmos w=10u   l=1u   ng=1      $ 10 uA mirrored from MP3
+ as=3.4p  ad=3.4p  ps=20.7u pd=20.7u
XMPC1  vbn   vbpc  p1    vdd  sg13_hv_pmos w=10u   l=0.5u ng=1
+ as=3.4p  ad=3.4p  ps=20.7u pd=20.7u
XMNC0  vbn   vbnc  n0    vss  sg13_hv_nmos w=5u    l=0.6u ng=1      $ NMOS cascode unit, Vov 0.14 V
+ as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XMN0   n0    vbn   vss   vss  sg13_hv_nmos w=2.5u  l=1u   ng=1      $ sink unit, Vov 0.25 V
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ---- cascode line, its own pass ----
* Carries no DC current; with the line's gates it filters vbnc as well.
XMPASS vbnc  en    vbnci vss  sg13_hv_nmos w=2u    l=1.2u ng=1      $ open in power-down; long, so vbnc falls over tens of ns
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- power-down clamps ----
* vbn, vbp and vbpc go to their off rails while en is low, vbnc to the rail
* that turns every NMOS cascode on.
XMDC   vbnci en_n  vss   vss  sg13_hv_nmos w=2u    l=0.6u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDNC  vbnc  en    vdd   vdd  sg13_hv_pmos w=2u    l=0.5u ng=1      $ NMOS cascodes on
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDN   vbn   en_nd vss   vss  sg13_hv_nmos w=6u    l=0.6u ng=1      $ holds vbn within 5 mV while vbnc falls
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMDP   vbp   en    vdd   vdd  sg13_hv_pmos w=2u    l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDPC  vbpc  en    vdd   vdd  sg13_hv_pmos w=2u    l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- delayed release of vbn ----
* At turn-on vbnc falls from vdd to about 1.2 V, and the NMOS cascodes' gate
* charge pulls every node under them down with it: vbn went to -0.26 V. vbn's
* clamp lets go only once vbnc is down (about 50 ns at slow_cold), and it
* engages at once in power-down. The resistor slows the fall of en_nd alone.
XMDLP  en_nd en    vdd   vdd  sg13_hv_pmos w=1u    l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRDL   en_nd en_nr vss        rhigh        w=0.5u  l=136u            $ 400 kohm at tt
XMDLN  en_nr en    vss   vss  sg13_hv_nmos w=0.5u  l=0.6u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCDL   en_nd vss               cap_cmim     w=5u    l=5u              $ 37 fF
* ---- mid-node clamps: each node to the rail beside its off device ----
XMDP1  p1    en    vdd   vdd  sg13_hv_pmos w=1u    l=0.5u ng=1      $ MPC1 off with vbpc at vdd
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDP3  p3    en    vdd   vdd  sg13_hv_pmos w=1u    l=0.5u ng=1      $ MPC3 off with vbpc at vdd
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDI   irs   en_n  vss   vss  sg13_hv_nmos w=1u    l=0.6u ng=1      $ MSW open, MB source at vss
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
