# Real-number model

model/miyal.sv is a real-number SystemVerilog model of one channel (Icarus 13, `iverilog -g2012`):
the shutter window from the G-line edge times, both pixels' photodiode and storage node, the storage
reset, the follower onto col and the auto-zeroed CDS amplifier. The model bench (`model` in
signoff/miyal.toml, `python3 -m model.bench`) simulates the channel's transistors at each corner on
the circuits of the cds and shutter benches, fits the model to them, runs the model on the same light
and prints the model's error, the dynamic range and the model's shutter beside the transistors'.
Figures below name the run that gave them.

## 1. Ports

```
module miyal_model (
  input  logic       drn, shut,        // shutter commands: drn rising opens the window (M1 off, M2 on), shut rising closes it (M2 off); drn falling drains pd again
  input  logic       bias_en, az, smp, // sequencer controls (1 = active)
  input  logic [1:0] prst_n, rsel_n,   // per pixel, active low
  input  real        q0, q1,           // light: total charge delivered so far to pd0 / pd1, in coulombs; each step is a 20 ps light pulse at that instant
  output real        vout,             // CDS output, V
  output real        vsn0, vsn1        // storage nodes, V
);
```

The model is event-driven: every input edge and every switch edge at the far row advances the charge
state to its time and recomputes vout, vsn0 and vsn1. Between events the outputs hold, so the hold
droop shows at the next event.

## 2. Equations

For pixel i, q_pd is the excess charge on pd and q_sn the charge the light has drawn from C1 in this
window; the storage level falls by q_sn/C1.

