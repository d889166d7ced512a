# Corner crossings

The locked corners pair slow devices with low supply and fast devices with high supply. The
crossings below lie inside the specified ranges but off those pairings: fast devices at the lowest
supply and 85 C, slow devices at the highest supply and -20 C, and typical devices with the
passives (resistors, MIM and wiring) at either end. Each block's shortest bench ran once at each
crossing through `make crossings` (sweeps/crossings.sh), outside CI, with pixel2 and shdrv_out
extracted from their layout. The results are from the design of this release.

| crossing | process | vdd | temp | passives | vddd |
|---|---|---|---|---|---|
| ff_3v0_hot | ff | 3.0 V | 85 C | bcs | 1.32 V |
| ss_3v6_cold | ss | 3.6 V | -20 C | wcs | 1.08 V |
| tt_passives_wcs | tt | 3.3 V | 27 C | wcs | 1.2 V |
| tt_passives_bcs | tt | 3.3 V | 27 C | bcs | 1.2 V |

## 1. Shutter and leak

The table below gives the shutter bench's rows and driver figures and the shutter_leak bench's
rows at each crossing.

| crossing | fwhm_ns | peak_pct | before_pct | after_pct | m2_lag_ps | g_delay_diff_ps | G1 / G2 rise, ps | vdrv droop, % | dark store below well, mV | pd lowest, V |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_3v0_hot | 0.777 | 95.4 | 0.003 | 0.023 | 28.6 | 6.4 | 99.6 / 95.3 | 2.31 | 176 | -0.22 |
| ss_3v6_cold | 0.752 | 101.4 | 0.008 | 0.011 | 14.2 | 3.3 | 84.5 / 80.7 | 1.95 | 157 | 0.87 |
| tt_passives_wcs | 0.760 | 99.9 | 0.006 | 0.012 | 21.0 | 6.7 | 87.7 / 84.0 | 1.98 | 150 | 0.56 |
| tt_passives_bcs | 0.753 | 100.2 | 0.004 | 0.008 | 20.8 | 6.3 | 87.1 / 83.2 | 2.30 | 137 | 0.10 |

Every row and budget holds. At ff_3v0_hot a full-scale pulse takes pd 0.22 V below ground for a
moment, because fast devices at 3.0 V leave the reset line at 2.75 V while the pulse is sized for
typical: D1 conducts briefly in forward, and the peak still reaches 95 %.

## 2. Read-out

The table below gives the cds bench's figures at each crossing.

| crossing | inl_pct | droop_pct | col lowest, V | colsrc margin, V |
|---|---|---|---|---|
| ff_3v0_hot | 0.288 | 0.0020 | 0.858 | 0.412 |
| ss_3v6_cold | 0.178 | 0.0031 | 1.266 | 0.873 |
| tt_passives_wcs | 0.232 | 0.0020 | 1.060 | 0.646 |
| tt_passives_bcs | 0.218 | 0.0015 | 1.062 | 0.649 |

The narrowest column-sink margin, 0.41 V, is at ff_3v0_hot, where the reset line sits lowest.

## 3. Power-down and wake-up

The table below gives the pd bench's current (commands idle at 0.3 V) and the wake bench's figure
at each crossing.

| crossing | ipd_ua | of it on vdrv | wake_us |
|---|---|---|---|
| ff_3v0_hot | 0.255 | 0.181 | 0.802 |
| ss_3v6_cold | 0.004 | 0.001 | 0.771 |
| tt_passives_wcs | 0.008 | 0.003 | 0.771 |
| tt_passives_bcs | 0.008 | 0.003 | 0.771 |

The ff_3v0_hot wake figure is from the wake bench of commit e673088 (benches/wake.sp), run on its own at
that crossing with the settings that sweeps/crossings.sh writes, schematic with pixel2 and
shdrv_out extracted. The other three crossings' wake figures are from the earlier `make crossings`
run, made before the clock's restart was counted, and were not run again with this bench; the pd
figures are from that run too.

Wake-up first never settled at ff_3v0_hot (wake_us 1000), a crossing the wake row does not name (it
is specified at the slow corners): frame 1 read 1.3 mV more signal than frame 2 in both pixels.
Frame 2, the reference, holds its store 10 us longer than frame 1. A version of the bench that
started each frame 10.2 us after its own exposure (commit a0da295) left the difference at 1.3 mV:
neither store moved by 0.01 mV in those 10 us, powered down or biased. The difference was made
during the 20 ps light pulse, which the simulator integrated over different time steps in the two
exposures, so exposure 2 left 0.3 % less charge on pd (doc/failures.md 1.14). With the same steps
through both pulses frame 1 lay within 0.04 mV of frame 2 at ff_3v0_hot in that version. The bench
now keeps the steps and its first timing (frame 1 started 0.1 us after its exposure, 15.5 us in
all): wake_us is 0.802 us at ff_3v0_hot, the time from start to pixel 0's first valid sample, as at
slow_hot and slow_cold (`signoff sim` of the wake bench of commit e673088 on each, schematic with pixel2 and
shdrv_out extracted; ff_3v0_hot through the configuration that sweeps/crossings.sh writes).
