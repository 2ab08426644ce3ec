# Residue at ss with the faster transient settings

The whole converter at ss (schematic, 1.62 V, -40 C), inputs 153.5 and 179.5 LSB, residue on `top` against `ref`
at every strobe. Both runs use the same netlists. The first is benches/residue.sp as it was (`.tran 0.1n`, Sparse),
the second the same deck with `.options klu` and `.tran 1n` (a 1 ns step limit).

    signoff sim benches/records.toml residue --corner ss

| Strobe | 0.1 ns, Sparse (LSB) | 1 ns, KLU (LSB) | Difference (LSB) |
|---|---|---|---|
| 1 | -21.5994 | -21.5999 | -0.0005 |
| 2 | 34.6518 | 34.6506 | -0.0012 |
| 3 | -23.6479 | -23.6484 | -0.0005 |
| 4 | 5.6950 | 5.6947 | -0.0003 |
| 5 | -9.3077 | -9.3080 | -0.0003 |
| 6 | 6.2112 | 6.2108 | -0.0004 |
| 7 | -1.5845 | -1.5849 | -0.0004 |
| 8 | 2.3026 | 2.3021 | -0.0005 |
| 9 | -1.5434 | -1.5439 | -0.0006 |
| 10 | 0.3655 | 0.3649 | -0.0006 |
| 11 | -0.5955 | -0.5961 | -0.0006 |
| 12 | -43.6848 | -43.6849 | -0.0001 |
| 13 | 11.1804 | 11.1802 | -0.0002 |
| 14 | -47.5439 | -47.5440 | -0.0001 |
| 15 | -18.5369 | -18.5366 | +0.0003 |
| 16 | 11.9739 | 11.9737 | -0.0002 |
| 17 | -3.4476 | -3.4477 | -0.0000 |
| 18 | 4.2155 | 4.2154 | -0.0001 |
| 19 | -3.4714 | -3.4716 | -0.0002 |
| 20 | 0.3176 | 0.3175 | -0.0000 |
| 21 | -1.6402 | -1.6403 | -0.0001 |
| 22 | -0.6593 | -0.6594 | -0.0001 |

The largest difference is 0.0012 LSB (strobe 2, a 35 LSB residue), against the 0.05 LSB allowed. Both runs give
codes 153 and 179. The run took 60.3 s of CPU with the old settings and 27.5 s with the new ones, started together
on the same machine.

## Block benches

The same settings were tried on the two block benches that carry the array, and the comparator's trip-point
ramp was shortened to a span of 80 mV at the same 0.6 mV a cycle (it covers the row's 30 mV either way). Each
pair of runs used the same netlists (the array extracted) at tt, started together:

    signoff sim signoff/gist_sar.toml BENCH --corner tt

| Bench | Figure | Before | After | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|
| leg_track | err_max_lsb | 0.00917 | 0.00939 | 233 | 38 |
| boot_ron | ron_1v2 (ohm) | 69.27 | 69.26 | 115 | 15 |
| boot_ron | vgs_max (V) | 2.0959 | 2.0962 | | |
| comp_offset | offset_mv, seeds 1 to 5 | -10.2, -5.4, 18.0, -8.4, 1.2 | -10.31, -5.51, 17.89, -8.51, 1.09 | 660 (5 runs) | 279 (5 runs) |

The comp_offset figures before are those of the last sign-off run that the README records, on the same
comparator. Every change is within the ramp's 0.6 mV step or a small fraction of the row's limit.