| state or event | equation |
|---|---|
| M1 on, M2 off | q_pd(t) = q_pd(t0) exp(-(t - t0)/tau1), tau1 = R1 Cd: the leading tail |
| M1 off, M2 off | q_pd held |
| M1 off, M2 on | q_sn(t) = Q C1/(C1+Cd) + (q_sn(t0) - Q C1/(C1+Cd)) exp(-(t - t0) d/tau2), Q = q_pd + q_sn, tau2 = R2 C1 Cd/(C1+Cd) |
| M1 on, M2 on | pd and the storage node drain to the reset line (drn fell before shut rose) |
| light step dq | q_pd += dq |
| M1 turns off | q_pd += -ped_win (C1 + Cd): M1's channel charge, which M2 shares like light |
| M2 turns off | vsn = vsn(open) - q_sn/C1 - ped_sig (q_sn/C1 + ped_win): M2's closing kick falls as the stored signal grows (design review Q5), so the store drops by (1 + ped_sig) times the shared light |
| held (M2 and MR off) | dvsn/dt = droop0 + droop1 (vsn - vsn_rst) |
| prst_n low (MR on) | vsn = vrst; on its rise vsn = vsn_rst = vrst + ped_mr. Both low is the arming |
| bias_en rises | each held store moves by kick0 + kick1 (vsn - vsn_rst) |
| col, bias on | vcol_rst + fol_gain u + fol_bow u^2, u = vsn - vsn_rst, of the highest selected storage node; col_floor if none |
| col, bias off | vrst (the column sink's clamp) |
| out | 0 with the bias off; vref + vos while az is high; vref + vos - (Cs/Cf)(vcol - vcol_sig) while smp is high, vcol_sig held at az's fall; held from smp's fall (the reset sample) |

G-line edges: drn rising turns M1 off after t_m1_off and M2 on after t_m2_on; shut rising turns M2
off after t_m2_off; drn falling turns M1 on after t_m1_on, each from the start of its command's edge
(the 200 ps edge of the benches). A command window shorter than win_full opens M2 only in part
(d = (window - win_min)/(win_full - win_min)), and none below win_min. The light lands at once, where
the benches' 20 ps pulse has its centroid. With
+noise=1, kT/C1 lands on the storage node at each of its two samples (M2's close, which replaces
what the arming left, and MR's release) and noise_read on each reset sample, from a generator
seeded by +seed.

## 3. Parameters

Every parameter is a real (noise and seed integers) with a typical default, overridable at time 0 by
a plusarg of its name, for example `+c1=1.2e-13`. The defaults come from the model bench at tt,
`signoff sim signoff/miyal.toml model --corner tt --out /tmp/h_model/tt` on commit 86ae924 (its
model_params.txt), unless the source says otherwise; the bench prints every fitted value at every
corner.

| name | default | unit | source |
|---|---|---|---|
| vrst | 3.05 | V | vdd - 0.25 at tt |
| ped_mr | 16.52e-3 | V | storage level after a reset, less vrst (transfer.sp) |
| ped_win | 38.48e-3 | V | storage change over a dark window with the cds bench's G-line edges (transfer.sp); with the driver's edges the same window lifts the store by 52.9 mV (ped_win_drv_mv) |
| ped_sig | 36.40e-3 | V/V | extra stored drop per volt of shared light: M2's closing kick falls as the signal grows (transfer.sp against the light over C1 + Cd) |
| c1 | 117.81e-15 | F | storage node with M2 off (caps.sp) |
| cd | 84.37e-15 | F | photodiode as M2 shares it (caps.sp) |
| r1 | 2380 | ohm | tau1/Cd: a full-scale pulse's drain through M1, half time 139 ps (shutter.sp); the small-signal R1 at the reset level is 1607 ohm |
| r2 | 3697 | ohm | tau2 (C1 + Cd)/(C1 Cd): a full-scale pulse's share through M2, half time 126 ps (shutter.sp); small-signal 1966 ohm |
| t_m1_off | 544.2e-12 | s | G1 crosses M1's threshold level 613.9 ps after drn's command starts; moved until the model's rising half point is the transistors' (shutter.sp) |
| t_m2_on | 634.8e-12 | s | G2 crosses the threshold level after drn's command (shutter.sp) |
| t_m2_off | 577.7e-12 | s | G2 crosses it 620.5 ps after shut's command; moved until the model's falling half point is the transistors' (shutter.sp) |
| t_m1_on | 781.0e-12 | s | G1 crosses it after drn's command falls (shutter.sp) |
| win_min | 225.7e-12 | s | command window at which G2's lowest far-row level reaches the threshold level (shutter.sp) |
| win_full | 409.1e-12 | s | the window at which it reaches 10 % of vdd, where the model opens M2 fully (shutter.sp) |
| droop0, droop1 | -7.833, -0.9213 | V/s, 1/s | held store's drift from the close to the read-out's start (transfer.sp) |
| kick0, kick1 | -23.40e-3, 7.778e-3 | V, V/V | pixel 1's storage move from the quiet hold to its signal sample, less the drift (transfer.sp) |
| vcol_rst, fol_gain, fol_bow | 1.81732, 0.85553, 9.270e-3 | V, V/V, 1/V | col against the storage node at both samples, quadratic about vsn_rst (transfer.sp) |
| col_floor | 0.4 | V | a guess, not simulated: col with the sink on and no row selected |
| vref | 2.0 | V | CDS reference |
| vos | -7.02e-3 | V | CDS offset: the dark level's output against the model's |
| cs, cf | 1.25e-12, 1.00e-12 | F | the design's values, ip/cds.spice; the bench never fits them |
| temp_k | 300.15 | K | for kT/C |
| noise_read | 0.2718e-3 | V rms | read chain at the storage node, vref's 10 kohm and the IREF generator included, estimated from .noise (section 4) |
| noise, seed | 0, 1 | | +noise=1 adds the noise terms |

## 4. Model bench

`python3 -m model.bench PART`, run by signoff at each corner as two benches: model (PART transfer:
caps, transfer and noise decks, fit_err_pct and dr_db) and model_window (PART window: caps, a
4-level transfer for the pedestals, the shutter decks, the model's FWHM and peak beside the
transistors'); with no PART it runs both. Each runs in $SIGNOFF_DIR, with the corner's
$SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST (pixel2 and shdrv_out as extracted, load8,
shdrv_pre, decap, bias, colsrc, cds, ota). Four decks, each one ngspice run on one thread (the
shutter deck runs in up to four batches). The transfer and shutter decks take their circuit from the
project's own bench files as they stand, everything above their .control (benches/cds.sp and
benches/shutter_sweep.inc, with includes made absolute and the leaf cells left to the netlist), so
the model is fitted to, and compared with, the circuits that the INL and shutter rows judge; the
benches share no results with it.

- model/caps.sp: small-signal runs of the pixel pair with a lumped column: the storage node's
  capacitance just after the window closes and just after MR opens, the shared storage node and
  photodiode, and the small-signal R1 and R2 at the reset level (printed; the window uses the
  large-signal ones below).
- model/transfer.sp on the circuit of benches/cds.sp: the column with its 16 RC segments of G1, G2
  and col, G1 and G2 driven through 50 ohm with 200 ps edges, the decoupling and the read-out path.
  The cds bench's light: istep scaled by the same two short runs so that level 10 stores 0.9 V,
  level k of 11 drawing k istep for 20 ns, each level read at pixel 1's own hold time after pixel
  0's read (MODEL_LEVELS=21 in the environment gives 21 levels over the same light).
- model/noise.sp: .noise of the amplify phase (the reset sample: az open, smp closed, Cf in
  feedback) with the output at out, and of the auto-zero phase (az and smp closed) with the output
  the charge az's opening holds, v(inn) - v(cs) + (Cf/Cs)(v(inn) - v(out)), at a dark and a
  full-scale store; the 10 kohm behind vref as a noisy resistor and IREF from the benches' model of
  the chip's generator (benches/iref_gen.inc); a kit rppd on its own nodes.
- model/shutter.sp on the circuit of benches/shutter_sweep.inc: shdrv_pre, shdrv_out, decap and the
  column with pixel2 at its far end, both live photodiodes lit by the 182 fC, 20 ps pulse of
  benches/light.inc. Every store is read 3.2 ns after drn's command falls (M1 back on, pd settled,
  design review Q4), and every figure is a difference from a dark run of the same commands. The
  first batch: the dark run at 0.7 ns, the held-open reference (a 3 ns window lit 1 ns after drn's
  command, closed through the same shut edge as the sweep, Q5) and its dark run, one sweep point
  0.3 ns before the opening, and dark runs at 0.15, 0.3 and 0.45 ns. Then the transistors' sweep
  at 0.7 ns: points either side of the half levels and at the peak that the model predicts, and up
  to two rounds of points where a half level lies in an interval over 40 ps or the peak's higher
  neighbour lies over 40 ps away and more than 1 % below it (by count: 10 to 16 runs).

The fit takes from the transfer: the reset level and MR's pedestal, the dark window's pedestal
(ped_win, the cds bench's G-line edges), the extra drop per volt of signal (ped_sig, a least-squares
line of the stored drop against the light over C1 + Cd), the drift, the read-out kick, and the
follower's gain and bow from col at both samples. The CDS gain stays the design's Cs/Cf as the
model states it, so a slip in Cs or Cf shows as model error. The offset is set from the dark level:
the model runs once with vos = 0, and vos is the transistors' dark output less the model's.

From the shutter runs, at the corner:
- the edge times: each far-row G line through M1's threshold level (the gate of the reference copy
  of M1 in shutter_sweep.inc), from the start of its command's edge (printed as edge_*_ps);
