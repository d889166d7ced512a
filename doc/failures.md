# Design failures

Each failure met while building Miyal, with its cause and its fix. Figures name the run that gave
them; all are schematic simulations unless a line says otherwise.

## 1. Benches

### 1.1 Kit level shifter not found
Every deck that placed sg13g2_LevelUp stopped before simulating with "the schematic of
sg13g2_LevelUp has no .subckt". The sign-off tool looks for sg13g2_* cells in the standard-cell
netlists, and the level shifter is in the kit's IO library. Fixed with a [[cell]] entry in
signoff/miyal.toml that names the IO library's SPICE file as its schematic.

### 1.2 Parameters read as vectors in .control
The first levelup run failed every measure: `{vddd/2}` inside `.control` is read as a vector name.
Fixed with `.csparam` copies of the supplies and thresholds computed with `let`.

### 1.3 Missing control-language functions
The first seqcheck run stopped on `min()` and `sum()`, which the ngspice control language lacks.
Fixed with `vecmin()` and `mean(x)*length(x)`.

### 1.4 Sequencer outputs low before the first clock
seqcheck printed a power-up reset pulse of -4 clocks. d_cosim starts its inputs at 0, so Icarus sees
no falling edge on rst_n and the asynchronous reset acts only at the first clock edge, about 10 ns in.
Until then the level-shifted pins sit low. The measures now start after 40 ns; in the channel the
early low prst_n and rsel_n only reset the storage nodes, which the arming pulse does again.

### 1.5 Maximum time step of 20 ps
The first whole-channel run took more than six minutes before it was stopped. ngspice limits the
step to the print step when no maximum is given, so `tran 20p 5.2u` forced 260,000 steps. The
channel benches now give a maximum step of 0.5 ns and keep their 20 ps print step; the light pulses
and command edges are breakpoints of their sources.

### 1.6 Operating point of the whole channel
After the column gained its idle rows, the whole-channel transient stopped with "Transient op
failed, timestep too small" at the first step, with every node NaN. A plain `op` of the same deck
converged. Adding `rshunt=1e12` to the simulator options (1 Tohm from every node to ground, 3 pA a
node at 3.3 V) made the operating point converge; the leakage it adds is three orders below the
power-down budget.

### 1.6a Operating point without rshunt
With rshunt removed, the whole-channel operating point failed again (gmin and source stepping, then
the transient operating point, "timestep too small"). Test resistors of 1 Tohm on named nodes
located the cause: in power-down the read-out's cascode mid-nodes (bias block, column sink, OTA
tail), the OTA's fold, mirror and output nodes, and the plates of Cs and Cf reached a rail only
through off devices and capacitors, carrying femtoamps. Fixed by design: vbnc goes to vdd in
power-down (behind a pass device, its reference held at vss), so every NMOS cascode joins the node
under it to a clamped node; the PMOS mid-nodes, irs, the OTA's nodes and Cs and Cf are clamped; the
series enables under the column sink and the OTA tail are gone. The operating point now converges by
dynamic gmin stepping at every corner.

The first hold runs also showed the armed storage node falling by 80 mV in 1 ms at tt and 93 mV at
fast_hot, the same at both temperatures, while the devices on it leak 0.13 pA at fast_hot in a
stand-alone operating point. The 10 pA came from the simulator: ngspice's default gmin of 1 pS is a
shunt of the same kind as rshunt. With gmin = 1e-15, below the devices' own leakage at 85 C, the
drift is the junctions' own (+1.35 mV in 1 ms at fast_hot, before 2.13).

### 1.7 First frame after power-up
The first whole-channel runs read the dark frame 33 mV above the later frames, and the first wake
run never settled: frame 1 read 30 mV off the held reference at slow_hot. Both benches had made
their first measured frame the first one after power-up, which starts from the simulator's
operating point and not from a previous frame's power-down. A frame read after a real power-down
matched the held reference within 0.01 mV. Both benches now read and discard one frame first.

### 1.8 Wake-up reference taken at one instant
The wake measurement compared each sample of frame 1's valid window with frame 2's output at the
middle of its window. The output moves by 2.4 mV inside every window as the sample switch opens, the
same in both frames, so a settled frame read as never settled. The reference is now frame 2's
output at the same time after valid rises.

### 1.9 Wake-up at slow_cold
With rshunt gone, wake at slow_cold never settled (wake_us 1000): frame 1 read 2.0 mV above frame 2
in both pixels, so both windows lay outside the 1 mV band. The bias, col and vref settle within
200 ns of the enable (a bias-only deck at slow_cold), so the read-out was not the cause. The stored
signals differed: 188.6 mV in frame 1 and 191.1 mV in frame 2, from identical light. The bench put
each pulse 0.45 ns after the command, on the response's rising flank, where the collection moves
2.2 % for 10 ps; frame 2 is exposed 0.25 us after frame 1's read-out, with the driver a few ps off.
The pulses now sit at the response's centre, as in the channel bench.

With the pulses centred the signal grew to 0.37 V and wake still missed: 1.31 us at slow_cold and
no settling at slow_hot, frame 1 reading 1.7 mV more signal than frame 2. The stored signals were
equal now; the armed (dark) levels were not. Pixel 0 was armed by its own reset read, before pixel
1's read, and its follower, deselected while pixel 1 was read, took a share of that read's col
swing into the armed level: 2.0 mV more after a bright pixel 1 than after a dark one (frame 1 was
armed after the dark frame 0, frame 2 after the lit frame 1). A slowed reset fall also left a 1.1 mV
trace of the last signal; a diode-connected NMOS now carries prst_n's fall (2.13). The sequencer
now ends every frame in ARM, so both pixels are armed after both reads, and busy covers ARM.

### 1.10 Reset never seen with the clock stopped
The first seqcheck run with the stoppable clock (seqcheck, tt) never armed the pixels after reset:
clk_req sat low until the start, 151 ns in. rst_n was low from the first instant, so d_cosim gave
Icarus no falling edge (1.4), the run flag's asynchronous set never acted, and with no clock the
reset synchroniser never ran. In the chip a low rst_n sets the flag by its level. The benches now
drive rst_n high for the first nanosecond and low after it, so the RTL sees the assertion as an
edge; the arming then ends 163 ns in and clk_req stays high through it.

### 1.11 One-hot phase register
Synthesis of the reworked sequencer gave 35 flops: Yosys recoded the 3-bit phase register one-hot.
Each flop of the kit leaks 20 to 30 nA at ff, 1.32 V and 85 C (a transient of one sg13g2_dfrbpq_1 in
each state). `(* fsm_encoding = "none" *)` on the phase register keeps it binary: 30 flops.

### 1.12 Operating point with the routed sequencer
The first pd run with the routed sequencer at transistor level (pd, fast_hot) found no operating
point: gmin stepping, source stepping and the transient operating point all failed, the last on a
photodiode's junction. The sequencer's reset left prst_n high, so both storage nodes floated behind
two off PMOS switches with only junction leakage and a 1 fS gmin to hold them. With the d_cosim
sequencer the controls sat between the rails at the operating point and MR conducted. Reset now
holds both storage resets on (MR on), as arming does, so the operating point ties each storage node
to the reset line; the arming after reset then ends as before. The operating point converges by
gmin stepping.

