# gist-sar datasheet

gist-sar is an 8-bit, 2 MS/s single-ended SAR ADC hard macro in SKY130 for the I or Q baseband of a
duty-cycled receiver. It converts 0 to 1.2 V (the reference) in 16 cycles of a 32 MHz clock and sleeps in
power-down between packets. The capacitor DAC is a dual junction-splitting array of 256 cap_mim_m3_1 units: each
decision joins one more section to its half's top, and a secondary half re-checks the early decisions with
twice the capacitance that made them (Lee and Park, "Capacitor Array Structure and Switching Control Scheme to
Reduce Capacitor Mismatch Effects for SAR Analog-to-Digital Converters", Sections II and III). Each half's top
drives its own two-stage preamplifier with offset storage after each stage, both feed one StrongARM latch, and
the two tops join only for the last decision. The tops sample vcm, a level that follows the threshold of the
top switches, so that they hold their charge at every legal supply and temperature. The conversion controller is synthesised logic.

Every figure below names its source: the model of errors and noise (`doc/model.md`), the transistors with the
analog blocks as schematics, or the extracted layout. In every whole-converter figure the array is Magic's
extraction of the drawn array, and the bootstrap, drivers, comparator and bias are schematics with estimated
wire loads; the comparator is drawn and extracted in its own sign-off but not yet in these runs. Unless a row
says otherwise the figures come from the sign-off runs of the clean-clone `.ci/run` of fde0594 on 2026-12-26.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply 1.62 to 1.98 V and ground |
| dvdd, dvss | supply | logic supply 1.8 V (the controller's output cells) and logic ground |
| vref | input | 1.2 V reference; sets the 0 to 1.2 V input range. The tops' reset level, vcm, is made inside (0.84 to 1.03 V over the corners) |
| vin | input | analog input, sampled on the bottom plates during cycles 0 to 2 |
| clk | input | 32 MHz clock, 50% duty |
| rst_n | input | asynchronous reset, active low |
| pd | input | power-down, active high, synchronised in two stages: it takes effect at the second rising clk edge after it rises, so clk must run until then; it may stop afterwards |
| dout[7:0] | output | code, valid while dvalid is high |
| dvalid | output | high for one cycle after each conversion |

## Operating conditions

| Parameter | Value |
|---|---|
| Analog supply vdda | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Reference vref | 1.2 V through at most 10 ohm |
| Input vin | 0 to 1.2 V through at most 100 ohm |
| Clock | 32 MHz, 16 cycles a conversion, 2 MS/s |
| Corners simulated | tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high), ff (1.98 V, 85 C, low), ff_low (ff transistors, 1.62 V, 85 C, low) |

## Figures of the specification

| Row | Limit | tt | ss | ff | ff_low | Source | Run |
|---|---|---|---|---|---|---|---|
| Code error against the best-fit line, nine code-centre inputs, no trim | within 1 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB | transistors, extracted array | convert |
| Code error, five mismatch samples at tt | within 1 LSB | 0 LSB in every sample | | | | transistors, extracted array | convert |
| Offset error before trim (reported) | | 0 LSB | 0 LSB | 0 LSB | 0 LSB | transistors, extracted array | convert |
| Gain error before trim (reported) | | 0% | 0% | 0% | 0% | transistors, extracted array | convert |
| Power-down release to the first code within 1 LSB, input 128.5 LSB | at most 2 us (stretch 1 us) | 0.569 us | 0.569 us | 0.569 us | 0.569 us | transistors, extracted array | wake |
| Analog supply plus reference power at 2 MS/s | at most 250 uW | 169.2 uW | | | | transistors, extracted array | power |
| Supply plus reference current in power-down | at most 2 uA | | | 0.163 uA (85 C) | | transistors, extracted array | pd |
| Samples with no missing code, redundant search, of 200 | at least 95% | 100% | 100% | 100% | 100% | model | model |
| Samples with no missing code, plain junction-splitting search (reported) | | 100% | 100% | 100% | 100% | model | model |
| SNDR, 0.45 MHz at 2 MS/s, lowest of 200 samples | at least 45 dB (stretch 47 dB) | 47.83 dB | 48.31 dB | 47.88 dB | 47.95 dB | model | model |
| Model against the transistors, nine code-centre inputs | within 1 code | 0 codes | | | | model and transistors, extracted array | agree |
| Bias start-up from discharged nodes | at most 1.5 us | 0.115 us | 0.119 us | 0.105 us | 0.102 us | transistors | startup |

The project's own rows on the transfer function, on the same runs:

| Row | Limit | tt | ss | ff | ff_low | Source | Run |
|---|---|---|---|---|---|---|---|
| Every decision's threshold against its node, common offset removed | within 0.25 LSB | 0.168 LSB | 0.113 LSB | 0.215 LSB | 0.179 LSB | transistors, extracted array | threshold |
| Transitions at the multiples of 16 LSB and at 8, 127, 128, 129 and 248 LSB, common offset removed | within 0.5 LSB | 0.191 LSB | 0.175 LSB | 0.211 LSB | 0.223 LSB | transistors, extracted array | threshold |
| Codes 10 to 16 and 26 to 32, each from its own code centre | none missing | none | none | none | none | transistors, extracted array | low_codes |
| Model's transitions against the transistors' | within 0.25 LSB | **0.255 LSB** | | | 0.298 LSB (recorded, `doc/runs/agree_ff_low.txt`) | model and transistors | agree |

No code is missing at any corner in the low_codes run, and each top of the array moves by at most 0.033 LSB
over its longest hold at every corner (`doc/runs/top_leak.md`). The SNDR includes the comparator's
noise, which is an estimate from `.noise` (307 uV rms a preamp at tt, 238 uV at ss, 372 uV at ff, 383 uV at
ff_low),
kT/C of every sampled group, each path's trip point and the difference between the paths, and the systematic
threshold errors of the drawn array. The model's parameters at each corner, and how it gets them, are in
`doc/model.md`.

The controller's figures come from the stock OpenROAD flow on sky130_fd_sc_hd (`flow` bench,
`doc/runs/flow.md`): setup slack +0.069 ns and hold slack +0.254 ns over the slow and fast corners with a 5%
derate, no routing violation, and a largest clock-to-output of 3.82 ns at ss; the whole-converter runs use
3.9 ns, the figure of an earlier routing.