- the swallow limits: win_min where G2's lowest far-row level in the short dark runs just reaches
  that threshold, win_full where it reaches 10 % of vdd, linear between the runs;
- tau1 and tau2 of a full-scale pulse: the half time of pd's drain through M1 (the early point) and
  of the share onto the storage node (the held-open run), each over ln 2. R1 and R2 follow from
  them (r1 = tau1/Cd, r2 = tau2 (C1 + Cd)/(C1 Cd));
- M1's turn-off and M2's, moved from the threshold crossings until the model's half points are the
  transistors' (three model runs): a full-scale pulse leaves pd far below the reset line, and the
  switches stop conducting its charge well before their gates cross the threshold level (by 64 to
  153 ps for M1, 43 to 49 ps for M2). The model's FWHM therefore equals the transistors' by
  construction; its peak is its own prediction.

The model then runs in Icarus on the cds bench's light: each level's charge on pd1, read by the real
sequencer (model/tb_fit.sv with rtl/seq.sv), and its own shutter sweep (model/tb_shutter.sv, 5 ps
steps, the same commands, read and held-open reference).

- fit_err_pct: the worst |model - transistors| of the output over the levels, in % of the
  transistors' output span over 0.9 V of storage (their endpoint line). model_levels.csv in the run
  folder lists each level.
- dr_db: 20 log10(0.9 V / total rms noise at the storage node).
- fwhm_model_ns, fwhm_transistors_ns, peak_model_pct, peak_transistors_pct: the worse pixel, as the
  shutter bench takes them; shutter_points.csv lists both sweeps.