### 1.13 Operating point of the stability bench
Since rshunt went, the stability bench's operating point failed gmin and source stepping at every
corner and came from ngspice's transient fallback (stability at tt, slow_hot, slow_cold and
fast_hot, commit 03587b2; schematic, pixel2 extracted). The bench held pixel 0 deselected with its
reset and M2 off, so its store sn0 reached vrst only through two off PMOS switches, and the
follower's drain fd0 hung behind it. At tt a 1 Tohm test resistor on each sn0 alone let gmin
stepping converge, and rshunt in a test copy moved only sn0, fd0 (by 0.76 V) and the amplify loop's
out. The fallback left sn0 where its transient stopped (0.11 to 0.20 V with the follower off, 2.78 V
at fast_hot), and Cs and Cf not yet charged through Rdcb: out sat 0.27 V above inn at tt, 0.63 V at
slow_hot and slow_cold, 0.14 V below at fast_hot. In the read-out that store holds the reset level
as charge, which an operating point can't represent, so the bench now holds pixel 0's reset on: sn0
sits at vrst and its follower conducts, as while pixel 1 is read. The operating point converges by
dynamic gmin stepping at all four corners (commit 9ab68b3), and out sits within 0.24 mV of inn in
both loops, at 1.9995 to 1.9998 V (the bench prints out_az_v and out_amp_v). pm_deg is 88.01, 89.90,
88.75 and 87.10 deg at tt, slow_hot, slow_cold and fast_hot, against 88.02, 89.91, 88.76 and 87.10
before; the amplify loop's own margin went from 106.4 to 102.2 deg at slow_hot and from 102.4 to
100.7 deg at slow_cold.

### 1.14 Wake-up at ff_3v0_hot, and the light pulse's time steps
At the crossing ff, 3.0 V, 85 C (make crossings) wake never settled: frame 1 read 1.3 mV more
signal than frame 2 in both pixels. Frame 2's store was held 10 us longer than frame 1's, so a
version of the bench (commit a0da295) started each frame 10.2 us after its own exposure, frame 1
waiting powered down; the difference stayed at 1.3 mV. A run with the storage nodes saved (wake, ff_3v0_hot, commit a0da295, schematic with
pixel2 and shdrv_out extracted) showed neither store moving by 0.01 mV in 10 us, powered down or
biased, and equal armed levels; the stored signals differed by 1.24 mV from the light pulse on. G2's
edges in the two exposures lay within 0.1 ps of each other, but pd fell 0.3 % further in exposure
1 during the 20 ps pulse. ngspice integrates the pulse over a few time steps and, after each of its
corners, starts again with a tenth of the step before, so the charge left on pd followed the steps
ahead of the pulse (a first step of 0.5 ps after the rising corner in exposure 1, 0.2 ps in
exposure 2). The bench sets a breakpoint every 1 ps through both pulses, which gives them the
same steps: frame 1 within 0.04 mV of frame 2 at ff_3v0_hot and wake_us 0.802 us. At tt, slow_hot
and slow_cold wake_us stays 0.802 us (commit a0da295, same extraction), with frame 1 within 0.17, 0.10
and 0.47 mV of frame 2. That version simulated 25.6 us instead of 15.5 us, and its wake runs took 11
to 15 minutes in a whole CI run; since the store does not droop, the bench went back to its first
timing (frame 1 started 0.1 us after its exposure) and keeps the breakpoints: wake_us 0.802 us at
slow_hot, slow_cold and ff_3v0_hot (`signoff sim` on commit e673088, single runs, 8 to 12 minutes
with seven runs sharing the machine).

The shutter, shutter_fast, shutter_leak, pair, edges, channel, ghost, power and core_pixel benches
drove the same pulse with their own steps. A copy of the shutter bench's deck at tt (extracted core,
commit 69086fe), cut to the held-open run and five sweep points, measured how far that moved the
store: the held-open pixel read 2.14414 V with the bench's steps, 2.14309 V with steps of at most
0.1 ps throughout, and 2.14302 V with a breakpoint every 1 ps through the pulse. The bench's own
steps left 1.1 mV (0.12 %) of the 0.9 V drop out of the store, and the sweep point 650 ps after the
opening read 0.9 mV short in the same way, while the 1 ps breakpoints stayed within 0.07 mV of
the fine run. benches/light.inc now holds the pulse with its breakpoints, and every bench with a light pulse uses it, wake included. The figures moved little (`signoff sim`
of each bench on commit de2797d, schematic with pixel2 and shdrv_out extracted, against the whole CI
run of ceebf47; core_pixel's figure is of the extracted pixel2 alone):

| bench, corner | figure | bench's own steps | 1 ps breakpoints |
|---|---|---|---|
| shutter, tt | FWHM, peak | 0.7563 ns, 100.3 % | 0.7560 ns, 100.1 % |
| shutter, fast_hot | FWHM, peak | 0.7409 ns, 102.8 % | 0.7408 ns, 102.82 % |
| shutter_fast, tt | peak at 0.25 ns | 0 % | 0 % |
| shutter_leak, tt | before, after | 0.006686 %, 0.01003 % | 0.006686 %, 0.01003 % |
| pair, tt, 3 samples | match | 0.1446 to 0.7757 % | 0.1450 to 0.7742 % |
| edges, tt | delay difference, lag | 6.574 ps, 20.88 ps | 6.570 ps, 20.88 ps |
| channel, tt | reject, smaller signal, match | 0.2089 %, 799.7 mV, 0.0191 % | 0.2090 %, 799.7 mV, 0.0195 % |
| channel, fast_hot | reject, smaller signal, match | 0.2203 %, 972.9 mV, 0.0502 % | 0.2203 %, 972.8 mV, 0.0425 % |
| power, tt | active power | 0.6577 mW | 0.6577 mW |
| core_pixel, tt | held-open swing | 870.3 mV | 869.6 mV |
| wake, slow_hot | wake_us | 0.8021 us | 0.8021 us |
| ghost, tt | spoiled frame; next dark frame | +653.2, -783.4 mV; -0.003 mV | +653.2, -783.4 mV; -0.003 mV |

The peak above 100 % at fast_hot is therefore not the pulse's time steps.

### 1.15 Store read while the photodiode floats; a reference that never closed
The shutter benches read the store 0.8 ns after drn's fall at the pins, 0.02 ns after M1 turned on
at the far row at tt (design review Q4). A pulse after the close pulls the floating photodiode down
and the storage node follows through M2's overlap until M1 restores the photodiode, so the sweep's
last points read 12.75 mV below dark (1.4 % of full scale), which the datasheet had taken for
charge collected after the close. shutter_leak read 0.74 ns after its late pulse at slow_hot,
with pd still 175 mV low and sn 0.9 mV low: after_pct 0.127 %, none of it stored (a copy of its
deck reading every 0.5 ns: sn back to dark within 0.01 mV 2.2 ns after the pulse). Fix: shutter,
shutter_fast, pair and edges read 3.2 ns after drn's fall, shutter_leak 8 ns after the command's
close (about 4 ns after the late pulse); the benches print read_after_m1_ns and pd_unsettled_mv,
pd's distance from its no-pulse level at the read over the lit runs. shutter_leak on 2fc3585 gives
after_pct 0 at tt and slow_hot (0.0100 and 0.127 % before; the points file resolves 10 uV, 0.001 %
of the peak), before_pct unchanged at 0.00669 and 0.00423 %, pd within 0.03 mV of dark at the read.
channel.sp already read late: its signal sample (az's fall, 16 clocks before valid) comes 0.58 us
after drn's fall.

The held-open reference was read with drn and shut held high to the read, M2 still on, so it
skipped M2's closing kick, which is smaller the more the store holds (Q5). It now closes like the
sweep: a 3 ns window, its pulse 1 ns after the opening, drn 1.2 ns after shut, read 3.2 ns after
drn; kinds 7 and 8 record its stores as shut starts to rise, from which meas/shutter.py prints the
kick. A 5 ns window moved the reference's drop by 0.04 mV at slow_hot (a copy of the deck with the
reference runs alone). `signoff sim signoff/miyal.toml shutter --corner C`, schematic with pixel2
and shdrv_out extracted; the first line's deck ran at ae1ed06 and its points went through that
commit's meas/shutter.py:

| corner, commit | read after drn's fall | reference | last points below dark | FWHM | peak | pd_unsettled_mv |
|---|---|---|---|---|---|---|
| tt, ae1ed06 | 0.8 ns | held open to the read, 0.901 V | 12.75 mV | 0.7560 ns | 100.13 % | not printed |
| tt, 037f019, `--at tsettle=0.8n` | 0.8 ns | closes, 0.938 V | 12.75 mV | 0.7560 ns | 96.27 % | 2310 |
| tt, 037f019 | 3.2 ns | closes, 0.933 V | 0.00 mV | 0.7537 ns | 96.22 % | 0.074 |
| slow_hot, 037f019 | 3.2 ns | closes, 0.858 V | 0.01 mV | 0.8442 ns | 82.77 % | 1.25 |
| slow_cold, 2fc3585 | 3.2 ns | closes, 0.862 V | 0.00 mV | 0.7951 ns | 89.92 % | 0.41 |
| fast_hot, ac979ff | 3.2 ns | closes, 1.015 V | -0.01 mV | 0.7389 ns | 98.29 % | 0.20 |

In the whole CI run of 7a629c0 the peaks were 86.1, 93.29 and 102.8 % at slow_hot, slow_cold and
fast_hot; the sweep deck of 2fc3585 and ac979ff differs from 037f019's only in comments. The kick,
from the store as shut starts to rise to the read, is 74.5 mV dark and 43.4 mV lit at tt (3.46 % of
the 0.9 V full scale), 56.4 and 31.0 mV at slow_hot (2.83 %), 55.0 and 29.9 mV at slow_cold
(2.79 %), 99.8 and 60.4 mV at fast_hot (4.37 %); read at 0.8 ns it was 74.5 and 38.3 mV, the 5 mV
between them being M1's return of the photodiode coupled through M2's overlap.

### 1.16 Frame 1 against frame 2 in the wake bench
At slow_cold frame 1 read a constant 0.51 mV below frame 2 in both pixels (whole CI run of 7a629c0),
half of the wake row's 1 mV band (design review Q9). A copy of that run's deck with the bias lines,
col, the storage nodes and the driver's outputs saved showed the cause. Both stores were equal when
armed and the read-out was settled by 200 ns after the start, but exposure 1 stored 0.485 mV more
signal than exposure 2 from the same light. Exposure 1 was the driver's first window after the
operating point, and its G-line edges came 1.9 ps later than exposure 2's (G1 at mid-level 616.8
against 614.9 ps after the command). The pulses sat 0.97 ns after the command, on the response's
trailing flank at every corner (the response peaks 0.6 to 0.8 ns after the command, and at 0.97 ns
the store moves about 0.45 mV a ps at half scale). Fix: the pulses sit at 0.7 ns, near the peak at
every corner, and a dark window before frame 0 gives both exposures the same history. The bench
prints frame_diff_mv, frame 1's output less frame 2's in the middle of the first valid window:
0.0009 mV at slow_cold and -0.0075 mV at slow_hot, wake_us 0.8021 us at both (`signoff sim
signoff/miyal.toml wake --corner C` on the tree of ad0466f with vbn's clamp at 2 um, schematic with
pixel2 and shdrv_out extracted).

