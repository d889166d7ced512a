* ==============================================================================
* colsrc.spice: cascoded 30 uA column current sink
* ==============================================================================

.subckt colsrc vss col vbn vbnc en

XMC    col   vbnc  n1    vss  sg13_hv_nmos w=5u    l=0.6u ng=1 m=3  $ three cascode units
+ as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XMS    n1    vbn   n2    vss  sg13_hv_nmos w=2.5u  l=1u   ng=1 m=3  $ three sink units, 30 uA
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u
XME    n2    en    vss   vss  sg13_hv_nmos w=10u   l=0.6u ng=1      $ enable, 10 mV at 30 uA
+ as=3.4p  ad=3.4p  ps=20.68u pd=20.68u

.ends colsrc
