* ==============================================================================
* wake.sp: power-down release to a settled CDS output
* ==============================================================================
* Both exposures are made while powered down. Frame 1 wakes with the default
* bias count; frame 2 is read after the bias has been held on for 10 us and
* serves as the settled reference. A first frame after power-up, started from
* the operating point and not from a power-down, is read and discarded.

.param vref = 2.0
.param trst = 50n
.param tw   = 0.7n
.param tr   = 200p
.param vcmd = 3.3
.param vidle = 0
.param ipk  = 4.55m
.param tpw  = 20p
.param ted  = 5p
.param tx0  = 300n
.param tx1  = 2000n
.param tx2  = 3700n
.param thold = 3900n
.param tsd  = 100n
.param tst2 = {thold + 10u}

.include benches/seq_cosim.inc
.include ip/column.spice
.include ip/channel.spice
.include benches/channel_env.inc

* ---- two exposures at half scale ----
* Each pulse sits at the centre of the response measured at tt, as in the
* channel bench. On the response's rising flank the collection moves 2.2 %
* for 10 ps, and frame 2's exposure, 0.25 us after frame 1's read-out, saw a
* driver a few ps off frame 1's: 2.5 mV more signal at slow_cold.
.param tin = 0.97n
Vdrn  drn_s 0 pwl(0 {vidle}
+ {tx1} {vidle} {tx1+tr} {vcmd} {tx1+tw+1.5n} {vcmd} {tx1+tw+1.5n+tr} {vidle}
+ {tx2} {vidle} {tx2+tr} {vcmd} {tx2+tw+1.5n} {vcmd} {tx2+tw+1.5n+tr} {vidle})
Rdrn  drn_s drn 50
Vshut shut_s 0 pwl(0 {vidle}
+ {tx1+tw} {vidle} {tx1+tw+tr} {vcmd} {tx1+tw+2.5n} {vcmd} {tx1+tw+2.5n+tr} {vidle}
+ {tx2+tw} {vidle} {tx2+tw+tr} {vcmd} {tx2+tw+2.5n} {vcmd} {tx2+tw+2.5n+tr} {vidle})
Rshut shut_s shut 50
Ipd0  pd0 0 pwl(0 0
+ {tx1+tin} 0 {tx1+tin+ted} {ipk} {tx1+tin+tpw} {ipk} {tx1+tin+tpw+ted} 0
+ {tx2+tin} 0 {tx2+tin+ted} {ipk} {tx2+tin+tpw} {ipk} {tx2+tin+tpw+ted} 0)
Ipd1  pd1 0 pwl(0 0
+ {tx1+tin} 0 {tx1+tin+ted} {ipk} {tx1+tin+tpw} {ipk} {tx1+tin+tpw+ted} 0
+ {tx2+tin} 0 {tx2+tin+ted} {ipk} {tx2+tin+tpw} {ipk} {tx2+tin+tpw+ted} 0)

* ---- frame 1 wakes from power-down; frame 2 after 10 us of held bias ----
Vstart start_s 0 pwl(0 0
+ {tx0+tsd} 0 {tx0+tsd+0.1n} {vddd} {tx0+tsd+40n} {vddd} {tx0+tsd+40.1n} 0
+ {tx1+tsd} 0 {tx1+tsd+0.1n} {vddd} {tx1+tsd+40n} {vddd} {tx1+tsd+40.1n} 0
+ {tst2} 0 {tst2+0.1n} {vddd} {tst2+40n} {vddd} {tst2+40.1n} 0)
Rstart start_s start 50
Vhold  hold_s 0 pwl(0 0 {thold} 0 {thold+0.1n} {vddd})
Rhold  hold_s hold 50

.save v(out) v(valid) v(start)

.control
tran 20p 15.5u 0 0.5n
wrdata wake.dat v(start) v(valid) v(out)
.endc
.end
