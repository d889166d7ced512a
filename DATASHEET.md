# Miyal gated column-readout macro

Miyal reads one column of a gated global-shutter imager on IHP SG13G2. Each pixel collects charge
only inside an electronic shutter window of about a nanosecond, set by the rising edges of two
commands, and the channel reads both live pixels of a frame through an auto-zeroed CDS amplifier.
Between frames the channel is powered down. The analog blocks are sg13_hv devices at 3.0 to 3.6 V;
the readout and wake-up sequencer runs on the 1.2 V side.

This is a first draft. Every figure in sections 4 to 7 is generated from a named run by
`make datasheet`, and every plot by `make plots`; each says whether it comes from the model, the
schematic or an extracted layout. Figures that no run here has produced are left out, with a note.

## 1. Description

A pixel holds its photodiode at the reset line vrst through a drain switch M1 until the window
opens. A sampling switch M2 then shares the photodiode's charge onto a 100 fF storage capacitor C1
until the window closes. drn's rising edge turns M1 off and opens the window, and shut's rising edge
turns M2 off and closes it, so the window is set by the driver's edges and not by the command
levels. M2 turns on just after M1 turns off, so a pulse before the opening lands on the photodiode
alone and drains through M1.

The shutter driver is a tapered inverter chain on its own supply pin vdrv, one taper for each of the
lines G1 and G2, which run the 128 rows of the column on TopMetal2. The two live pixels sit at the
far end of the column, behind the full line load. A source follower and a drain-side row select in
each pixel drive the column line col into a cascoded 30 uA sink. The CDS amplifier is a
switched-capacitor stage (Cs 1.25 pF, Cf 1.0 pF) on a folded-cascode OTA, auto-zeroed for every
read, so out = vref + Vos - (Cs/Cf)(Vrst - Vsig). Every bias comes from the 10 uA reference iref.

The block diagram below shows one channel.

```
                 vdrv
 drn  ->[shdrv_pre]->[shdrv_out]-> G1 --+------ ... ------+     [decap: vdrv, vdd, vrst banks]
 shut ->[shdrv_pre]->[shdrv_out]-> G2 --|------ ... ------|
        (taper B also takes drn)     [load8] x15, six idle rows, [pixel2] rows 126, 127
 pd0, pd1 (photodiodes) ----------------------------------------> pixel2
 vrst ----------------------------------------------------------> M1, MR sources
 col <--------------------------------------------------------- follower sources
  |--[colsrc: 30 uA sink, idle clamp to vrst]
  |--[cds: Cs, Cf, switches]--[ota]--> out
 iref ->[bias: cascoded mirror, path switch]-> vbn vbnc vbp vbpc
 seq (1.2 V) -> ctl0..ctl6 -> sg13g2_LevelUp x7 -> bias_en az smp prst0_n prst1_n rsel0_n rsel1_n
```

