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

The table below is from `make test` on commit 8dc9531, run once by `.ci/run` in a clean clone
(2026-12-22, 32 minutes on 8 cores with other runs beside it). pixel2 and shdrv_out are simulated as
extracted from their layout (capacitance only) in every bench; every other block, the column's long
lines and the level shifters are schematics with estimated wire loads. The corners are tt (3.3 V,
27 C), slow_hot (ss, 3.0 V, 85 C), slow_cold (ss, 3.0 V, -20 C) and fast_hot (ff, 3.6 V, 85 C).

| row | limit | tt | slow_hot | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| shutter FWHM, 0.7 ns command | <= 1.0 ns | 0.756 | 0.847 | 0.798 | 0.741 | met |
| shutter peak, of a held-open pixel | >= 80 % | 100.3 | 86.0 | 93.2 | 102.8 | met |
| leak, pulse 3 ns before opening | <= 1 % | 0.007 | 0.004 | 0.009 | 0.001 | met |
| leak, pulse 3 ns after closing | <= 1 % | 0.010 | 0.127 | 0.034 | 0.004 | met |
| CDS INL over 0.9 V, of full scale | <= 1 % | 0.222 | 0.360 | 0.271 | 0.189 | met |
| CDS INL, 5 mismatch samples at tt | <= 1 % | 0.211 to 0.228 | | | | met |
| CDS amplifier phase margin | >= 60 deg | 88.0 | 89.9 | 88.8 | 87.1 | met |
| wake-up to within 1 mV | <= 1 us | | 0.771 | 0.771 | | met |
| power-down current, commands idle at 0.3 V | <= 2 uA | | | | 0.276 | met |
| active power over a frame | <= 1.2 mW | 0.671 | | | | met |
| whole channel, out-of-window read-out (typical row) | <= 1 % | 0.209 | | | | met |
| whole channel, out-of-window read-out | <= 1 % | 0.209 | 0.196 | 0.200 | 0.220 | met |
| whole channel, smaller in-window read-out | >= 500 mV | 800 | 669 | 635 | 973 | met |
| whole channel, in-window match of the pixels | <= 10 % | 0.020 | 0.057 | 0.009 | 0.042 | met |
| armed level, 1 ms against 2 us after arming | <= 0.1 % | 0.037 | | | 0.088 | met |
| G2 closing delay less G1 opening delay | -10 to 10 ps | 6.6 | -5.9 | 5.6 | 6.6 | met |
| the same, 3 mismatch samples at tt | -10 to 10 ps | 3.6 to 7.0 | | | | met |
| M2's turn-on after M1's turn-off | 0 to 50 ps | 20.9 | 44.6 | 33.1 | 11.1 | met |
| pixel pair, in-window match | <= 2 % | 0.0 | 0.0 | 0.0 | 0.0 | met |
| the same, 3 mismatch samples at tt | <= 2 % | 0.14 to 0.78 | | | | met |
| stretch: FWHM, 0.25 ns command | <= 0.3 ns | none | | | | missed: M2 never opens |
| stretch: peak, 0.25 ns command | >= 80 % | 0 | | | | missed |
| sequencer reset test, unknown outputs | 0 | 0 | | | | met |
| dynamic range, model, 85 C | >= 60 dB | | | | | not built |
| model against transistor CDS transfer | <= 1 % | | | | | not built |
| logic bench failures, flow slack and violations | 0, >= 0 | | | | | not built |

The pixel pair's nominal match is 0.0 because the drawn pair is a mirror image and extracts
symmetrically; the mismatch samples carry the difference. signoff/core.toml, from the same run,
passes the drawn core: DRC clean, LVS matched, a held-open swing of 870, 822, 827 and 933 mV (pixel
rows, limit 600 mV) and a G-line rise of 83, 103, 91 and 79 ps into the column's lumped load (limit
150 ps) at tt, slow_hot, slow_cold and fast_hot. Both planted faults are caught: the iref path
switch on the wrong enable fails the power-down row, and a missing storage-node via fails LVS.
pixel2 measures 24.0 x 30.1 um and shdrv_out 93.7 x 31.1 um. One column carries about 0.25 mm2 of
MIM: 0.236 mm2 of supply decoupling (42 plates of 75 x 75 um), 0.013 mm2 in the 128 rows' C1 and
CD, 0.003 mm2 in the CDS capacitors. doc/review.md gives the runs behind each design-review finding,
doc/crossings.md the corner crossings, and doc/failures.md every failure met and its fix.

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
