* seq_leak.sp: vddd current of the routed sequencer with its clock stopped
* ==============================================================================
* seq_leak.sp: vddd current of the routed sequencer with its clock stopped
* ==============================================================================
* The transistor-level netlist of the flow's result (build/seq/seq.sp, from
* `make seqnet`; signoff includes it as the cell seq). Reset, fifteen clocks,
* in which the sequencer arms both pixels, settles in IDLE and drops clk_req;
* then the clock stops low at its source, and the vddd current is averaged
* from the transient 1 us later. A whole frame is not run here: with 1,500
* PSP devices the same deck with a frame took 33 minutes. A frame ends through
* ARM into IDLE with the registers as the arming after reset leaves them but
* pixel (1 after a frame, 0 after reset); run once with a frame from a start
* at 400 ns, the idle current was 1.5536 uA against 1.5517 uA after the arming
* alone (fast_hot, 202-cell netlist).
* 1 us after the stop the current is within 0.3 % of where it settles (1.7358
* uA there, 1.7406 uA 4.5 us after the stop, fast_hot, on an earlier netlist).
* Ideal inputs with 100 ps edges; 5 fF on every output (a LevelUp input and
* its wire).

* Digital switching only: reltol 1e-3 takes a third of the time steps of the
* channel's 1e-4, and the still window that is averaged does not depend on it.
.option reltol=1e-3

* ---- supply, through 1 ohm and 1 nH as in the channel benches ----
vvddd  vddd_src 0        {vddd}
rvddd  vddd_src vddd_l   1
lvddd  vddd_l   vddd     1n

* ---- inputs ----
* clk: fifteen pulses from 10 ns, the last falling at 310 ns; low after that.
vclk   clk   0 pulse(0 {vddd} 10n 100p 100p 9.9n 20n 15)
vrst   rst_n 0 pwl(0 0 50n 0 50.1n {vddd})
vstart start 0 0
vhold  hold  0 0
* bias_clks = 10, the default
vb7    b7    0 0
vb6    b6    0 0
vb5    b5    0 0
vb4    b4    0 0
vb3    b3    0 {vddd}
vb2    b2    0 0
vb1    b1    0 {vddd}
vb0    b0    0 0

* ---- the sequencer ----
* Port order of seq.sp: the RTL's, buses MSB first, then vddd vss.
xseq   clk rst_n start hold b7 b6 b5 b4 b3 b2 b1 b0
+      bias_en az smp prst1_n prst0_n rsel1_n rsel0_n valid busy clk_req
+      vddd 0 seq
cbias_en bias_en 0 5f
caz      az      0 5f
csmp     smp     0 5f
cprst1_n prst1_n 0 5f
cprst0_n prst0_n 0 5f
crsel1_n rsel1_n 0 5f
crsel0_n rsel0_n 0 5f
cvalid   valid   0 5f
cbusy    busy    0 5f
cclk_req clk_req 0 5f

.save i(vvddd) v(clk) v(busy) v(prst0_n) v(bias_en) v(clk_req)

.control
set num_threads=1
tran 50p 1.5u 0 1n
* the arming ran: busy and the pixel resets rose after reset, then fell
meas tran t_arm   when v(busy)=0.66 rise=1 td=50n
meas tran t_idle  when v(busy)=0.66 fall=1 td=50n
* reset holds prst0_n low; it rises five clocks after the first clock edge
* that follows the release (two synchroniser clocks and the three of ARM)
meas tran t_prst0 when v(clk)=0.66 rise=1 td=50n
meas tran t_prst1 when v(prst0_n)=0.66 rise=1 td=50n
* the sequencer dropped its clock request before the clock stopped at 310 ns
meas tran t_unreq when v(clk_req)=0.66 fall=1 td=50n
* from 1 us after the clock's last edge: clock, busy, bias_en and clk_req low
meas tran clk_max  max v(clk)     from=0.32u to=1.5u
meas tran busy_max max v(busy)    from=1.3u  to=1.5u
meas tran ben_max  max v(bias_en) from=1.3u  to=1.5u
meas tran req_max  max v(clk_req) from=1.3u  to=1.5u
meas tran i_leak   avg i(vvddd)   from=1.3u  to=1.5u
let arm_ns = 1e9 * (t_idle - t_arm)
let arm_reset_ns = 1e9 * (t_prst1 - t_prst0)
let unreq_ns = 1e9 * t_unreq
let seq_leak_ua = -1e6 * i_leak
if unreq_ns > 310
  echo "seq_leak: clk_req still high when the clock stopped"
  quit 1
end
if busy_max > 0.1 | ben_max > 0.1 | req_max > 0.1
  echo "seq_leak: busy, bias_en or clk_req is not low in the idle window"
  quit 1
end
echo "arm_ns = $&arm_ns"
echo "arm_reset_ns = $&arm_reset_ns"
echo "idle_clk_v = $&clk_max"
echo "idle_busy_v = $&busy_max"
echo "idle_bias_en_v = $&ben_max"
echo "clk_req_fall_ns = $&unreq_ns"
echo "idle_clk_req_v = $&req_max"
echo "seq_leak_ua = $&seq_leak_ua"
.endc
.end
