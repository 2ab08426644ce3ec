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

## The time-step factor under XSPICE

ngspice lowers the truncation-error factor `trtol` from 7 to 1 for the whole circuit as soon as a deck holds an
XSPICE device (its log says "Reducing trtol to 1 for xspice 'A' devices"), and `.options trtol` does not undo
it. In the whole-converter decks those devices are only the input and output bridges and the controller through
d_cosim, which are digital. `set xtrtol=7` in the control section keeps the standard factor for the analog
devices. The residue bench at ss (array schematic, the decks as of the drivers' stronger top-switch gates),
first as it was and then with `set xtrtol=7`, run one after the other:

    signoff sim benches/records.toml residue --corner ss

| Strobe | trtol 1 (LSB) | trtol 7 (LSB) | Difference (LSB) |
|---|---|---|---|
| 1 | -21.8263 | -21.8258 | +0.0005 |
| 2 | 34.8391 | 34.8364 | -0.0027 |
| 3 | -23.4520 | -23.4527 | -0.0007 |
| 4 | 5.7858 | 5.7846 | -0.0012 |
| 5 | -9.2889 | -9.2906 | -0.0016 |
| 6 | 6.2424 | 6.2427 | +0.0004 |
| 7 | -1.5837 | -1.5850 | -0.0013 |
| 8 | 2.2983 | 2.2930 | -0.0053 |
| 9 | -1.5447 | -1.5462 | -0.0015 |
| 10 | 0.3569 | 0.3505 | -0.0065 |
| 11 | -0.6035 | -0.6082 | -0.0046 |
| 12 | -44.1422 | -44.1463 | -0.0041 |
| 13 | 11.2395 | 11.2384 | -0.0011 |
| 14 | -47.4169 | -47.4213 | -0.0044 |
| 15 | -18.5741 | -18.5750 | -0.0009 |
| 16 | 11.9916 | 11.9910 | -0.0006 |
| 17 | -3.4785 | -3.4801 | -0.0016 |
| 18 | 4.2007 | 4.1990 | -0.0016 |
| 19 | -3.4734 | -3.4751 | -0.0017 |
| 20 | 0.3041 | 0.3010 | -0.0031 |
| 21 | -1.6521 | -1.6584 | -0.0064 |
| 22 | -0.6696 | -0.6720 | -0.0024 |

The largest difference is 0.0065 LSB (strobe 10), against the 0.05 LSB allowed, and both runs give codes 153 and
179. The run took 44.9 s of analysis time with trtol 1 and 25.8 s with trtol 7 (the second with four block
benches running beside it). The threshold bench at tt on the extracted array (`signoff sim signoff/gist_sar.toml
threshold --corner tt`, then a plain ngspice copy of its run.sp with the one line added) moved no decision's
threshold error by more than 0.002 LSB: thr_spread_lsb 0.9957 and 0.9964, thr_offset_lsb -0.0310 and -0.0312,
in 163 s and 104 s.

Other settings were tried on a plain ngspice copy of the sign-off's convert run at tt (extracted array, nine
inputs, one thread a run, one to three runs at a time on this 8-core machine); each gave the nine codes right:

| Deck | CPU (s) | Accepted time points | Taken |
|---|---|---|---|
| as committed (KLU, 1 ns step limit) | 293 | 34,623 | reference |
| the array's schematic in place of its extraction | 204 | 34,466 | comparison only |
| the extraction without its 1,712 parasitic capacitors | 229 | 34,321 | comparison only |
| `.options bypass=1` | 196 | 34,598 | no: on the residue bench at ss it moved the first conversion's residues by up to 0.33 LSB |
| bypass and a 5 ns step limit | 182 | 33,406 | no |
| bypass, 5 ns and `.options trtol=20` | 168 | 33,406 | no: the same time points, since XSPICE resets trtol to 1 |
| bypass, 5 ns and `set xtrtol=7` | 114 | 18,020 | no (bypass) |
| `set xtrtol=7` | 160 | 19,304 | yes |
| `set xtrtol=7` and a 5 ns step limit | 160 | 18,008 | no: no gain |

`method=gear` with bypass and 5 ns was stopped after more than twice the time of the others. The 5 ns step limit
alone left the residue bench's time and residues unchanged.

Two block benches without XSPICE devices took `.options klu`, with the same netlists at tt:

| Bench | Figure | Sparse | KLU | CPU Sparse (s) | CPU KLU (s) |
|---|---|---|---|---|---|
| drivers_seq | gap_ps, seq_ns, nrst_ns | 272.06, 1.8538, 0.75631 | 272.06, 1.8538, 0.75631 | 114 | 51 |
| comp_offset (no mismatch) | offset_mv | -0.10515 | -0.10515 | 77 | 71 |

## Couplings between bottom plates moved to ground

Every bottom plate is held by its driver at every instant, so a coupling between two of them only loads the two
drivers, while on a floating top a coupling moves a threshold. Of the 1,712 capacitors in Magic's extraction of
the array, 1,155 are couplings under 0.1 fF between two bottom plates (40.6 fF in all). `make extract` writes
build/extracted/sar_array_lumped.spice (tools/lump_couplings.py), where each of these is removed and its value
added to each plate's capacitance to vssa, which leaves 557 capacitors; no coupling that touches a top, `ref`, a
gate line or a supply is moved. The whole-converter configuration simulates this netlist (`extracted` in
signoff/gist_sar.toml); the array's own configuration keeps Magic's. Plain ngspice copies of the sign-off's runs
at tt, both with `set xtrtol=7`, three runs at a time:

| Bench | Figure | Magic's extraction | Couplings moved | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|
| convert | the nine codes, code_error_lsb | all right, 0 | all right, 0 | 120 | 109 |
| threshold | thr_spread_lsb, thr_offset_lsb | 0.9964, -0.0312 | 0.9964, -0.0312 | 104 | 79 |

No decision's threshold error moved by more than 0.002 LSB. The threshold runs before and after were not made at
the same time (the after run shared the machine with two convert runs, the before run with two others).