The noise is an estimate from .noise, since ngspice has no periodic noise analysis: each CDS phase is
a fixed circuit at its operating point. Each phase's output noise is integrated from 0.5 MHz (the
CDS rejects what lies below, about one over the 300 ns between its samples) to 10 GHz and referred to
the storage node by the phase's gain at 1 MHz. The storage node is driven by the analysis's input
source, so MR, M2 and C1 make no noise there; its two samples (the signal held when M2 closes and the
reset level held when MR opens) are counted as kT/C of the capacitances simulated in caps.sp. The
bench fails if any device's noise density is negative, if the devices do not add up to ngspice's
total within 0.1 %, if any contribution is not positive, or if the kit's poly resistor does not make
0.8 to 1.25 times 4kTR (it made 1.00 at every corner).

## 5. Results

`signoff sim signoff/miyal.toml model --corner C --out /tmp/h_model/C`, one run at each corner:
slow_hot and fast_hot on commit 44e6c67, tt on 86ae924 (the same bench and model; the later
commits change the model's defaults and docs only, and the bench passes every fitted value as a
plusarg). The transistor side is the schematic with pixel2 and shdrv_out extracted from layout;
fit_err_pct and the model columns come from the model. slow_cold was not run with this bench. Noise
in mV rms at the storage node; cds switches are the sample and auto-zero switches, follower includes
the pixel's row select, the column sink and the idle rows.

