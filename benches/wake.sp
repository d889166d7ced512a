* ==============================================================================
* wake.sp: power-down release to a settled CDS output
* ==============================================================================
* Both exposures are made while powered down. Frame 1 wakes with the default
* bias count; frame 2 is read after the bias has been held on for 10 us and
* serves as the settled reference. A first frame after power-up, started from
* the operating point and not from a power-down, is read and discarded.
* Frame 2's store holds 10.2 us longer than frame 1's before its read; at
* ff_3v0_hot, the leakiest crossing, neither store moved by 0.01 mV in 10 us,
* powered down or biased (doc/failures.md 1.14).

.param vref = 2.0
.param trst = 50n
.param tw   = 0.7n
.param tr   = 200p
.param vcmd = 3.3
.param vidle = 0
.param ipk  = 4.55m
.param tpw  = 20p
.param ted  = 5p
* tx0: frame 0 (discarded) starts at tx0+tsd. tx1, tx2: the two exposures.
* Frame 1 starts at tst1 = tx1+tsd; frame 2's exposure comes 1.6 us after
* that, once frame 1 has ended, and hold rises 0.2 us later.
.param tx0  = 300n
.param tsd  = 100n
.param tpre = 200n
.param tbias = 10u
.param tx1  = 2000n
.param tst1 = {tx1 + tsd}
.param tx2  = {tst1 + 1600n}
.param thold = {tx2 + tpre}
.param tst2 = {thold + tbias}
.param tstop = {tst2 + 1600n}

.include benches/seq_cosim.inc
.include ip/column.spice
.include ip/channel.spice
.include benches/channel_env.inc
.include benches/light.inc

* ---- two exposures at half scale ----
* Each pulse sits at the centre of the response measured at tt, as in the
* channel bench. On the response's rising flank the collection moves 2.2 %
* for 10 ps, and frame 2's exposure, 0.25 us after frame 1's read-out, once
* read 2.5 mV more signal at slow_cold (doc/failures.md 1.9; the time steps
* through the pulse, now fixed by benches/light.inc, may have been that cause
* too).
.param tin = 0.97n
Vdrn  drn_s 0 pwl(0 {vidle}
+ {tx1} {vidle} {tx1+tr} {vcmd} {tx1+tw+1.5n} {vcmd} {tx1+tw+1.5n+tr} {vidle}
+ {tx2} {vidle} {tx2+tr} {vcmd} {tx2+tw+1.5n} {vcmd} {tx2+tw+1.5n+tr} {vidle})
Rdrn  drn_s drn 50
Vshut shut_s 0 pwl(0 {vidle}
+ {tx1+tw} {vidle} {tx1+tw+tr} {vcmd} {tx1+tw+2.5n} {vcmd} {tx1+tw+2.5n+tr} {vidle}
+ {tx2+tw} {vidle} {tx2+tw+tr} {vcmd} {tx2+tw+2.5n} {vcmd} {tx2+tw+2.5n+tr} {vidle})
Rshut shut_s shut 50
Xlight0a pd0 light t0={tx1+tin} ipk={ipk} ted={ted} tpw={tpw}
Xlight0b pd0 light t0={tx2+tin} ipk={ipk} ted={ted} tpw={tpw}
Xlight1a pd1 light t0={tx1+tin} ipk={ipk} ted={ted} tpw={tpw}
Xlight1b pd1 light t0={tx2+tin} ipk={ipk} ted={ted} tpw={tpw}

* ---- frame 1 wakes from power-down; frame 2 after 10 us of held bias ----
* Frame 1 starts 0.1 us after its exposure, frame 2 10.2 us after its own.
Vstart start_s 0 pwl(0 0
+ {tx0+tsd} 0 {tx0+tsd+0.1n} {vddd} {tx0+tsd+40n} {vddd} {tx0+tsd+40.1n} 0
+ {tst1} 0 {tst1+0.1n} {vddd} {tst1+40n} {vddd} {tst1+40.1n} 0
+ {tst2} 0 {tst2+0.1n} {vddd} {tst2+40n} {vddd} {tst2+40.1n} 0)
Rstart start_s start 50
Vhold  hold_s 0 pwl(0 0 {thold} 0 {thold+0.1n} {vddd})
Rhold  hold_s hold 50

.save v(out) v(valid) v(start)

.csparam tstop = {tstop}

.control
set num_threads=1
tran 20p $&tstop 0 0.5n
wrdata wake.dat v(start) v(valid) v(out)
.endc
.end
