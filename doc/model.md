# Model of errors and noise

The model in `model/` converts many inputs at once with the charge equations of the array, so that records too
long for the transistors (missing codes over 200 mismatch samples, a 4096-point spectrum) can be judged. It takes
every number it uses from block simulations at the corner being judged, made through the sign-off's header and
netlists, and prints them before its figures.

## Charge equations

Every top net of the array (the sections' tops `tm`, `tm2` to `tm7`, `ts`, `ts2` to `ts6`, the join node `top`
and the reference samples `ref` and `refs`) holds the charge

    Q_i = sum_j C_ij (V_i - V_j)

over every net that it sees. Between two switch events the charge of each group of joined nets is conserved, so
after an event the voltages follow from

    (S' K S) Vc = S' Q + S' G P - S' K E Vf

where K is the capacitance matrix of the top nets (each net's total on the diagonal, the couplings between top
nets off it), G their capacitance to the 57 plates, P the plate voltages, S the membership of each net in a
group of joined nets, and E the nets held at the reset level by a reset. A conversion is the sequence of events
that `sar_ctrl` makes: the resets open with the plates on vin, the plates park (every section low but one group
of each section other than M1, which parks high: one unit of M2 and the second quarter group of every other
section), and then every cycle closes the junction switches of the sections that join and moves the plates. The
join node `top` is held on the reset bus by `xnrst` (gate `nrst_b`, driven from the drivers' `tr_b`) in every cycle but D13. There its reset opens and `xstm` and `xsts` close together, so `tm`, `top` and `ts`
become one group with the charge that each of them brought. No charge passes between the arrays before D13,
and each section top's capacitance to ground and to every other net is in the model.

The tops and references sample vcm, which `sar_bias` makes. The equations are linear in every voltage, so the
model resets the tops to vref instead: a common level moves every top and reference alike and leaves every
residue as it is. The capacitances, which do depend on the level, are taken with the tops at vcm, as the array
deck reads it, and the model prints that level.

## Comparator

Each array's top carries its own preamp's input device, and each preamp has its own reference sample. Main
decisions (D1, D2, D4, ..., D12) compare `tm` with `ref`, re-checks (D3, D5, ..., D11) compare `ts` with `refs`,
and D13 compares the joined tops with the mean of `ref` and `refs`, because the latch then sees the sum of both
preamps. Each path has its own trip point, applied at its own decisions, and D13 takes the mean of the two. A trip
point reaches each decision divided by that step's charge-sharing factor. Comparator noise is drawn anew at every
decision with the noise of one preamp, and at D13 with that of the two averaged, 1/sqrt(2) of it.

What matters most is the difference between the two trip points. Near each of the nodes N1 to N5 the next
main decision toggles, so the re-check on `ts` settles those transitions with the secondary's trip point while
every other transition takes the main's. A difference between the paths therefore widens the codes on one side
of N1 to N5 and narrows those on the other, by the difference over the re-check's charge-sharing factor. In the
plain search D8 takes half the difference at every other code.

The search is `model/converter.py`, written step for step like `model/search.py` and the controller. The plain
junction-splitting search on the same array, which decides b1 to b7 on the main with no re-check and joins both
tops for the last step, is beside it. The tests in `tests/test_model.py` hold both to every code centre of an
ideal array, hold every threshold exact with a large fixed capacitance on `tm` and `ts`, and check that each
path's trip point moves its own decisions only.

## Parameters and where they come from

| Parameter | Block run (`model/blocks.py`, decks in `model/decks/`) | At tt |
|---|---|---|
| K and G | AC run of the array's flat netlist, every top net and plate on its own source, every switch off, each top net driven in turn at 1 MHz | `tm` 174.6 fF, `ts` 297.0 fF, `top` 7.7 fF |
| units per group, switch pairs | read from the same netlist (every cap_mim_m3_1 and every switch on a junction, join or reset gate) | |
| unit capacitance and mismatch | sixteen 5 um by 5 um units with `.param MC_MM_SWITCH=1`, seeds 11 to 13 | 53.05 fF, 0.089% |
| comparator trip points | both tops ramped together over 20 mV about vcm at 0.625 mV a strobe through the offset storage, down and up on the main path, then down and up on the secondary after the latch has moved to it in reset; five seeds (21 to 25). Each way up strobes between the steps of its way down, so a trip point lands on a 0.31 mV grid, within 0.16 mV, and the secondary's sweep starts a whole number of cycles after the main's, so both paths share that grid. A path whose seeds all land on one grid point fails the run | sigma 0.52 mV main, 0.52 mV secondary; their difference +0.38 mV mean, 0.34 mV sigma |
| comparator noise and input capacitance | `.noise` of the main preamp and AC of each of the four inputs, the latch in reset on the main path | 307 uV rms a preamp, 1.92 fF on each input |
| wire loads on `tm`, `ts`, `ref` and `refs` | read from the analog top `spice/gist_sar.spice`; a missing one fails the run | 2 fF each |
| systematic error of each decision | the array with its switches and the comparator on the array row's path to code 127 (`model/decks/array_steps.sp`), the join open and the latch moved to the secondary for D3, the residue read on `tm` against `ref` and at D3 on `ts` against `refs`; the re-checks D5 to D11 on a second path, near 170 LSB, on which every main decision toggles (`model/decks/array_rechecks.sp`, typed out by `make_array_rechecks.py` from the search in `model/search.py`), read on `ts` against `refs`; each less the charge model on the same path | -0.09 to +0.27 LSB |

The array netlist is the one that the sign-off simulates (`$SIGNOFF_NETLIST` of a command bench with
`cell = "sar_array"`, the extracted array). The model reads the comparator and the analog top from `spice/`, their
schematics, because a command bench names one cell; the whole-converter benches simulate the comparator's
schematic too (`signoff/gist_sar.toml`). The comparator's noise is an estimate from `.noise` (ngspice's devices are silent in transient), and every output of the model says so.
The figures at tt above are those of the model bench at tt in the clean-clone CI run of fde0594 on 2026-12-26 (extracted array, schematic comparator).
With them the charge-sharing factor is 0.63 at D1, 0.74 at the D3 re-check and 0.88 at D13 (design review C4).

Each compared top carries its comparator input device and its wire permanently: `tm` and `ts` one preamp input
each, `ref` and `refs` one reference input each. `top` carries only the join switches and its reset, and it
counts only at D13.

The systematic error is what the charge model leaves out: the charge of the switches as they open and close, and
the comparator's kickback. It is measured on two paths: D1 to D12 with the re-check D3 on the path to code 127,
and the re-checks D5 to D11 on the path near 170 LSB. Each decision's error is taken as the same at every node,
which one run checked for the re-checks only: the deck with a third path 64 LSB higher (re-checks D7, D9 and
D11 at nodes 224, 240 and 232, inputs 236.25 and 228.25 LSB; the path is not kept in the deck), run once at tt
on 2026-12-26, gave residues within 30 uV of those at nodes 160, 176 and 168. D13 takes the error of D12, an assumption that no run checks; it leaves out the join switches' channel
charge and the meeting of the two preamps' inputs on the joined tops.

kT/C enters as charge noise of sqrt(kT C) on every group of nets that leaves a reset (each section, `ref` and
`refs` at the sampling instant, and `top` when its reset opens at D13), with C that group's own capacitance.
`top` leaves its reset with the charge that it held on the reset bus beside the plates of the cycle before; when its
reset opens against the moving plates is not modelled, and its coupling to `tm` and `ts` is about 0.1 fF.

The model also leaves out any drift of the stored offsets within a conversion, since the trip points come from
slow ramps; a link between a path's trip point and the difference between the paths, which are drawn apart; and
the secondary preamp's own noise, which is taken equal to the main's.

## Figures

At each corner the model bench (`model/run.py`) draws 200 seeded mismatch samples. Each sample has every unit
drawn with the measured sigma, a main trip point drawn from the spread of the seeds' main trip points, and a
secondary trip point equal to the main's plus a draw from the spread of the seeds' differences between the two
paths, so the samples carry the difference that the re-checks and D13 see. A ramp of 32 points an LSB from
-16 to 272 LSB, without noise, goes through both searches. A sample has no missing code when all 256 codes
appear; a code narrower than 1/32 LSB counts as missing. The sine of 4096 points on bin 923 (450.7 kHz at
2 MS/s) at -1 dBFS, with noise, gives the sample's SNDR, and the bench prints the lowest. The ideal 8-bit SNDR
at that amplitude is 48.9 dB. The bench also writes the codes of the sample with the median SNDR for the
datasheet's plots.

The agreement bench (`model/agree.py`) runs the convert deck itself on the extracted array at tt, and the
model without mismatch, noise or kT/C at the same nine inputs, and prints the largest code difference. It also
runs the threshold deck and reads every transition from its code-centre conversions, each at the last decision
that tests its node, as the threshold bench does (`benches/threshold_post.py`). The model converts the same
inputs, reads each decision's error as its residue over its own attenuation less the node's distance from the
input, plus the systematic error that it adds at that decision, and picks each transition's decision the same
way. Both sets are taken less their own common offset, and the bench prints the largest distance between them
(`transition_diff_max`, row `model_transitions`, at most 0.25 LSB at tt).

One run of the same bench at ff_low on 2026-12-26 (`doc/runs/agree_ff_low.txt`) gives the same nine codes from
the model and the transistors, and transitions within 0.10 LSB of each other but at 248, where they lie
0.30 LSB apart (0.255 LSB at tt). Transition 248 is read at the D11 re-check from the conversion at 244.5 LSB,
3.5 LSB from its node, and there the transistors give about 0.26 LSB less than the model at both corners.

What the model leaves out, and so cannot show at a transition: the leakage of the tops through their off
switches (at most 0.033 LSB a hold at every corner, `doc/runs/top_leak.md`); any settling of a
section or the join that is not complete at the strobe; the systematic error of D13, which it borrows from
D12; any change of a decision's systematic error with its node; and the comparator's own trip points, which it draws from the seeds but leaves out of
this comparison, as the transistors' residues do.

## Records outside sign-off

`make mismatch-sweep` runs both searches at 1, 2, 3, 5, 10 and 30 times the kit's unit mismatch at tt and
prints the switching energy of both searches against a conventional binary array of 256 units
(`doc/runs/mismatch_sweep_tt.txt`). `make r5` runs the whole converter at ff at 63.75 and 192.25 LSB and the
model's record of design review R5 (`doc/runs/r5_ctop_ff.txt`, summary in `doc/runs/r5_ctop_ff.md`). No
capacitance moves between the arrays any more, so in place of R5's Ctop that record now sweeps the fixed
capacitance on `tm` and `ts` (Cu/16 to 4 Cu, and as drawn), and says so in its output. Both records in
`doc/runs/` were made with one comparator node moving between the arrays and have not been run since.

The mismatch sweep of 2026-12-25 on that earlier structure (200 samples at each point, one trip point spread and
the systematic errors as in the model bench, no noise) found no missing code in either search up to three times
the kit's sigma (0.27%).

| Unit sigma | Redundant, no missing code | Plain, no missing code | Missing codes, redundant / plain | Removed |
|---|---|---|---|---|
| 1x, 2x, 3x the kit (0.089 to 0.27%) | 100% | 100% | 0 / 0 | none to remove |
| 5x (0.45%) | 100% | 98.0% | 0 / 4 | 100% |
| 10x (0.89%) | 87.0% | 75.5% | 35 / 78 | 55% |
| 30x (2.7%) | 12.5% | 5.0% | 731 / 1319 | 45% |

Lee and Park (Section IV) remove about 93% of the missing codes at 3% mismatch with six redundant steps in a
10-bit converter. This array has five redundant steps for 8 bits, and every sample here also carries the
comparator's trip point divided by each step's factor and the systematic errors of the drawn array, which the
re-checks do not remove, so the share removed is lower. The average switching energy from vref over the 256
code centres is 5.03 pJ for the redundant search and 4.08 pJ for the plain one, against 12.96 pJ for a
conventional binary array of the same 256 units (0.39 and 0.32 of it, where the paper saves about 70%).
