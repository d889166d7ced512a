* ==============================================================================
* channel_dut.inc: supplies, reset and load for the channel, no sequencer
* ==============================================================================
* channel_env.inc adds the sequencer in d_cosim; pd.sp adds it as kit
* standard cells at transistor level. Each bench defines the commands (drn,
* shut), the light (pd0, pd1 currents), start and hold.

.include benches/supplies.inc

* ---- sequencer reset, 1.2 V through 50 ohm ----
* The clock comes from the chip's clock source (benches/clock_source.sv): it
* runs while clk_req is high and restarts 40 ns after clk_req rises.
* rst_n falls at 1 ns: d_cosim starts the RTL at the inputs' first levels,
* with no edge, and the reset is an edge-triggered assertion in the RTL.
Vrst   rst_s  0 pwl(0 {vddd} 1n {vddd} 1.1n 0 {trst} 0 {trst+0.1n} {vddd})
Rrst   rst_s  rst_n 50

* ---- device under test and its next stage ----
Xdut vdd vdrv vddd 0 drn shut vrst iref vref pd0 pd1 ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 out channel
Xload out 0 cap_cmim w=25.82u l=25.82u
