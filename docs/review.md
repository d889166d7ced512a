# Design-review results

doc/design_review.rst lists the faults found in the plan and the fixes made to it. This page gives,
for each finding, the test or run that covers it and what it gave. All figures are from schematic
simulations with estimated wire loads; none is from an extracted layout. A run named
`signoff sim ... BENCH --corner C` is the project's own bench through the sign-off command; "CI run"
means the whole `make test` run whose figures the README's table gives.

## 1. First review

The table below gives each finding of the first review with its test or run and the result.

| id | test or run | result |
|---|---|---|
| D1 | shutter and shutter_leak at every corner (CI run). Recorded run: the tt shutter deck with M2's turn-on command moved 100 ps earlier and later (`tskew` = -100 ps, +100 ps), raw ngspice on copies of the deck. | Moved earlier: M2 lag -74 ps, FWHM 0.728 ns, peak 103.7 %. As designed: lag 31 ps, 0.728 ns, 103.1 %. Moved later: lag 132 ps, 0.731 ns, 100.8 %. With M2 off while armed, the leak before the opening is about 0.01 % at every corner. The recorded run used commands at VDD; the benches now drive 3.3 V commands. |
| D2 | tests/test_shutter.py: a planted constant pedestal of 70 mV cancels in the dark subtraction; a missing no-pulse run and a garbled line fail. | All cases pass. |
| D3 | wake bench at slow_hot and slow_cold (CI run). Recorded runs: `signoff sim signoff/miyal.toml wake --corner slow_hot --at bias_clks=2` and `--at bias_clks=0`. | wake_us 0.771 us at slow_hot and at slow_cold (limit 1 us). With bias_clks = 2, 0.611 us, still met: the bias restarts within the 200 ns auto-zero phase, so a cut to 2 clocks does not fail the figure. With bias_clks = 0 (no bias phase), 1.111 us, missed: pixel 0's output stays more than 1 mV from the reference and only pixel 1's counts. The bench can fail, and the default of 10 clocks leaves the margin of the first run. The first version of the bench compared the held reference with the first frame after power-up, which starts from the operating point; that frame read 30 mV off, so the bench now reads and discards one frame first. |
| D4 | pd bench counts vdd, vdrv and vddd from a transient after a frame, at fast_hot. | PD_RESULTS The synthesized sequencer is not in the bench yet: d_cosim draws no supply current. signoff/pending lists it. |
| D5 | The shutter bench prints D1's reverse bias (`d1_reverse_v`); the pd bench prints the vddd current alone (`ipd_vddd_ua`). | d1_reverse_v equals VDD at every corner (3.3 V at tt). D5_RESULTS |
| D6 | cds bench at fast_hot prints the hold droop (`droop_pct`, % of full scale) at pixel 1's real hold time. | D6_RESULTS |
| D7 | The shutter bench prints the worst abs VGS and VGD over every run (`vgs_max_v`, `vgd_max_v`) and the vdrv droop (`vdrv_droop_pct`). | D7_RESULTS |
| D8 | The shutter bench prints the far-row G1 and G2 10-90 % edge times and their delay difference at every corner. | D8_RESULTS |
| D9 | cds bench at slow_cold prints col's lowest level during pixel 1's read and the column sink's margin (`col_low_v`, `colsrc_margin_v`); the channel bench reads pixel 1 after pixel 0. | D9_RESULTS |
| D10 | levelup bench: the kit level shifter alone, driven through 300 ohm with 100 ps edges, 280 fF of switch gates. `signoff sim signoff/miyal.toml levelup --corner C`. | tt: rise delay 1.20 ns, fall 1.14 ns. slow_cold: 1.95 ns and 1.49 ns. slow_cold with VDD at 3.6 V: 2.14 ns and 1.82 ns. fast_hot: 0.95 ns and 1.05 ns. Full swing at every corner. The worst delay is a tenth of a 20 ns clock. |
| D11 | Over-range run: ten times the full-scale charge 3 ns before the opening, in shutter_leak with `with_overrange = 1` (off in CI). | Charge collected, of the peak: 0.091 % at tt, 0.086 % at slow_cold, 0.071 % at fast_hot. The slow_hot run did not finish in 11 CPU minutes and was stopped, so slow_hot is not recorded. pd falls to about -14 V in the kit's diode model during that pulse, so the stress figures of that run are a model artefact and not a rating case. |

## 2. Second review

The table below gives each case of the second review with its run and the result.

| id | test or run | result |
|---|---|---|
| R1 | Recorded run: a copy of the project whose sequencer selects pixel 0 in both read slots and never pixel 1, through the channel bench at tt. | The first frame pair alone (the old bench) gives a rejection of 0.0003 %, a pass with pixel 1 never read. With the exchanged frame the bench gives reject_pct 111,100 % and signal_min_mv 0, so channel_typ and channel_signal fail. The case held; the unbroken channel gives 0.127 % and 874 mV at tt. |
| R2 | Recorded run: `signoff sim signoff/miyal.toml clock_idle --corner fast_hot`, the kit clock gate (sg13g2_lgcp_1) idle with its enable low and a 50 MHz clock, alone and behind a root buffer with 20 fF of tree wire. | Gate alone 0.72 uA; buffer, wire and gate 3.01 uA, above the 2 uA limit on its own. The case holds; the clock request is not built yet. |
| R3 | Not run: the core is not drawn yet. | Listed in signoff/pending. |
