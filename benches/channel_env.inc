* ==============================================================================
* channel_env.inc: supplies, references, sequencer and load for the channel
* ==============================================================================
* Each bench that includes this defines the commands (drn, shut), the light
* (pd0, pd1 currents), start and hold, and the bias_clks count via seq_cosim.

.include benches/iref_gen.inc

* ---- supplies, each through 1 ohm and 1 nH ----
Vvdd   vdd_s  0 {vdd}
Rvdd   vdd_s  vdd_l 1
Lvdd   vdd_l  vdd   1n
Vvdrv  vdrv_s 0 {vdd}
Rvdrv  vdrv_s vdrv_l 1
Lvdrv  vdrv_l vdrv  1n
Vvddd  vddd_s 0 {vddd}
Rvddd  vddd_s vddd_l 1
Lvddd  vddd_l vddd  1n

* ---- references ----
* IREF's output mirror runs from vdd and is counted with the macro; its
* reference branch runs from the generator's own supply. vrst comes from the
* chip's reference pins through 100 ohm and is decoupled inside.
.param dvrst = 0.25
Vvgen  vgen   0 {vdd}
Xgen   vdd vgen 0 iref iref_gen
Vvrst  vrst_s 0 {vdd-dvrst}
Rvrst  vrst_s vrst 100
Vvref  vref_s 0 {vref}
Rvref  vref_s vref 10k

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
