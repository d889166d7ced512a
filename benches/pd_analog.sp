* ==============================================================================
* pd_analog.sp: the macro's power-down current less the sequencer's own
* ==============================================================================
* The plan splits the 2 uA power-down budget at fast_hot into the driver
* (0.3 uA, commands idle at 0.3 V), the analog read-out (0.2 uA), the
* LevelUps (0.1 uA), IREF and the reset line (0) and the sequencer (0.8 uA).
* This bench holds everything but the sequencer to its 0.6 uA share, after a
* whole read-out frame, with the sequencer in d_cosim (which draws nothing),
* so it runs in about 2 minutes where pd, with the routed sequencer at
* transistor level, runs for about 10 (fast_hot, doc/failures.md 6.6). Every other supply pin is counted as in pd: vdd,
* vdrv, the reset line, and vddd, which here carries the LevelUps alone.
* Sequence: reset and arming, a dark window, one frame, then idle with the
* clock stopped; the idle window is averaged over 1 us with no switching.

.param vref = 2.0
.param trst = 50n
.param tw   = 0.7n
.param tr   = 200p
.param vcmd = 3.3
.param vidle = 0.3
.param tx1  = 400n
.param tsd  = 100n

.include benches/seq_cosim.inc
.include ip/column.spice
.include ip/channel.spice
.include benches/channel_env.inc

* ---- one dark window, one frame, then idle ----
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

.save i(Vvdd) i(Vvdrv) i(Vvddd) i(Vvrst) i(Viref) v(busy) v(clk_req) v(clk) v(ctl0)

.csparam tx1 = {tx1}

.control
tran 20p 4u 0 0.5n
* the frame must have run and ended, and the clock stopped, before the idle
* window
meas tran bias_on max v(ctl0) from=$&tx1 to=3u
meas tran tend when v(busy)=0.6 fall=1 td=$&tx1
meas tran busy_idle max v(busy) from=3u to=4u
meas tran clk_req_idle max v(clk_req) from=3u to=4u
meas tran clk_idle max v(clk) from=3u to=4u
if bias_on < 0.6
  echo "pd_analog: bias_en never rose in the frame"
  quit 1
end
if busy_idle > 0.1 | clk_req_idle > 0.1 | clk_idle > 0.1
  echo "pd_analog: busy, clk_req or the clock is high in the idle window"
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
let ipd_analog_ua = ipd_vdd_ua + ipd_vdrv_ua + ipd_vddd_ua + abs(ipd_vrst_ua)
let tend_us = 1e6 * tend
echo "frame_end_us = $&tend_us"
echo "ipd_vdd_ua = $&ipd_vdd_ua"
echo "ipd_vdrv_ua = $&ipd_vdrv_ua"
echo "ipd_vddd_ua = $&ipd_vddd_ua"
echo "ipd_vrst_ua = $&ipd_vrst_ua"
echo "iref_asleep_ua = $&iref_asleep_ua"
echo "ipd_analog_ua = $&ipd_analog_ua"
.endc
.end
