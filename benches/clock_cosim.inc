* ==============================================================================
* clock_cosim.inc: the chip's stoppable clock source in d_cosim
* ==============================================================================
* Bench-side model, not IP, for a sequencer at transistor level: the source of
* benches/clock_source.sv runs while clk_req is high and restarts 40 ns after
* it rises; its 1.2 V output drives clk through 50 ohm with 100 ps edges.

.subckt clock_cosim vddd vss clk_req clk
aclock [clk_req_d] [clk_src_d] clock_rtl
.model clock_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/clock_source.vvp"]
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
ain_req [clk_req] [clk_req_d] logic_in
* out_undef=0: before the source has run, as in the operating point, the clock
* is low (a stopped clock idles low), never between the rails.
.model clock_out dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=100p t_fall=100p
aout [clk_src_d] [clk_src_v] clock_out
rclk clk_src_v clk 50
.ends clock_cosim
