# Leakage of the tops over their longest hold

Made by `signoff sim benches/model_records.toml top_leak --corner C` (benches/top_leak.sp) on the extracted
array, with 4 fF of comparator input and wire on each top and reference. The input is 0 V, the worst case: M1
and S1 each take half their units high, which puts `tm` and `ts` at the highest level they reach (D1 and the
secondary's first preset), and nothing else moves for 62.5 ns, the longest hold between two decisions on one
top. The loss is the top's drop over the hold divided by its step's attenuation, in LSB at the input. The aim is
0.05 LSB a top, for all its off switches together.

With the tops and both references sampling vcm (design notes, Top side), from one run of
`signoff sim benches/model_records.toml top_leak top_range --corner tt,ss,ff,ff_low` on 2026-12-26, on the
sources that brought vcm in:

| Corner | vcm (V) | tm level (V) | tm loss (LSB) | ts level (V) | ts loss (LSB) |
|---|---|---|---|---|---|
| tt | 0.945 | 1.321 | -0.014 | 1.387 | -0.007 |
| ss | 1.026 | 1.416 | -0.008 | 1.481 | -0.004 |
| ff | 0.868 | 1.228 | -0.021 | 1.296 | -0.010 |
| ff_low | 0.841 | 1.197 | -0.013 | 1.266 | +0.033 |

A negative loss is a top that rose over the hold. At ff_low the off switches' gates at 1.62 V now sit 0.42 V
above `tm` and 0.35 V above `ts`, and each top moves by at most 0.033 LSB over its hold, within the aim of
0.05 LSB.

`signoff sim benches/model_records.toml top_range --corner C` (benches/top_range.sp) puts every top lowest
instead: vin = vref, M1 and S1 at their first levels and every other section at its parked level. A section's
gate sits on vdda until it joins, so vdda less the lowest top is the largest voltage across a top switch's
oxide:

| Corner | vdda (V) | vcm (V) | lowest top (V) | largest oxide voltage (V) |
|---|---|---|---|---|
| tt | 1.80 | 0.946 | 0.117 | 1.683 |
| ss | 1.62 | 1.027 | 0.188 | 1.432 |
| ff | 1.98 | 0.869 | 0.053 | 1.927 |
| ff_low | 1.62 | 0.842 | 0.027 | 1.593 |

Before, with the tops reset to vref (sources of 28ae073):

| Corner | tm level (V) | tm loss (LSB) | ts level (V) | ts loss (LSB) |
|---|---|---|---|---|
| tt | 1.605 | 0.005 | 1.658 | 0.016 |
| ss | 1.618 | 0.0003 | 1.669 | 0.001 |
| ff | 1.591 | 0.021 | 1.646 | 0.054 |
| ff_low | 1.559 | 32.1 | 1.602 | 34.3 |

At ff_low the off switches' gates sat at 1.62 V, only 0.02 to 0.06 V above the tops, and the lvt switches on
each top (its reset, its junction switches, 15.5 um of them on `ts` and 31.5 um on `tm`, and the join switch)
conducted in weak inversion. At ff the gates are at 1.98 V and `ts` still lost 0.054 LSB.

Three changes of the switches on the tops, each run on the same bench at ff_low (the first two on the schematic
array, in a scratch copy of its netlist; the first also drawn, extracted and run through the array's own
sign-off):

| Attempt | Change | tm loss | ts loss | Other result |
|---|---|---|---|---|
| 1 | every switch with a terminal on `tm` or `ts`, and the junction copies, standard Vt at L = 0.35 um | 0.007 | 0.014 | the array alone (`array_threshold`) 79.5, 5.43, 7.31, 1.55 LSB at tt, ss, ff, ff_low: D2's junction does not settle |
| 2 | the same, standard Vt at L = 0.15 um | 10.7 | 13.0 | not taken further |
| 3 | lvt kept, L = 1 um | 13.2 | 16.4 | not taken further |

None of the three was kept. The fourth change, the tops' common mode moved from vref to vcm, is the one
above.
