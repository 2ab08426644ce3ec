# gist-sar

gist-sar is an 8-bit, 2 MS/s single-ended SAR ADC hard macro on SKY130 for the I or Q baseband of a
duty-cycled radio receiver. It converts 0 to 1.2 V (the reference) in 16 cycles of a 32 MHz clock, sleeps in
power-down between packets and gives good codes well within 2 us of waking. The capacitor DAC is a dual
junction-splitting array: each decision joins one more section to the comparator node instead of recharging the
array, and a secondary half re-checks the early decisions with twice the capacitance that made them (Lee and Park,
"Capacitor Array Structure and Switching Control Scheme to Reduce Capacitor Mismatch Effects for SAR
Analog-to-Digital Converters", Sections II and III).

## Block diagram

```
 vin ─[sar_bootstrap]─ vbus, vg ─┐                       vref (1.2 V, also the top-plate reset level)
                                 ▼                          │
 lvl[56:0] ─▶ [sar_drivers] ─▶ 57 bottom plates ─▶ [sar_array]  main M1..M7 ─── tm ──┬─────────▶ [sar_comp] ─ q ─▶ sar_ctrl
 trk rst jm js ─▶            ─▶ junction, reset,               secondary S1..S6 ─ ts ─┼─────────▶  main and
 stm sts                        join gates                     join (D13) tm─top─ts ┘            secondary
                                                               ref, refs sample caps ─ ref, refs ▶ preamps
                                                                                   [sar_bias] ─ vbn ─▶ ▲ clk cen rst stm_b sts_b
 sar_ctrl (SystemVerilog, in ngspice through d_cosim): clk rst_n pd q ─▶ lvl trk rst jm js stm sts nrst cen pda dout[7:0] dvalid
```

| Block | File | What it is |
|---|---|---|
| sar_bootstrap | `spice/sar_bootstrap.spice` | Bootstrapped thin-oxide NMOS switch, bulk on vbus, vbus parked at vssa outside tracking |
| sar_array | `spice/sar_array.spice` (from `tools/gen_array.py`), layout from `tools/draw_array.py` | 256 cap_mim_m3_1 units in sections M1..M7 and S1..S6, the `ref` and `refs` sample caps, lvt top-side switches, the D13 join, drawn common-centroid with a dummy ring |
| sar_drivers | `spice/sar_drivers.spice` (from `tools/gen_drivers.py`) | 57 bottom-plate drivers of 5 devices, shared break-before-make, comparator path select and D13 join sequencer |
| sar_comp | `spice/sar_comp.spice`, layout from `tools/draw_comp.py` | Two NMOS preamps of two stages, one on `tm` against `ref` and one on `ts` against `refs`, each with output offset storage (while `rst` is high) on the gates of its own input pair of one StrongARM latch, path select in the pairs' drains, output latch, RC strobe delay gated by `cen` |
| sar_bias | `spice/sar_bias.spice` | Beta multiplier with a res_high_po resistor, start-up and power-down |
| sar_ctrl | `rtl/sar_ctrl.sv` | Redundant search, sampling instant, top-switch sequence, power-down synchroniser |
| gist_sar | `spice/gist_sar.spice` (from `tools/gen_top.py`) | Analog top with estimated wire loads outside the array and the controller through d_cosim |
| model | `model/` (`doc/model.md`) | Charge model of the array and both searches, with parameters from block runs at each corner |
| flow | `flow/` (`doc/runs/flow.md`) | The controller through the stock OpenROAD flow on sky130_fd_sc_hd |

The array and the comparator are drawn. `make gds` writes `build/gds/sar_array.gds` and `make comp-gds`
`build/gds/sar_comp.gds`; their own sign-offs (`signoff/sar_array.toml`, `signoff/sar_comp.toml`) extract them
with Magic. `make extract` writes the array's netlist that the whole converter simulates, with the couplings
under 0.1 fF between two bottom plates moved to ground, and the whole converter's sign-off extracts the
comparator itself. The array's floor plan, shielding and the capacitance of every top are in
`doc/array_coupling.md`. The drawn array is 44,009 um² (`sar_array.area_um2`) and the comparator 5,877 um²
(`sar_comp.area_um2`). The comparator is drawn as mirror images about one axis, the main path on the left and
the secondary on the right, with each input pair ABBA with dummies; `make comp-pairs` prints the largest
difference between the couplings of the two sides of any matched pair in its extraction (0.048 fF).

![sar_array as drawn](doc/sar_array.png) ![sar_comp as drawn](doc/sar_comp.png)

Pins of `gist_sar`: vdda, vssa, dvdd, dvss, vref, vin, clk, rst_n, pd, dout0..dout7, dvalid. A code is on dout
while dvalid is high, one cycle after its conversion ends.

## Results

The datasheet (`doc/datasheet.md`) gives every figure of the specification with its limit, its value at each
corner, its source and its run, with plots of the model's DNL, INL and spectrum, the wake-up, power by block and
the drawn array. The figures below come from `signoff run -j 4 signoff/gist_sar.toml` and `signoff run -j 4
signoff/sar_array.toml` on this project's sources, run on 2026-12-25 on an 8-core machine. In every
whole-converter bench (convert, threshold, wake, power, pd, agree), in the model's block runs and in leg_track,
drivers_leak and drivers_seq the array is the extracted layout: Magic's extraction of the drawn array with its
couplings under 0.1 fF between two bottom plates moved to ground (`make extract`). The bootstrap, drivers,
comparator and bias are their schematics with estimated wire loads, and the controller runs through d_cosim
with its outputs 3.9 ns after the clock, the routed controller's figure at ss. The sign-off's table labels a
bench "on the schematic" as long as any of its blocks is a schematic, so those rows say so even where the array
is extracted. Rows not met are listed in `signoff/pending`.

| Row | Limit | Figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| function_tt, code error | within 1 LSB | 0 LSB | tt | convert | transistors, extracted array |
| code_error | within 1 LSB | 0, 0, 0.89 LSB | tt, ss, ff | convert | transistors, extracted array |
| code_error_mismatch | within 1 LSB, 5 samples | 0, 0.81, 0.89, 0, 0 LSB | tt | convert | transistors, extracted array |
| offset error (reported) | none | 0, 0, -0.11 LSB | tt, ss, ff | convert | transistors, extracted array |
| gain error (reported) | none | 0, 0, -0.001 % | tt, ss, ff | convert | transistors, extracted array |
| thresholds (the project's own) | within 0.25 LSB | 0.99, 0.90, 1.15 LSB, **not met** | tt, ss, ff | threshold | transistors, extracted array |
| wake | at most 2 us (stretch 1 us) | 0.570 us, the first code | tt, ss, ff | wake | transistors, extracted array |
| power | at most 250 uW | 80.1 uW | tt | power | transistors, extracted array |
| pd_current | at most 2 uA | 0.157 uA | ff | pd | transistors, extracted array |
| bias_startup | at most 1.5 us | 0.063, 0.071, 0.056 us | tt, ss, ff | startup | transistors |
| missing_codes, 200 samples | at least 95% | 100% at each corner | tt, ss, ff | model | model |
| missing_codes_plain (reported) | none | 100% at each corner | tt, ss, ff | model | model |
| sndr, lowest of 200 samples | at least 45 dB (stretch 47) | 47.21, 47.87, 47.13 dB | tt, ss, ff | model | model |
| model_agreement | within 1 LSB | 0 LSB | tt | agree | model and transistors |
| ctrl_bench, ctrl_reset | 0 | 0 failures, 0 unknown outputs | | ctrl_bench, ctrl_reset | logic |
| flow_setup, flow_hold, flow_routing | at least 0 ns, 0 ns; 0 | 0.000 ns, 0.235 ns; 0 | slow and fast, 5% derate | flow | routed controller |
| threshold_error of the array alone (the project's own) | within 0.25 LSB | 0.169, 0.205, 0.187 LSB | tt, ss, ff | array_threshold | Magic's extraction |
| sar_array drc, lvs, pex | pass | SIGNOFF PASS, 44,267 um² | | sar_array.toml | drawn |

The threshold row is open: the charge that `top` carries from one array to the other moves the later
thresholds, most at D5 after a 64 LSB residue (design notes, Array and Array layout; `doc/runs/r5_ctop_ff.md`).
The redundant search absorbs it, and the model finds no missing code in either search at any corner. Power at
tt by block: comparator 44.9 uW, drivers 8.6 uW from vdda and 13.6 uW from vref, bias 7.3, array reference 3.1
and supply 1.2, bootstrap 1.4. In power-down at ff the bootstrap draws 0.147 uA of the 0.157 uA. The model
(`doc/model.md`) takes its parameters from its own block runs at each corner; the comparator's trip point over
five seeds has a sigma of 2.4, 2.0 and 2.9 mV at tt, ss and ff with the output offset storage, and its noise is
an estimate from `.noise`.

The block benches, held to the architecture's budgets by rows of the project's own (same run):

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| comparator decision for 0.25 LSB (ns) | 0.72 | 1.33 | 0.50 | 8 |
| comparator strobe after the rising edge (ns) | 20.6 | 24.7 | 19.1 | about 20 |
| comparator noise, estimate from .noise (uV rms) | 480 | 403 | 551 | 600 |
| comparator capacitance on top (fF) | 2.09 | 2.12 | 2.10 | 2.8 |
| comparator trip point, five samples (mV) | 0.2, -0.7, -0.7, -3.1, 1.7 | | | within 30 |
| bootstrap Ron at 1.2 V (ohm) | 69.3 | 70.1 | 74.8 | |
| largest thin-oxide stress (V) | 2.10 | 1.97 | 2.23 | 1.98, not met |
| bottom-plate error at the sampling instant (LSB) | 0.0094 | 0.0100 | 0.0105 | 0.25 |
| driver leakage in power-down (uA) | 0.0003 | 0.0002 | 0.0028 | 0.5 |
| top-switch sequence, smallest gap (ps) / time (ns) | 272 / 1.85 | 475 / 2.67 | 187 / 1.37 | 150 / 3 |

The corner crossings (ss at 85 C, ff at 1.62 V and 85 C, and the passives against the transistors) were run once
outside the sign-off, on the schematic array, and are in `doc/runs/crossings.md`: every block row holds there but
the bootstrap's stress at ff with resistors and capacitors high (2.24 V); the whole converter gives every code
right at ss and 85 C, with its thresholds spread by 0.75 LSB, and fails at ff,
1.62 V and 85 C (code error 3.73 LSB), where the off lvt junction switches leak; both are open in
`signoff/pending`.

### Sign-off time

The sign-off's CPU (user plus system time of `signoff run -j 4`, every configuration in `signoff/`), measured on
the same 8-core machine on 2026-12-25, one run after the other:

| Sources | Configurations | CPU | Wall |
|---|---|---|---|
| 7e4c697 (whole converter on the schematic array, no threshold bench, no drawn array) | gist_sar | 4,758 s (79.3 min) | 1,214 s |
| 61f0e09 (extracted array, threshold bench, the array's own sign-off) | gist_sar, sar_array | 2,182 s (36.4 min) | 614 s |
| these sources (with the model, the agreement run, the flow and three planted faults) | gist_sar, sar_array | 5,615 s (93.6 min) | 1,893 s |

gist_sar took 5,543 s of CPU (1,867 s wall) and sar_array 72 s (26 s wall). The new parts are the flow (about
16 CPU-minutes, most of it the detailed router, `doc/runs/flow.md`), the model bench at three corners (about 3.5
CPU-minutes a corner, half of it the comparator's trip point over five seeds), the planted comparator fault,
which runs the model bench again at every corner, and the agreement run (one convert run at tt beside the
model). That is under the ceiling of 120 CPU-minutes. The whole `.ci/run` on a clean clone of 3b2c3e7
(packages, builds, pytest, the controller's benches and both sign-offs, with the sign-off's default of every
core) took 1,367 s of wall time and 6,167 s (103 min) of CPU on the same machine, and ended green with gist_sar
SIGNOFF OPEN (only boot_stress and thresholds failed, both pending) and sar_array SIGNOFF PASS. On two cores of
this machine's speed that CI run needs about 52 minutes, inside CI's 120. A machine with two cores that is
three times slower would need about 2.6 hours, which does not fit; the flow (16 CPU-minutes) and the model
with its planted fault (about 21) would have to shrink first.

The whole converter simulates 508 MOSFETs (68 in the extracted array, whose switches are drawn as fingers of at
most 4 um, 13 bias, 15 bootstrap, 48 comparator, 364 drivers) and the array's 324 MIM units (64 of them
dummies); the tt convert run of this sign-off simulated 4.55 us in 170 s of analysis time, about 37 s per
simulated microsecond, with other runs beside it on the machine. The earlier cut of the whole-converter benches comes from three settings, each checked against the
residue and threshold benches before it was taken (`doc/runs/residue_settings_ss.md`): KLU and a 1 ns step
limit in the whole-converter decks, `set xtrtol=7` in their control sections (ngspice otherwise lowers its
truncation-error factor to 1 for the whole circuit because of the bridges), and the bottom-plate couplings
under 0.1 fF moved to ground; the wake run also stops 4 codes after release.

## Getting started

The project needs ngspice 45 with its Verilator bridge (`ngspice vlnggen`), Verilator, Icarus Verilog, Magic,
Netgen and KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with pytest,
gdstk and NumPy, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list (`signoff/pending`), which `.ci/run` prints.

```
make convert   # builds the controller and the array and runs the whole converter at tt on the nine code-centre inputs
make test      # pytest, the controller bench and reset test, and signoff run on each configuration in signoff/
```

`make test` is the project's test command and what `.ci/run` runs after building from source. Its sign-off runs
take about 94 CPU-minutes (Results, Sign-off time).

`make convert` prints the figures of the typical run and of five mismatch samples, and then one line a
conversion of the typical run (`input 8: 153.50 LSB gives code 153 ...`), the re-checks of every conversion and
the fitted figures. The same lines of each mismatch sample are in
`build/signoff/gist_sar.sim.convert/spec/convert/tt_sample_N/post.log`.

Other targets: `make gds` (the drawn array), `make extract` (its extraction, both netlists in build/extracted), `make array-png` (its picture in `doc/sar_array.png`), `make
comp-gds`, `make comp-png` and `make comp-pairs` (the drawn comparator, its picture in `doc/sar_comp.png`, and
the coupling mismatch of its matched pairs), `make
threshold` (every decision's threshold and the transitions at tt), `make tables` (gm/ID, Ron and delay tables into build/tables),
`make netlists` (regenerates the typed-out netlists), `make ctrl-bench`, `make ctrl-reset`, `make ctrl-smoke`,
`make residue` (the residue on `top` at every strobe at ss, recorded in `doc/runs/residue_ss.txt`), and `make
wake`, `make power`, `make pd` for single whole-converter runs. Targets that run ngspice directly put the kit's
`.spiceinit` beside the deck. The model has `make model` and `make agree` (one run each at tt), `make r5` and
`make mismatch-sweep` (records in `doc/runs/`, made with one comparator node moving between the arrays and not
run since the top side changed), and `make datasheet-plots`, which needs matplotlib
(`python3 -m pip install matplotlib`, not needed by CI) and writes `doc/plots/`. `make flow` runs the controller
through the OpenROAD flow.

## Verification

| Bench | What it prints |
|---|---|
| convert | the nine codes, re-checks per conversion, code_error_lsb, offset_lsb, gain_error_pct |
| threshold | two runs of nine conversions: every decision's threshold error against its node from the residue on `tm` (against `ref`) or `ts` (against `refs`) at each strobe, with each step's own attenuation; thr_spread_lsb is the largest departure from the common offset; transition_error_lsb the same for the transitions at the multiples of 16 LSB and at 8, 127, 128, 129 and 248 LSB, each read at the last decision that tests its node in a code-centre conversion (a wrong code there fails it) |
| wake | wake_us from power-down release (bias nodes at their power-down levels) to the first code that stays within 1 LSB |
| power | power_uw and each block's share, over four conversions of a full-scale 0.45 MHz sine |
| pd | idd_ua in power-down with the clock running, after code 255 and after code 0, per block |
| startup | settle_us, tail_ua and bias_ua of the bias loaded by the preamp |
| comp_decide, comp_noise, comp_offset | decision and strobe time, kickback, noise (an estimate from .noise), capacitance on each top, trip point of each path |
| boot_ron, leg_track | switch resistance and device stress, bottom-plate error at the sampling instant |
| drivers_leak, drivers_seq | driver leakage in power-down, top-switch sequence gaps and time |
| array_threshold (`signoff/sar_array.toml`) | the array alone on its extracted netlist, driven through 100 ohm legs: worst threshold error of D1 to D12 |
| comp_noise (`signoff/sar_comp.toml`) | the comparator alone on its extracted netlist: capacitance on each top input |
| ctrl_bench, ctrl_reset | controller failures against the search model, unknown outputs after reset |
| model | the parameters it took from its own block runs at the corner, then nmc_yield_pct and nmc_yield_plain_pct over 200 mismatch samples and the lowest sndr_db (`doc/model.md`) |
| agree | the convert and threshold decks on the extracted array at tt beside the model at the same inputs, code_diff_max and transition_diff_max |
| flow | the controller through the stock OpenROAD flow: setup_slack_ns, hold_slack_ns, route_violations (`doc/runs/flow.md`) |

Runs recorded outside sign-off are in `doc/runs/`, each with the command that made it: the corner crossings
(`crossings.md`), the D12 strobe sweep at ss (`r2_strobe_sweep_ss.md`), power-down in cycle 14 at ss
(`r7_pd_cycle14_ss.md`), the faster transient settings checked against the old ones
(`residue_settings_ss.md`), the model's mismatch sweep (`mismatch_sweep_tt.txt`) and the Ctop sweep of design
review R5 beside the whole converter at ff (`r5_ctop_ff.md`), and the leakage of each top over its longest
hold at every locked corner (`top_leak.md`). The design review and its tests are in `doc/design_review.rst`, and the failures met
while designing in `doc/design_notes.md`.