## Linearity and spectrum

The plots below are the model's typical sample at tt, the one with the median SNDR of its 200 samples, from
`make datasheet-plots` on the sources of fde0594 (DNL and INL from a ramp of 32 points an LSB without noise,
end-point line). Over the 200 samples at every corner no code is missing with either search.

![DNL and INL](plots/dnl_inl_tt.png)

![Output spectrum](plots/spectrum_tt.png)

## Wake-up

After pd falls with the bias nodes discharged, the bias line rises about 60 ns later, once the two-stage
synchroniser releases `pda`, and settles within about 0.1 us. At an input of 128.5 LSB, the one the wake run
converts, the first conversion already gives its settled code, 0.569 us after the release at every corner. At
ff_low the first conversion after a power-down samples vcm while it is still at vref, so inputs just under 16
and 32 LSB can read 16 or 32, and their first good code is the second conversion's. The stretch wake-up of
1 us is then not met at ff_low; the binding 2 us is. These codes come from whole-converter runs at ff_low at
14.5, 15.5, 29.5, 30.5 and 31.5 LSB held through the release, which are not among the sign-off runs; the wake
run itself converts 128.5 LSB alone. The plot is
from `signoff sim signoff/gist_sar.toml wake --corner tt` on the same sources, with the bias line saved.

![Wake-up codes](plots/wake_tt.png)

## Power

At tt the converter draws 169.2 uW from vdda and vref at 2 MS/s with a full-scale 0.45 MHz sine: comparator
104.6 uW (two preamps of two stages, both running), drivers 8.5 uW from vdda and 38.9 uW from vref (the plates,
and the tops' reset in each first tracking cycle), bias 14.5 uW (with the two current copies that feed vcm),
array 1.3 uW, bootstrap 1.4 uW. The logic supply dvdd is not counted. In power-down at ff and 85 C the whole
draws 0.163 uA.

![Power by block](plots/power_tt.png)

## Area

The capacitor array is drawn (`tools/draw_array.py`), 47,050 um², and so is the comparator
(`tools/draw_comp.py`), 6,361 um², each clean in KLayout and Magic DRC and matched in netgen LVS
(`signoff run signoff/sar_array.toml`, `signoff run signoff/sar_comp.toml`). The routed controller is 194.9 um
square (37,969 um² of die, 15,750 um² of cells). The bootstrap, drivers and bias are not drawn yet, so the
macro's total area is not known.

![The drawn array](sar_array.png) ![The drawn comparator](sar_comp.png)

## Open items

Listed in `signoff/pending`:

- the largest voltage across a thin-oxide device of the bootstrap is 2.22 V at ff against 1.98 V (2.09 V at tt,
  1.96 V at ss, 1.93 V at ff_low), with three recorded attempts in `doc/design_notes.md`;
- the model's transitions lie 0.255 LSB from the transistors' at tt against the project's own 0.25 LSB, at
  transition 248 alone;
- the whole converter still simulates the comparator's schematic, because the drawn comparator's secondary
  preamp does not recover from saturation by the first re-check's strobe. On the drawn comparator 127.5 LSB
  converts to 128, so code 127 is missing: at tt on the present drawn cell (threshold bench with the
  comparator's layout, run of 2026-12-26), and at tt, ss and ff on the drawn cell before its input pairs became
  lvt. The model's missing-code and SNDR rows hold for the comparator's schematic, not for the drawn cell.

The controller's rst_n is released into its flip-flops without a synchroniser (design notes, Controller).

The plots are made by `tools/datasheet_plots.py` (`make datasheet-plots`, which runs the model, wake and power
benches at tt and needs matplotlib).
