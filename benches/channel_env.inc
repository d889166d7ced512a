* ==============================================================================
* channel_env.inc: supplies, sequencer and load for the channel
* ==============================================================================
* Each bench that includes this defines the commands (drn, shut), the light
* (pd0, pd1 currents), start and hold, and the bias_clks count via seq_cosim.

.include benches/supplies.inc

* ---- sequencer clock and reset, 1.2 V through 50 ohm ----
Vclk   clk_s  0 pulse(0 {vddd} 10n 100p 100p 9.9n 20n)
Rclk   clk_s  clk 50
Vrst   rst_s  0 pwl(0 0 {trst} 0 {trst+0.1n} {vddd})
Rrst   rst_s  rst_n 50

* ---- sequencer in d_cosim ----
.param bias_clks = 10
Xseq vddd 0 clk rst_n start hold ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 valid busy seq_cosim
+ bias_clks={bias_clks}

* ---- device under test and its next stage ----
Xdut vdd vdrv vddd 0 drn shut vrst iref vref pd0 pd1 ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 out channel
Xload out 0 cap_cmim w=25.82u l=25.82u
