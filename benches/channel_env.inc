* ==============================================================================
* channel_env.inc: supplies, sequencer and load for the channel
* ==============================================================================
* Each bench that includes this defines the commands (drn, shut), the light
* (pd0, pd1 currents), start and hold, and the bias_clks count via seq_cosim.
* The sequencer runs in d_cosim with the chip's stoppable clock source.

.include benches/channel_dut.inc

* ---- sequencer in d_cosim ----
.param bias_clks = 10
Xseq vddd 0 clk rst_n start hold ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 valid busy clk_req seq_cosim
+ bias_clks={bias_clks}
