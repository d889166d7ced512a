# Design review results

doc/design_review.rst lists the faults found in the plan and the fixes made to it. This page gives,
for each finding, the test or run that covers it and what it gave. A run named
`signoff sim ... BENCH --corner C` is the project's own bench through the sign-off command.

Sections 1 and 2 were recorded on the first channel, before the repairs of sections 3 and 4, from
schematic simulations with estimated wire loads; "CI run" there means the `make test` run on commit
81ca6ab. Those designs have since changed (the commands, the reset line, the driver, the
power-down state), so their figures describe that release. Sections 3 and 4 were recorded on the
present design with pixel2 and shdrv_out extracted from their layout (C only) inside the schematic
column; the README's table gives the present figures of every row from one `make test` run.

## 1. First review

The table below gives each finding of the first review with its test or run and the result.

| id | test or run | result |
|---|---|---|
| D1 | shutter and shutter_leak at every corner (CI run). Recorded run: `signoff sim signoff/miyal.toml shutter --corner tt --at tskew=-1e-10` and `--at tskew=1e-10`, which move smp_n's falling command 100 ps earlier and later than drn's rise. | Earlier: M2 lag -74 ps, FWHM 0.729 ns, peak 104.1 %. As designed (CI run): lag 31 ps, 0.729 ns, 103.5 %. Later: lag 132 ps, 0.732 ns, 101.3 %. With M2 off while armed, the leak before the opening is 0.007 to 0.010 % at every corner (CI run). A 100 ps shift either way moves the FWHM by 3 ps at tt. |
| D2 | tests/test_shutter.py: a planted constant pedestal of 70 mV cancels in the dark subtraction; a missing no-pulse run and a garbled line fail. | All cases pass. |
| D3 | wake bench at slow_hot and slow_cold (CI run). Recorded runs: `signoff sim signoff/miyal.toml wake --corner slow_hot --at bias_clks=2` and `--at bias_clks=0`. | wake_us 0.771 us at slow_hot and at slow_cold (limit 1 us). The recorded runs, repeated on the present channel (commit e2dcc28, slow_hot, schematic with pixel2 and shdrv_out extracted): with bias_clks = 2, pixel 0's first read is 3.39 mV from the reference (frame_diff_mv) and wake_us 1.182 us, missed; with bias_clks = 0 (no bias phase), 19.6 mV and 1.143 us, missed. In both only pixel 1's read settles within 1 mV. The bench can fail, and the datasheet gives bias_clks at least 10, the count of the wake-up figure (0.802 us, L8). On the first channel, 2 clocks gave 0.611 us and 0 gave 1.111 us. The first version of the bench compared the held reference with the first frame after power-up, which starts from the operating point; that frame read 30 mV off, so the bench now reads and discards one frame first. |
| D4 | pd bench counts vdd, vdrv and vddd from a transient after a frame, at fast_hot. | CI run, fast_hot: 0.437 uA in all (vdd 0.017 uA, vdrv 0.353 uA, vddd 0.067 uA), limit 2 uA. The synthesized sequencer is not in the bench yet: d_cosim draws no supply current. signoff/pending lists it. |
| D5 | The shutter bench prints D1's reverse bias (`d1_reverse_v`); the pd bench prints the vddd current alone (`ipd_vddd_ua`). | d1_reverse_v equals VDD at every corner (3.3 V at tt). The pd bench reads 0.067 uA on vddd alone at fast_hot (CI run), so no level shifter crowbars its input side. |
| D6 | cds bench at fast_hot prints the hold droop (`droop_pct`, % of full scale) at pixel 1's real hold time. | CI run: 1.26 % of full scale at fast_hot, 0.17 % at tt, 0.04 % at slow_hot, 0.16 % at slow_cold, against a budget of 0.1 %. The INL row still holds (0.64 % at fast_hot). The cause and three attempts are in doc/failures.md (2.9); the third met the budget (0.047 %) but moved three driver budgets further out and is not taken. The miss stands in signoff/pending. |
| D7 | The shutter bench prints the worst abs VGS and VGD over every run (`vgs_max_v`, `vgd_max_v`) and the vdrv droop (`vdrv_droop_pct`). | CI run, fast_hot: worst abs VGS 3.68 V and VGD 3.69 V, above the 3.3 V rating of the process specification as the review expected at 3.6 V; the datasheet must state it. vdrv droop 2.98 % (budget 3 %). At tt: 3.37 V, 3.40 V and 2.42 %. |
| D8 | The shutter bench prints the far-row G1 and G2 10-90 % edge times and their delay difference at every corner. | CI run, far-row G1/G2 10-90 % rise in ps: tt 91/96, slow_hot 120/127, slow_cold 90/97, fast_hot 101/103 (budget 150 at slow_hot). G1/G2 delay difference: 4.0, -4.0, 3.1 and 3.6 ps (budget 10 ps). M2's turn-on after M1's turn-off: 31, 47, 67 and -12 ps, outside the 0 to 50 ps budget at slow_cold and fast_hot; listed in signoff/pending, with the attempts in doc/failures.md (2.7). |
| D9 | cds bench at slow_cold prints col's lowest level during pixel 1's read and the column sink's margin (`col_low_v`, `colsrc_margin_v`); the channel bench reads pixel 1 after pixel 0. | CI run, slow_cold: col's lowest level 0.972 V, the sink leaves saturation at 0.383 V, margin 0.589 V (plan 0.3 V). slow_hot: 0.966 V and 0.516 V. The channel bench reads pixel 1 after pixel 0 at every corner. |
| D10 | levelup bench: the kit level shifter alone, driven through 300 ohm with 100 ps edges, 280 fF of switch gates. `signoff sim signoff/miyal.toml levelup --corner C`. | tt: rise delay 1.20 ns, fall 1.14 ns. slow_cold: 1.95 ns and 1.49 ns. slow_cold with VDD at 3.6 V: 2.14 ns and 1.82 ns. fast_hot: 0.95 ns and 1.05 ns. Full swing at every corner. The worst delay is a tenth of a 20 ns clock. |
| D11 | Over-range run: ten times the full-scale charge 3 ns before the opening, in shutter_leak with `--at overrange=1` (off in CI): `signoff sim signoff/miyal.toml shutter_leak --corner C --at overrange=1`. | Charge collected, of the peak: 0.089 % at tt, 0.067 % at fast_hot. The slow_hot run did not finish within 15 minutes and was stopped, so slow_hot is not recorded. During that pulse pd falls far below ground in the kit's diode model (about -14 V), so the stress figures of that run are a model artefact and not a rating case. |