| figure | tt | slow_hot | fast_hot | limit |
|---|---|---|---|---|
| fit_err_pct (11 levels, the cds bench's light) | 0.053 | 0.154 | 0.087 | max 1 |
| dr_db (estimate) | 67.49 | 67.07 | 66.34 | min 60 at slow_hot and fast_hot; stretch 66 |
| noise_total_mv | 0.380 | 0.399 | 0.434 | |
| noise_ktc_mv (two samples) | 0.266 | 0.278 | 0.304 | |
| noise_ota_mv | 0.183 | 0.192 | 0.210 | |
| noise_bias_mv | 0.138 | 0.147 | 0.156 | |
| noise_cds_switch_mv | 0.087 | 0.093 | 0.099 | |
| noise_vref_mv (10 kohm behind vref) | 0.082 | 0.084 | 0.094 | |
| noise_follower_mv | 0.062 | 0.067 | 0.069 | |
| noise_iref_mv (the IREF generator) | 0.057 | 0.056 | 0.063 | |
| FWHM at 0.7 ns, model / transistors (ns) | 0.752 / 0.752 | 0.844 / 0.844 | 0.739 / 0.739 | transistors max 1 |
| peak at 0.7 ns, model / transistors (%) | 97.1 / 96.5 | 85.9 / 82.8 | 99.1 / 98.4 | transistors min 80 |
| transistor sweep points | 12 | 14 | 14 | |
| M1 off: G1 at the threshold / fitted (ps) | 613.9 / 544.2 | 763.3 / 610.3 | 623.3 / 558.8 | |
| M2 on (ps) | 634.8 | 807.9 | 634.4 | |
| M2 off: G2 at the threshold / fitted (ps) | 620.5 / 577.7 | 757.6 / 713.5 | 628.8 / 580.3 | |
| M1 on (ps) | 781.0 | 1039.3 | 744.0 | |
| win_min, win_full (ps) | 226, 409 | 350, 440 | 196, 382 | |
| tau1, tau2 large-signal (ps) | 201, 182 | 310, 309 | 161, 137 | |
| tau1, tau2 small-signal (ps) | 136, 97 | 215, 190 | 112, 109 | |
| C1, Cd (fF) | 117.8, 84.4 | 128.4, 90.5 | 107.4, 79.4 | |
| dark window's lift, cds bench's edges / driver's (mV) | 38.5 / 52.9 | 29.3 / 37.7 | 51.1 / 76.6 | |
| ped_sig (extra drop per volt of signal) | 0.036 | 0.031 | 0.043 | |
| wall time, one core (min) | 7.1 | 7.6 | 7.6 | about 8 |

The previous bench, which left vref's 10 kohm and the IREF generator noiseless, gave 67.80, 67.35
and 66.65 dB (commit 35f6547); counting both costs 0.3 dB, as design review Q10 estimated.
The transistors' FWHM and peak here come from the bench's own short sweep, read 3.2 ns after drn's
fall against a held-open reference that closes through the sweep's edge (Q4, Q5); at slow_hot they
lie 0.003 ns and 3.3 points from the shutter bench's 0.847 ns and 86.1 % (whole CI run of 7a629c0),
which reads 2.4 ns earlier against a reference that does not close. The model's peak is its own
prediction (its FWHM is fitted): 0.6 to 3.1 points above the transistors', most at slow_hot, where
the large-signal share is least like one exponential.

A dark window lifts the store by 51.1 mV at fast_hot with the cds bench's edges, the figure design
review Q2 measured in that bench, against 35.1 mV in the first transfer deck, whose lumped column
was driven at pixel2 directly. The model's store also falls by 3.1 to 4.3 % more than the shared
light over C1 + Cd: M2's closing kick falls as the signal grows (Q5). Before ped_sig, the model on
the same light missed by that much (doc/failures.md 5.5).

Planted fault tests/faults/cds_cs_size.patch (Cs drawn at Cf's size, a gain of 1.0 against the
model's 1.25), `signoff sim signoff/miyal.toml model --corner tt --out /tmp/h_model/fault_tt` on a
copy of commit 44e6c67 with the patch applied: fit_err_pct = 25.07 %, over the 1 % limit, so the
model_fit row fails.

### 5.1 Noise margin: filtered vref and bias lines

Not built: ip/cds.spice and ip/bias.spice are unchanged. The bench's noise deck, rerun by hand at
slow_hot and fast_hot of the runs above with the variant in a copy of the netlist (not kept):

| variant | slow_hot: vref, bias, iref (mV); DR (dB) | fast_hot: vref, bias, iref (mV); DR (dB) |
|---|---|---|
| as built | 0.084, 0.147, 0.056; 67.07 | 0.094, 0.156, 0.063; 66.34 |
| vref decoupling 2 pF to 8 pF (one 73 x 73 um plate) | 0.048, 0.146, 0.056; 67.21 | 0.053, 0.156, 0.063; 66.49 |
| 1 Mohm rhigh (0.5 x 367 um) in series inside cds, before the 2 pF and the ota's input | 0.029, 0.144, 0.054; 67.26 | 0.045, 0.152, 0.061; 66.53 |
| 1 Mohm rhigh and 2 pF on each of vbn, vbnc, vbp, vbpc between bias and its loads | 0.083, 0.015, 0.002; 67.80 | 0.093, 0.024, 0.003; 67.04 |

The vref filter buys 0.15 to 0.19 dB; the bias-line filter buys back the margin (67.04 dB at
fast_hot against 66.65 dB before Q10), and both together give about 67.2 dB at fast_hot (from the
parts above). A 2 us filter on the bias lines cannot settle in the 200 ns BIAS phase, so it needs a
switch that shorts each resistor while the bias wakes (wake_us is 0.80 us of 1 us); neither the
switch nor the wake-up with it was simulated.

### 5.2 21-level comparison at fast_hot

`MODEL_LEVELS=21 signoff sim signoff/miyal.toml model --corner fast_hot --out /tmp/h_model/fast_hot21`
on commit 11507be (10.1 minutes on one core): the transistor CDS transfer on the circuit of
benches/cds.sp (schematic, pixel2 extracted from layout), 21 levels over the cds bench's light, each
read at pixel 1's own hold time, against the model fitted to those 21 levels and run on the same
light. The drop is the stored level's fall over the window, the dark window's lift included; the
difference is in % of the transistors' output span over 0.9 V of storage (0.9694 V). Worst
difference: 0.089 % of full scale, at level 19 (fit_err_pct = 0.0887).

| level | light (fC) | drop (mV) | out, transistors (V) | out, model (V) | model - transistors (% FS) |
|---|---|---|---|---|---|
| 0 | 0.00 | -51.1 | 2.0204 | 2.0204 | +0.0000 |
| 1 | 8.06 | -6.0 | 1.9715 | 1.9713 | -0.0157 |
| 2 | 16.12 | 39.1 | 1.9226 | 1.9223 | -0.0288 |
| 3 | 24.19 | 84.2 | 1.8738 | 1.8734 | -0.0375 |
| 4 | 32.25 | 129.3 | 1.8250 | 1.8245 | -0.0465 |
| 5 | 40.31 | 174.4 | 1.7762 | 1.7757 | -0.0530 |
| 6 | 48.37 | 219.4 | 1.7275 | 1.7269 | -0.0613 |
| 7 | 56.43 | 264.5 | 1.6788 | 1.6782 | -0.0612 |
| 8 | 64.49 | 309.5 | 1.6302 | 1.6296 | -0.0685 |
| 9 | 72.56 | 354.6 | 1.5816 | 1.5810 | -0.0704 |
| 10 | 80.62 | 399.6 | 1.5331 | 1.5324 | -0.0708 |
| 11 | 88.68 | 444.6 | 1.4846 | 1.4839 | -0.0716 |
| 12 | 96.74 | 489.5 | 1.4362 | 1.4355 | -0.0757 |
| 13 | 104.80 | 534.5 | 1.3878 | 1.3871 | -0.0718 |
| 14 | 112.86 | 579.5 | 1.3396 | 1.3388 | -0.0768 |
| 15 | 120.93 | 624.4 | 1.2913 | 1.2906 | -0.0737 |
| 16 | 128.99 | 669.3 | 1.2431 | 1.2424 | -0.0765 |
| 17 | 137.05 | 714.2 | 1.1950 | 1.1942 | -0.0783 |
| 18 | 145.11 | 759.1 | 1.1469 | 1.1461 | -0.0807 |
| 19 | 153.17 | 804.0 | 1.0990 | 1.0981 | -0.0887 |
| 20 | 161.23 | 848.9 | 1.0509 | 1.0501 | -0.0817 |

## 6. Long records

`make model-long` on commit 35f6547 (build/model_long.txt). These figures come from the model, with
its typical defaults, not from transistors:

| record | model | transistors (whole CI run of 7a629c0, tt) |
|---|---|---|
| INL over 0.9 V, 91 levels, endpoint line | 0.203 % of the output span (0.960 V) | 0.222 % (11 levels, cds bench) |
| shutter at the 0.25 ns command window | no response: peak 0 %, no FWHM | no response: peak 0 %, no FWHM |
| shutter at the 0.7 ns command window | FWHM 0.734 ns, peak 99.9 % | FWHM 0.756 ns, peak 100.1 % |

These records were made before the model bench fitted the window per corner (section 4) and with
the old held-open reference; the bench now prints the model's FWHM and peak beside the
transistors' at each corner (section 5). The shutter sweep moves a 20 ps pulse in 5 ps steps from 1 ns before drn's rise to 1.5 ns after it,
reads the storage node as the shutter bench does, and takes FWHM and peak with meas/shutter.py. With
the slow_hot fit (`python3 -m model.long --params build/sim_model_slow_hot/spec/model/slow_hot/model_params.txt`),
the model gives an INL of 0.301 % and, at 0.7 ns, a FWHM of 0.729 ns and a peak of 97.3 %, where the
transistors give 0.360 %, 0.847 ns and 86.0 %.

## 7. Limits

- The model's FWHM at 0.7 ns is fitted to the transistors' (M1's and M2's turn-off moved by 43 to
  153 ps from their gates' threshold crossings); only its peak is a prediction. Its leading and
  trailing flanks are exponentials with the large-signal tau1 and tau2 of a full-scale pulse, so a
  smaller pulse sees the flanks slower than it would.
- win_min and win_full come from G2's dip alone; the shortest windows' peak is not compared.
- The window pedestal in the fit is the cds bench's (G lines driven through 50 ohm into the
  column); the channel's driver lifts a dark store by 14 to 26 mV more (ped_win_drv_mv), which the
  model's offset absorbs in the comparison and which the shutter figures subtract with the dark run.
- The read-out kick is fitted on pixel 1, which is deselected through the bias phase and pixel 0's
  read; the model applies it to pixel 0 as well, which stays selected. Pixel 0's transfer is not
  simulated by the bench.
- MR's pedestal is the cds bench's (prst_n through 50 ohm), not the whole channel's slowed release
  (a few mV).
- The noise is an estimate from .noise (no periodic noise analysis), integrated from 0.5 MHz; kT/C
  uses the small-signal capacitances of caps.sp.
- The table above was made by the single bench of 44e6c67 to 11507be, 7 to 8 minutes a corner on
  one core. Since doc/failures.md 6.8 it is two benches, model (about 2 minutes a corner, its
  transfer at steps of up to 2 ns) and model_window (about 3 minutes); the whole CI run of 93f0ba9
  gives their figures at all four corners in the README's table.
