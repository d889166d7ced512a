* ==============================================================================
* ghost.sp: an exposure during read-out, and the dark frame after it
* ==============================================================================
* Design review L6, a recorded run (no row): four frames. A first frame after
* power-up, discarded; a dark reference frame; a frame during whose read-out
* a window opens with light on both pixels, in pixel 0's reset sample, which
* that frame may spoil; then a dark frame, which must read as the reference.
* ghost0_mv and ghost1_mv are the last frame less the reference, per pixel.

.param vref = 2.0
.param trst = 50n
.param tw   = 0.7n
.param tr   = 200p
.param vcmd = 3.3
.param vidle = 0
.param ipk  = 9.1m
.param tpw  = 20p
.param ted  = 5p
.param tx0  = 300n
.param tx1  = 2000n
.param tx2  = 3700n
.param tx3  = 5400n
.param tsd  = 100n

.include benches/seq_cosim.inc
.include ip/column.spice
.include ip/channel.spice
.include benches/channel_env.inc
.include benches/light.inc

* ---- shutter commands, 3.3 V through 50 ohm ----
* Frames 0, 1 and 3 open a dark window before their start; frame 2 opens its
* window tooo after its own start, inside its read-out.
.param tooo = 700n
Vdrn  drn_s 0 pwl(0 {vidle}
+ {tx0} {vidle} {tx0+tr} {vcmd} {tx0+tw+1.5n} {vcmd} {tx0+tw+1.5n+tr} {vidle}
+ {tx1} {vidle} {tx1+tr} {vcmd} {tx1+tw+1.5n} {vcmd} {tx1+tw+1.5n+tr} {vidle}
+ {tx2+tooo} {vidle} {tx2+tooo+tr} {vcmd} {tx2+tooo+tw+1.5n} {vcmd} {tx2+tooo+tw+1.5n+tr} {vidle}
+ {tx3} {vidle} {tx3+tr} {vcmd} {tx3+tw+1.5n} {vcmd} {tx3+tw+1.5n+tr} {vidle})
Rdrn  drn_s drn 50
Vshut shut_s 0 pwl(0 {vidle}
+ {tx0+tw} {vidle} {tx0+tw+tr} {vcmd} {tx0+tw+2.5n} {vcmd} {tx0+tw+2.5n+tr} {vidle}
+ {tx1+tw} {vidle} {tx1+tw+tr} {vcmd} {tx1+tw+2.5n} {vcmd} {tx1+tw+2.5n+tr} {vidle}
+ {tx2+tooo+tw} {vidle} {tx2+tooo+tw+tr} {vcmd} {tx2+tooo+tw+2.5n} {vcmd} {tx2+tooo+tw+2.5n+tr} {vidle}
+ {tx3+tw} {vidle} {tx3+tw+tr} {vcmd} {tx3+tw+2.5n} {vcmd} {tx3+tw+2.5n+tr} {vidle})
Rshut shut_s shut 50

* ---- light: mid-window on both pixels in frame 2's read-out window ----
* 182 fC in 20 ps, a 0.9 V drop of a held-open pixel at tt.
.param tin = 0.97n
Xlight0 pd0 light t0={tx2+tooo+tin} ipk={ipk} ted={ted} tpw={tpw}
Xlight1 pd1 light t0={tx2+tooo+tin} ipk={ipk} ted={ted} tpw={tpw}

* ---- start after frames 0, 1 and 3's windows, and at frame 2's own time ----
Vstart start_s 0 pwl(0 0
+ {tx0+tsd} 0 {tx0+tsd+0.1n} {vddd} {tx0+tsd+40n} {vddd} {tx0+tsd+40.1n} 0
+ {tx1+tsd} 0 {tx1+tsd+0.1n} {vddd} {tx1+tsd+40n} {vddd} {tx1+tsd+40.1n} 0
+ {tx2} 0 {tx2+0.1n} {vddd} {tx2+40n} {vddd} {tx2+40.1n} 0
+ {tx3+tsd} 0 {tx3+tsd+0.1n} {vddd} {tx3+tsd+40n} {vddd} {tx3+tsd+40.1n} 0)
Rstart start_s start 50
Vhold hold 0 0

.csparam tx2 = {tx2}
.csparam tooo = {tooo}

.save v(out) v(valid) v(busy) v(ctl3)

.control
tran 20p 6.9u 0 0.5n

* the window must fall inside frame 2's read-out, in pixel 0's reset sample:
* after the rise of prst0_n that ends pixel 0's RST (240 ns of RSTSMP follow)
meas tran tr2 when v(ctl3)=0.6 rise=1 td=$&tx2
let topen = tx2 + tooo
let window_after_reset_ns = 1e9*(topen - tr2)
echo "window_after_reset_ns = $&window_after_reset_ns"

meas tran tv3 when v(valid)=0.5 rise=3
meas tran tv4 when v(valid)=0.5 rise=4
meas tran tv5 when v(valid)=0.5 rise=5
meas tran tv6 when v(valid)=0.5 rise=6
meas tran tv7 when v(valid)=0.5 rise=7
meas tran tv8 when v(valid)=0.5 rise=8
let ts3 = tv3 + 10n
let ts4 = tv4 + 10n
let ts5 = tv5 + 10n
let ts6 = tv6 + 10n
let ts7 = tv7 + 10n
let ts8 = tv8 + 10n
meas tran o3 find v(out) at=$&ts3
meas tran o4 find v(out) at=$&ts4
meas tran o5 find v(out) at=$&ts5
meas tran o6 find v(out) at=$&ts6
meas tran o7 find v(out) at=$&ts7
meas tran o8 find v(out) at=$&ts8
let spoiled0_mv = 1000*(o5 - o3)
let spoiled1_mv = 1000*(o6 - o4)
let ghost0_mv = 1000*(o7 - o3)
let ghost1_mv = 1000*(o8 - o4)
echo "spoiled0_mv = $&spoiled0_mv"
echo "spoiled1_mv = $&spoiled1_mv"
echo "ghost0_mv = $&ghost0_mv"
echo "ghost1_mv = $&ghost1_mv"
.endc
.end