### 1.17 Shutter runs at 2 ps steps
Reading the store 3.2 ns after drn's fall (1.15) made each shutter run 7.6 to 9.9 ns long, and
`tran 2p` limits ngspice's step to the 2 ps print step, so shutter took 7.2 minutes at tt instead of
4.9 and the model bench, which runs the same circuit, 7.1 minutes instead of about 1. With the
model bench at four corners and its planted fault rerunning it at all four, CI would have passed
30 minutes. The sweep, shutter_leak and the model's shutter runs now allow steps of up to 10 ps;
the light pulse keeps its 1 ps breakpoints and the command edges theirs. A copy of the shutter deck
at tt (tree of d6b5f42, schematic with pixel2 and shdrv_out extracted), run alone with each step:

| figure | 2 ps steps | 10 ps steps |
|---|---|---|
| FWHM, peak | 0.75545 ns, 96.242 % | 0.75567 ns, 96.221 % |
| kick dark, lit | 73.47, 43.35 mV | 73.45, 43.33 mV |
| G1, G2 10-90 % rise | 88.61, 84.98 ps | 88.90, 85.53 ps |
| G1/G2 delay difference, M2 lag | 6.522, 20.467 ps | 6.490, 20.480 ps |
| dark store below the well | 180.13 mV | 180.26 mV |
| run time | about 7 minutes | 2.7 minutes |

## 2. Pixel, column and shutter driver

### 2.1 vdd ringing on the G-line edges
vdd rang by about 1 V on every G-line edge. The edge current returns through the switches' gate
capacitance into vdd, which sat behind 1 nH with no decoupling. Fixed with 155 pF of damped
decoupling at the column foot.

### 2.2 Early close at slow_hot
G2's rise at the close came 60 to 100 ps early at slow_hot. The first taper was slower (500 to
700 ps) than the 0.7 ns window, so the close edge arrived while the chain was still switching from
the opening. Fixed with faster tapers and a large first stage on the 50 ohm command; the G1/G2 delay
difference is now within 4 ps.

### 2.3 Spread of M2's turn-on
M2's turn-on after M1's turn-off spread from -6 to +88 ps over the corners, because a weak
MOS-sized fall path tracks process speed. Symmetric MOS sizes with a 210 ohm rppd in each
first-stage pull-up brought the spread to 7.5 to 48 ps, with commands at VDD.

### 2.4 Photodiode driven far below ground
A full-scale 20 ps pulse drove pd to -6 to -14 V and the held-open pixel read only 0.44 V. The kit's
dantenna puts its junction capacitance behind a series resistance (a 125 ps time constant), and even
ideally C1/Cd = 3.3 needs a 3.9 V swing on pd. Fixed with a 55 fF MIM on pd and D1 cut to 5 x 5 um;
pd now stays at or above about 0.4 V at tt.

### 2.5 Peak of 80 % at slow_hot
With 2.5 um switches the peak was 80 % at slow_hot, limited by each switch's saturation current in
recovery and sharing. Both switches went to 4 um and the drivers were re-sized.

### 2.6 vdrv droop
vdrv drooped 3.4 to 4.4 % at fast_hot. Fixed with 135 pF next to the drivers plus a 180 pF bank
damped by 1.1 ohm.

