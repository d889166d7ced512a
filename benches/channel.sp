* ==============================================================================
* channel.sp: whole channel with sequencer, out-of-window rejection
* ==============================================================================
* Four frames: a first frame after power-up, read and discarded because it
* starts from the operating point and not from a previous power-down; dark;
* in-window light on pixel 0 with light 3 ns after the close on pixel 1; then
* the same with the pixels exchanged, so that each pixel is shown to collect
* and to reject. The in-window pulse sits at the centre of the response
* measured at tt, midway between M1's and M2's turn-off at the far row; the
* late pulse 3 ns after M2's turn-off. The bench prints, for the in-window
* frame of each pixel, how far the pulse lies from that frame's own centre
* and from G1's half rise at the far row. One ngspice session can run the
* sequencer once only, so the times cannot come from a first run.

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
Vdrn  drn_s 0 pwl(0 {vidle}
+ {tx0} {vidle} {tx0+tr} {vcmd} {tx0+tw+1.5n} {vcmd} {tx0+tw+1.5n+tr} {vidle}
+ {tx1} {vidle} {tx1+tr} {vcmd} {tx1+tw+1.5n} {vcmd} {tx1+tw+1.5n+tr} {vidle}
+ {tx2} {vidle} {tx2+tr} {vcmd} {tx2+tw+1.5n} {vcmd} {tx2+tw+1.5n+tr} {vidle}
+ {tx3} {vidle} {tx3+tr} {vcmd} {tx3+tw+1.5n} {vcmd} {tx3+tw+1.5n+tr} {vidle})
Rdrn  drn_s drn 50
Vshut shut_s 0 pwl(0 {vidle}
+ {tx0+tw} {vidle} {tx0+tw+tr} {vcmd} {tx0+tw+2.5n} {vcmd} {tx0+tw+2.5n+tr} {vidle}
+ {tx1+tw} {vidle} {tx1+tw+tr} {vcmd} {tx1+tw+2.5n} {vcmd} {tx1+tw+2.5n+tr} {vidle}
+ {tx2+tw} {vidle} {tx2+tw+tr} {vcmd} {tx2+tw+2.5n} {vcmd} {tx2+tw+2.5n+tr} {vidle}
+ {tx3+tw} {vidle} {tx3+tw+tr} {vcmd} {tx3+tw+2.5n} {vcmd} {tx3+tw+2.5n+tr} {vidle})
Rshut shut_s shut 50

* ---- light: mid-window and 3 ns after the close ----
* 182 fC in 20 ps, a 0.9 V drop of a held-open pixel at tt. Both times count
* from the frame's drn command.
.param tin = 0.97n
.param tout = 4.32n
Xlight0a pd0 light t0={tx2+tin}  ipk={ipk} ted={ted} tpw={tpw}
Xlight0b pd0 light t0={tx3+tout} ipk={ipk} ted={ted} tpw={tpw}
Xlight1a pd1 light t0={tx2+tout} ipk={ipk} ted={ted} tpw={tpw}
Xlight1b pd1 light t0={tx3+tin}  ipk={ipk} ted={ted} tpw={tpw}

* ---- start after each exposure; hold low ----
Vstart start_s 0 pwl(0 0
+ {tx0+tsd} 0 {tx0+tsd+0.1n} {vddd} {tx0+tsd+40n} {vddd} {tx0+tsd+40.1n} 0
+ {tx1+tsd} 0 {tx1+tsd+0.1n} {vddd} {tx1+tsd+40n} {vddd} {tx1+tsd+40.1n} 0
+ {tx2+tsd} 0 {tx2+tsd+0.1n} {vddd} {tx2+tsd+40n} {vddd} {tx2+tsd+40.1n} 0
+ {tx3+tsd} 0 {tx3+tsd+0.1n} {vddd} {tx3+tsd+40n} {vddd} {tx3+tsd+40.1n} 0)
Rstart start_s start 50
Vhold hold 0 0

* ---- switch threshold reference ----
* A copy of M1 at 100 nA x W/L, source on the reset line; its gate is the level
* at which the bench counts a switch off.
IVT   vt_g 0 0.8u
XVT   vt_g vt_g vrst vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=4.6u pd=4.6u

