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
| ff_3v0_hot | 0.255 | 0.181 | never settles (1000) |
| ss_3v6_cold | 0.004 | 0.001 | 0.771 |
| tt_passives_wcs | 0.008 | 0.003 | 0.771 |
| tt_passives_bcs | 0.008 | 0.003 | 0.771 |

Wake-up misses at ff_3v0_hot, a crossing the wake row does not name (it is specified at the slow
corners). Frame 1 reads 1.3 mV more signal than frame 2 in both pixels. Frame 2, the reference,
holds its stored charge 10 us longer than frame 1 before its read, and at 85 C on fast devices the
store droops by that much in 10 us; the bench then compares the droop, not the wake-up. The case is
listed in signoff/pending (wake_crossing_ff_3v0_hot) and not mended in this release.