## 2. Second review

The table below gives each case of the second review with its run and the result.

| id | test or run | result |
|---|---|---|
| R1 | Recorded run: a copy of the project whose sequencer selects pixel 0 in both read slots and never pixel 1, through the channel bench at tt. | The first frame pair alone (the old bench) gives a rejection of 0.0003 %, a pass with pixel 1 never read. With the exchanged frame the bench gives reject_pct 111,100 % and signal_min_mv 0, so channel_typ and channel_signal fail. The case held; the unbroken channel gives 0.127 % and 874 mV at tt. |
| R2 | Recorded run: `signoff sim signoff/miyal.toml clock_idle --corner fast_hot`, the kit clock gate (sg13g2_lgcp_1) idle with its enable low and a 50 MHz clock, alone and behind a root buffer with 20 fF of tree wire. The clock request is now built: the clock stops at its source while idle (L8). | Gate alone 0.72 uA; buffer, wire and gate 3.01 uA, above the 2 uA limit on its own. The case held; with the clock stopped the routed sequencer draws 1.52 uA at fast_hot (seq_leak), all of it leakage. |
| R3 | signoff/miyal.toml gives pixel2 and shdrv_out their layouts, so every bench simulates the extracted core; signoff/core.toml judges DRC, LVS and extraction. | See section 3: the FWHM and peak rows are met on the extracted core at every corner. |

## 3. Review of the first landed channel

The table below gives each finding of the review of the first landed channel with its run and the
result. Runs are `signoff sim signoff/miyal.toml BENCH --corner C` on the extracted core unless a
line says otherwise.

