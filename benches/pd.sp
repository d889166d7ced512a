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
* with the registers as a frame's end leaves them; a dark window; then hold
* turns the bias on for 1 us and off again, so the whole analog path goes
* through its power-up and its power-down; then idle, clock stopped. A whole
* read-out frame is not run here: with the sequencer's 1,500 devices a frame
* at transistor level takes over 30 minutes (doc/failures.md 6.2).

.param vref = 2.0
.param trst = 50n
.param tw   = 0.7n
.param tr   = 200p
.param vcmd = 3.3
.param vidle = 0.3
.param tx1  = 300n
.param thold_on  = 500n
.param thold_off = 1.5u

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

* ---- a dark window, a bias cycle by hold, then idle ----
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
Vhold hold_s 0 pwl(0 0 {thold_on} 0 {thold_on+0.1n} {vddd} {thold_off} {vddd} {thold_off+0.1n} 0)
Rhold hold_s hold 50

.save i(Vvdd) i(Vvdrv) i(Vvddd) i(Vvrst) i(Viref) v(busy) v(clk_req) v(clk) v(ctl0)

.csparam thold_on = {thold_on}
.csparam thold_off = {thold_off}

* reltol 1e-3, as in seq_leak: with the sequencer's 1,500 devices the run
* was stopped after 30 minutes at the project's 1e-4 and took 20 minutes at
* 1e-3 (fast_hot, 1.80 uA). The idle window is averaged over 1 us with no
* switching in it.
.option reltol=1e-3

.control
tran 20p 4u 0 0.5n
* the bias must have been on under hold and off again before the idle
* window, and the clock must be stopped through it
meas tran bias_on max v(ctl0) from=$&thold_on to=$&thold_off
meas tran tend when v(ctl0)=0.5 fall=1 td=$&thold_off
meas tran busy_idle max v(busy) from=3u to=4u
if bias_on < 0.5
  echo "pd: bias_en never rose under hold"
  quit 1
end
if busy_idle > 0.1
  echo "pd: busy is high in the idle window"
  quit 1
end
meas tran clk_req_idle max v(clk_req) from=3u to=4u
meas tran clk_idle max v(clk) from=3u to=4u
if clk_req_idle > 0.1
  echo "pd: clk_req is high in the idle window"
  quit 1
end
if clk_idle > 0.1
  echo "pd: the clock runs in the idle window"
  quit 1
end
meas tran i_vdd   avg i(Vvdd)  from=3u to=4u
meas tran i_vdrv  avg i(Vvdrv) from=3u to=4u
meas tran i_vddd  avg i(Vvddd) from=3u to=4u
meas tran i_vrst  avg i(Vvrst) from=3u to=4u
meas tran i_iref  avg i(Viref) from=3u to=4u
let ipd_vdd_ua  = -1e6 * i_vdd
let ipd_vdrv_ua = -1e6 * i_vdrv
let ipd_vddd_ua = -1e6 * i_vddd
let ipd_vrst_ua = -1e6 * i_vrst
let iref_asleep_ua = 1e6 * i_iref
let ipd_ua = ipd_vdd_ua + ipd_vdrv_ua + ipd_vddd_ua + abs(ipd_vrst_ua)
let tend_us = 1e6 * tend
echo "bias_off_us = $&tend_us"
echo "ipd_vdd_ua = $&ipd_vdd_ua"
echo "ipd_vdrv_ua = $&ipd_vdrv_ua"
echo "ipd_vddd_ua = $&ipd_vddd_ua"
echo "ipd_vrst_ua = $&ipd_vrst_ua"
echo "iref_asleep_ua = $&iref_asleep_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
