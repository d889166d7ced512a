* ==============================================================================
* ota.spice: folded-cascode OTA, NMOS input, single-ended
* ==============================================================================
* inn is the inverting input. The input pair is NMOS because the inputs sit at
* VREF = 2.0 V, too close to a 3.0 V supply for a PMOS pair and its tail.
*
* Power-down: the bias block holds vbn and vbp off and vbnc on, so each NMOS
* cascode joins the node under it to the node above it; tail, f1, f2, x and
* out are clamped to vss. Every node then sits at vss and nothing conducts.
* The clamps let go about 50 ns after en rises (slow_cold), once vbnc has
* fallen to its level: released with en, x and n1 followed vbnc's fall to
* -0.6 V. In power-down they engage at once.

.subckt ota vdd vss inp inn out vbn vbnc vbp vbpc en

* ---- enable complement ----
XMENP  en_n  en    vdd   vdd  sg13_hv_pmos w=1.0u  l=0.5u ng=1      $ local inverter, slow fall
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMENN  en_nr en    vss   vss  sg13_hv_nmos w=0.5u  l=0.6u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XREN   en_n  en_nr vss        rhigh        w=0.5u  l=136u            $ 400 kohm at tt
XCEN   en_n  vss               cap_cmim     w=5u    l=5u              $ 37 fF

* ---- tail, 60 uA ----
* vbn at vss stops the tail; the enable device sits on the tail node, which it
* holds at vss, rather than in series under the sinks.
XMTE   tail  en_n  vss   vss  sg13_hv_nmos w=1u    l=0.6u ng=1      $ tail clamp
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT    t1    vbn   vss   vss  sg13_hv_nmos w=2.5u  l=1u   ng=1 m=6  $ six sink units
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMTC   tail  vbnc  t1    vss  sg13_hv_nmos w=5u    l=0.6u ng=1 m=6  $ six cascode units
+ as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

* ---- input pair ----
XM1    f1    inp   tail  vss  sg13_hv_nmos w=12u   l=1u   ng=2 m=2  $ gm 0.32 mS at 30 uA
+ as=2.04p ad=1.8p  ps=13.36u pd=12.6u
XM2    f2    inn   tail  vss  sg13_hv_nmos w=12u   l=1u   ng=2 m=2
+ as=2.04p ad=1.8p  ps=13.36u pd=12.6u

* ---- PMOS sources at the fold, 60 uA each ----
XMP3   f1    vbp   vdd   vdd  sg13_hv_pmos w=10u   l=1u   ng=1 m=6  $ six source units
+ as=3.4p  ad=3.4p  ps=20.7u pd=20.7u
XMP4   f2    vbp   vdd   vdd  sg13_hv_pmos w=10u   l=1u   ng=1 m=6
+ as=3.4p  ad=3.4p  ps=20.7u pd=20.7u

* ---- cascodes, 30 uA each ----
XMP5   x     vbpc  f1    vdd  sg13_hv_pmos w=15u   l=0.8u ng=1 m=3  $ gain; fold pole far above UGB
+ as=5.1p  ad=5.1p  ps=30.7u pd=30.7u
XMP6   out   vbpc  f2    vdd  sg13_hv_pmos w=15u   l=0.8u ng=1 m=3
+ as=5.1p  ad=5.1p  ps=30.7u pd=30.7u
XMN7   x     vbnc  n1    vss  sg13_hv_nmos w=8u    l=1u   ng=1 m=3  $ long for output resistance
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN8   out   vbnc  n2    vss  sg13_hv_nmos w=8u    l=1u   ng=1 m=3
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- wide-swing mirror, gates on the left branch ----
XMN9   n1    x     vss   vss  sg13_hv_nmos w=5u    l=1.5u ng=1 m=3  $ Vov 0.2 V, room under vbnc
+ as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XMN10  n2    x     vss   vss  sg13_hv_nmos w=5u    l=1.5u ng=1 m=3
+ as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

* ---- power-down clamps, off while en is high ----
* Small, so that the fold, mirror and output nodes see a few fF and pA more.
XMDF1  f1    en_n  vss   vss  sg13_hv_nmos w=0.5u  l=0.6u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDF2  f2    en_n  vss   vss  sg13_hv_nmos w=0.5u  l=0.6u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDX   x     en_n  vss   vss  sg13_hv_nmos w=4u    l=0.6u ng=1      $ mirror off, n1 through MN7; holds x while vbnc falls
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDO   out   en_n  vss   vss  sg13_hv_nmos w=0.5u  l=0.6u ng=1      $ n2 through MN8
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends ota