| id | test or run | result |
|---|---|---|
| L1 | pd bench at fast_hot: the generator's output mirror runs from vdd and is counted, and `iref_asleep_ua` prints the current in the iref pin while asleep. Planted fault tests/faults/bias_switch_enable.patch (the path switch on the wrong enable) in signoff/miyal.toml, aimed at the pd_analog row (the same power-down after a frame with the sequencer in d_cosim, 0.6 uA for every supply but the sequencer's). | pd at fast_hot, with the routed sequencer: ipd_ua 1.80 uA (vddd 1.60 uA); iref asleep 20 pA (whole CI run of 03587b2). pd_analog at fast_hot: 0.276 uA (vdd 0.005, vdrv 0.199, vddd 0.067, vrst 0.006 uA), and 10.3 uA with the fault planted, 10.0 uA of it in the iref pin (single runs, `signoff sim`). In the whole CI run of 03587b2 the fault failed pd_current; it now aims at pd_analog, a 2-minute run (doc/failures.md 6.6), and fails it in the whole CI run of ceebf47, where pd gives 1.801 uA and pd_analog 0.276 uA at fast_hot. |
| L2 | pd bench at fast_hot with drn and shut idle at 0.3 V and vdrv at 3.6 V. shdrv_pre alone in raw ngspice at the same corner. | 0.199 uA on vdrv with the commands at 0.3 V (0.008 uA at 0 V): a first-stage NMOS still conducts in subthreshold at 0.3 V, inside the driver's 0.3 uA share. No device conducts while the commands idle at 0 V. |
| L3 | signoff/core.toml: DRC of the drawn shdrv_out with no decoupling inside; the decap leaf holds every bank in 75 x 75 um plates. vdrv droop printed by the shutter and edges benches. | DRC clean. vdrv droop 2.13 % at tt, 1.72 % slow_hot, 1.75 % slow_cold, 2.56 % fast_hot (budget 3 %). The decap block holds 42 plates, 236,250 um2 of MIM. |
| L4 | hold bench (row armed_hold) at tt and fast_hot: dark store 1 ms after arming against 2 us after. The shutter bench prints the dark store against the well and pd's lowest level; the cds bench the hold droop. rshunt removed. | armed_hold 0.037 % at tt and 0.088 % at fast_hot (limit 0.1 %, whole run on 8dc9531). MR's pedestal 4.4 mV at tt, 5.5 mV at fast_hot. Dark store below the well by 143, 196, 196 and 120 mV at tt, slow_hot, slow_cold and fast_hot; pd's lowest level 0.36, 0.22, 0.22 and 0.45 V. Hold droop 0.0015 % at fast_hot (budget 0.1 %; 1.26 % before the reset line). doc/failures.md 1.6a and 2.13 give the causes found on the way. |
| L5 | channel bench: the in-window pulse sits at the centre measured at tt; the bench prints its distance from each in-window frame's own centre and its time after G1's far-row half rise. The wake bench places its pulses the same way. | tt: 4 ps from the centre, 0.376 ns after G1's half rise, switch window 0.706 ns; channel_signal 806 mV. slow_hot: 140 ps before that corner's centre, 0.227 ns after G1's half rise; channel_signal 669 mV (575 mV before). The pulse time is fixed before the run because one ngspice session can run the co-simulated sequencer only once, so a first run cannot set it; at the slow corners the pulse therefore sits early by the driver's extra delay, as the bench prints. |
| L6 | Logic bench (tb/seq_tb.sv): around the model, a window with light on both pixels during a frame's read-out, then a dark frame. Recorded run `make ghost` (benches/ghost.sp, `signoff sim signoff/miyal.toml ghost --corner tt`): the whole channel with the sequencer, a window with a full-scale pulse on both pixels in pixel 0's reset sample (138 ns after prst0_n's rise), then a dark frame. | Logic bench: the dark frame reads within 1 mV of the dark reference (0 failures). Ghost run at tt: the spoiled frame reads +653.2 mV (pixel 0) and -783.4 mV (pixel 1) from the dark reference; the dark frame after it reads -0.002 mV and -0.003 mV from it. No ghost. |
| L7 | Logic bench: a start edge in the middle of every clock period of a frame (67 cases), a start held high for 4 us, a 2 ns start, an edge during reset, a start held across the release, an edge 5 ns after the release. The rules are stated in the README's and the datasheet's port tables. | 148 frames checked clock by clock, 0 failures: an edge in a frame's first clock period is ignored, any later edge begins the next frame at the end of the present one, an edge during reset is ignored, a start held across the release begins nothing, an edge after the release begins one frame after the arming. |
| L8 | Logic bench with the clock source that stops while clk_req is low (benches/clock_source.sv, 40 ns restart): every idle period has the clock stopped; starts, hold changes and resets arrive with the clock stopped. seqcheck bench (tt): clk_req and the clock after a frame. Wake bench at slow_hot and slow_cold with the clock's restart. | Logic bench: 0 failures; hold reaches bias_en with the clock stopped, a reset with the clock stopped arms both pixels. seqcheck: clk_req and the clock low after the frame, 0 phase errors. wake_us 0.802 us at slow_hot and at slow_cold (0.771 us before the restart was counted; limit 1 us). |

## 4. Review of the revised plan

The table below gives each case of the review of the revised plan with its run and the result.

| id | test or run | result |
|---|---|---|
| P1 | Logic bench: at every fall of clk_req the outputs must be idle and armed (busy, az, smp, valid low, both prst_n high, both rows selected) and bias_en equal to hold; clk_req must be high at every sampled clock while busy. The clock stops at every frame's end, after reset release and after each hold change. | 0 failures. A copy with clk_req built from busy in place of the run flag (not committed; compiled on its own into the same bench) fails 4 checks: no arming after reset release, clk_req low during reset, no arming after a reset with the clock stopped, and bias_en left unequal to hold when the clock stops. |
| P2 | hold bench, as L4. | 0.037 % at tt and 0.088 % at fast_hot (whole run on 8dc9531). |
| P3 | shutter bench prints the dark store against the well at every corner. | 120 to 196 mV below the well, the least at fast_hot. |
| P4 | shutter and edges benches print the vdrv droop; the bank was sized from the opening charge measured at fast_hot (25 pC). | 1.72 to 2.56 % (budget 3 %). |
| P5 | Recorded run: `signoff sim signoff/miyal.toml shutter --corner fast_hot --at vcmd=3.0`, the commands high at 3.0 V with vdrv at 3.6 V. | FWHM 0.740 ns, peak 102.9 %, M2 lag 10.8 ps, G1/G2 delay difference 6.0 ps; with 3.3 V commands 0.741 ns, 102.8 %, 11.1 ps and 6.6 ps. |


## 5. Review of the third landing

The table below gives each finding of the review of the third landing with its test or run and
the result. "CI run" is the whole `.ci/run` of 93f0ba9 on a clean clone; other runs name their
commit. Q6 and Q7 are not built yet and stand in signoff/pending with the review's figures.

| id | test or run | result |
|---|---|---|
| Q1 | signoff/core.toml rows pd_aperture and pixel_shield from layout/figures.py (command bench core_optics); planted fault pixel_metal_plate (a Metal1 plate over both junctions). | CI run: pd_free_pct 96.42 % (limit 80 %; Metal1 to TopMetal2 over the n+ under the diode marker), shield_pct 100 % (limit 95 %; transistor active and MIM plates under Metal5, TopMetal1 or TopMetal2); the fault fails pd_aperture; LVS matches dantenna 5 x 5 um on both pixels. The junction keeps its silicide (pending row pd_silicide). Extracted Cd about 76.7 fF (74.7 fF before). Shutter at tt on the new extraction: FWHM 0.7561 ns, peak 96.22 % in the CI run. |
| Q2 | model bench: the transistor transfer on benches/cds.sp's circuit, light and 11 levels; a 21-level comparison at fast_hot (doc/model.md 5.2). | CI run fit_err_pct: 0.061, 0.140, 0.080 and 0.098 % at tt, slow_hot, slow_cold and fast_hot (limit 1 %); Cs drawn at Cf's size fails it. 21 levels at fast_hot (commit 11507be): worst 0.089 % of full scale. A dark window lifts the store by 51.1 mV at fast_hot in the bench, as in the cds bench. |
| Q3 | model_window bench at every corner: the window's edges, swallow limits, drain and share fitted on the driver and column, the model's FWHM and peak beside a transistor sweep (stretch row model_window_peak). | CI run, peak model less transistors: +0.57, +3.14, +1.35 and +0.74 points at tt, slow_hot, slow_cold and fast_hot (transistors 96.61, 83.03, 90.23 and 98.40 %). The FWHM equals the transistors' by the fit of M1's and M2's effective edges (doc/failures.md 5.6). |
| Q4 | shutter benches read 3.2 ns after drn's fall (shutter_leak 8 ns after the close) and print pd_unsettled_mv; recorded read-instant runs (doc/failures.md 1.15). | Read at 0.8 ns: a 12.75 mV tail at tt (1.4 % of full scale); at 3.2 ns: 0.00 mV, pd within 0.09 mV of its dark level. leak_after 0 at every corner in the CI run (0.0100 to 0.127 % before). |
| Q5 | shutter's held-open reference closes through the same G2 edge (3 ns window, pulse 1 ns after the opening); the bench prints kick_dark_mv, kick_lit_mv and kick_diff_pct. | CI run peak: 96.22, 82.98, 90.16 and 98.35 % at tt, slow_hot, slow_cold and fast_hot (limit 80 %; 100.1, 86.1, 93.3 and 102.8 % with the old reference and read); FWHM 0.756, 0.846, 0.797 and 0.741 ns. Kick's dependence on the stored level: 74.7 mV dark and 43.9 mV lit at tt, 3.43 % of full scale; 2.81, 2.78 and 4.31 % at slow_hot, slow_cold and fast_hot. |
| Q8 | layout/core.py prints the narrowest driver strap's peak current density at 50 mA, with the strap resistances in its comments (doc/failures.md 4.8). | 3.12 mA/um on an NMOS drain column (42 mA/um on the Metal2 bus before); output bus about 0.23 ohm row end to pin (4.5 ohm before). driver_rise 103.9 ps at slow_hot (limit 150 ps). |
| Q9 | wake bench prints frame_diff_mv (frame 1 less frame 2 in the middle of the first valid window) and bias_low_v (the bias lines' lowest level from the first turn-on); a deck of the channel without the sequencer for every node's lowest level (doc/failures.md 1.16 and 3.9). | Cause of the 0.51 mV: the driver's first window after the operating point came 1.9 ps later and the pulses sat on the response's flank. CI run: frame_diff_mv -0.0237 at slow_hot and -0.0004 at slow_cold (-0.51 mV at slow_cold before); bias_low_v -3.7 and -3.4 mV; wake_us 0.8021 us at both. Every node of the blocks within -34 mV at turn-on at slow_cold (vbn -263 mV, OTA x and n1 -601 mV before). |
| Q10 | model bench noise breakdown counts vref's 10 kohm and the IREF generator. | CI run: vref 0.082 to 0.094 mV, IREF 0.050 to 0.063 mV; total 0.381, 0.399, 0.336 and 0.434 mV; dr_db 67.47, 67.06, 68.55 and 66.33 dB at tt, slow_hot, slow_cold and fast_hot (limit 60 dB, stretch 66 dB). Filters that buy the margin back are recorded in doc/model.md 5.1, not built. |
| Q11 | logic bench: the storage resets' release at the sixth clock edge after rst_n, and starts 1 ns either side of the end of a frame's first clock period; flow/gate_check.py on the routed netlist (row clock_gate_enable); `make logic` fails on failures. Planted faults reset_sync_one_flop, start_ack_half_clock, clock_gate_async_enable. | CI run: failures 0, gate_enable_async 0; the three faults: each fails its row (logic_bench for the first two, clock_gate_enable for the third). The old bench gave failures = 0 for the first two (doc/failures.md 6.7). |
| fringe | hold bench with the kit's gate-to-contact fringe restored (pre_layout=1) in a copy of the extracted netlist, tt and fast_hot (doc/failures.md 2.16). | Window pedestal 84.0 mV as extracted, 96.3 mV with the fringe at fast_hot; the dark store stays 146.7 mV below the well. Nothing needed mending. |

## 6. Review of the plan revised for Q1 to Q11

| id | test or run | result |
|---|---|---|
| P6 to P9 | none yet: they come with the window (P6, P7) and the power-gated sequencer (P8, P9). | Listed in signoff/pending with the review's figures. |
| P10 | n-well ring at vdd around MK and MS; layout/core.py prints the spacing; layout/diffusion.py estimates the share of pd's charge that n+ on sn collects (doc/failures.md 4.7). | Aperture to MK's drain 13.15 um, every n+ on sn inside the ring. Estimate 0.057 % at 550 nm and 1.16 % at 850 nm (0.34 % and 6.0 % without the ring, old MK); the 850 nm figure is over the 1 % leak limit and stands in signoff/pending. |