### 2.7 M2's turn-on with 3.3 V commands
With the commands at a fixed 3.3 V, the first stage's threshold moves with vdrv while the commands do
not, so the rising drn and the falling smp_n cross it at different times. M2's turn-on lag is 66.9 ps at slow_cold and
-12.5 ps at fast_hot (budget 0 to 50 ps), from `signoff sim signoff/miyal.toml shutter --corner C`.
The FWHM and peak rows stay met (0.72 to 0.78 ns, 93 to 106 %). The lag is roughly S - E, where E
comes from the G edges' shape (the time from each edge's midpoint to the switch threshold, 56 ps at
slow_cold to 94 ps at fast_hot, larger at high VDD) and S is the extra delay of G2's opening path.
Plain gate delays scale about 1.4 times from fast_hot to slow_hot while E moves the other way, so a
fix made of gate delays alone keeps a spread of 50 ps or more. Attempts so far, in raw ngspice of
the dark frame (lag at slow_hot / fast_hot):

| attempt | change | lag (ps) | outcome |
|---|---|---|---|
| 1 | NAND of taper 2's stage 1 and taper 1's stage 2 | 112 / 40 | G1/G2 delay difference 36 to 48 ps |
| 2 | NOR of smp_n and inverted drn in taper 2's first stage, no pull-up resistors | 66 / 6 | spread 60 ps |
| 3 | NOR gated by a separate high-threshold inverter of drn | 64 / 2 | spread 49 to 62 ps |
| 4 | attempt 3 with a VDD-independent first-stage threshold on taper 1 | 103 / 64 | lag too high |
| 5 | attempt 4 with larger opening-only G2 devices | 28 / 11 | G1/G2 delay difference 153 ps |
| 6 | attempt 5 with the closing path rebuilt for delay match | 93 / 63 | difference 33 / 59 ps |

That driver was replaced when both commands became rising edges (2.10), which meets the budget.

### 2.8 Nothing measured at the 0.25 ns window
With a 0.25 ns command window G2 dips only 70 mV and never reaches M2's threshold, so the G2
measures failed and the sweep stopped. The deck now checks G2's lowest level before measuring, and
the measurement prints a peak of 0 and no width when no pixel responds. The stretch rows stay unmet.

### 2.9 Storage hold droop at fast_hot
The cds bench at fast_hot gives a hold droop of 1.26 % of full scale between the close and pixel 1's
read (CI run; budget 0.1 %), and 0.17 % at tt; the INL row is still met at every corner (0.64 % at
fast_hot). A dark store ends about 97 mV above VDD, mostly from M1's turn-off charge (about 15 fC)
landing on pd at the opening and shared onto C1, plus about 20 mV of MR's reset pedestal; halving M2
moved the dark level only 10 mV. The store then leaks back through M2 into pd, which forward-biases
at 85 C: halving M2 halved the leak (5.8 to 2.7 mV/us). Attempts, by `signoff sim signoff/miyal.toml
cds --corner fast_hot` and `shutter` at the corners named:

| attempt | change | result |
|---|---|---|
| 1 | M1 2 um, 5.7 fF kit MIM from G1 to each sn | droop 0.048 %, INL 0.182 % at fast_hot; shutter FWHM 1.009 ns at slow_hot, over the 1.0 ns row, because a narrow M1 cannot clear a pulse that lands before the opening |
| 2 | M1 3 um, 7.2 fF from G1 to sn | FWHM 0.846 ns at slow_hot, G1 far-row rise 164 ps, G1/G2 delay difference -25.5 ps |
| 3 | M1 4 um, 9 fF from G1 to sn | droop 0.047 %, INL 0.183 % at fast_hot (0.168 to 0.224 % over 5 mismatch samples); droop 0.103 % at slow_cold; FWHM 0.714 to 0.759 ns and peak 95 to 106 % at the four corners; but G1's load per row doubles, so the unchanged driver gives a G1 rise of 191 ps at slow_hot (budget 150 ps), a G1/G2 delay difference of -40 ps (budget 10 ps) and an M2 lag of -57 ps at fast_hot |

Attempt 3 fixes the droop but moves three driver budgets further out, and it couples 8 % of any G1
step during the hold onto the storage node. It is not taken in this release: the droop stands in
signoff/pending with its figure, and the capacitor returns together with a driver sized for the
heavier G1 line.

### 2.10 Driver for rising commands
With drn opening and shut closing, both idle low, taper 2 needs drn for M2's opening. The attempts,
in raw ngspice of the dark frame on the schematic, give the lag and the G1/G2 delay difference in ps
at tt, slow_hot, slow_cold and fast_hot:

| attempt | change | lag (ps) | difference (ps) |
|---|---|---|---|
| 0 | taper 2's stage 2 a NAND with taper 1's stage 2 | 94 / 150 / 117 / 78 | -23 / -73 / -35 / -17 |
| 1 | re-tapered, G1's final NMOS 260 to 100 um | 128 / 191 / 152 / 112 | +150 / +185 / +164 / +143 |
| 2 | G2's opening through a buffer x off taper 1's first stage into the NAND; stage 3 alike in both tapers | 61 / 105 / 85 / 42 | +94 / +118 / +103 / +89 |
| 3 | stronger closing path (P22 170 um, N23 200 um, P24 680 um) | 84 / 136 / 109 / 64 | -8 / -24 / -11 / -7 |
| 4 | both stage-2 pull-ups weakened (P12 60, P22 100 um) | -5 / 9 / 6 / -18 | -13 / -32 / -16 / -13 |
| 5 | N12 80 um with a 60 um gate-only dummy, P12 73, P22 115 um | 31 to 80 | +10 / -0.5 / +9.5 / +10.8 |
| 6 | P12 62, P22 98 um | 2.5 at fast_hot, 35 at slow_hot | |
| 7 | P12 64, P22 104 um | 20 / 43 / 34 / 8 | 4 / -9 / 3 / 5 |

Attempt 7 is in ip/. The vdrv bank then drooped 3.48 % at fast_hot (16 plates direct and 16
damped), because the opening draws 25 pC (16.7 pC in shdrv_pre, 9.0 pC in shdrv_out) and the
closing another 12.9 pC. A scan of direct and damped plates gave 2.81 % with 26 and 6; more direct
capacitance moved the fast_hot delay difference by 4 ps, which P22 at 105 um re-centred. A single
60 um first-stage NMOS drew 0.36 uA with the commands idle at 0.3 V and vdrv at 3.6 V (fast_hot,
shdrv_pre alone); a stacked pair of 120 um halves it, to 0.19 uA, inside the driver's 0.3 uA share.

### 2.11 M2's lag on the extracted core
On the extracted pixel2 and shdrv_out the lag fell to 4, 20, 13 and -5 ps at tt, slow_hot, slow_cold
and fast_hot (edges bench), below the budget at fast_hot. Only M2's opening path was changed: the
buffer x's PMOS, from 40 um, to 24 um gave 55 ps at fast_hot and 113 ps at slow_hot with a G1/G2
difference of -27 ps, and to 34 um gave 21, 45, 33 and 11 ps with differences within 7 ps.

### 2.12 Reset line recovery
leak_before rose from 0.01 % to 0.21 to 0.30 % with vrst fed through 100 ohm into 34 pF. M1 returns
the early pulse's charge into vrst, which was still 2 mV low when the window opened 3 ns later.
vrst is now a reference pin behind 1 ohm and 1 nH, like the supplies, with a damped bank: 0.006 %
at tt.

