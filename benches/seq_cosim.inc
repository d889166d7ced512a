* ==============================================================================
* seq_cosim.inc: sequencer RTL in d_cosim with 1.2 V pins
* ==============================================================================
* Bench-side model, not IP. bias_clks is a subcircuit parameter (default 10),
* applied to the RTL as eight constant inputs. The top module is seq_bench
* (benches/seq_bench.sv): rtl/seq.sv with the kit's clock-gate model, and the
* chip's clock source, which stops while clk_req is low and restarts 40 ns
* after clk_req rises. The source leaves as clk_src and comes back as clk
* through 50 ohm, so the sequencer sees a real edge; clk is a port for probing.

.subckt seq_cosim vddd vss clk rst_n start hold bias_en az smp prst0_n prst1_n
+ rsel0_n rsel1_n valid busy clk_req params: bias_clks=10

* RTL under Icarus
* Port order follows the module: inputs, then outputs, buses MSB first.
aseq [clk_d rst_n_d start_d hold_d
+     count7 count6 count5 count4 count3 count2 count1 count0]
+    [clk_src_d bias_en_d az_d smp_d prst1_n_d prst0_n_d rsel1_n_d rsel0_n_d valid_d busy_d
+     clk_req_d]
+    seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_bench.vvp"]

* Input thresholds
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
ain_clk   [clk]     [clk_d]     logic_in
ain_rst   [rst_n]   [rst_n_d]   logic_in
ain_start [start]   [start_d]   logic_in
ain_hold  [hold]    [hold_d]    logic_in

* bias_clks as constant bits
vcount7 level7 vss {vddd*(floor(bias_clks/128) - 2*floor(bias_clks/256))}
vcount6 level6 vss {vddd*(floor(bias_clks/64)  - 2*floor(bias_clks/128))}
vcount5 level5 vss {vddd*(floor(bias_clks/32)  - 2*floor(bias_clks/64))}
vcount4 level4 vss {vddd*(floor(bias_clks/16)  - 2*floor(bias_clks/32))}
vcount3 level3 vss {vddd*(floor(bias_clks/8)   - 2*floor(bias_clks/16))}
vcount2 level2 vss {vddd*(floor(bias_clks/4)   - 2*floor(bias_clks/8))}
vcount1 level1 vss {vddd*(floor(bias_clks/2)   - 2*floor(bias_clks/4))}
vcount0 level0 vss {vddd*(bias_clks            - 2*floor(bias_clks/2))}
ain_count [level7 level6 level5 level4 level3 level2 level1 level0]
+         [count7 count6 count5 count4 count3 count2 count1 count0] logic_in

* Output drivers
* The bridge sets a 100 ps edge, then 300 ohm gives the pin a real source
* impedance, close to a small standard-cell buffer.
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
aout [bias_en_d az_d smp_d prst0_n_d prst1_n_d rsel0_n_d rsel1_n_d valid_d busy_d clk_req_d]
+    [bias_en_v az_v smp_v prst0_n_v prst1_n_v rsel0_n_v rsel1_n_v valid_v busy_v clk_req_v]
+    logic_out
rbias_en bias_en_v bias_en 300
raz      az_v      az      300
rsmp     smp_v     smp     300
rprst0_n prst0_n_v prst0_n 300
rprst1_n prst1_n_v prst1_n 300
rrsel0_n rsel0_n_v rsel0_n 300
rrsel1_n rsel1_n_v rsel1_n 300
rvalid   valid_v   valid   300
rbusy    busy_v    busy    300
rclk_req clk_req_v clk_req 300

* Clock source, 1.2 V with 100 ps edges through 50 ohm
.model clock_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
aclk [clk_src_d] [clk_src_v] clock_out
rclk clk_src_v clk 50

.ends seq_cosim
