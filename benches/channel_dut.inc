* ==============================================================================
* channel_dut.inc: supplies, reset and load for the channel, no sequencer
* ==============================================================================
* channel_env.inc adds the sequencer in d_cosim; pd.sp adds it as kit
* standard cells at transistor level. Each bench defines the commands (drn,
* shut), the light (pd0, pd1 currents), start and hold, and the sequencer's
* reset rst_n.

.include benches/supplies.inc

* ---- device under test and its next stage ----
Xdut vdd vdrv vddd 0 drn shut vrst iref vref pd0 pd1 ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 out channel
Xload out 0 cap_cmim w=25.82u l=25.82u
