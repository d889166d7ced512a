* ==============================================================================
* pd.sp: supply current in power-down after a frame
* ==============================================================================
* Every supply pin of the macro is counted, the reset line and the IREF
* generator's output mirror on vdd included. The commands idle at 0.3 V, the
* highest idle level allowed, with vdrv at the corner's supply. The sequencer
* is the routed netlist of the stock flow (build/seq/seq.sp, kit standard
* cells at transistor level, `make seqnet`) on vddd, so its leakage is
* counted; its clock comes from the chip's clock source, which stops while
* clk_req is low.

.param vref = 2.0
.param trst = 50n
.param tw   = 0.7n
.param tr   = 200p
.param vcmd = 3.3
.param vidle = 0.3
.param tx1  = 300n
.param tsd  = 100n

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

* ---- one dark frame, then idle ----
Vdrn  drn_s 0 pwl(0 {vidle}
+ {tx1} {vidle} {tx1+tr} {vcmd} {tx1+tw+1.5n} {vcmd} {tx1+tw+1.5n+tr} {vidle})
Rdrn  drn_s drn 50
Vshut shut_s 0 pwl(0 {vidle}
+ {tx1+tw} {vidle} {tx1+tw+tr} {vcmd} {tx1+tw+2.5n} {vcmd} {tx1+tw+2.5n+tr} {vidle})
Rshut shut_s shut 50
Ipd0  pd0 0 0
Ipd1  pd1 0 0
Vstart start_s 0 pwl(0 0 {tx1+tsd} 0 {tx1+tsd+0.1n} {vddd} {tx1+tsd+40n} {vddd} {tx1+tsd+40.1n} 0)
Rstart start_s start 50
Vhold hold 0 0

.save i(Vvdd) i(Vvdrv) i(Vvddd) i(Vvrst) i(Viref) v(busy) v(clk_req) v(clk)

.csparam tx1 = {tx1}

.control
tran 20p 4u 0 0.5n
* the frame must have run and ended before the idle window, and the clock
* must be stopped through it
meas tran tend when v(busy)=0.5 fall=1 td=$&tx1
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
echo "frame_end_us = $&tend_us"
echo "ipd_vdd_ua = $&ipd_vdd_ua"
echo "ipd_vdrv_ua = $&ipd_vdrv_ua"
echo "ipd_vddd_ua = $&ipd_vddd_ua"
echo "ipd_vrst_ua = $&ipd_vrst_ua"
echo "iref_asleep_ua = $&iref_asleep_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
