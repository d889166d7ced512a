# Real-number model

model/miyal.sv is a real-number SystemVerilog model of one channel (Icarus 13, `iverilog -g2012`):
the shutter window from the G-line edge times, both pixels' photodiode and storage node, the storage
reset, the follower onto col and the auto-zeroed CDS amplifier. The model bench (`model` in
signoff/miyal.toml, `python3 -m model.bench`) simulates the read path's transistors at each corner,
fits the model to them, runs the model over the same stored levels and prints the model's error and
the dynamic range. Figures below name the run that gave them.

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
| M2 turns off | vsn = vsn(open) - q_sn/C1 |
| held (M2 and MR off) | dvsn/dt = droop0 + droop1 (vsn - vsn_rst) |
| prst_n low (MR on) | vsn = vrst; on its rise vsn = vsn_rst = vrst + ped_mr. Both low is the arming |
| bias_en rises | each held store moves by kick0 + kick1 (vsn - vsn_rst) |
| col, bias on | vcol_rst + fol_gain u + fol_bow u^2, u = vsn - vsn_rst, of the highest selected storage node; col_floor if none |
| col, bias off | vrst (the column sink's clamp) |
| out | 0 with the bias off; vref + vos while az is high; vref + vos - (Cs/Cf)(vcol - vcol_sig) while smp is high, vcol_sig held at az's fall; held from smp's fall (the reset sample) |

G-line edges: drn rising turns M1 off after t_m1_off and M2 on after t_m2_on; shut rising turns M2
off after t_m2_off; drn falling turns M1 on after t_m1_on. A command window shorter than win_full
opens M2 only in part (d = (window - win_min)/(win_full - win_min)), and none below win_min. With
+noise=1, kT/C1 lands on the storage node at each of its two samples (M2's close, which replaces
what the arming left, and MR's release) and noise_read on each reset sample, from a generator
seeded by +seed.

## 3. Parameters

Every parameter is a real (noise and seed integers) with a typical default, overridable at time 0 by
a plusarg of its name, for example `+c1=1.2e-13`. The defaults come from the model bench at tt,
`signoff sim signoff/miyal.toml model --corner tt` on commit 35f2b5f, unless the source says
otherwise.

| name | default | unit | source |
|---|---|---|---|
| vrst | 3.05 | V | vdd - 0.25 at tt |
| ped_mr | 16.50e-3 | V | storage level after a reset, less vrst (transfer.sp) |
| ped_win | 25.92e-3 | V | storage change over a dark window (transfer.sp) |
| c1 | 117.81e-15 | F | storage node with M2 off (caps.sp) |
| cd | 84.37e-15 | F | photodiode as M2 shares it (caps.sp) |
| r1 | 1607 | ohm | M1 on, at the reset level (caps.sp, 10 MHz) |
| r2 | 1966 | ohm | M2 on, at the reset level (caps.sp, 300 MHz) |
| t_m1_off | 514.0e-12 | s | edges bench at tt on c6825bd: G1's half level 466.1 ps after drn's, M1's threshold 48 ps later |
| t_m2_on | 534.9e-12 | s | the same run: M2's threshold 20.9 ps after M1's |
| t_m2_off | 520.7e-12 | s | the same run: G2's half level 472.7 ps after shut's, its threshold taken 48 ps later as on G1 (not measured) |
| t_m1_on | 514.0e-12 | s | not measured: taken as t_m1_off |
| win_min | 0.25e-9 | s | shutter_fast at tt: no response at 0.25 ns (doc/failures.md 2.14) |
| win_full | 0.45e-9 | s | the same: 86 % peak at 0.45 ns, where the model opens M2 fully |
| droop0, droop1 | -5.641, -0.7585 | V/s, 1/s | held store's drift from the close to the read-out's start (transfer.sp) |
| kick0, kick1 | -23.37e-3, 7.750e-3 | V, V/V | pixel 1's storage move from the quiet hold to its signal sample, less the drift (transfer.sp) |
| vcol_rst, fol_gain, fol_bow | 1.83212, 0.85342, 7.586e-3 | V, V/V, 1/V | col against the storage node at both samples, quadratic about vsn_rst (transfer.sp) |
| col_floor | 0.4 | V | a guess, not simulated: col with the sink on and no row selected |
| vref | 2.0 | V | CDS reference |
| vos | -6.94e-3 | V | CDS offset: the dark level's output against the model's |
| cs, cf | 1.25e-12, 1.00e-12 | F | the design's values, ip/cds.spice; the bench never fits them |
| temp_k | 300.15 | K | for kT/C |
| noise_read | 0.2527e-3 | V rms | read chain at the storage node, estimated from .noise (section 4) |
| noise, seed | 0, 1 | | +noise=1 adds the noise terms |

## 4. Model bench

`python3 -m model.bench`, run by signoff at each corner, in $SIGNOFF_DIR, with the corner's
$SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST (pixel2 as extracted, bias, colsrc, cds, ota). The
column is lumped: the 126 idle rows' followers and row selects as kit devices at m=126, the Metal2
line as its capacitance. Three decks, each one ngspice run on one thread:

- model/caps.sp: small-signal runs of the pixel pair: the storage node's capacitance just after the
  window closes and just after MR opens, the shared storage node and photodiode, R1 (pd on M1) and R2
  (from the storage node's impedance with M2 on).
- model/transfer.sp: a short version of benches/cds.sp. Ten levels stored in pixel 1 over 0 to 0.9 V
  of drop, the light sized from the shared capacitance, each read at pixel 1's real hold time after
  pixel 0's read, with the sequencer's phase lengths. The storage reset is driven through 50 ohm as
  in benches/cds.sp, so MR's pedestal is that bench's and not the whole channel's slowed release.
- model/noise.sp: .noise of the amplify phase (the reset sample: az open, smp closed, Cf in
  feedback) with the output at out, and of the auto-zero phase (az and smp closed) with the output
  the charge az's opening holds, v(inn) - v(cs) + (Cf/Cs)(v(inn) - v(out)), at a dark and a
  full-scale store; a kit rppd on its own nodes.

The fit takes from the transfer: the reset level and MR's pedestal, the dark window's pedestal, the
drift, the read-out kick, and the follower's gain and bow from col at both samples. The CDS gain
stays the design's Cs/Cf as the model states it, so a slip in Cs or Cf shows as model error. The
offset is set from the dark level: the model runs once with vos = 0, and vos is the transistors'
dark output less the model's. The model then runs in Icarus over the same levels, read by the real
sequencer (model/tb_fit.sv with rtl/seq.sv), with each level's light sized so that the model
stores the transistors' drop.

- fit_err_pct: the worst |model - transistors| of the output over the ten levels, in % of the
  transistors' output span over 0.9 V of storage (their endpoint line).
- dr_db: 20 log10(0.9 V / total rms noise at the storage node).

The noise is an estimate from .noise, since ngspice has no periodic noise analysis: each CDS phase is
a fixed circuit at its operating point. Each phase's output noise is integrated from 0.5 MHz (the
CDS rejects what lies below, about one over the 300 ns between its samples) to 10 GHz and referred to
the storage node by the phase's gain at 1 MHz. The storage node is driven by the analysis's input
source, so MR, M2 and C1 make no noise there; its two samples (the signal held when M2 closes and the
reset level held when MR opens) are counted as kT/C of the capacitances simulated in caps.sp. The
chip's reference generator and the 10 kohm in series with vref are noiseless in the deck. The
bench fails if any device's noise density is negative, if the devices do not add up to ngspice's
total within 0.1 %, if any contribution is not positive, or if the kit's poly resistor does not make
0.8 to 1.25 times 4kTR (it made 1.00 at every corner).

## 5. Results

`signoff sim signoff/miyal.toml model --corner C --out build/sim_model_C` on commit 35f6547, one run
at each corner. Noise in mV rms at the storage node; cds switches are the sample and auto-zero
switches, follower includes the pixel's row select, the column sink and the idle rows.

| figure | tt | slow_hot | slow_cold | fast_hot | limit |
|---|---|---|---|---|---|
| fit_err_pct | 0.046 | 0.132 | 0.058 | 0.037 | max 1 |
| dr_db (estimate) | 67.80 | 67.35 | 68.87 | 66.65 | min 60 at slow_hot and fast_hot; stretch 66 |
| noise_total_mv | 0.367 | 0.386 | 0.324 | 0.419 | |
| noise_ktc_mv (two samples) | 0.266 | 0.278 | 0.234 | 0.304 | |
| noise_ota_mv | 0.183 | 0.192 | 0.161 | 0.210 | |
| noise_bias_mv | 0.138 | 0.147 | 0.123 | 0.156 | |
| noise_cds_switch_mv | 0.087 | 0.094 | 0.077 | 0.099 | |
| noise_follower_mv | 0.062 | 0.067 | 0.056 | 0.069 | |
| C1, Cd (fF) | 117.8, 84.4 | 128.4, 90.5 | 128.2, 89.6 | 107.4, 79.4 | |
| R1, R2 (ohm) | 1607, 1966 | 2374, 3577 | 1951, 2061 | 1413, 2394 | |
| follower gain at the reset level | 0.853 | 0.841 | 0.846 | 0.860 | |
| CPU time of the bench (s) | 57 | 57 | 61 | 107.4, 79.4PU | about 180 |

A preview .noise deck of the read path on the first schematic gave 0.40 mV at slow_hot and 0.44 mV
at fast_hot (kTC 0.29 to 0.32, ota and switches 0.20 to 0.22, bias 0.15 to 0.17, follower 0.07);
this bench's blocks agree within about 10 %, its kTC lying lower with the larger storage node that
caps.sp finds (128 fF at slow_hot).

Planted fault tests/faults/cds_cs_size.patch (Cs drawn at Cf's size, a gain of 1.0 against the
model's 1.25), `signoff sim` of the model bench at tt on a copy of commit 35f6547 with the patch
applied: fit_err_pct = 25.86 %, over the 1 % limit, so the model_fit row fails.

## 6. Long records

`make model-long` on commit 35f6547 (build/model_long.txt). These figures come from the model, with
its typical defaults, not from transistors:

| record | model | transistors (whole CI run of 7a629c0, tt) |
|---|---|---|
| INL over 0.9 V, 91 levels, endpoint line | 0.203 % of the output span (0.960 V) | 0.222 % (11 levels, cds bench) |
| shutter at the 0.25 ns command window | no response: peak 0 %, no FWHM | no response: peak 0 %, no FWHM |
| shutter at the 0.7 ns command window | FWHM 0.734 ns, peak 99.9 % | FWHM 0.756 ns, peak 100.1 % |

The shutter sweep moves a 20 ps pulse in 5 ps steps from 1 ns before drn's rise to 1.5 ns after it,
reads the storage node as the shutter bench does, and takes FWHM and peak with meas/shutter.py. With
the slow_hot fit (`python3 -m model.long --params build/sim_model_slow_hot/spec/model/slow_hot/model_params.txt`),
the model gives an INL of 0.301 % and, at 0.7 ns, a FWHM of 0.729 ns and a peak of 97.3 %, where the
transistors give 0.360 %, 0.847 ns and 86.0 %.

## 7. Limits

- The G-line edge delays and the short-window swallow are typical values: the bench fits no shutter
  timing, so the model's shutter does not follow the corners (at slow_hot it reads 0.12 ns narrower
  and 11 points higher than the transistors). The model's FWHM lacks the G edges' own shape (22 ps
  short at tt), and it opens M2 fully from 0.45 ns, where the transistors peak at 86 %.
- The read-out kick is fitted on pixel 1, which is deselected through the bias phase and pixel 0's
  read; the model applies it to pixel 0 as well, which stays selected. Pixel 0's transfer is not
  simulated by the bench.
- R1 and R2 are small-signal values at the reset level; a full-scale pulse drives pd far from it.
- MR's pedestal is the cds bench's (prst_n through 50 ohm), not the whole channel's slowed release
  (a few mV).
- The noise is an estimate from .noise (no periodic noise analysis), integrated from 0.5 MHz.
