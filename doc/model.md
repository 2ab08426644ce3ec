# Model of errors and noise

The model in `model/` converts many inputs at once with the charge equations of the array, so that records too
long for the transistors (missing codes over 200 mismatch samples, a 4096-point spectrum) can be judged. It takes
every number it uses from block simulations at the corner being judged, made through the sign-off's header and
netlists, and prints them before its figures.

## Charge equations

Every top net of the array (the sections' tops `tm`, `tm2` to `tm7`, `ts`, `ts2` to `ts6`, the comparator node
`top` and the reference sample `ref`) holds the charge

    Q_i = sum_j C_ij (V_i - V_j)

over every net that it sees. Between two switch events the charge of each group of joined nets is conserved, so
after an event the voltages follow from

    (S' K S) Vc = S' Q + S' G P - S' K E Vf

where K is the capacitance matrix of the top nets (each net's total on the diagonal, the couplings between top
nets off it), G their capacitance to the 57 plates, P the plate voltages, S the membership of each net in a
group of joined nets, and E the nets held at vref by a reset. A conversion is the sequence of events that
`sar_ctrl` makes: the resets open with the plates on vin and `top` joined to the main, the plates park low, and
then every cycle closes the junction switches of the sections that join, moves the plates, and, where `top`
changes array, opens the old top switch, resets `top` to vref and closes the new one. The charge that `top`
carries out of an array (Ctop times the residue that it leaves with) is therefore in the model exactly, as is
each section top's capacitance to ground and to every other net.

The comparator compares V(top) with V(ref). Its trip point Vos is applied there, so it reaches each decision
divided by that step's charge-sharing factor, from 0.64 at D1 to 0.96 at D13 at tt (design review C4).

The search is `model/converter.py`, written step for step like `model/search.py` and the controller, and the
plain junction-splitting search on the same array, which decides b1 to b7 on the main with no re-check and
joins the whole secondary for the last step, is beside it. The tests in `tests/test_model.py` hold both to every
code centre of an ideal array.

## Parameters and where they come from

| Parameter | Block run (`model/blocks.py`, decks in `model/decks/`) | At tt |
|---|---|---|
| K and G | AC run of the array's flat netlist, every top net and plate on its own source, every switch off, each top net driven in turn at 1 MHz | `top` 7.42 fF, `tm` 159.7 fF |
| units per group, switch pairs | read from the same netlist (every cap_mim_m3_1 and every switch on a junction or top gate) | |
| unit capacitance and mismatch | sixteen 5 um by 5 um units with `.param MC_MM_SWITCH=1`, seeds 11 to 13 | 53.05 fF, 0.089% |
| comparator trip point | ramp on `inn` of 2.5 mV a strobe through the offset storage, five seeds (21 to 25); the way up strobes between the steps of the way down, so the mean resolves 0.6 mV | sigma near 2 mV |
| comparator noise and input capacitance | `.noise` and AC of the comparator, its input pair loaded as in a decision | 479 uV rms, 2.09 fF |
| wire loads on `top` and `ref` | read from the analog top `spice/gist_sar.spice` | `ref` 2 fF |
| systematic error of each decision | the array with its switches and the comparator on the array row's path to code 127 (`model/decks/array_steps.sp`), less the charge model on the same path | -0.14 to +0.27 LSB |

The array netlist is the one that the sign-off simulates (`$SIGNOFF_NETLIST` of a command bench with
`cell = "sar_array"`, the extracted array). The comparator and the analog top are still schematics, and the
model reads them from `spice/`, which is the file that the sign-off simulates for them. The comparator's noise is
an estimate from `.noise` (ngspice's devices are silent in transient), and every output of the model says so.

The systematic error is what the charge model leaves out: the charge of the switches as they open and close, and
the comparator's kickback. It is measured on one path, D1 to D12 with one re-check (D3). The other re-checks
(D5, D7, D9, D11) take the error of D3 and D13 takes that of D12, an assumption that no run checks.

kT/C enters as charge noise of sqrt(kT C) on every group of nets that leaves a reset (each section and `ref` at
the sampling instant, `top` at every nrst), with C that group's own capacitance. Comparator noise is drawn anew
at every decision.

## Figures

At each corner the model bench (`model/run.py`) draws 200 seeded mismatch samples. Each sample has every unit
drawn with the measured sigma and a trip point drawn from the measured spread. A ramp of 32 points an LSB from
-16 to 272 LSB, without noise, goes through both searches. A sample has no missing code when all 256 codes
appear; a code narrower than 1/32 LSB counts as missing. The sine of 4096 points on bin 923 (450.7 kHz at
2 MS/s) at -1 dBFS, with noise, gives the sample's SNDR, and the bench prints the lowest. The ideal 8-bit SNDR
at that amplitude is 48.9 dB. The bench also writes the codes of the sample with the median SNDR for the
datasheet's plots.

The agreement bench (`model/agree.py`) runs the convert deck itself on the extracted array at tt, and the
model without mismatch, noise or kT/C at the same nine inputs, and prints the largest code difference.

## Records outside sign-off

`make mismatch-sweep` runs both searches at 1, 2, 3, 5, 10 and 30 times the kit's unit mismatch at tt and
prints the switching energy of both searches against a conventional binary array of 256 units
(`doc/runs/mismatch_sweep_tt.txt`). `make r5` runs the Ctop sweep of design review R5 at ff and the whole
converter at 63.75 and 192.25 LSB (`doc/runs/r5_ctop_ff.txt`, summary in `doc/runs/r5_ctop_ff.md`).

The mismatch sweep of 2026-12-25 (200 samples at each point, the trip point spread and systematic errors as in
the model bench, no noise) finds no missing code in either search up to three times the kit's sigma (0.27%).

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
