# gist-sar

gist-sar is an 8-bit, 2 MS/s single-ended SAR ADC hard macro on SKY130 for the I or Q baseband of a
duty-cycled radio receiver. It converts 0 to 1.2 V (the reference) in 16 cycles of a 32 MHz clock, sleeps in
power-down between packets and gives good codes well within 2 us of waking. The capacitor DAC is a dual
junction-splitting array: each decision joins one more section to its half's top instead of recharging the
array, and a secondary half re-checks the early decisions with twice the capacitance that made them (Lee and Park,
"Capacitor Array Structure and Switching Control Scheme to Reduce Capacitor Mismatch Effects for SAR
Analog-to-Digital Converters", Sections II and III).

## Block diagram

```
 vin ─[sar_bootstrap]─ vbus, vg ─┐                       vref (1.2 V), vcm (the tops' reset level, from sar_bias)
                                 ▼                          │
 lvl[56:0] ─▶ [sar_drivers] ─▶ 57 bottom plates ─▶ [sar_array]  main M1..M7 ─── tm ──┬─────────▶ [sar_comp] ─ q ─▶ sar_ctrl
 trk rst jm js ─▶            ─▶ junction, reset,               secondary S1..S6 ─ ts ─┼─────────▶  main and
 stm sts                        join gates                     join (D13) tm─top─ts ┘            secondary
                                                               ref, refs sample caps ─ ref, refs ▶ preamps
                                                                                   [sar_bias] ─ vbn ─▶ ▲ clk cen rst stm_b sts_b
 sar_ctrl (SystemVerilog, in ngspice through d_cosim): clk rst_n pd q ─▶ lvl trk rst jm js stm sts tref cen pda dout[7:0] dvalid
```

| Block | File | What it is |
|---|---|---|
| sar_bootstrap | `spice/sar_bootstrap.spice` | Bootstrapped thin-oxide NMOS switch, bulk on vbus, vbus parked at vssa outside tracking |
| sar_array | `spice/sar_array.spice` (from `tools/gen_array.py`), layout from `tools/draw_array.py` | 256 cap_mim_m3_1 units in sections M1..M7 and S1..S6, the `ref` and `refs` sample caps, lvt top-side switches, the D13 join, drawn common-centroid with a dummy ring |
| sar_drivers | `spice/sar_drivers.spice` (from `tools/gen_drivers.py`) | 57 bottom-plate drivers of 5 devices, shared break-before-make, comparator path select, D13 join sequencer, and the tops' reset bus (vref in the first tracking cycle, vcm for the rest of tracking, floating on its own decap while converting) |
| sar_comp | `spice/sar_comp.spice`, layout from `tools/draw_comp.py` | Two NMOS preamps of two stages with lvt input pairs, one on `tm` against `ref` and one on `ts` against `refs`, each storing (while `rst` is high) its first stage's offset on the second stage's gates and its second stage's on the gates of its own input pair of one StrongARM latch, path select in the pairs' drains, output latch, RC strobe delay gated by `cen` |
| sar_bias | `spice/sar_bias.spice` | Beta multiplier with a res_high_po resistor, start-up and power-down, and `vcm`, one lvt source-gate drop above ground on 30 pF, the level that the tops and both references sample |
| sar_ctrl | `rtl/sar_ctrl.sv` | Redundant search, sampling instant, top-switch sequence and reset level (`tref`), parking of the sections before they are placed, power-down synchroniser |
| gist_sar | `spice/gist_sar.spice` (from `tools/gen_top.py`) | Analog top with estimated wire loads outside the array and the controller through d_cosim |
| model | `model/` (`doc/model.md`) | Charge model of the array and both searches, with parameters from block runs at each corner |
| flow | `flow/` (`doc/runs/flow.md`) | The controller through the stock OpenROAD flow on sky130_fd_sc_hd |

The array and the comparator are drawn. `make gds` writes `build/gds/sar_array.gds` and `make comp-gds`
`build/gds/sar_comp.gds`; their own sign-offs (`signoff/sar_array.toml`, `signoff/sar_comp.toml`) extract them
with Magic. `make extract` writes the array's netlist that the whole converter simulates, with the couplings
under 0.1 fF between two bottom plates moved to ground, and the whole converter's sign-off extracts the
comparator itself. The array's floor plan, shielding and the capacitance of every top are in
`doc/array_coupling.md`. The drawn array is 47,050 um² (`sar_array.area_um2`) and the comparator 6,361 um²
(`sar_comp.area_um2`). The comparator is drawn as mirror images about one axis, each matched pair's two sides on
either side of it, the main path nearer the axis and the secondary outside it, with dummies at the ends of every
matched strip; `make comp-pairs` prints the largest difference between the couplings of the two sides of any
matched pair in its extraction (0.008 fF).

![sar_array as drawn](doc/sar_array.png) ![sar_comp as drawn](doc/sar_comp.png)

Pins of `gist_sar`: vdda, vssa, dvdd, dvss, vref, vin, clk, rst_n, pd, dout0..dout7, dvalid. A code is on dout
while dvalid is high, one cycle after its conversion ends.

## Results

The datasheet (`doc/datasheet.md`) gives every figure of the specification with its limit, its value at each
corner, its source and its run, with plots of the model's DNL, INL and spectrum, the wake-up, power by block and
the drawn blocks. The figures below come from the sign-off runs of the clean-clone `.ci/run` of fde0594 on
2026-12-26, on an 8-core machine, at the four locked corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V,
85 C) and ff_low (ff transistors, 1.62 V, 85 C). In every whole-converter bench (convert, threshold, wake,
power, pd, agree), in the model's block runs and in leg_track, drivers_leak and drivers_seq the array is the
extracted layout: Magic's extraction of the drawn array with its couplings under 0.1 fF between two bottom plates
moved to ground (`make extract`). The comparator is drawn and passes its own sign-off, but the whole converter
still simulates its schematic (`signoff/pending`), as it does the bootstrap, drivers and bias, with estimated
wire loads; the controller runs through d_cosim with its outputs 3.9 ns after the clock, the routed
controller's figure at ss. The sign-off's table labels a bench "on the schematic" as long as any of its blocks is
a schematic. Rows not met are listed in `signoff/pending`.