.csparam tx2 = {tx2}
.csparam tx3 = {tx3}
.csparam tin = {tin}

.save v(out) v(valid) v(busy) v(xdut.xcol.g1_16) v(xdut.xcol.g2_16) v(vt_g) v(vdd)

.control
* ---- four frames ----
tran 20p 6.9u 0 0.5n

* ---- pulse placement in the two in-window frames ----
let t_arm = tx2 - 10n
meas tran vlevel find v(vt_g) at=$&t_arm
meas tran vfull find v(vdd) at=$&t_arm
let vhalf = vfull/2
meas tran t2_m1off when v(xdut.xcol.g1_16)=$&vlevel rise=1 td=$&tx2
meas tran t2_m2off when v(xdut.xcol.g2_16)=$&vlevel rise=1 td=$&tx2
meas tran t2_g1half when v(xdut.xcol.g1_16)=$&vhalf rise=1 td=$&tx2
meas tran t3_m1off when v(xdut.xcol.g1_16)=$&vlevel rise=1 td=$&tx3
meas tran t3_m2off when v(xdut.xcol.g2_16)=$&vlevel rise=1 td=$&tx3
let off2 = tx2 + tin - (t2_m1off + t2_m2off)/2
let off3 = tx3 + tin - (t3_m1off + t3_m2off)/2
let pulse_from_centre_ps = 1e12*off2
if abs(off3) > abs(off2)
  let pulse_from_centre_ps = 1e12*off3
end
let pulse_after_g1_half_ns = 1e9*(tx2 + tin - t2_g1half)
let switch_window_ns = 1e9*(t2_m2off - t2_m1off)
echo "pulse_from_centre_ps = $&pulse_from_centre_ps"
echo "pulse_after_g1_half_ns = $&pulse_after_g1_half_ns"
echo "switch_window_ns = $&switch_window_ns"
meas tran tv1 when v(valid)=0.5 rise=3
meas tran tv2 when v(valid)=0.5 rise=4
meas tran tv3 when v(valid)=0.5 rise=5
meas tran tv4 when v(valid)=0.5 rise=6
meas tran tv5 when v(valid)=0.5 rise=7
meas tran tv6 when v(valid)=0.5 rise=8
let ts1 = tv1 + 10n
let ts2 = tv2 + 10n
let ts3 = tv3 + 10n
let ts4 = tv4 + 10n
let ts5 = tv5 + 10n
let ts6 = tv6 + 10n
meas tran o1 find v(out) at=$&ts1
meas tran o2 find v(out) at=$&ts2
meas tran o3 find v(out) at=$&ts3
meas tran o4 find v(out) at=$&ts4
meas tran o5 find v(out) at=$&ts5
meas tran o6 find v(out) at=$&ts6

* dark-subtracted read-outs; light pulls the output down
let in0  = o1 - o3
let out1 = o2 - o4
let out0 = o1 - o5
let in1  = o2 - o6
* a dead pixel reads no in-window signal: keep the ratios finite so that the
* rows fail on their figures instead of voiding the run
let floor = 1u
let den0 = in0
if den0 < floor
  let den0 = floor
end
let den1 = in1
if den1 < floor
  let den1 = floor
end
let rej_a = 100 * abs(out1) / den0
let rej_b = 100 * abs(out0) / den1
let reject = rej_a
if rej_b > rej_a
  let reject = rej_b
end
let smin = in0
if in1 < in0
  let smin = in1
end
let signal_min_mv = 1000 * smin
let sden = smin
if sden < floor
  let sden = floor
end
let signal_match_pct = 100 * abs(in0 - in1) / sden
let in0_mv = 1000 * in0
let in1_mv = 1000 * in1
echo "in0_mv = $&in0_mv"
echo "in1_mv = $&in1_mv"
echo "reject_a_pct = $&rej_a"
echo "reject_b_pct = $&rej_b"
echo "reject_pct = $&reject"
echo "signal_min_mv = $&signal_min_mv"
echo "signal_match_pct = $&signal_match_pct"
.endc
.end
