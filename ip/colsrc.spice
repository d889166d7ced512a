* ==============================================================================
* colsrc.spice: cascoded 30 uA column current sink
* ==============================================================================
* Power-down comes from the bias lines: vbn at vss stops the sinks and vbnc at
* vdd holds the cascodes on, so n1 follows col instead of floating between two
* off devices. A series enable under the sinks would leave its own mid-node
* floating, so there is none; en is kept in the port list and unused.

.subckt colsrc vss col vbn vbnc en

XMC    col   vbnc  n1    vss  sg13_hv_nmos w=5u    l=0.6u ng=1 m=3  $ three cascode units
+ as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XMS    n1    vbn   vss   vss  sg13_hv_nmos w=2.5u  l=1u   ng=1 m=3  $ three sink units, 30 uA
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u

.ends colsrc
