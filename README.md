# Miyal

Miyal is a column-readout macro for a gated global-shutter imager on IHP SG13G2. Each pixel is a
two-switch gated pixel: a drain switch M1 holds the photodiode at the reset line until the window
opens, and a sampling switch M2 shares the photodiode's charge onto a storage capacitor C1 until the
window closes. The window is set by the rising edges of two commands through a tapered shutter
driver, so a 0.7 ns command gives a shutter response of about 0.75 ns. A cascoded column sink, an auto-zeroed CDS amplifier on a folded-cascode
OTA and a readout and wake-up sequencer read both pixels of a frame and power the channel down
between frames.

The circuits are hand-written SPICE on the kit's sg13_hv devices at 3.0 to 3.6 V, with the sequencer
in SystemVerilog on the 1.2 V side. The core (the pixel pair and the driver's final stage) is drawn
with the kit's PCells by layout/core.py and extracted, and every bench simulates the extracted core
inside the schematic column with its estimated long lines. The real-number model, the sequencer's
clock request and its flow are not built yet (section 5).

## 1. Block diagram

```
 drn  ->[shdrv_pre]->[shdrv_out]-> G1 --+------ ... ------+    [decap: vdrv, vdd, vrst banks]
 shut ->[shdrv_pre]->[shdrv_out]-> G2 --|------ ... ------|
        (taper B also takes drn)     [load8] x15, six idle rows, [pixel2] at the far end
 light -> pd0, pd1                    vrst --------------------------- M1, MR sources
 col <-------------------------------------------------------- follower sources
  |--[colsrc, idle clamp to vrst]      iref ->[bias, path switch]-> vbn vbnc vbp vbpc
  |--[cds: Cs, Cf, switches]--[ota]--> out (1 pF next stage)
 seq (1.2 V) -> sg13g2_LevelUp x7 -> bias_en az smp prst0_n prst1_n rsel0_n rsel1_n
```

## 2. Results

The table below is from `make test` on commit 81ca6ab, the run that CI repeats (2026-12-21). Every
figure is from a schematic simulation with estimated wire loads, none from an extracted layout, at
the corners tt (3.3 V, 27 C), slow_hot (ss, 3.0 V, 85 C), slow_cold (ss, 3.0 V, -20 C) and fast_hot
(ff, 3.6 V, 85 C). "Worst" is the worst corner of those the row names.

| row | limit | tt | slow_hot | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| shutter FWHM, 0.7 ns command | <= 1.0 ns | 0.729 | 0.779 | 0.753 | 0.720 | met |
| shutter peak, of a held-open pixel | >= 80 % | 103.5 | 93.1 | 98.6 | 105.7 | met |
| leak, pulse 3 ns before opening | <= 1 % | 0.010 | 0.007 | 0.010 | 0.008 | met |
| leak, pulse 3 ns after closing | <= 1 % | 0.002 | 0.000 | 0.000 | 0.003 | met |
| CDS INL over 0.9 V, of full scale | <= 1 % | 0.193 | 0.324 | 0.232 | 0.645 | met |
| CDS INL, 5 mismatch samples at tt | <= 1 % | 0.177 to 0.208 | | | | met |
| CDS amplifier phase margin | >= 60 deg | 89.3 | 91.1 | 90.4 | 88.1 | met |
| wake-up to within 1 mV | <= 1 us | | 0.771 | 0.771 | | met |
| power-down current | <= 2 uA | | | | 0.437 | met |
| active power over a frame | <= 1.2 mW | 0.628 | | | | met |
| whole channel, out-of-window read-out (typical row) | <= 1 % | 0.127 | | | | met |
| whole channel, out-of-window read-out | <= 1 % | 0.127 | 0.207 | 0.125 | 0.127 | met |
| whole channel, smaller in-window read-out | >= 500 mV | 874 | 575 | 786 | 871 | met |
| whole channel, in-window match of the pixels | <= 10 % | 0.041 | 0.076 | 0.029 | 0.102 | met |
| stretch: FWHM, 0.25 ns command | <= 0.3 ns | none | | | | missed: M2 never opens |
| stretch: peak, 0.25 ns command | >= 80 % | 0 | | | | missed |
| sequencer reset test, unknown outputs | 0 | 0 | | | | met |
| dynamic range, model, 85 C | >= 60 dB | | | | | not built |
| model against transistor CDS transfer | <= 1 % | | | | | not built |
| logic bench failures, flow slack and violations | 0, >= 0 | | | | | not built |

The wake-up figure is the time from start to pixel 0's valid output, because frame 1 already lies
within 1 mV of the held reference there. Two budgets of the design are missed while every row
above holds: M2's turn-on lag (67 ps at slow_cold, -12 ps at fast_hot, budget 0 to 50 ps) and the
storage hold droop at fast_hot (1.26 % of full scale, budget 0.1 %). doc/failures.md gives their
causes and the attempts made, and signoff/pending lists them.

## 3. Getting started

On a machine with the tools listed in section 4, two commands set up and run Miyal:

```
make channel     # the whole channel with its sequencer, at typical (CORNER=slow_cold etc.)
make test        # builds from source, runs the measurement tests, then signoff on signoff/*.toml
```

`make BENCH CORNER=NAME` runs one bench at one corner, for example `make cds CORNER=fast_hot`.
`make layout` draws the core into build/layout/, and `make layout-png` redraws doc/core_layout.png.
`make crossings` runs the shortest benches at the corner crossings outside CI (doc/crossings.md).
`.ci/run` installs the Python packages and calls `make test`.

## 4. Tools

Miyal needs ngspice 45 with XSPICE d_cosim and Icarus Verilog 13 (its libvvp), KLayout with the
kit's PCell library, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), python3 with numpy, scipy
and pytest, and `signoff`, the project's sign-off command, which runs the kit's KLayout DRC deck,
Magic and netgen for the drawn core. `signoff run` judges every row of the specification at every corner and
prints a verdict on its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands in signoff/pending, which `make test` prints after the run.

## 5. What is not built yet

signoff/pending lists every row not met and every part not built, with its figure or reason. The
parts not built are the real-number model with its noise estimate and fit, the logic bench around
it, the OpenROAD flow of the sequencer, the sequencer's clock gate and clock request with the
review findings L6 (its out-of-order case), L7, L8 and P1, the synthesized sequencer in the pd
bench, and the planted faults of the model and the logic. The 0.3 ns stretch window is not reached
(doc/failures.md 2.14).

## 6. Ports

The channel's ports are listed below.

| port | direction | level | function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | pixels, column, bias, column sink, CDS amplifier |
| vdrv | supply | as vdd | shutter driver, on its own pin |
| vddd | supply | 1.08 to 1.32 V | level shifters' input side |
| vss | supply | 0 V | ground and substrate |
| drn | in | 3.0 V to vdrv, idle 0 to 0.3 V | rising edge opens the window; falls 1 ns or more after shut rises |
| shut | in | as drn | rising edge closes the window; falls after drn |
| vrst | in | vdd - 0.25 V | reset line of M1 and MR, a reference pin decoupled inside |
| iref | in | 10 uA | reference current from the chip's generator; its path opens in power-down |
| vref | in | 2.0 V | CDS reference, through 10 kohm, decoupled inside |
| pd0, pd1 | in | | the live photodiodes' cathodes (light in the benches) |
| ctl0 .. ctl6 | in | 1.2 V | bias_en, az, smp, prst0_n, prst1_n, rsel0_n, rsel1_n from seq |
| out | out | vref down to vref - 1 V | CDS output, valid during seq's valid |

The sequencer's ports are listed below; it runs at 50 MHz. Its clock must stop at the source while
the channel is idle, because a clock gate and a clock tree fed by a free-running 50 MHz clock draw
more than the power-down limit on their own (doc/review.md, R2). The sequencer will raise an
asynchronous clock request on start for that, and the wake-up time will count the clock's restart;
neither is built yet.

| port | direction | function |
|---|---|---|
| clk, rst_n | in | clock and asynchronous reset |
| start | in | asynchronous; a rising edge starts a frame's readout |
| hold | in | keeps the bias on while idle |
| bias_clks[7:0] | in | bias settling clocks before the first read (10) |
| bias_en, az, smp | out | bias enable, CDS auto-zero, CDS sample switch |
| prst_n[1:0], rsel_n[1:0] | out | storage reset and row select of each pixel |
| valid, busy | out | output valid (one clock a pixel); frame in progress, the arming at its end included |

## 7. Tree

| path | contents |
|---|---|
| ip/ | one SPICE subcircuit a block; column and channel are levels |
| rtl/seq.sv | sequencer |
| benches/ | ngspice decks, one a bench |
| layout/ | core.py draws pixel2 and shdrv_out; core_png.py makes the layout picture |
| meas/ | measurement scripts run after the decks, with tests in tests/ |
| signoff/ | miyal.toml (the channel), core.toml (the drawn core), locked limits, the pending list |
| sweeps/ | crossings.sh, the corner crossings run outside CI |
| tests/ | pytest cases of the measurement code, their inputs, planted faults |
| doc/ | design review table, review results, failures, crossings, layout picture |
