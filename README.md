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
controller through d_cosim), from `signoff sim signoff/gist_sar.toml BENCH --corner C` runs of 2026-12-24. No
figure comes from an extracted layout yet, and the model is not built yet. Rows not met or not built are listed
in `signoff/pending`.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| function_tt, code error | within 1 LSB | 0 LSB | tt | convert |
| code_error | within 1 LSB | RESULT_CODE_ERROR | ss, ff | convert |
| code_error_mismatch | within 1 LSB, 5 samples | 6.01 LSB worst (0, 0, 0.81, 1.17, 6.01) | tt | convert, samples 1 to 5 |
| offset error (reported) | none | +2 LSB | tt | convert |
| gain error (reported) | none | 0 % | tt | convert |
| wake | at most 2 us | 0.56 us (first code) | tt, ff | wake |
| power | at most 250 uW | 68.7 uW | tt | power |
| pd_current | at most 2 uA | 0.156 uA | ff | pd |
| bias_startup | at most 1.5 us | 0.065, 0.087, 0.057 us | tt, ss, ff | startup |

Re-checks that the toggle started, per conversion of the tt convert run (inputs 128.5, 25.5, 230.5, 51.5,
204.5, 179.5, 76.5, 153.5 and 102.5 LSB): 1, 2, 3, 3, 2, 4, 3, 3, 4. Power at tt by block: comparator
44.8 uW, bias 7.3, drivers 5.3 from vdda and 6.8 from vref, array reference 3.0, bootstrap 1.4.

The converter has 462 MOSFETs (28 array, 13 bias, 15 bootstrap, 42 comparator, 364 drivers), 261 MIM
capacitors in the array and a few in the blocks. The first tt convert run simulated 4.55 us in 371 s of one core,
about 81 s per simulated microsecond. A whole `signoff run signoff/gist_sar.toml` on 8 cores took SIGNOFF_TIME.

## Getting started

The project needs ngspice 45 with its Verilator bridge (`ngspice vlnggen`), Verilator, Icarus Verilog, Python 3
with pytest, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`. Only a `signoff run` whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

```
make convert   # builds the controller and runs the whole converter at tt on the nine code-centre inputs
make test      # pytest, the controller bench and reset test, and signoff run on each configuration in signoff/
```

`make convert` prints one line a conversion (`input 8: 153.50 LSB gives code 155 ...`), the re-checks of every
conversion and the fitted figures. The codes sit 2 LSB above the ideal at tt because of the comparator's and the
switches' offset, which the best-fit line removes.

Other targets: `make tables` (gm/ID, Ron and delay tables into build/tables), `make netlists` (regenerates the
typed-out netlists), `make ctrl-bench`, `make ctrl-reset`, `make ctrl-smoke`, and `make wake`, `make power`,
`make pd` for single whole-converter runs.

## Verification

| Bench | What it prints |
|---|---|
| convert | the nine codes, re-checks per conversion, code_error_lsb, offset_lsb, gain_error_pct |
| wake | wake_us from power-down release (bias nodes at their power-down levels) to the first code that stays within 1 LSB |
| power | power_uw and each block's share, over four conversions of a full-scale 0.45 MHz sine |
| pd | idd_ua in power-down with the clock running, after code 255 and after code 0, per block |
| startup | settle_us, tail_ua and bias_ua of the bias loaded by the preamp |
| comp_decide, comp_noise | decision time and strobe time, noise (an estimate from .noise), input capacitance |
| boot_ron, leg_track | switch resistance and device stress, bottom-plate error at the sampling instant |
| drivers_leak, drivers_seq | driver leakage in power-down, top-switch sequence gaps and time |
| ctrl_bench, ctrl_reset | controller failures against the search model, unknown outputs after reset |

Runs recorded outside sign-off are in `doc/runs/`, each with the command that made it. The design review and
its tests are in `doc/design_review.rst`, and the failures met while designing in `doc/design_notes.md`.
