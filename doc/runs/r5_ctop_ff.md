# Charge carried by top at ff (design review R5)

`make r5` on the working tree of 2026-12-25 (comparator with output offset storage, extracted array, the
controller's outputs 3.9 ns after the clock) wrote
`r5_ctop_ff.txt` beside this file. It runs the whole converter at ff (1.98 V, 85 C) at 63.75 and 192.25 LSB,
printing the residue on `top` at every strobe, and then the model at ff with its parameters from its own
block runs, with Ctop set to Cu/16, Cu/8, Cu/3 and its drawn value (9.45 fF with the comparator, 0.21 Cu at ff).

## Model against the transistors

Neither run has mismatch. The model is the charge model alone here (no trip point, noise or switch charge).
Residues in LSB at each decision that the conversion makes:

| Decision | 63.75 transistors | 63.75 model | 192.25 transistors | 192.25 model |
|---|---|---|---|---|
| D1 | +39.35 | +39.95 | -39.64 | -40.26 |
| D2 | +0.083 | +0.125 | -0.324 | -0.287 |
| D4 | -22.02 | -22.20 | +21.60 | +22.17 |
| D5 (re-check) | +0.143 | +0.162 | -0.167 | -0.203 |
| D6 | -11.46 | -11.50 | +11.12 | +11.51 |
| D8 | -6.01 | -6.00 | +5.79 | +6.03 |
| D10 | -3.01 | -3.06 | +3.03 | +3.10 |
| D12 | -1.41 | -1.47 | +1.51 | +1.51 |
| D13 | -0.589 | -0.634 | +0.654 | +0.636 |

Both give codes 63 and 192. Every residue under 1 LSB agrees within 0.05 LSB, so the decisions that set these
two codes agree. The large residues differ by up to 1.5% (0.6 LSB of 40), which changes no decision.

## Ctop sweep

With every threshold exact, transitions 64 and 192 sit within 0.06 LSB of their ideal at every Ctop, since
neither input sends `top` back to an array that it left with a large residue. The case of the review needs D2
wrong by about 0.5 LSB: `top` then re-checks N1 at D3, leaves the secondary at D4 with a 64 LSB residue, and
the D5 re-check of N2 on the secondary is moved in the direction that confirms the wrong D2.

| Ctop | 8 Ctop/Cu (LSB) | D5 error, 63.75 with D2 0.5 LSB low | D5 error, 192.25 with D2 0.5 LSB high | Transition 64 | Transition 192 |
|---|---|---|---|---|---|
| Cu/16, 2.84 fF | 0.50 | -0.345 | +0.307 | 63.654 | 192.308 |
| Cu/8, 5.69 fF | 1.00 | -0.676 | +0.638 | 63.440 | 192.314 |
| Cu/3, 15.16 fF | 2.67 | -1.729 | +1.694 | 63.440 | 192.315 |
| drawn, 9.45 fF | 1.66 | -1.102 | +1.066 | 63.440 | 192.314 |

The D5 error follows 8 a Ctop/Cu with a near 0.66, as the plan's corrected law says. The transition moves less
than the D5 threshold: beyond about Cu/8 the transition stops at 0.56 LSB from its ideal, set by the D2 error
and the later main decisions rather than by D5. A D2 error of 0.5 LSB is about three sigma of the comparator
noise at D2 (551 uV at the comparator, 0.17 LSB at the input). The threshold bench sees the same D5 shift on
the transistors (about -1 LSB at every corner), and the model's 200 samples at every corner, which include
that noise, find no missing code.