pixel2 (the pixel pair) and shdrv_out (the driver's final stage) are drawn with the kit's PCells and
extracted (capacitance only); every bench simulates them extracted inside the schematic column.
All other blocks, the column's long lines and the level shifters are schematics with estimated wire
loads.

## 2. Pins and levels

The channel's pins are listed below. Levels are those the benches apply.

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | pixels, column, bias, column sink, CDS amplifier |
| vdrv | supply | as vdd | shutter driver, on its own pin |
| vddd | supply | 1.08 to 1.32 V | input side of the level shifters |
| vss | supply | 0 V | ground and substrate |
| drn | in | high 3.0 V to vdrv, idle 0 to 0.3 V | rising edge opens the window |
| shut | in | as drn | rising edge closes the window |
| vrst | in | vdd - 0.25 V | reset line of M1 and MR; a reference pin, decoupled inside |
| iref | in | 10 uA into the pin | bias reference; its path opens in power-down |
| vref | in | 2.0 V through 10 kohm | CDS reference, decoupled inside |
| pd0, pd1 | in | | cathodes of the two live photodiodes (light in the benches) |
| ctl0 | in | 1.2 V logic | bias_en: bias on; low is power-down |
| ctl1 | in | 1.2 V logic | az: CDS auto-zero |
| ctl2 | in | 1.2 V logic | smp: CDS sample switch |
| ctl3, ctl4 | in | 1.2 V logic | prst0_n, prst1_n: storage reset of pixel 0 and 1, active low |
| ctl5, ctl6 | in | 1.2 V logic | rsel0_n, rsel1_n: row select of pixel 0 and 1, active low |
| out | out | vref down to about vref - 1 V | CDS output into 1 pF, read while valid is high |

The benches drive drn and shut through 50 ohm with 200 ps edges, each supply and vrst through 1 ohm
and 1 nH, and load out with 1 pF.

The sequencer's pins are listed below. It runs from a 50 MHz clock that stops at its source while
the channel is idle.

| pin | direction | function |
|---|---|---|
| clk | in | 50 MHz clock; may stop low while clk_req is low (section 3.4) |
| rst_n | in | reset, asserted asynchronously, released through two clock edges; while low, both storage resets are on and clk_req is high |
| start | in | asynchronous; its rising edge is captured by a flop clocked by start itself (section 3.4) |
| hold | in | asynchronous; keeps the bias on while idle; a change raises clk_req |
| bias_clks[7:0] | in | bias settling clocks before the first read. At least 10 after power-down, the value of the wake-up figure (section 5); with 0 or 2, pixel 0's first read after power-down misses the 1 mV settling at slow_hot (doc/review.md D3). 0 skips the phase |
| bias_en, az, smp | out | to ctl0, ctl1, ctl2 |
| prst_n[1:0], rsel_n[1:0] | out | to ctl3, ctl4 and ctl5, ctl6 |
| valid | out | high for one clock a pixel while out holds that pixel's value |
| busy | out | high through the frame, the arming at its end included, and through the arming after reset |
| clk_req | out | clock request: high from a start edge, while busy, through reset and the arming after it, and while hold and bias_en differ |

## 3. Command timing

### 3.1 Shutter window

The window opens on drn's rising edge and closes on shut's rising edge; the command window is the
time between the two. Both edges reach the lines through identical first stages, so the response
does not depend on the command's high level. drn must fall 1 ns or more after shut rises, and shut
must fall after drn. Both commands idle low, between 0 and 0.3 V.

The store holds the charge that reaches the photodiode between the two edges. Light after the close
is not stored, whether it arrives before or after drn falls: it lands on the photodiode alone, which
floats until drn falls and M1 drains it. While the photodiode is pulled down, the storage node
follows it through M2's overlap capacitance, and it returns when M1 restores the photodiode. A store
is therefore read after drn has fallen and the photodiode has settled: start a read-out only after
drn has fallen. Its signal sample (az's fall) then comes at least the 10 clocks of AZ later, and the
photodiode settles within 3.2 ns of drn's fall in the runs below. In the shutter runs of commit
037f019 (schematic, with pixel2 and shdrv_out extracted), read 3.2 ns after drn's fall at the pins
(2.4 ns after M1 turns on at the far row at tt, 2.2 ns at slow_hot), a full-scale pulse after the
close left 0.00 mV at tt and 0.01 mV at slow_hot. The same sweep read 0.8 ns after drn's fall at tt
(`--at tsettle=0.8n`), with the photodiode still 2.3 V below its dark level, showed the coupling as
a 12.75 mV tail (1.4 % of full scale) that is not stored.

The peak figures of section 4 are against a held-open reference that closes through the same G2 edge
as the sweep (a 3 ns window with its pulse 1 ns after the opening), read at the same time after
drn's fall. M2's closing kick lifts the store less the more it holds: 74.7 mV dark and 43.9 mV lit at
tt, from the store as shut starts to rise to the read. That dependence is 3.43 % of the 0.9 V full
scale at tt, 2.81 % at slow_hot, 2.78 % at slow_cold and 4.31 % at fast_hot (kick_diff_pct, whole
CI run of 93f0ba9, schematic with pixel2 and shdrv_out extracted), a gain error of the
light-to-store transfer. The INL figures of section 4 are taken against the store after the
close, so they do not include it.

The benches use a 0.7 ns command window. Shorter windows are not characterised here. The 0.25 ns
stretch window is not reached: M2 never opens (section 8).

### 3.2 Windows and the sequencer

No window may open while busy is high. busy covers the whole frame, including the arming of both
pixels (ARM, 3 clocks) that ends every frame and follows every reset. An exposure during a read-out
may spoil that frame; because the frame ends by arming both pixels, it leaves nothing in the next
one. In the recorded run `make ghost` (benches/ghost.sp, tt, schematic with pixel2 and shdrv_out
extracted, on the sequencer of this release) a window with a full-scale pulse on both pixels in
pixel 0's reset sample moved that frame's read-outs by +653 mV and -783 mV, and the dark frame after
it read within 0.003 mV of the dark frame before it.

The read-out should start within 1 us of the window's close. The cds bench stores each level 1 us
before the read-out starts, and the INL figures of section 4 hold for that wait.

### 3.3 Read-out sequence

A rising edge on start begins a frame. The sequencer turns the bias on for bias_clks clocks, then
reads pixel 0 and pixel 1 in turn, then arms both pixels. The phases are listed below, in clocks of
clk, as rtl/seq.sv sets them.

| phase | clocks | action |
|---|---|---|
| BIAS | bias_clks | bias_en high, row 0 selected; bias, col and OTA settle |
| AZ | 10 | OTA in unity feedback; Cs samples col at the signal level |
| SIG | 1 | signal sample held on Cs |
| RST | 3 | prst_n low: the storage node returns to the reset line |
| RSTSMP | 12 | col rises to the reset level; out settles |
| HOLD | 1 | valid high; then AZ to HOLD again for pixel 1 |
| ARM | 3 | both storage nodes reset; busy stays high |

bias_en falls at the end of the frame unless hold is high, which puts the channel in power-down.

### 3.4 Start edges and clock restart

start is captured by a flop clocked by start itself and cleared by a synchronised acknowledge, so a
start is never lost while the clock is stopped. With rst_n high:
- a rising edge while busy is low begins a frame, whether clk runs or not;
- an edge while busy is high begins the next frame as soon as the present frame has ended, except
  an edge within the first clock period of a frame, which the acknowledge clears and which is
  ignored; several edges within one frame begin one frame;
- a start held high begins one frame; a start pulse shorter than a clock (2 ns in the logic bench)
  begins a frame.
An edge while rst_n is low is ignored, and a start held high across the release begins nothing. An
edge after the release begins a frame as soon as the arming after reset ends.

clk_req asks for the clock. It is high from a start edge until the frame has ended (ARM included),
through reset and the arming after it, and while hold and bias_en differ; the clock gate inside the
sequencer (the kit's sg13g2_lgcp_1) takes its enable from a register, and the synchronisers run on
the ungated clock. The system must restart clk after clk_req rises and may stop it, low, after
clk_req falls. The benches' clock source restarts 40 ns after clk_req rises, with whole 20 ns
periods, and that restart is included in the wake-up figure of section 5. From a start edge with
the clock stopped, the frame's first phase begins with the third clock edge.

The logic bench (tb/seq_tb.sv, around the model) checks these rules: a start at every clock of a
frame, a start 1 ns before and 1 ns after the end of a frame's first clock period, a start held
high, a start across reset release, a start glitch, bias_clks of 0, 1 and 255, hold changes while
idle and in a frame, a reset in mid-frame, the clock stopped and restarted while idle, at a frame's
end, at reset release and at a hold change, and the storage resets' release at the sixth clock edge
after rst_n rises. The flow script checks that the clock gate's enable in the routed netlist comes
from a flop of its own clock.

## 4. Electrical characteristics

The corners of every figure are listed below. The passives (resistors, MIM, wiring) follow the
devices: wcs at the slow corners and bcs at the fast one.

| corner | process | vdd, vdrv | temperature | vddd |
|---|---|---|---|---|
| tt | typical | 3.3 V | 27 C | 1.2 V |
| slow_hot | slow | 3.0 V | 85 C | 1.08 V |
| slow_cold | slow | 3.0 V | -20 C | 1.08 V |
| fast_hot | fast | 3.6 V | 85 C | 1.32 V |

The table below gives every row of the specification at each corner where it applies, with its
limit, the source of its figures and signoff's verdict. A blank row was not part of the runs named
above it; the whole run of `make test` fills every row. signoff's verdict reads "on the schematic"
for every run of signoff/miyal.toml, a configuration of schematic blocks, although pixel2 and
shdrv_out run extracted in it; the source column names the netlists of each run.

<!-- begin generated results -->
*Generated by `make datasheet` (report/tables.py) from the runs of commit 93f0ba9, 2026-12-23: cds at tt, slow_hot, slow_cold, fast_hot with 5 mismatch samples; channel at tt, slow_hot, slow_cold, fast_hot; core_driver at tt, slow_hot, slow_cold, fast_hot; core_optics at tt, slow_hot, slow_cold, fast_hot; core_pixel at tt, slow_hot, slow_cold, fast_hot; edges at tt, slow_hot, slow_cold, fast_hot with 3 mismatch samples; flow at tt; hold at tt, fast_hot; logic at tt; model at tt, slow_hot, slow_cold, fast_hot; model_window at tt, slow_hot, slow_cold, fast_hot; pair at tt, slow_hot, slow_cold, fast_hot with 3 mismatch samples; pd at fast_hot; pd_analog at fast_hot; power at tt; seq_leak at fast_hot; shutter at tt, slow_hot, slow_cold, fast_hot; shutter_fast at tt; shutter_leak at tt, slow_hot, slow_cold, fast_hot; stability at tt, slow_hot, slow_cold, fast_hot; wake at slow_hot, slow_cold. Hand edits here are overwritten.*

Configuration signoff/core.toml:

| row | limit | tt | slow_hot | slow_cold | fast_hot | source | status |
|---|---|---|---|---|---|---|---|
| held-open storage drop for 182 fC, smaller of the two pixels | >= 600 mV | 864.9 | 817.7 | 823.1 | 927 | extracted layout | met |
| G1 and G2 10-90 % rise into 1.4 pF and 1.2 pF behind 10.6 ohm, the slower line | <= 150 ps | 83.38 | 103.9 | 91.68 | 79.32 | extracted layout | met |
| photodiode junction free of metal (Metal1 to TopMetal2), the worse photodiode | >= 80 % | 96.42 | 96.42 | 96.42 | 96.42 | extracted layout | met |
| transistor actives and MIM plates under Metal5, TopMetal1 or TopMetal2 | >= 95 % | 100 | 100 | 100 | 100 | extracted layout | met |

Configuration signoff/miyal.toml:

| row | limit | tt | slow_hot | slow_cold | fast_hot | source | status |
|---|---|---|---|---|---|---|---|
| FWHM of the shutter response, worse live pixel, extracted core | <= 1 ns | 0.7561 | 0.8463 | 0.7973 | 0.7408 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| peak collection against a held-open pixel | >= 80 % | 96.22 | 82.98 | 90.16 | 98.35 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| stretch: FWHM at the shortest command window | <= 0.3 ns |  |  |  |  |  | not measured (stretch) |
| stretch: peak collection at the shortest command window | >= 80 % | 0 |  |  |  | schematic, with pixel2 and shdrv_out extracted from layout | missed on the schematic (stretch) |
| charge from a pulse 3 ns before opening, of the peak in-window charge | <= 1 % | 0.005603 | 0.004232 | 0.009049 | 0.002017 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| charge from a pulse 3 ns after closing, of the peak in-window charge | <= 1 % | 0 | 0 | 0 | 0 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| INL of the CDS output over a 0.9 V storage swing, of full scale | <= 1 % | 0.2213 | 0.359 | 0.27 | 0.1911 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| INL of the CDS output with mismatch, fixed seeds | <= 1 % | 0.2115 to 0.2291 (5 samples) |  |  |  | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| CDS amplifier phase margin, worse of auto-zero and amplify feedback | >= 60 deg | 87.97 | 89.86 | 88.72 | 87.04 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| power-down release to a CDS output within 1 mV of final | <= 1 us |  | 0.8021 | 0.8021 |  | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| supply current in power-down | <= 2 uA |  |  |  | 1.801 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| active power averaged over a readout cycle | <= 1.2 mW | 0.6565 |  |  |  | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| whole channel: out-of-window pixel read-out, of the in-window read-out, dark subtracted | <= 1 % | 0.2109 |  |  |  | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| whole channel at every corner: out-of-window read-out, of in-window read-out | <= 1 % | 0.2109 | 0.1984 | 0.2029 | 0.2214 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| 0.9 V swing over total rms noise at the storage node, model, noise estimated | >= 60 dB |  | 67.06 |  | 66.33 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| stretch: dynamic range | >= 66 dB |  | 67.06 |  | 66.33 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic (stretch) |
| model against the transistor CDS transfer, of full scale | <= 1 % | 0.06066 | 0.1403 | 0.07979 | 0.09838 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| self-checking bench around the model: failures | <= 0 | 0 |  |  |  | the bench's own command | met |
| reset test in Icarus: outputs unknown after reset | <= 0 | 0 |  |  |  | the bench's own command | met |
| setup slack at the slow corner with 5% derate | >= 0 ns | 5.378 |  |  |  | the bench's own command | met |
| hold slack at the fast corner with 5% derate | >= 0 ns | 0.1282 |  |  |  | the bench's own command | met |
| routing and DRC violations after the stock flow | <= 0 | 0 |  |  |  | the bench's own command | met |
| G2 closing delay less G1 opening delay, command to far-row half level | -10 to 10 ps | 6.49 | -6.029 | 5.556 | 6.567 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| G1/G2 delay difference with mismatch, fixed seeds | -10 to 10 ps | 3.353 to 7.012 (3 samples) |  |  |  | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| M2's turn-on after M1's turn-off at the far row | 0 to 50 ps | 20.49 | 44.25 | 32.94 | 10.43 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| in-window read of the two live pixels, difference of their mean | <= 2 % | 0 | 0 | 0 | 0 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| in-window match of the pixel pair with mismatch, fixed seeds | <= 2 % | 0.02836 to 0.11 (3 samples) |  |  |  | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| whole channel: smaller in-window read-out of the two pixels, dark subtracted | >= 500 mV | 800 | 671.5 | 637.6 | 969.3 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| whole channel: difference of the two pixels' in-window read-outs | <= 10 % | 0.0195 | 0.05703 | 0.00894 | 0.04436 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| dark store 1 ms after arming against 2 us after arming, of full scale | <= 0.1 % | 0.008667 |  |  | 0.05644 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
| stretch: model's peak at the 0.7 ns window less the transistors', points | -5 to 5 % | 0.5681 | 3.137 | 1.348 | 0.743 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic (stretch) |
| clock gates whose enable is not a flop of their own clock | <= 0 | 0 |  |  |  | the bench's own command | met |
| routed sequencer's vddd current with its clock stopped | <= 0.8 uA |  |  |  | 1.523 | the configured netlist: the routed sequencer as kit cells (make seqnet) | missed |
| power-down current of every supply but the sequencer's own, after a frame | <= 0.6 uA |  |  |  | 0.2764 | schematic, with pixel2 and shdrv_out extracted from layout | met on the schematic |
<!-- end generated results -->

The shutter response below is the stored charge of each live pixel as a 20 ps light pulse is swept
across the 0.7 ns command window, in percent of the held-open reference of section 3.1, which
closes through the same G2 edge. The two pixels'
curves coincide, because the drawn pair is a mirror image and extracts symmetrically; mismatch
appears only in the pair-match rows.

![Shutter response at the corners](doc/shutter_response.png)

The CDS transfer below is pixel 1's output against the drop stored on its storage node, over eleven
levels that span 0.9 V, read at pixel 1's own hold time; the lower panel is the distance from the
endpoint line in percent of the output span.

![CDS transfer and INL](doc/cds_transfer.png)

## 5. Power and power-down

The channel is powered down whenever bias_en is low. The bias block then opens the iref path, so the
reference generator's output rises to its rail and carries nothing, and it pulls every bias line to
the rail that turns its devices off. The column sink stops and col is clamped to vrst; the OTA's
nodes and the plates of Cs and Cf are clamped to vss. Both commands idle low, so no device of the
driver's first stages conducts with the commands at 0 V; at the highest idle level of 0.3 V one
first-stage NMOS conducts in subthreshold.

The sequencer's clock stops at its source while the channel is idle: a clock gate and clock tree fed
by a free-running 50 MHz clock draw more than the power-down limit on their own. In the pd bench the
sequencer is the routed netlist of the stock flow, kit standard cells at transistor level, with its
clock stopped, so the power-down figure counts it on vddd with the analog pins, vrst, the level
shifters and the reference generator's output mirror on vdd. The sequencer alone leaks 1.52 uA at
fast_hot with its clock stopped (seq_leak bench), over the plan's 0.8 uA share: 30 flops at about
22 nA each are most of it (doc/failures.md 6.4). The pd_analog bench holds the rest of the macro to the plan's
0.6 uA for everything but the sequencer (driver 0.3, analog 0.2, level shifters 0.1 uA): the same
power-down after a whole read-out frame, with the sequencer in d_cosim, which draws nothing.

When bias_en rises, vbnc falls from vdd to its level while the clamps on vbn and inside the OTA
still hold; they let go about 50 ns later at slow_cold, so no node of the bias block, column sink,
OTA or CDS is driven more than a few tens of mV below vss (doc/failures.md 3.9). The wake bench
prints the bias lines' lowest level from the first turn-on, bias_low_v, and frame 1's output less
frame 2's in the middle of the first valid window, frame_diff_mv (whole CI run of 93f0ba9,
schematic with pixel2 and shdrv_out extracted): frame_diff_mv -0.0237 at slow_hot and -0.0004 at slow_cold (-0.51 mV at slow_cold before); bias_low_v -3.7 and -3.4 mV; wake_us 0.8021 us at both_DS.

The table below gives the power, power-down and wake-up figures. Active power is averaged over one
frame from the exposure to the end of the read-out, with every supply pin and vrst counted.
Wake-up is the time from start, with the channel powered down, until the output stays within 1 mV of
a frame read after 10 us of held bias. The figure is for bias_clks of 10 (section 2).

<!-- begin generated power -->
*Generated by `make datasheet` (report/tables.py) from the runs of commit 93f0ba9, 2026-12-23. Hand edits here are overwritten.*

| figure | unit | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|---|
| active power over one frame | mW | 0.6565 |  |  |  |
| frame, exposure to the end of the read-out | us | 1.532 |  |  |  |
| power-down current, every pin | uA |  |  |  | 1.801 |
| of it on vdd | uA |  |  |  | 0.005264 |
| of it on vdrv | uA |  |  |  | 0.1986 |
| of it on vddd | uA |  |  |  | 1.594 |
| of it on vrst | uA |  |  |  | 0.00291 |
| current in the iref pin, powered down | uA |  |  |  | 2.02e-05 |
| of vddd, the sequencer alone with its clock stopped (seq_leak: its routed netlist) | uA |  |  |  | 1.523 |
| every pin but the sequencer's own, after a frame | uA |  |  |  | 0.2764 |
| wake-up to within 1 mV | us |  | 0.8021 | 0.8021 |  |

Source: schematic, with pixel2 and shdrv_out extracted from layout.
<!-- end generated power -->

The wake-up waveform below shows the output after start for the woken frame and for the reference
frame; the lower panel is their difference, counted only while valid is high, against the 1 mV
settle band. Because only the valid windows count, the wake-up figure can be no shorter than the
time from start to pixel 0's valid.

![Wake-up from power-down](doc/wake.png)

## 6. Area

One column's MIM capacitance is listed below by block. Each plate is a cap_cmim instance of the
netlists in ip/, counted as w x l x m. A column has 128 pixel rows, so the pixel pair's C1 and CD
plates count 64 times; the dummy rows of the simulated column carry none. The decoupling banks are in
plates of at most 75 x 75 um, the kit's largest MIM plate.

The drawn cells' sizes are the bounding boxes of their top cells over every layer, read from
build/layout/*.gds by layout/core_size.py. pixel2 holds two rows, so a column of 128 rows needs 64 of
them along its height. The other blocks (shdrv_pre, decap, bias, colsrc, ota, cds and the level
shifters) are not drawn, so the total area of a column is not stated yet; the decoupling MIM, as the
largest single part, bounds it from below if the banks are not placed over other circuits.

<!-- begin generated area -->
*Generated by `make datasheet` (report/tables.py) from the netlists in ip/ and the drawn cells in build/layout/ of commit 93f0ba9, as in the runs; design values, not simulated.*

| MIM | plates | um2 | mm2 |
|---|---|---|---|
| supply decoupling of vdrv, vdd and vrst (decap) | 42 | 236,250 | 0.2362 |
| C1 and CD of 128 pixels (pixel2 x 64) | 256 | 13,215 | 0.0132 |
| Cs, Cf and vref decoupling (cds) | 3 | 2833 | 0.0028 |
| prst_n filters (channel) | 2 | 134.5 | 0.0001 |
| bias | 1 | 25 | 0.0000 |
| ota | 1 | 25 | 0.0000 |
| one column | 305 | 252,482 | 0.2525 |

| drawn cell | width, um | height, um | bounding box, um2 |
|---|---|---|---|
| pixel2 | 24.00 | 30.06 | 721.4 |
| shdrv_out | 93.73 | 36.90 | 3459 |
| pixel2 x 64, a column of 128 rows | 24.00 | 1923.84 | 46,172 |
<!-- end generated area -->

The drawn core is shown below.

![Drawn core: pixel2 and shdrv_out](doc/core_layout.png)

Light reaches the pixel only through the photodiode's aperture. The junction (5 x 5 um of n+ active
under the kit's diode marker) has no metal over it except the small Metal1 tabs of the 20 contacts
along its edge, which a Metal1 ring joins. A TopMetal2 plate at vss covers the rest of the pixel
pair: the switch strip, the storage nodes, C1, MR, the followers and the row selects. Each aperture
is open towards the cell's left edge, where the kit's 2 um minimum TopMetal2 width leaves no room
for the shield; in an array the next column's shield closes it. An n-well ring at vdd encloses MK
and MS, between the aperture and every n+ junction on the storage node. MK, the storage node's leak
twin, runs from sn to vrst, so that the extraction counts its junction on sn at its drawn size. layout/figures.py reads the
written GDS and the extracted netlist and prints the figures below, which signoff/core.toml holds as
rows (pd_aperture at least 80 %, pixel_shield at least 95 %).

| figure | counts | value |
|---|---|---|
| pd_free_pct | junction area (n+ active under the diode marker) with no Metal1 to TopMetal2 over it | 96.42 % |
| shield_pct | transistor active and MIM plate area of the pixel under Metal5, TopMetal1 or TopMetal2 | 100 % |
| aperture to the nearest n+ on sn (MK's drain) | | 13.15 um |

The driver's outputs and supplies are strapped on Metal2 to TopMetal1 for the 50 mA edge current;
the narrowest strap, an NMOS drain column, carries 3.12 mA/um at that peak (layout/core.py prints
it, with the strap resistances in its comments).

## 7. Oxide stress at 3.6 V

The process specification rates the sg13_hv gate oxide for 3.3 V. At fast_hot vdd and vdrv are
3.6 V, so a device whose gate sees the full supply is stressed above its rating while the channel
runs. Gates that see the full supply have L of 0.5 um (PMOS) or 0.6 um (NMOS) or more. The shutter
bench prints the worst gate-source and gate-drain voltages over all its runs, for the far row's M1
and M2 and for the driver's final stages; the table below gives them with the vdrv droop over the
window.

<!-- begin generated oxide -->
*Generated by `make datasheet` (report/tables.py) from the runs of commit 93f0ba9, 2026-12-23. Hand edits here are overwritten.*

| figure | unit | tt | slow_hot | slow_cold | fast_hot |
|---|---|---|---|---|---|
| worst abs VGS, pixel switches and driver final stages | V | 3.378 | 3.079 | 3.083 | 3.682 |
| worst abs VGD, the same devices | V | 3.39 | 3.086 | 3.09 | 3.685 |
| vdrv droop over the window | % | 2.142 | 1.736 | 1.768 | 2.58 |

Source: schematic, with pixel2 and shdrv_out extracted from layout.
<!-- end generated oxide -->

In the table the worst voltages exceed the supply itself at every corner, so the line edges
overshoot it; at tt and at fast_hot they are above the 3.3 V rating.

Not run: the stress of the bias, column sink, OTA, CDS switches, the driver's first stages and the
level shifters, which no bench prints; any lifetime or reliability analysis at 3.6 V. No rating at
3.6 V is stated.

## 8. Not met yet

signoff/pending lists every row not met, with its figure. In plain terms:
- The sequencer's share of the power-down budget is missed: 1.52 uA at fast_hot with its clock
  stopped, against the plan's 0.8 uA (row seq_leak). The whole macro meets the 2 uA power-down limit
  with it (section 5). Three attempts are recorded (doc/failures.md 6.4); the flops alone leak
  0.67 uA, and only a sequencer core behind a vddd header switch would reach the share.
- The 0.25 ns stretch window is not reached: G2 does not fall far enough and M2 never opens; the
  model, with its typical fit, finds no response either (doc/model.md). Of three recorded driver
  attempts the best, not kept, opened M2 for a 46.6 % peak; the pixel switches themselves need
  about 300 ps (doc/failures.md 2.14). The stretch gates nothing.
- The photodiode's junction keeps its silicide, because the kit's LVS no longer recognises the
  antenna diode under a silicide block. A junction for optical use needs the block, so the drawn
  aperture's response to light is not characterised (section 6 describes the aperture).
- Light that reaches the substrate a few um from the aperture diffuses to the n+ junctions on the
  storage node. With the vdd n-well ring around them, the one n+ junction left on the storage node
  (MK's drain) collects an estimated 0.057 % of the photodiode's charge at 550 nm, but 1.16 % at
  850 nm, above the 1 % leak limit (doc/failures.md 4.7, an estimate from a diffusion model, not a
  simulation of the kit).
