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
 lvl[56:0] ─▶ [sar_drivers] ─▶ 57 bottom plates ─▶ [sar_array]  main M1..M7 ─ stm ─┐
 trk rst jm js ─▶            ─▶ top-switch gates ─▶            secondary S1..S6 ─ sts ┼─ top ─▶ [sar_comp] ─ q ─▶ sar_ctrl
 stm sts nrst                                                  ref sample cap ───────── ref ─▶    ▲ vbn, clk, cen, pda
                                                                                   [sar_bias] ─ vbn ┘ ◀─ pda
 sar_ctrl (SystemVerilog, in ngspice through d_cosim): clk rst_n pd q ─▶ lvl trk rst jm js stm sts nrst cen pda dout[7:0] dvalid
```

| Block | File | What it is |
|---|---|---|
| sar_bootstrap | `spice/sar_bootstrap.spice` | Bootstrapped thin-oxide NMOS switch, bulk on vbus, vbus parked at vssa outside tracking |
| sar_array | `spice/sar_array.spice` (from `tools/gen_array.py`) | 256 cap_mim_m3_1 units in sections M1..M7 and S1..S6, the `ref` sample cap, lvt top-side switches |
| sar_drivers | `spice/sar_drivers.spice` (from `tools/gen_drivers.py`) | 57 bottom-plate drivers of 5 devices, shared break-before-make, top-switch sequencer |
| sar_comp | `spice/sar_comp.spice` | NMOS preamp, StrongARM latch, output latch, RC strobe delay gated by `cen` |
| sar_bias | `spice/sar_bias.spice` | Beta multiplier with a res_high_po resistor, start-up and power-down |
| sar_ctrl | `rtl/sar_ctrl.sv` | Redundant search, sampling instant, top-switch sequence, power-down synchroniser |
| gist_sar | `spice/gist_sar.spice` (from `tools/gen_top.py`) | Analog top with estimated wire loads and the controller through d_cosim |

Pins of `gist_sar`: vdda, vssa, dvdd, dvss, vref, vin, clk, rst_n, pd, dout0..dout7, dvalid. A code is on dout
while dvalid is high, one cycle after its conversion ends.

## Results

Every figure below comes from the schematic (transistor-level blocks with estimated wire loads and the
controller through d_cosim), from the `signoff run signoff/gist_sar.toml` that `.ci/run` made on a clean clone on
2026-12-24. No figure comes from an extracted layout yet, and the model is not built yet. Rows not met or not
built are listed in `signoff/pending`. The corner crossings (ss at 85 C, ff at 1.62 V and 85 C, passives
against transistors) have not been run yet.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| function_tt, code error | within 1 LSB | 0 LSB | tt | convert |
| code_error | within 1 LSB | 0 LSB at each corner | tt, ss, ff | convert |
| code_error_mismatch | within 1 LSB, 5 samples | 0 LSB in every sample | tt | convert |
| offset error (reported) | none | 0 LSB; -2 to +4 LSB over the samples | tt, ss, ff | convert |
| gain error (reported) | none | 0 % | tt, ss, ff | convert |
| wake | at most 2 us (stretch 1 us) | 0.56 us, the first code | tt, ss, ff | wake |
| power | at most 250 uW | 69.1 uW | tt | power |
| pd_current | at most 2 uA | 0.157 uA | ff | pd |
| bias_startup | at most 1.5 us | 0.063, 0.071, 0.056 us | tt, ss, ff | startup |
| missing codes, SNDR, model agreement | | not built yet | | model |

All nine inputs (128.5, 25.5, 230.5, 51.5, 204.5, 179.5, 76.5, 153.5 and 102.5 LSB) give their ideal codes at tt,
ss and ff. The re-checks that the toggle started were 1, 2, 2, 2, 2, 3, 3, 3 and 3 per conversion at each
corner. Power at tt by block: comparator 44.7 uW, bias 7.3, drivers 5.3 from vdda and 6.7 from vref, array
reference 3.0 and supply 0.6, bootstrap 1.4. In power-down at ff the bootstrap draws 0.147 uA of the 0.157 uA.

The block benches, held to the architecture's budgets by rows of the project's own:

| Figure | tt | ss | ff | Budget |
|---|---|---|---|---|
| comparator decision for 0.25 LSB (ns) | 0.67 | 1.19 | 0.47 | 8 |
| comparator strobe after the rising edge (ns) | 20.6 | 24.7 | 19.1 | about 20 |
| comparator noise, estimate from .noise (uV rms) | 481 | 403 | 552 | 600 |
| comparator capacitance on top (fF) | 2.09 | 2.12 | 2.10 | 2.8 |
| comparator trip point, five samples (mV) | -10.2, -5.4, 18.0, -8.4, 1.2 | | | within 30 |
| bootstrap Ron at 1.2 V (ohm) | 69.3 | 70.1 | 74.8 | |
| largest thin-oxide stress (V) | 2.05 | 1.92 | 2.18 | 1.98, not met |
| bottom-plate error at the sampling instant (LSB) | 0.039 | 0.037 | 0.043 | 0.25 |
| driver leakage in power-down (uA) | 0.0003 | 0.0002 | 0.0028 | 0.5 |
| top-switch sequence, smallest gap (ps) / time (ns) | 295 / 1.59 | 378 / 2.37 | 198 / 1.15 | 150 / 3 |

The converter has 479 MOSFETs (43 array, 13 bias, 15 bootstrap, 44 comparator, 364 drivers) and 260 MIM
capacitors in the array. The first tt convert run (reltol 1e-3, an earlier comparator and array) simulated
4.55 us in 371 s of one core, about 81 s per simulated microsecond. At reltol 1e-4, which the latch needs, the tt
convert run of the sign-off took 617 s, about 136 s per microsecond with all 8 cores busy. The whole
`.ci/run` took 21 min 45 s on 8 cores, almost all of it the sign-off run.

## Getting started

The project needs ngspice 45 with its Verilator bridge (`ngspice vlnggen`), Verilator, Icarus Verilog, Python 3
with pytest, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`. Only a `signoff run` whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

