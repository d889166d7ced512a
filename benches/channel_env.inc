* ==============================================================================
* channel_env.inc: supplies, sequencer and load for the channel
* ==============================================================================
* Each bench that includes this defines the commands (drn, shut), the light
* (pd0, pd1 currents), start and hold, and the bias_clks count via seq_cosim.
* The sequencer runs in d_cosim with the chip's stoppable clock source.

.include benches/channel_dut.inc

* ---- sequencer reset, 1.2 V through 50 ohm ----
* rst_n falls at 1 ns: d_cosim starts the RTL at the inputs' first levels,
* with no edge, and the reset is an edge-triggered assertion in the RTL.
Vrst   rst_s  0 pwl(0 {vddd} 1n {vddd} 1.1n 0 {trst} 0 {trst+0.1n} {vddd})
Rrst   rst_s  rst_n 50

* ---- sequencer in d_cosim ----
.param bias_clks = 10
Xseq vddd 0 clk rst_n start hold ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 valid busy clk_req seq_cosim
+ bias_clks={bias_clks}
