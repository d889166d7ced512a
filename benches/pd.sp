* ==============================================================================
* pd.sp: supply current in power-down, the routed sequencer included
* ==============================================================================
* Every supply pin of the macro is counted, the reset line and the IREF
* generator's output mirror on vdd included. The commands idle at 0.3 V, the
* highest idle level allowed, with vdrv at the corner's supply. The sequencer
* is the routed netlist of the stock flow (build/seq/seq.sp, kit standard
* cells at transistor level, `make seqnet`) on vddd, so its leakage is
* counted; its clock comes from the chip's clock source, which stops while
* clk_req is low.
* Sequence: reset and the arming after it, which ends through ARM into IDLE
* with the registers as a frame's end leaves them; a dark window; then idle,
* clock stopped. A read-out frame or a bias cycle by hold is not run here:
* the sequencer's 1,500 devices took 1.4 s a nanosecond of running clock at
* reltol 1e-4 (doc/failures.md 6.2, 6.6). The analog path's own power-up and power-down
* after a whole frame is the pd_analog bench's, with the sequencer in d_cosim.

.param vref = 2.0
.param trst = 50n
.param tw   = 0.7n
.param tr   = 200p
.param vcmd = 3.3
.param vidle = 0.3
.param tx1  = 600n

.include benches/clock_cosim.inc
.include ip/column.spice
.include ip/channel.spice
.include benches/channel_dut.inc

* ---- sequencer: kit standard cells, bias_clks = 10 from a register ----
* Port order: clk rst_n start hold bias_clks[7:0] bias_en az smp prst_n[1:0]
* rsel_n[1:0] valid busy clk_req vddd vss.
Vb1 bc_hi 0 {vddd}
Xseq clk rst_n start hold 0 0 0 0 bc_hi 0 bc_hi 0
+ ctl0 ctl1 ctl2 ctl4 ctl3 ctl6 ctl5 valid busy clk_req vddd 0 seq
Xclk vddd 0 clk_req clk clock_cosim

* ---- sequencer reset, 1.2 V through 50 ohm ----
* Low from the start: the cells' flops take the reset by its level, so the
* operating point finds every flop cleared.
Vrst   rst_s  0 pwl(0 0 {trst} 0 {trst+0.1n} {vddd})
Rrst   rst_s  rst_n 50

* ---- a dark window, then idle ----
Vdrn  drn_s 0 pwl(0 {vidle}
+ {tx1} {vidle} {tx1+tr} {vcmd} {tx1+tw+1.5n} {vcmd} {tx1+tw+1.5n+tr} {vidle})
Rdrn  drn_s drn 50
Vshut shut_s 0 pwl(0 {vidle}
+ {tx1+tw} {vidle} {tx1+tw+tr} {vcmd} {tx1+tw+2.5n} {vcmd} {tx1+tw+2.5n+tr} {vidle})
Rshut shut_s shut 50
Ipd0  pd0 0 0
Ipd1  pd1 0 0
Vstart start_s 0 0
Rstart start_s start 50
Vhold hold 0 0

.csparam tx1 = {tx1}

.save i(Vvdd) i(Vvdrv) i(Vvddd) i(Vvrst) i(Viref) v(busy) v(clk_req) v(clk) v(ctl0)

* reltol 1e-3, as in seq_leak: with the sequencer's 1,500 devices a 4 us
* version of this deck was stopped after 30 minutes at the project's 1e-4 and
* took 20 minutes at 1e-3 (fast_hot, 1.8045 uA); this 2.2 us one took 10
* (1.8006 uA). The idle window is averaged over 1 us with no switching in it,
* from 0.6 us after the dark window; in the 4 us version the current moved by
* 0.1 % between 0.7 and 2.5 us after its last bias cycle.
.option reltol=1e-3

.control
tran 20p 2.2u 0 0.5n
* the arming must have run and ended, and the clock stopped, before the idle
* window, which must come after the arming (no window while busy), and the
* bias stays off throughout
meas tran t_arm  when v(busy)=0.66 rise=1 td=50n
meas tran t_idle when v(busy)=0.66 fall=1 td=50n
meas tran bias_max max v(ctl0) from=0 to=2.2u
meas tran busy_idle max v(busy) from=1.2u to=2.2u
meas tran clk_req_idle max v(clk_req) from=1.2u to=2.2u
meas tran clk_idle max v(clk) from=1.2u to=2.2u
if t_idle > $&tx1
  echo "pd: the arming had not ended at the window"
  quit 1
end
if bias_max > 0.1
  echo "pd: bias_en rose"
  quit 1
end
if busy_idle > 0.1
  echo "pd: busy is high in the idle window"
  quit 1
end
if clk_req_idle > 0.1
  echo "pd: clk_req is high in the idle window"
  quit 1
end
if clk_idle > 0.1
  echo "pd: the clock runs in the idle window"
  quit 1
end
meas tran i_vdd   avg i(Vvdd)  from=1.2u to=2.2u
meas tran i_vdrv  avg i(Vvdrv) from=1.2u to=2.2u
meas tran i_vddd  avg i(Vvddd) from=1.2u to=2.2u
meas tran i_vrst  avg i(Vvrst) from=1.2u to=2.2u
meas tran i_iref  avg i(Viref) from=1.2u to=2.2u
let ipd_vdd_ua  = -1e6 * i_vdd
let ipd_vdrv_ua = -1e6 * i_vdrv
let ipd_vddd_ua = -1e6 * i_vddd
let ipd_vrst_ua = -1e6 * i_vrst
let iref_asleep_ua = 1e6 * i_iref
let ipd_ua = ipd_vdd_ua + ipd_vdrv_ua + ipd_vddd_ua + abs(ipd_vrst_ua)
let arm_end_us = 1e6 * t_idle
echo "arm_end_us = $&arm_end_us"
echo "ipd_vdd_ua = $&ipd_vdd_ua"
echo "ipd_vdrv_ua = $&ipd_vdrv_ua"
echo "ipd_vddd_ua = $&ipd_vddd_ua"
echo "ipd_vrst_ua = $&ipd_vrst_ua"
echo "iref_asleep_ua = $&iref_asleep_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