```
make convert   # builds the controller and runs the whole converter at tt on the nine code-centre inputs
make test      # pytest, the controller bench and reset test, and signoff run on each configuration in signoff/
```

`make convert` prints one line a conversion (`input 8: 153.50 LSB gives code 153 ...`), the re-checks of every
conversion and the fitted figures, for the typical run and five mismatch samples.

Other targets: `make tables` (gm/ID, Ron and delay tables into build/tables), `make netlists` (regenerates the
typed-out netlists), `make ctrl-bench`, `make ctrl-reset`, `make ctrl-smoke`, `make residue` (the residue on `top` at every strobe at ss, recorded in
`doc/runs/residue_ss.txt`), and `make wake`, `make power`,
`make pd` for single whole-converter runs.

## Verification

| Bench | What it prints |
|---|---|
| convert | the nine codes, re-checks per conversion, code_error_lsb, offset_lsb, gain_error_pct |
| wake | wake_us from power-down release (bias nodes at their power-down levels) to the first code that stays within 1 LSB |
| power | power_uw and each block's share, over four conversions of a full-scale 0.45 MHz sine |
| pd | idd_ua in power-down with the clock running, after code 255 and after code 0, per block |
| startup | settle_us, tail_ua and bias_ua of the bias loaded by the preamp |
| comp_decide, comp_noise, comp_offset | decision and strobe time, kickback, noise (an estimate from .noise), input capacitance, trip point |
| boot_ron, leg_track | switch resistance and device stress, bottom-plate error at the sampling instant |
| drivers_leak, drivers_seq | driver leakage in power-down, top-switch sequence gaps and time |
| ctrl_bench, ctrl_reset | controller failures against the search model, unknown outputs after reset |

Runs recorded outside sign-off are in `doc/runs/`, each with the command that made it. The design review and
its tests are in `doc/design_review.rst`, and the failures met while designing in `doc/design_notes.md`.
