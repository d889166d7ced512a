* ==============================================================================
* colsrc.spice: cascoded 30 uA column current sink
* ==============================================================================
* Power-down comes from the bias lines: vbn at vss stops the sinks and vbnc at
* vdd holds the cascodes on, so n1 follows col instead of floating between two
* off devices; a series enable under the sinks would leave its own mid-node
* floating. While idle the rows stay selected with the sink off, so col would
* creep up towards sn - Vt in subthreshold for milliseconds and lift every
* armed store through its follower's gate-source capacitance (1.2 mV in 1 ms
* at tt). MCL parks col at the reset line instead, where the followers are cut
* off.

.subckt colsrc vss vrst vdd col vbn vbnc en

XMC    col   vbnc  n1    vss  sg13_hv_nmos w=5u    l=0.6u ng=1 m=3  $ three cascode units
+ as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
XMS    n1    vbn   vss   vss  sg13_hv_nmos w=2.5u  l=1u   ng=1 m=3  $ three sink units, 30 uA
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u

* ---- idle clamp ----
XMCL   col   en    vrst  vdd  sg13_hv_pmos w=1u    l=0.5u ng=1      $ on while en is low; small, off the read-out's col
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends colsrc