### 2.13 Armed level and MR's pedestal
The hold bench first read a 0.10 % difference between a 1 ms and a 2 us armed wait at fast_hot
(limit 0.1 %) and 0.054 % at tt, and MR's pedestal was 28 mV at tt and 36 mV at fast_hot behind
the level shifter alone. Three causes were separated:
- col crept up in subthreshold for milliseconds while idle (rows selected, sink off) and lifted each
  armed store through its follower's gate-source capacitance: 1.2 mV in 1 ms at tt. colsrc now parks
  col at vrst while en is low; tt then reads 0.004 %.
- MR's channel charge: a 100 kohm and 100 fF slowing of prst_n brought the pedestal to 13.6 and
  19.5 mV; 200 kohm with MR at 0.5 um long brought it to 2.7 and 3.8 mV.
- the p+ edges of M2 and MR on sn draw 0.15 pA from the well at fast_hot regardless of their gate or
  drain voltage (1.7 mV in 1 ms). With the smaller pedestal M2's own channel no longer pulled the
  other way and fast_hot read 0.116 %. An off NMOS of 4 um with both diffusions on sn returns that
  current to the substrate; with 3 um fast_hot read 0.048 % and tt 0.012 % (schematic). The drawn 4 um
twin, extracted, gives 0.088 % at fast_hot and 0.037 % at tt in the whole run on 8dc9531.

### 2.14 Stretch window
A weak P22, matched to P12 for the closing delay, ramps a2_2 over about 0.4 ns, so a window under
0.45 ns is swallowed: at 0.25 ns G2 dips only to 3.2 V and the pixels collect 1.4 %. Three attempts
on shdrv_pre alone, on the extracted core (edges and shutter_fast benches):

| attempt | change | 0.25 ns window at tt | outcome |
|---|---|---|---|
| 1 | P22 300 um, behind two plain inverters that carry the delay match | not run | G1/G2 difference -35 to -40 ps at tt, slow_hot and fast_hot; lag 52 ps at slow_hot |
| 2 | attempt 1 with the first inverter at 56 um, P22 240 um, x at 36 um | FWHM 0.423 ns, peak 46 %; 0.35 ns: peak 76 % | difference +19 ps at slow_hot and +13 ps at slow_cold: the inverters' delay grows faster at low supply than the G1 path's |
| 3 | the closing no longer shares a node with the opening. Both tapers get the same five stages (weak stage 2, a small stage 3 and a stage-4 drive that square its ramp, then the pre-final inverter), like-sized and loaded alike by gate-only dummies; the opening joins at y2 as a NOR of the squared closing edge and a high-threshold inverter on taper 1's weak ramp, which replaces x and the NAND | G2 falls to 0.06 V and M2 opens: FWHM 0.429 ns, peak 46.6 %, both pixels; 0.40 ns: peak 81.8 %, FWHM 0.50 ns | every locked row run held: difference -5.3 to 3.3 ps over the four corners, -7.3 to 7.3 ps with mismatch; lag 19.7, 45.6, 37.3 and 5.1 ps at tt, slow_hot, slow_cold and fast_hot; vdrv droop 2.87 % at fast_hot; shutter FWHM 0.753 to 0.852 ns, peak 85.8 to 103.0 %; pd 1.817 uA at fast_hot |

None is kept. Attempt 3's figures are `signoff sim signoff/miyal.toml` runs on the extracted core
(schematic, pixel2 and shdrv_out extracted) of a copy with that driver: edges at every corner with
its three mismatch samples, shutter_fast at tt, shutter, pair and shutter_leak at every corner, pd at
fast_hot; the 0.35 and 0.40 ns windows are raw ngspice runs of the shutter_fast deck with only the
window changed. It still misses the stretch, and it costs margin on locked rows: M2's lag at
fast_hot falls from 11.1 to 5.1 ps above its floor of 0 (the lag has no mismatch row), the vdrv
droop at fast_hot rises from 2.56 to 2.87 % of its 3 % budget, the leak after closing from 0.13 to
0.19 % at slow_hot, and G1's half level comes 532 ps after drn's instead of 466 ps, so the model's
window constants would need refitting. The channel, wake, hold, ghost and power benches were not
run with it. The pixel now sets the limit: even with G2 at 0 V, M2 moves 80 % of a full-scale pulse
onto C1 only after 300 ps at tt, and M1 drains a pulse that lands 300 ps before its turn-off slowly,
so the 0.3 ns stretch needs stronger pixel switches (a redrawn pixel2) as well as a driver like
attempt 3's. With the driver of this release the shortest window with 80 % at tt stays about
0.45 ns (peak 86 %, FWHM 0.52 ns).

