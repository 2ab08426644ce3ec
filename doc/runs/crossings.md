# Corner crossings of the blocks

The locked corners pair slow transistors with cold, high passives and a low supply, and fast transistors with
hot, low passives and a high supply. The crossings below break those pairings, as the specification's ranges
allow, and each block's shortest bench was run once at each of them. Every figure here comes from the
schematic (the blocks of commit 531e475 as transistors, with the benches' own loads), not from an extracted
layout or the model.

| Corner | Process | vdda, dvdd (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 | 85 | high |
| ff_low | ff | 1.62 | 85 | low |
| ss_rc_low | ss | 1.62 | -40 | low |
| ff_rc_high | ff | 1.98 | 85 | high |

The corners and benches are in the configuration for recorded runs (benches/records.toml), with the same decks
as sign-off. Each of the 28 runs used one core, three at a time:

    signoff sim benches/records.toml BENCH --corner CORNER -j 1 --out build/signoff/crossings/BENCH.CORNER

with BENCH one of startup, comp_decide, comp_noise, boot_ron, leg_track, drivers_leak and drivers_seq, and
CORNER one of the four above. The runs of startup, comp_decide and comp_noise were made on commit 7e4c697,
whose sar_bias and sar_comp are those of 531e475. The four benches that contain the array were repeated on
531e475 after its array change, and every figure stayed within 0.1 mV, 0.02 ohm and 0.0001 LSB of the
first runs. No run took more than
4 min. The mismatch bench comp_offset was not run, since its row holds at the typical corner only.

## Rows

Limits are those of the sign-off rows, bias_startup from the locked limits and the others from the project's
block rows. A figure in bold misses its row.

| Bench | Figure | Limit | ss_hot | ff_low | ss_rc_low | ff_rc_high | Met |
|---|---|---|---|---|---|---|---|
| startup | settle_us (us) | at most 1.5 | 0.071 | 0.060 | 0.059 | 0.068 | all |
| comp_decide | decide_ns (ns) | at most 8 | 1.22 | 0.74 | 1.24 | 0.46 | all |
| comp_decide | correct | at least 1 | 1 | 1 | 1 | 1 | all |
| comp_noise | noise_uv (uV) | at most 600 | 487 | 551 | 453 | 480 | all |
| comp_noise | cin_ff (fF) | at most 2.8 | 2.08 | 2.11 | 2.13 | 2.08 | all |
| boot_ron | vgs_max (V) | at most 1.98 | 1.9796 | 1.907 | 1.875 | **2.237** | not at ff_rc_high |
| leg_track | err_max_lsb (LSB) | at most 0.25 | 0.050 | 0.042 | 0.037 | 0.043 | all |
| drivers_leak | idd_ua (uA) | at most 0.5 | 0.0004 | 0.0029 | 0.0002 | 0.0028 | all |
| drivers_seq | gap_ps (ps) | at least 150 | 449 | 343 | 378 | 198 | all |
| drivers_seq | seq_ns (ns) | at most 3 | 2.40 | 1.73 | 2.37 | 1.15 | all |

Every block works at every crossing. The one miss is the thin-oxide stress of the bootstrap (boot_stress),
which is already open at tt (2.05 V) and ff (2.18 V). At ff_rc_high the largest stress is 2.237 V between `vg`
and the bottom plate of M6's 16-unit group (b16), at the start of the tracking phase that follows the input
step from 0 to 1.2 V. There `vg` is boosted to 2.61 V within a nanosecond while the plate, on a capacitor at its
high corner, has only reached 0.37 V. At ss_hot the same mechanism gives 1.9796 V on M7's 16-unit group (b23),
0.4 mV inside the limit. The device and the instant were found by a copy of the boot_ron run that scans each
pair separately (plain ngspice in a scratch folder, not committed).


### Comparator with output offset storage

The comparator gained output offset storage after the runs above (design notes, Comparator). Its two benches
were run again at the four crossings, one at a time, with the same command on the working tree of
2026-12-25 (the storage capacitors at 20 fF). Every row still holds.

| Bench | Figure | Limit | ss_hot | ff_low | ss_rc_low | ff_rc_high | Met |
|---|---|---|---|---|---|---|---|
| comp_decide | decide_ns (ns) | at most 8 | 1.43 | 0.85 | 1.51 | 0.48 | all |
| comp_decide | correct | at least 1 | 1 | 1 | 1 | 1 | all |
| comp_noise | noise_uv (uV) | at most 600 | 485 | 550 | 452 | 479 | all |
| comp_noise | cin_ff (fF) | at most 2.8 | 2.08 | 2.11 | 2.13 | 2.08 | all |

The strobe after the rising edge is unchanged (23.25, 19.77, 22.15 and 21.09 ns), and the kickback into 106 fF
at the next strobe is 2.2, 2.3, 1.8 and 2.4 uV. The whole-converter crossings below were not run again with
this comparator.

## Reported figures

These figures have no row and are given for comparison with the architecture's budgets.

| Bench | Figure | ss_hot | ff_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| comp_decide | strobe after the rising edge (ns) | 23.25 | 19.77 | 22.15 | 21.09 |
| comp_decide | kickback into 106 fF, next strobe (uV) | 2.2 | 2.3 | 1.8 | 2.4 |
| comp_decide | kickback into 106 fF, next rising edge (uV) | 0.66 | 1.51 | 1.35 | 0.72 |
| comp_noise | preamp current (uA) | 20.0 | 21.9 | 24.4 | 16.3 |
| comp_noise | preamp gain | 5.99 | 5.44 | 6.20 | 6.36 |
| startup | bias current (uA) | 4.06 | 4.89 | 4.63 | 4.14 |
| boot_ron | Ron at 0.6 V (ohm) | 98.0 | 87.6 | 71.2 | 73.2 |
| boot_ron | Ron at 1.08 V (ohm) | 99.2 | 88.8 | 72.5 | 73.6 |
| boot_ron | Ron at 1.2 V (ohm) | 99.5 | 89.1 | 72.8 | 73.6 |
| leg_track | worst group | 22 | 22 | 22 | 22 |
| drivers_seq | nrst pulse (ns) | 0.88 | 0.62 | 0.85 | 0.47 |

The strobe instant moves with the poly resistor and MIM capacitor of its delay, so ss_rc_low gives the
earliest strobe with slow transistors (22.15 ns after the rising edge, against 24.7 ns at ss). That is still
far behind the 8.8 ns from which D12 was decided right at ss, and the 5.2 ns at which the residue on `top`
took its final sign (D12 strobe sweep at ss). The step itself was not simulated at the crossings. The preamp
draws 24.4 uA at ss_rc_low, close to its 25 uA budget, because the bias current rises as the bias resistor
falls.

## Whole converter, one comparator input for each array

The whole converter with one comparator input and one reference capacitor for each array (the design since
776aa51: extracted array, schematic comparator and other blocks) ran the convert bench on the nine code-centre
inputs and the threshold bench, with its transition figure, at ss_hot outside the sign-off, and at ff_low, now
a locked corner, in the sign-off itself:

    signoff sim benches/model_records.toml convert --corner ss_hot --samples 0
    signoff sim benches/model_records.toml threshold --corner ss_hot
    signoff run signoff/gist_sar.toml   (ff_low)

| Figure | Limit | ss_hot | ff_low |
|---|---|---|---|
| convert code_error_lsb | at most 1 | 0 | 0 |
| codes at the nine inputs | | all nine ideal | all nine ideal |
| threshold thr_spread_lsb | at most 0.25 | 0.155 | **1.02** |
| threshold transition_error_lsb | at most 0.5 | 0.200 | **1.49** |

At ss_hot every figure holds. At ff_low the nine inputs still read right, but the thresholds and transitions
spread by about 1 and 1.5 LSB: the tops leak through their off lvt switches, now measured per top
(`doc/runs/top_leak.md`, 32 and 34 LSB over a 62.5 ns hold). The figures of the section below, from one
comparator node moving between the arrays, are superseded by these.

## Whole converter, one comparator node moving between the arrays (superseded)

The whole converter (every block as transistors, the controller through d_cosim, the array as its schematic)
ran the convert bench on the nine code-centre inputs and the threshold bench at the first two crossings, on
commit 531e475 (the secondary's first-connection compensation in place), with these two entries added to a
copy of benches/records.toml:

    signoff sim benches/records.toml convert --corner CORNER --samples 0
    signoff sim benches/records.toml threshold --corner CORNER

| Figure | Limit | ss_hot | ff_low |
|---|---|---|---|
| convert code_error_lsb | at most 1 | 0 | **3.73** |
| convert offset_lsb | reported | 0 | 3.66 |
| convert gain_error_pct | reported | 0 | -1.56 |
| codes at 128.5, 25.5, 230.5, 51.5, 204.5, 179.5, 76.5, 153.5, 102.5 LSB | | 128 25 230 51 204 179 76 153 102 | 129 32 231 52 205 180 77 154 103 |
| threshold thr_spread_lsb | at most 0.25 | **0.75** | **3.38** |
| threshold thr_offset_lsb | reported | -0.21 | -0.73 |

At ss_hot the converter gives every code right, and the thresholds spread as at the locked corners, by the
charge that `top` carries between the arrays (design notes, Array). At ff_low the converter fails. Its D2 and
D5 thresholds sit 1.9 and 4.1 LSB low after a decision with a large residue, and 25.5 LSB converts to 32.
The off lvt junction switches leak there. At 1.62 V a joined top with a 64 LSB residue sits 1.44 V high, only
0.18 V under the switches' gates, and at ff and 85 C the 31.5 um of lvt junction switches on `tm` (and 30 um on
`ts`) then carry tens of nA into the sections that have not joined. The same tops at ff and 1.98 V have 0.54 V
of gate margin. Two runs with the junction switches and their copies on standard-Vt pfets (same width) were
made in scratch copies. At L = 0.35 um the switches no longer settled the larger sections at tt (D13 2 LSB off),
and at L = 0.15 um the ff_low spread came down to 1.30 LSB only. A third scratch run kept the lvt switches and
their copies and made them L = 0.5 um: the ff_low spread came down to 1.41 LSB, with 0.68 LSB at tt and 0.65 LSB at
ss (the threshold bench on the schematic array, as above); the longer switches were not taken into the design,
since none of the three meets the 0.25 LSB row at ff_low. The case is listed as open (crossing_ff_low in
signoff/pending).
