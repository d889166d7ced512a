* ==============================================================================
* power.sp: active power over one frame, exposure to end of read-out
* ==============================================================================

.param vref = 2.0
.param trst = 50n
.param tw   = 0.7n
.param tr   = 200p
.param vcmd = 3.3
.param vidle = 0
.param ipk  = 9.1m
.param tpw  = 20p
.param ted  = 5p
.param tx1  = 300n
.param tsd  = 100n

.include benches/seq_cosim.inc
.include ip/column.spice
.include ip/channel.spice
.include benches/channel_env.inc
.include benches/light.inc

* ---- one frame with mid-window light on both pixels ----
.param tin = {tr/2 + tw/2}
Vdrn  drn_s 0 pwl(0 {vidle}
+ {tx1} {vidle} {tx1+tr} {vcmd} {tx1+tw+1.5n} {vcmd} {tx1+tw+1.5n+tr} {vidle})
Rdrn  drn_s drn 50
Vshut shut_s 0 pwl(0 {vidle}
+ {tx1+tw} {vidle} {tx1+tw+tr} {vcmd} {tx1+tw+2.5n} {vcmd} {tx1+tw+2.5n+tr} {vidle})
Rshut shut_s shut 50
Xlight0 pd0 light t0={tx1+tin} ipk={ipk} ted={ted} tpw={tpw}
Xlight1 pd1 light t0={tx1+tin} ipk={ipk} ted={ted} tpw={tpw}
Vstart start_s 0 pwl(0 0 {tx1+tsd} 0 {tx1+tsd+0.1n} {vddd} {tx1+tsd+40n} {vddd} {tx1+tsd+40.1n} 0)
Rstart start_s start 50
Vhold hold 0 0

* supply power as a node, so that the average is one meas; the reset line
* counts as a supply
Bpow pow 0 v=-(v(vdd_s)*i(Vvdd) + v(vdrv_s)*i(Vvdrv) + v(vddd_s)*i(Vvddd) + v(vrst_s)*i(Vvrst))
.save v(pow) v(busy)

.csparam tx1 = {tx1}

.control
tran 20p 2.2u 0 0.5n
meas tran t0 when v(busy)=0.5 rise=1 td=$&tx1
meas tran t1 when v(busy)=0.5 fall=1 td=$&tx1
meas tran pav avg v(pow) from=290n to=$&t1
let p_mw = 1000 * pav
let frame_us = 1e6 * (t1 - 290n)
echo "frame_us = $&frame_us"
echo "p_mw = $&p_mw"
.endc
.end