### 2.15 MK's junction counted twice by the extraction
With the TopMetal2 shield and the n-well ring drawn, armed_hold read 0.103 % at fast_hot on the
extracted core (armed drift -1.537 mV; limit 0.1 %). Magic extracts a device whose two ends share a
net with that net's Metal1 as its source junction: MK (off NMOS, both ends on sn, 4 um) came out
with as=2.53p ps=30.5u against 1.36p 8.68u drawn, and returned to the substrate about 0.33 pA
where its drawn junctions return 0.12 pA and the p+ edges of M2 and MR on sn draw 0.18 pA (a
one-point ngspice deck of the kit's devices at ff, 85 C, sn 3.35 V, well 3.6 V). With MK's junction
edited back to its drawn size in a copy of the extracted netlist, the same run read +0.363 mV and
0.021 %.

The kit's dantenna was tried as the twin first and dropped: its area model (darea, nbv 48.9) draws
about 1.5 nA at 3.4 V and 85 C (0.5 nA at 27 C) whatever its size, which would discharge sn by some
14 mV a microsecond. Fix: MK's source moves to vrst, the level that sn is armed at, so its ends are
on two nets and Magic extracts its drain at the drawn 1.7p 10.68u; its gate stays on vss, at least
1.8 V below both ends over the whole storage swing. One n+ end on sn returns half of what two did,
so MK widens from 4 to 5 um, the most that the ring's interior holds below its mirror image; it
still falls short by about 0.1 pA at fast_hot (+0.9 mV in 1 ms). The n+ on sn falls from 2.7 to
1.7 um2, now 13.15 um from the aperture and 0.90 um inside the ring (layout/core.py's printout).

Runs on caa80b6, `signoff sim -j 1 signoff/miyal.toml hold --corner C`, pixel2 and shdrv_out
extracted, and with `--schematic` (made on that tree before its comments were reworded):

| source | corner | dark_store_v | dark_below_well_mv | mr_pedestal_mv | armed_drift_mv | wait_diff_pct |
|---|---|---|---|---|---|---|
| extracted | tt | 3.1133 | 186.7 | 4.403 | -0.127 | 0.0087 |
| extracted | fast_hot | 3.4395 | 160.52 | 5.47 | 0.878 | 0.0564 |
| schematic | tt | 3.1183 | 181.66 | 2.642 | -0.068 | 0.0044 |
| schematic | fast_hot | 3.4483 | 151.67 | 3.745 | 0.987 | 0.066 |

`signoff run signoff/core.toml` on caa80b6: SIGNOFF PASS (DRC, LVS, pex; pixel_swing 817.66 mV at
slow_hot, driver_rise 103.9 ps, pd_aperture 96.42 %, pixel_shield 100 %; both planted faults
caught). Same commit, extracted core: `shutter --corner tt` gives FWHM 0.7559 ns and peak 96.24 %
(0.7555 ns and 96.24 % on bd29245); `cds --corner fast_hot` gives INL 0.191 %, hold droop
0.00092 % of full scale and a dark store of 3.4226 V (0.187 %, 0.00143 % and 3.4215 V on bd29245,
run with --samples 0), and 0.176 to 0.196 % INL over its five mismatch samples.
Open: note 4.7's diffusion estimate and DATASHEET.md's aperture-to-n+ distance (12.23 um) are of
the old MK, and layout/diffusion.py still takes MK's two n+ pieces as both on sn.

### 2.16 Closing pedestals with the gate-to-contact fringe
The C-only extraction marks every device pre_layout=0, which drops the kit model's gate-to-contact
fringe, and Magic does not extract it either (g2 to sn: 0.40 fF extracted, 0.87 fF with the fringe).
A copy of the hold bench's extracted netlist with pre_layout=1 on all 190 devices of pixel2 and
shdrv_out restores it. Two measures are added to the copies of the deck: the closing pedestal, the
store 50 ns after the close less the store at shut's command, and the window pedestal, that store
less the armed level. Runs of ef42016's hold deck (`signoff sim -j 1 signoff/miyal.toml hold
--corner C`, then the copies run alone; schematic with pixel2 and shdrv_out extracted):

| corner | netlist | dark store | below the well | closing pedestal | window pedestal | MR's pedestal | wait_diff_pct |
|---|---|---|---|---|---|---|---|
| tt | as extracted | 3.1133 V | 186.7 mV | 96.8 mV | 58.9 mV | 4.40 mV | 0.0087 |
| tt | fringe restored | 3.1244 V | 175.6 mV | 103.6 mV | 68.9 mV | 5.54 mV | 0.0208 |
| fast_hot | as extracted | 3.4395 V | 160.5 mV | 125.3 mV | 84.0 mV | 5.47 mV | 0.0564 |
| fast_hot | fringe restored | 3.4533 V | 146.7 mV | 138.4 mV | 96.3 mV | 7.00 mV | 0.0452 |

The fringe raises the window's pedestal by 10 to 12 mV and the store stays 147 mV or more below the
well at fast_hot, the corner nearest it, so nothing was mended. An earlier pair of runs on the layout
before the shield and MK's move (74a3636) gave 162.4 and 149.5 mV below the well at fast_hot.

## 3. Read-out path

### 3.1 Bias loop
In the first bias plan, vbnc and vbp each needed the other to carry current, so the block had a
zero-current state. The biases are now built in a chain from IREF.

### 3.2 Wire load inside a leaf
The sign-off tool rejected the kit's Rparasitic inside the bias cell. A level-shift NMOS between the
iref pin and the vbnc diode now separates the pin from the bias line instead.

### 3.3 OTA gain
The first OTA gave 63 dB against 70 dB: the bottom NMOS mirror and the PMOS sources sat at the edge
of triode. vbpc was biased lower, the NMOS mirror widened and lengthened and the cascodes lengthened,
for 72.3 to 73.7 dB.

### 3.4 Stability bench DC path
A 1 Tohm DC path in the amplify loop could not hold inn against junction leakage at fast_hot, so the
OTA railed and the bench reported a false phase margin. The path is now 100 Mohm, whose corner is
four decades below the crossover.

### 3.5 Column sink sweep
A .dc sweep of the whole cds deck ran a transient operating point at every point and took minutes.
The sink's saturation is now found by ramping col slowly on a second sink during the transient.

### 3.6 wrdata expression
`wrdata f v(a) -i(b)` is read as one difference. The sign is now flipped in Python.

### 3.7 col at the sink's floor
In the bias phase with no row selected, col fell to 0.34 V and pulled the stored sn1 down by 0.19 V,
returning by a level-dependent amount. Pixel 0 now stays selected through the bias phase.

### 3.8 Floating follower drains
INL was 1.6 % at tt. A deselected follower's drain sinks towards col, and its return to VDD at the
next select lifts the storage node through the follower's gate-drain capacitance by up to 25 mV,
depending on the level. Both rows now stay selected while idle, with the column sink off; INL is
0.19 % at tt.

### 3.9 Nodes below vss at bias turn-on
At every turn-on vbn went to -0.26 V, and inside the OTA x and n1 to -0.60 V (clamped by their
junctions), tail and f1 to -0.38 V (a deck of the whole channel without the sequencer, the bias
enabled at 100 ns, slow_cold; design review Q9). In power-down vbnc sits at vdd so that every NMOS
cascode joins the node under it to a clamped one. When en rose, vbnc fell to about 1.7 V within 8 ns
while every clamp let go at once, and the cascodes' gate charge pulled the freed nodes down with it.
Fix: vbn's clamp and the OTA's clamps now let go about 50 ns after en rises at slow_cold (a 400 kohm
rhigh and 37 fF under each local inverter's pull-down), vbn's clamp is 6 um wide and the OTA's mirror
clamp 4 um, and MPASS is 1.2 um long, so vbnc falls over about 25 ns while the clamps hold. The
lowest node at turn-on is now the bias block's irs at -34 mV for about 1 ns at the enable's edge;
vbn -3.4 mV, and every other node of the blocks within -32 mV (the OTA's t1, tail, f1 and n1, the
CDS's cs and inn). The kit LevelUp's inner node lvld swings to -0.51 V as the cell switches, before
and after, inside the kit's cell. vbn settles by 200 ns as before, and wake_us stays 0.8021 us
at both slow corners (1.16). In power-down the clamps still engage within a few ns; the sampling
capacitor's node cs dips to -0.18 V at the turn-off, as it did before (-0.17 V), and is not changed.
stability at fast_hot: 87.04 deg (87.10 before).

## 4. Layout

### 4.1 Via stack pads
The single-via stacks from Metal2 to Metal4 failed the minimum-area rule (0.144 um2). Fixed with
0.4 um landing pads.

### 4.2 Metal1 spacing along the pd strap
Metal1 at 0.22 um over a long parallel run failed between the pd strap and the G1 strap. The pd strap
was moved down.

### 4.3 Off-grid straps
The vdrv and vss straps of shdrv_out fell off the 5 nm grid; they are snapped now.

### 4.4 Gate notch
A finger width off the grid left a notch in the gate poly; the gate bar now overlaps the fingers.

### 4.5 Photodiode under Metal1 (Q1)
The kit's dantenna PCell fills its junction with contacts and Metal1, and pixel2 put a Metal1 box
over it: the photodiode saw no light, while most of the switch strip had no metal over it. The
junction is now drawn from the kit's layers (Activ under the diode marker Recog 99/31, outside the
n-well, no SalBlock) with 20 contacts along its edge and a Metal1 ring outside it, and LVS still
finds dantenna 5 x 5 um. 96.4 % of each junction is free of metal (Metal1 to TopMetal2), and a
TopMetal2 shield on vss covers all else: transistor actives and MIM plates 100 % under Metal5,
TopMetal1 or TopMetal2 (86.7 % before, 0 % free over the junctions). The shield and the ring add
2.0 fF to pd's extracted wiring (5.4 to 7.3 fF; Cd about 76.7 fF in all at the reset level, with
the 55 fF MIM and the junction's 14.4 fF) and 1.6 fF to sn. Open: the junction stays silicided,
which is opaque; the kit's LVS drops a diode under SalBlock from recognition.

### 4.6 A geometry figure that reads no netlist
signoff refused the first figures of the core_optics bench: a command bench on a cell must read
$SIGNOFF_NETLIST. layout/figures.py now checks that the junctions it counts are the extracted
dantenna devices (their number, and each area within 1 %) and prints pd's extracted wiring.

### 4.7 Substrate charge on sn (P10), an estimate
Light absorbed below the aperture diffuses in the p-substrate to any n+ junction; MK's two (on sn,
2.7 um2) are 12.2 um from the junction's edge. A vdd n-well ring now encloses MK and MS: it joins
the strip's well, which starts 3.1 um from the aperture, and ends 0.65 um from MK. The estimate
(layout/diffusion.py on the drawn GDS) solves steady electron diffusion on a 0.5 um grid lit
through photodiode 0, with every depleted volume a sink (n+ 0.2 um and n-well 1.5 um deep, each
with 1.5 um of depletion at about 3 V in a 1e15 cm-3 substrate), reflecting surface, sides and a
bottom at 40 um, and a 100 um diffusion length (far longer than the pixel, so geometry decides). MK's
charge as a share of pd's, without the ring and with it: 0.34 % and 0.08 % for light absorbed in
1.5 um (550 nm); 6.0 % and 1.6 % for 18 um (850 nm). Over depletion 0.8 um, bottom 80 um and a 30 um
diffusion length the ring's figures stay within 0.06 to 0.13 % and 1.1 to 1.9 %. So the ring cuts
MK's share about four times; for green light it is far under the 1 % leak budget, for near infrared
it stays above it. These rest on the assumed depths and boundaries, not on kit data, and light
on the aperture only (the shield's gaps are not modelled).

MK then moved its source to vrst (2.15), so only its drain, 1.7 um2, 13.15 um from the aperture, is
n+ on sn. The script now takes the drain alone and counts the source with the other n+ (it
excludes poly from n+, which splits MK's active in two): with the ring, 0.057 % of pd's charge at
550 nm and 1.16 % at 850 nm at the nominal assumptions (`python3 layout/diffusion.py
build/layout/pixel2.gds` after `make layout`, tree of the merge of 2.15). The spread over the
assumptions above was not recomputed for this geometry.

### 4.8 Driver straps (Q8)
The first shdrv_out took an edge's peak (about 50 mA) on a 1.2 um Metal2 output bus, 42 mA/um, and
on 0.29 um Metal2 drain columns, 1.4 mA (4.8 mA/um). Now drain columns are Metal2 + Metal3, 1.0 um
(PMOS) and 1.6 um (NMOS); output buses Metal2 to Metal4, 4 um, with the pin over the PMOS's middle;
supply buses Metal1 to Metal4 under Metal5 + TopMetal1; Metal5 + TopMetal1 ties between the rows.
At 50 mA for each final device the densest thin-metal strap is the NMOS drain column, 3.1 mA/um
(G1's NMOS has 10 fingers), and the densest TopMetal1 the vss tie, 13.8 mA/um; the core_driver
bench, with a stiff vdrv, draws up to 136 mA (2.7 times these). The first ties, 8.5 um wide, raised
g1's extracted wiring from 91 to 182 fF (g1 to vdrv 48 to 109 fF, over row 1's columns); 3 um ties
and two-metal columns leave g1 138 fF and g2 149 fF (101 fF before).


## 5. Model

### 5.1 No arming after the bench's reset
The model's first fit bench held rst_n low from time 0. The sequencer's reset acts on a falling
edge, which a signal that starts low never makes in Icarus, so the phase register stayed unknown,
fell to IDLE through the default branch and never armed the pixels. The bench (model/tb_fit.sv)
now starts rst_n high and pulls it low at 1 ns, as a power-up reset does.

### 5.2 Storage move at the read-out's start
The first fit took the follower's input to be the stored level. The transfer deck shows pixel 1's
storage node moving between the quiet hold and its signal sample: +13 mV when its row is
deselected at the bias phase, down as col leaves the clamp, and down again when its row is selected
for its read (3.8): -23.1 mV for a dark store and -30.3 mV at full scale at tt
(`signoff sim signoff/miyal.toml model --corner tt` on 35f2b5f). The level-dependent part, 7 mV over
the swing, is 0.8 % of full scale. The model now moves every held store by kick0 + kick1 (vsn -
vsn_rst) when bias_en rises, fitted from pixel 1 and applied to both pixels.

### 5.3 Pedestal of a swallowed window
At the 0.25 ns command window the model first read a 26 mV response from pulses that M2 never
saw: the window's pedestal was added at M2's close whenever M2 had opened, and the window length,
taken from ps-rounded times, fell just above or below win_min from one frame to the next. The
pedestal is now M1's turn-off charge on pd, which M2 shares like light, so it follows M2's opening
smoothly and vanishes with it.

### 5.4 kT/C counted twice
With noise on, 200 dark frames spread 0.457 mV rms at the output against 0.391 mV expected from
2 kT/C1 and the read noise. The model added the window's kT/C1 to the armed level's own, but the
share with pd and M2's opening leave kT/C1 in all whatever the armed level held. The sample's kT/C
now replaces the arming's: 0.398 and 0.383 mV with two seeds.

### 5.5 The model's gain on the same light
Given the cds bench's light rather than charges sized to store the transistors' drops, the
transistors stored 4.2 to 4.6 % more than the model over the levels at fast_hot: the first transfer
deck's levels fell by 1.042 to 1.046 times the light over C1 + Cd from caps.sp
(`signoff sim signoff/miyal.toml model --corner fast_hot` on ae1ed06, schematic with extracted
pixel2). Cause: M2's closing kick falls as the stored signal grows (design review Q5), so the
window's pedestal is not a constant. The model now adds ped_sig times the signal drop at M2's close,
fitted as a line of the stored drop against the light (0.031 to 0.043, section 5 of doc/model.md),
and fit_err_pct stays under 0.16 %.

### 5.6 Window edges at the gates' threshold
With each switch edge where its far-row G line crosses M1's threshold level and tau1 and tau2 of a
full-scale pulse, the model's rising half point at slow_hot lay at 537 ps against the transistors'
384 ps (pulse time after drn's command), FWHM 0.731 ns against 0.84 ns (the model in Icarus against
a hand-run sweep of the shutter circuit in 50 ps steps at slow_hot, ae1ed06, not kept); with the
small-signal taus the bench's first version gave 0.723 against 0.752 ns at tt. Cause: a full-scale
pulse leaves pd far below the reset line, and M1 stops draining it, and M2 sharing it, well before
their gates cross the threshold; the two-node photodiode (its junction behind the kit's series
resistance) makes the drain no single exponential. The bench now moves M1's and M2's turn-off
until the model's half points are the transistors' (by 64 to 153 ps and 43 to 49 ps), and compares
the peak, which stays the model's own (0.6 to 3.1 points high).

## 6. Sequencer flow

### 6.1 No input delay on start
The first SDC set start's input delay against start_clk, the clock defined on that port. OpenSTA
drops such a delay with only a warning (STA-0441), so the path from start to its first synchroniser
stage had no launch. start's input delay is now against clk, and flow/sta.tcl runs check_setup and
stops the run on any input or output without a delay, any unclocked register and any unconstrained
endpoint.

### 6.2 A whole frame at transistor level
The first seq_leak deck ran a whole frame (3.6 us with the clock) on the routed netlist, and
signoff stopped it after 30 minutes. About 1,500 PSP devices take 14 ms a Newton iteration, about
1.4 s a nanosecond of running clock at reltol 1e-4. The deck now runs the reset and the arming
only (15 clocks), at reltol 1e-3, in 4.6 minutes. The arming ends in IDLE with the registers as a
frame leaves them but pixel; one run with a whole frame (33 minutes) read 1.5536 uA against
1.5517 uA after the arming alone.

### 6.3 Density markers in the flow's DRC
The flow's KLayout DRC (sg13g2_minimal) gave 15 markers on the 117 x 117 um block, every one a
global density rule or an 800 x 800 um coverage rule (Activ, GatPoly, Metal1 to TopMetal2).
ORFS's metal fill (USE_FILL = 1) took only TopMetal1 and TopMetal2 above their floors. These
rules hold on the assembled chip after its fill; flow/run.sh prints them in a note and counts
every other marker in violations.

### 6.4 Sequencer leakage over its budget
The plan gives the sequencer 0.8 uA with its clock stopped (ff, 1.32 V, 85 C). The routed netlist
leaks about twice that (seq_leak bench, fast_hot). By cell (flow/leak_cells.py on the run with the
stock clock tree): 30 flops 0.67 uA (22 nA each), 125 logic cells 0.64 uA, 14 clock-tree cells
0.24 uA, 20 port buffers 0.12 uA. Three attempts, each a seq_leak run at fast_hot:
1. The phase register kept binary (`fsm_encoding "none"`), 35 to 30 flops: 1.74 uA with the stock
   clock tree of 13 sg13g2_buf_4.
2. The clock tree built of sg13g2_buf_1 only (CTS_BUF_LIST): 1.55 uA, at the same slack.
3. The phase counter loads each phase length as it is and ends at 1, so bias_clks needs no
   subtractor (194 to 187 cells): 1.52 uA.
The flops alone take 0.67 uA, so no choice of logic reaches 0.8 uA while the sequencer keeps its
registers powered; the remaining step is a core behind a vddd header switch with isolated outputs,
not built. The whole macro still meets the 2 uA power-down limit with this sequencer (pd row).
The row seq_leak records the three attempts as out of reach (doc/attempts/seq_leak_1.md to
_3.md) and stays in signoff/pending.

### 6.5 The pd bench with the routed sequencer
With the routed sequencer at transistor level inside the whole channel, the pd bench at fast_hot
was stopped by signoff after 30 minutes at reltol 1e-4. At reltol 1e-3 it took 20 minutes and gave
1.80 uA (vddd 1.59 uA, of which the sequencer about 1.52 uA). A shorter timeline with a 1 ns print
step stopped at 151 ns on 'timestep too small' at a photodiode junction while the arming ended,
so the bench keeps its 20 ps first step and 0.5 ns largest step, and signoff allows it 45 minutes.
A run with a 2 ns largest step stopped the same way at 111 ns (raw ngspice, fast_hot).

### 6.6 CI over its 30 minutes
The first whole CI run with the routed sequencer in pd (03587b2) passed in 2,431 s. Its spec check
took 1,174 s and pd ran last in it: signoff starts the runs in the order of the rows that use them,
the locked rows first, so pd started 6.5 minutes in and ran 13 minutes. The planted fault on the
iref path switch then reran pd in a copy for as long again (faults 1,099 s). The fault now aims at
a new row, pd_analog: the same power-down after a whole frame with the sequencer in d_cosim, which
holds every supply but the sequencer's own to the 0.6 uA the plan gives them (driver 0.3, analog
0.2, LevelUps 0.1 uA). It runs in 2.3 minutes at fast_hot: 0.276 uA, and 10.3 uA with the fault
planted (`signoff sim ... pd_analog --corner fast_hot`, on a copy for the fault). The next whole run
(75214d2) passed in 1,630 s, with faults in 175 s; its spec check (1,347 s) ended on pd (909 s) and
on the wake bench, which then simulated 25.6 us (888 s at slow_cold; 1.14). pd then dropped its
bias cycle by hold, which pd_analog's whole frame covers with the analog path powered up and down,
and runs the reset, the arming and 2 us of idle: 1.8006 uA at fast_hot in 606 s (`signoff sim` on
e673088, seven runs sharing the machine), against 1.8045 uA with the bias cycle. The wake bench went
back to 15.5 us (624 s at slow_cold in the same conditions).

### 6.7 Cases the logic bench did not see
Three sequencer slips passed the logic bench (design review Q11). A reset synchroniser of one flop
arms the pixels a clock early; the monitor judged each busy run's shape, not its start. A start
acknowledge loaded on the falling clock edge keeps a start edge that comes late in a frame's first
clock period and begins a second frame; the bench placed its start edges in the middle of each
period. A clock gate enabled from clk_req, which holds the asynchronous start flag and hold input,
runs in a zero-delay bench exactly like one enabled from the registered run flag. And `make logic`
exited 0 when the bench reported failures. Fix: the bench counts the clock edges from rst_n's rise
to the storage resets' release (6) and places start edges 1 ns before and after the end of a frame's
first clock period; the flow script checks the routed netlist for the clock gate's enable
(flow/gate_check.py: the enable must come, through one-input cells, from a flop of the gate's own
clock), printed as gate_enable_async and held by the row clock_gate_enable; `make logic` fails
when failures or unknown_outputs is missing or not 0. Each slip is a planted fault in
signoff/miyal.toml. Run on copies of 74a3636: the one-flop synchroniser fails "reset release"
(edge 5), the half-clock acknowledge fails "start late in a frame's first clock period" (2 frames),
both with failures = 1 and make's exit 2, and the old bench gave failures = 0 for both; the gate on
clk_req gives gate_enable_async = 1 from a flow run (0 for the design).

### 6.8 CI at 41 minutes, and logic faults not caught
The whole CI run of 47b7785 ended with SIGNOFF FAIL on miyal after 2,464 s. The three logic faults
were not caught: `make logic` now exits non-zero when the bench reports failures, and signoff takes
no figure from a command that exits non-zero, so each faulted run gave no value rather than a
failing one. signoff runs the logic bench through `make logic-run`, which prints the same figures
and fails only when one is missing; `make logic` still fails on a reported failure. The faults took
1,166 s: the planted fault on model_fit reran the model bench at each corner in turn, 274 to 350 s
each. The model bench is now two: model (capacitances, the transfer on the cds bench's circuit,
.noise, fit_err_pct and dr_db) and model_window (the window fit and the shutter beside the
transistors', on a 4-level transfer for the pedestals, with a stretch row on the model's peak). The
transfer's level runs allow steps of up to 2 ns: on a copy of that run's transfer deck at tt with
four levels, the read-out's final output moved by at most 0.057 mV and the run took 41 s instead
of 66 s.

### 6.9 Planted layout fault lost to a race in the kit's PCell library
The whole CI run of a6ec4ba ended with SIGNOFF FAIL on core: the build of the planted fault
pixel_metal_plate failed with FileNotFoundError on /tmp/ptap1_code_pre.py, so the fault counted as
not caught. The kit's PCell library writes each preprocessed module to a fixed name in the
temporary folder and deletes it once imported; the two layout faults' builds overlapped (both
took 5 s together), and one klayout run deleted the other's file. Four `make layout` runs at once in clones of a6ec4ba
failed once in four. Fix: the Makefile runs each klayout in a temporary folder of its own (TMPDIR
from mktemp); four at once, three times over, then built all twelve.
