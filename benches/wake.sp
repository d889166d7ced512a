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
* tx0: the dark window; frame 0 (discarded) starts at tx0+tsd. tx1, tx2: the
* two exposures.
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

* ---- a dark window, then two exposures at half scale ----
* Each pulse sits at the peak of the shutter response, 0.6 to 0.8 ns after
* the command at every corner, where the store hardly moves with the edges'
* timing. The driver's first edges after the operating point come about 2 ps
* later than the next ones, so a dark window before frame 0 gives both
* exposures the same history (doc/failures.md 1.15).
.param tin = 0.7n
Vdrn  drn_s 0 pwl(0 {vidle}
+ {tx0} {vidle} {tx0+tr} {vcmd} {tx0+tw+1.5n} {vcmd} {tx0+tw+1.5n+tr} {vidle}
+ {tx1} {vidle} {tx1+tr} {vcmd} {tx1+tw+1.5n} {vcmd} {tx1+tw+1.5n+tr} {vidle}
+ {tx2} {vidle} {tx2+tr} {vcmd} {tx2+tw+1.5n} {vcmd} {tx2+tw+1.5n+tr} {vidle})
Rdrn  drn_s drn 50
Vshut shut_s 0 pwl(0 {vidle}
+ {tx0+tw} {vidle} {tx0+tw+tr} {vcmd} {tx0+tw+2.5n} {vcmd} {tx0+tw+2.5n+tr} {vidle}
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

.save v(out) v(valid) v(start) v(xdut.vbn) v(xdut.vbnc) v(xdut.vbp) v(xdut.vbpc)

.csparam tstop = {tstop}
.csparam tbias_on = {tx0+tsd}

.control
set num_threads=1
tran 20p $&tstop 0 0.5n
wrdata wake.dat v(start) v(valid) v(out)

* bias lines' lowest level from the first turn-on
meas tran vbn_low  min v(xdut.vbn)  from=$&tbias_on to=$&tstop
meas tran vbnc_low min v(xdut.vbnc) from=$&tbias_on to=$&tstop
meas tran vbp_low  min v(xdut.vbp)  from=$&tbias_on to=$&tstop
meas tran vbpc_low min v(xdut.vbpc) from=$&tbias_on to=$&tstop
let bias_low = vbn_low
if vbnc_low < bias_low
  let bias_low = vbnc_low
end
if vbp_low < bias_low
  let bias_low = vbp_low
end
if vbpc_low < bias_low
  let bias_low = vbpc_low
end
echo "bias_low_v = $&bias_low"
.endc
.end
