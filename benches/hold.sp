Miyal armed hold: dark store after a 2 us and a 1 ms armed wait
* ==============================================================================
* hold.sp: dark store after a short and a long armed wait
* ==============================================================================
* The channel's 1.2 V control pins are driven by the bench, with no sequencer,
* so that the 1 ms wait costs no clock edges. Both pixels are armed by a reset
* pulse and exposed dark 2 us later, then armed again and exposed dark 1 ms
* later. The controls idle as the sequencer leaves them: bias off, rows
* selected, storage reset released.

.param vref  = 2.0
.param tw    = 0.7n
.param tr    = 200p
.param vcmd  = 3.3
.param vidle = 0
.param ta1   = 1u
.param tx1   = {ta1 + 2u}
.param tr2   = {tx1 + 1u}
.param ta2   = {tr2 + 0.5u}
.param tx2   = {ta2 + 1m}
.param tend  = {tx2 + 100n}

.include ip/column.spice
.include ip/channel.spice
.include benches/supplies.inc

* ---- shutter commands ----
Vdrn  drn_s 0 pwl(0 {vidle}
+ {tx1} {vidle} {tx1+tr} {vcmd} {tx1+tw+1.5n} {vcmd} {tx1+tw+1.5n+tr} {vidle}
+ {tx2} {vidle} {tx2+tr} {vcmd} {tx2+tw+1.5n} {vcmd} {tx2+tw+1.5n+tr} {vidle})
Rdrn  drn_s drn 50
Vshut shut_s 0 pwl(0 {vidle}
+ {tx1+tw} {vidle} {tx1+tw+tr} {vcmd} {tx1+tw+2.5n} {vcmd} {tx1+tw+2.5n+tr} {vidle}
+ {tx2+tw} {vidle} {tx2+tw+tr} {vcmd} {tx2+tw+2.5n} {vcmd} {tx2+tw+2.5n+tr} {vidle})
Rshut shut_s shut 50
Ipd0  pd0 0 0
Ipd1  pd1 0 0

* ---- controls at 1.2 V, 100 ps edges through 300 ohm ----
Vlow   low_s  0 0
Rlow   low_s  low 300
Vprst  prst_s 0 pwl(0 0 {ta1} 0 {ta1+100p} {vddd} {tr2} {vddd} {tr2+100p} 0 {ta2} 0 {ta2+100p} {vddd})
Rprst  prst_s prst 300

* ---- channel and its next stage ----
Xdut vdd vdrv vddd 0 drn shut vrst iref vref pd0 pd1 low low low prst prst low low out channel
Xload out 0 cap_cmim w=25.82u l=25.82u

.csparam ta1 = {ta1}
.csparam tx1 = {tx1}
.csparam ta2 = {ta2}
.csparam tx2 = {tx2}
.csparam tw  = {tw}
.csparam tend = {tend}

.save v(xdut.xcol.xlive.sn0) v(xdut.xcol.xlive.sn1) v(vrst) v(vdd)

.control
set num_threads=1
tran 1n $&tend 0 2u

* ---- stored dark levels, 50 ns after each close ----
let t1 = tx1 + tw + 50n
let t2 = tx2 + tw + 50n
meas tran d1_0 find v(xdut.xcol.xlive.sn0) at=$&t1
meas tran d1_1 find v(xdut.xcol.xlive.sn1) at=$&t1
meas tran d2_0 find v(xdut.xcol.xlive.sn0) at=$&t2
meas tran d2_1 find v(xdut.xcol.xlive.sn1) at=$&t2
meas tran well find v(vdd) at=$&t1

* ---- armed level: reset pedestal and drift over the long wait ----
let tp1 = ta1 + 1u
let tq1 = ta2 + 1u
let tq2 = tx2 - 10n
meas tran arm0 find v(xdut.xcol.xlive.sn0) at=$&tp1
meas tran rst0 find v(vrst) at=$&tp1
meas tran armq0 find v(xdut.xcol.xlive.sn0) at=$&tq1
meas tran armw0 find v(xdut.xcol.xlive.sn0) at=$&tq2

let full_scale = 0.9
let diff0 = abs(d2_0 - d1_0)
let diff1 = abs(d2_1 - d1_1)
let diff = diff0
if diff1 > diff
  let diff = diff1
end
let wait_diff_pct = 100*diff/full_scale
let top = d1_0
if d1_1 > top
  let top = d1_1
end
let dark_below_well_mv = 1000*(well - top)
let mr_pedestal_mv = 1000*(arm0 - rst0)
let armed_drift_mv = 1000*(armw0 - armq0)
echo "dark_store_v = $&top"
echo "dark_below_well_mv = $&dark_below_well_mv"
echo "mr_pedestal_mv = $&mr_pedestal_mv"
echo "armed_drift_mv = $&armed_drift_mv"
echo "wait_diff_pct = $&wait_diff_pct"
.endc
.end