| Row | Limit | Figure (tt, ss, ff, ff_low) | Bench | Source |
|---|---|---|---|---|
| function_tt, code error | within 1 LSB | 0 LSB at tt | convert | transistors, extracted array |
| code_error | within 1 LSB | 0, 0, 0, 0 LSB | convert | transistors, extracted array |
| code_error_mismatch | within 1 LSB, 5 samples at tt | 0 LSB in every sample | convert | transistors, extracted array |
| offset and gain error (reported) | none | 0 LSB and 0% at every corner | convert | transistors, extracted array |
| thresholds (the project's own) | within 0.25 LSB | 0.168, 0.113, 0.215, 0.179 LSB | threshold | transistors, extracted array |
| transitions (the project's own) | within 0.5 LSB | 0.191, 0.175, 0.211, 0.223 LSB | threshold | transistors, extracted array |
| low_codes, codes 10 to 16 and 26 to 32 (the project's own) | none missing | none at every corner | low_codes | transistors, extracted array |
| wake | at most 2 us (stretch 1 us) | 0.569 us at 128.5 LSB, the first code, at every corner (datasheet, Wake-up: at ff_low the stretch is not met for inputs just under 16 and 32 LSB) | wake | transistors, extracted array |
| power | at most 250 uW | 169.2 uW at tt | power | transistors, extracted array |
| pd_current | at most 2 uA | 0.163 uA at ff | pd | transistors, extracted array |
| bias_startup | at most 1.5 us | 0.115, 0.119, 0.105, 0.102 us | startup | transistors |
| missing_codes, 200 samples | at least 95% | 100% at every corner | model | model |
| missing_codes_plain (reported) | none | 100% at every corner | model | model |
| sndr, lowest of 200 samples | at least 45 dB (stretch 47) | 47.83, 48.31, 47.88, 47.95 dB | model | model |
| model_agreement | within 1 LSB | 0 LSB at tt | agree | model and transistors |
| model_transitions (the project's own) | within 0.25 LSB | **0.255 LSB** at tt, at transition 248 | agree | model and transistors |
| ctrl_bench, ctrl_reset | 0 | 0 failures, 0 unknown outputs | ctrl_bench, ctrl_reset | logic |
| flow_setup, flow_hold, flow_routing | at least 0 ns, 0 ns; 0 | 0.069 ns, 0.254 ns; 0 (slow and fast, 5% derate) | flow | routed controller |
| threshold_error of the array alone (the project's own) | within 0.25 LSB | 0.136, 0.101, 0.172, 0.138 LSB | array_threshold | Magic's extraction |
| comp_input_cap of the comparator alone (the project's own) | at most 2.8 fF | 2.43, 2.43, 2.48, 2.50 fF | comp_noise | Magic's extraction |
| sar_array, sar_comp drc, lvs, pex | pass | SIGNOFF PASS for both, 47,050 and 6,361 um² | sar_array.toml, sar_comp.toml | drawn |

The tops and both references sample vcm, a level one lvt source-gate drop above ground that sar_bias makes
(0.95 V at tt, 1.03 V at ss, 0.87 V at ff, 0.84 V at ff_low), so the top switches block at ff and 1.62 V: each
top moves by at most 0.033 LSB over its longest hold at every corner (`doc/runs/top_leak.md`), and no code of
the low_codes run is missing at any corner. Power at tt by block: comparator 104.6 uW (two preamps of two stages
each), drivers 8.5 uW from vdda and 38.9 uW from vref (the plates, and the tops' reset in each first tracking cycle
through the reset bus), bias 14.5 (with vcm's two current copies), array 1.3, bootstrap 1.4. The model (`doc/model.md`) takes its parameters from its own block runs at each corner, including the trip
point of each comparator path over five seeds, and its noise is an estimate from `.noise`.

The block benches, held to the architecture's budgets by rows of the project's own (same run, comparator
schematic):

| Figure | tt | ss | ff | ff_low | Budget |
|---|---|---|---|---|---|
| comparator decision for 0.25 LSB (ns) | 0.97 | 1.37 | 0.80 | 0.92 | 8 |
| comparator strobe after the rising edge (ns) | 18.2 | 20.5 | 17.3 | 17.8 | about 20 |
| comparator noise of one preamp, estimate from .noise (uV rms) | 307 | 238 | 372 | 383 | 600 |
| comparator capacitance on each top (fF) | 1.92 | 1.92 | 1.97 | 2.00 | 2.8 |
| comparator trip point, larger path, five samples at tt (mV) | 0.80, -0.40, 0.20, 0.20, -0.40 | | | | within 30 |
| largest thin-oxide stress of the bootstrap's main switch and vbus legs (V) | 2.09 | 1.96 | 2.22 | 1.93 | 1.98, not met at tt and ff |
| bottom-plate error at the sampling instant (LSB) | 0.046 | 0.038 | 0.060 | 0.062 | 0.25 |
| driver leakage in power-down (uA) | 0.0002 | 0.0002 | 0.0026 | 0.0027 | 0.5 |
| path select and D13 join, smallest gap (ps) / time (ns) | 1033 / 1.53 | 1480 / 2.25 | 770 / 1.14 | 1169 / 1.66 | 150 / 3 |

The stress row scans only the bootstrap's main switch and its vbus legs. Devices elsewhere also pass 1.98 V in
sub-nanosecond transients on every conversion or wake-up, at tt and at ff: in the drivers' sts delay chain, at
the bias start-up device and at the array's junction switches (seen on the sources before the tops moved to
vcm, and not scanned since). They are not in the row's figure.

On the drawn comparator (`signoff sim` with its layout key, run of 2026-12-26) the strobe is 19.7, 23.1, 18.4
and 19.1 ns and the decision 2.0, 2.9, 1.5 and 2.0 ns at tt, ss, ff and ff_low, which sets the routed
controller's latest q at 26.1 ns.

The corner crossings were run once outside the sign-off and are in `doc/runs/crossings.md`. With one
comparator input for each array the whole converter at ss and 85 C gives every code right, with thresholds
spread by 0.155 LSB and transitions by 0.200 LSB. The block rows at the crossings (run before the top side
changed) all hold but the bootstrap's stress at ff with resistors and capacitors high (2.24 V), which is open in
`signoff/pending`.

### Sign-off time

The whole `.ci/run` on a clean clone of 435eec6 (packages, builds, pytest, the controller's benches and the three
sign-offs, with the sign-off's default of every core), on this 8-core machine on 2026-12-26 with nothing else
running, took 2,370 s of wall time and 12,527 s of CPU (user plus system, `/usr/bin/time -v`), 208.8
CPU-minutes. That is far over the ceiling of 120 CPU-minutes: on a machine with two cores of this speed CI would
take about 105 minutes, close to CI's 120, and on a slower one it would not fit (`signoff/pending`,
ci_cpu). gist_sar's spec took 1,434 s of wall time and its three planted faults 784 s; sar_array and sar_comp
took about two minutes together. The runs of 678c239 and e62ba70, on the same benches, took 230.2 and 219.2
CPU-minutes, so the figure moves by about 10% from run to run. The run of 776aa51 on 2026-12-25, before the
low_codes bench, vcm and the re-check deck, took 7,671 s of CPU.

CPU of the benches in that run, from ngspice's analysis time of each run and the flow's own count:

| Bench | Runs | CPU (min) |
|---|---|---|
| convert | tt, five mismatch samples, ss, ff, ff_low | 29.6 |
| threshold | two transients at each of four corners | 20.2 |
| low_codes | four corners | 16.2 |
| flow | one | 9.0 |
| agree | convert and threshold decks at tt, beside the model | 8.8 for the transistor runs |
| wake | four corners | 5.7 |
| power, pd | tt, ff | 3.1 |
| model | four corners, and once more at tt for the planted comparator fault | no count kept |

The rest went to the block benches, the drawn blocks' DRC, LVS and extraction, the builds, pytest and the
sign-off's own work. The cuts to come are the whole-converter runs (convert, threshold and low_codes, each
transient of 4.55 us or more) and the model's block runs, which every corner repeats.

The whole converter simulates 92 MOSFETs in the extracted array (its switches are drawn as fingers of at most
4 um), 39 in the bias (18 of them vcm's decap), 15 in the bootstrap, the comparator's 131 devices and the drivers'
376, and the array's 324 MIM units (64 of them dummies); the tt convert run of the clean-clone CI of 435eec6
simulated 4.55 us in 188 s of analysis time, about 41 s per simulated microsecond, with other runs beside it on
the machine. The earlier cut of the whole-converter benches comes from three settings, each checked against the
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

`make test` is the project's test command and what `.ci/run` runs after building from source. The whole
`.ci/run` takes about 210 CPU-minutes and 40 minutes on 8 cores (Results, Sign-off time).

`make convert` prints the figures of the typical run and of five mismatch samples, and then one line a
conversion of the typical run (`input 8: 153.50 LSB gives code 153 ...`), the re-checks of every conversion and
the fitted figures. The same lines of each mismatch sample are in
`build/signoff/gist_sar.sim.convert/spec/convert/tt_sample_N/post.log`.

Other targets: `make gds` (the drawn array), `make extract` (its extraction, both netlists in build/extracted), `make array-png` (its picture in `doc/sar_array.png`), `make
comp-gds`, `make comp-png` and `make comp-pairs` (the drawn comparator, its picture in `doc/sar_comp.png`, and
the coupling mismatch of its matched pairs), `make
low-codes` (codes 10 to 16 and 26 to 32 at ff_low), `make
threshold` (every decision's threshold and the transitions at tt), `make tables` (gm/ID, Ron and delay tables into build/tables),
`make netlists` (regenerates the typed-out netlists), `make ctrl-bench`, `make ctrl-reset`, `make ctrl-smoke`,
`make residue` (the residue on `top` at every strobe at ss, recorded in `doc/runs/residue_ss.txt` with one
comparator node moving between the arrays; its deck still reads `top` and was not brought over to the new top
side), and `make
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
| low_codes | the code of every code centre from 10.5 to 16.5 LSB and from 26.5 to 32.5 LSB, the codes that none of them gave, missing_codes and wrong_codes |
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
review R5 beside the whole converter at ff (`r5_ctop_ff.md`), the leakage of each top over its longest hold at
every locked corner (`top_leak.md`), and the model against the transistors at ff_low (`agree_ff_low.txt`).
All of them but the last two and the first section of `crossings.md` were made with one comparator node moving
between the arrays and have not been run again. The design review and its tests are in `doc/design_review.rst`, and the failures met
while designing in `doc/design_notes.md`.
