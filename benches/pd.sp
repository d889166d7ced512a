* ==============================================================================
* pd.sp: supply current in power-down after a frame
* ==============================================================================
* Every supply pin of the macro is counted, the reset line and the IREF
* generator's output mirror on vdd included. The commands idle at 0.3 V, the
* highest idle level allowed, with vdrv at the corner's supply.

.param vref = 2.0
.param trst = 50n
.param tw   = 0.7n
.param tr   = 200p
.param vcmd = 3.3
.param vidle = 0.3
.param tx1  = 300n
.param tsd  = 100n

.include benches/seq_cosim.inc
.include ip/column.spice
.include ip/channel.spice
.include benches/channel_env.inc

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

.save i(Vvdd) i(Vvdrv) i(Vvddd) i(Vvrst) i(Viref) v(busy)

.csparam tx1 = {tx1}

.control
tran 20p 4u 0 0.5n
* the frame must have run and ended before the idle window
meas tran tend when v(busy)=0.5 fall=1 td=$&tx1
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
