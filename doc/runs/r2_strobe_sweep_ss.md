# D12 strobe sweep at ss

At 153.5 LSB the search reaches D12 with node 154 on the main array, and the step into D12 switches M7's
largest group (32 units, 1.96 pF at ss). The latch strobe follows the clock's falling edge through the RC delay
in sar_comp, about 24.7 ns after the rising edge at ss. The design review (R2 and R9) asks how early the strobe
can come before D12 is decided wrongly, which is the margin of the array's half of the step.

The deck benches/d12_strobe.sp runs seventeen conversions of 153.5 LSB in one transient on the whole converter.
In each conversion only the clock's high time in the D12 cycle (cycle 14) is changed, which moves that one
strobe and nothing before it. Conversions 0 and 16 keep the nominal clock. For every conversion the deck
prints the strobe instant after the rising edge, the residue on `top` against `ref` at the strobe, q just
before the next rising edge (where the controller samples it), and the code. Node 154 lies above the input,
so `top` sits above `ref` and q = 0 is the right decision. The run is on the schematic (every block as
transistors, the controller through d_cosim) at ss (1.62 V, -40 C, resistors and capacitors high), on the
blocks of commit 531e475.

    signoff sim benches/records.toml d12_strobe --corner ss -j 1 --out build/signoff/r2.d12_strobe

| Conversion | High time (ns) | Strobe after the rising edge (ns) | Residue at the strobe (LSB) | q | Code |
|---|---|---|---|---|---|
| 0 | 15.625 | 24.66 | +0.365 | 0 | 153 |
| 1 | 13 | 22.03 | +0.288 | 0 | 153 |
| 2 | 11 | 20.03 | +0.288 | 0 | 153 |
| 3 | 9 | 18.04 | +0.288 | 0 | 153 |
| 4 | 8 | 17.03 | +0.288 | 0 | 153 |
| 5 | 7 | 16.03 | +0.288 | 0 | 153 |
| 6 | 6 | 15.03 | +0.288 | 0 | 153 |
| 7 | 5 | 14.03 | +0.288 | 0 | 153 |
| 8 | 4 | 13.03 | +0.287 | 0 | 153 |
| 9 | 3 | 12.03 | +0.287 | 0 | 153 |
| 10 | 2.5 | 11.53 | +0.288 | 0 | 153 |
| 11 | 2 | 11.03 | +0.287 | 0 | 153 |
| 12 | 1.5 | 10.47 | +0.288 | 0 | 153 |
| 13 | 1 | 8.80 | +0.299 | 0 | 153 |
| 14 | 0.75 | no strobe in the cycle | | 1 | 154 |
| 15 | 0.5 | no strobe in the cycle | | 1 | 154 |
| 16 | 15.625 | 24.66 | +0.288 | 0 | 153 |

Every strobe from 8.80 ns on decides D12 right, so the earliest right strobe that the clock can place is
8.80 ns after the rising edge, 15.86 ns ahead of the nominal strobe at ss (and 11.2 ns ahead of the 20 ns
that the architecture budgets for the array's half of the step). With a high time of 1 ns the delay
capacitor is only partly discharged, which is why that strobe comes 1.7 ns earlier than the trend. Below
that the capacitor is not discharged far enough to reset the latch, the strobe of D12 is missed, q keeps the
D11 decision and the code comes out one high. Those two conversions say nothing about the array, and the deck
counts them apart (no_reset_points = 2).

The clock cannot place a strobe earlier than 8.8 ns, so the boundary itself was not reached. The residue on
`top` in the last nominal D12 cycle bounds it from below:

| After the rising edge (ns) | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Residue (LSB) | -1.60 | +10.74 | +3.05 | -1.42 | +0.64 | +0.39 | +0.32 | +0.29 | +0.29 | +0.29 | +0.29 |

The residue rings while the controller's outputs (2.5 ns after the edge in this run, before the routed controller gave 3.9 ns) and the largest group switch, takes
its final sign 5.21 ns after the rising edge and is within 0.01 LSB of its final value from about 9 ns. The
earliest right strobe therefore lies between 5.2 and 8.8 ns, and the array's half of the step has at least
15.9 ns of margin at ss.

The first conversion after power-up ends D12 with +0.365 LSB, every later one with +0.288 LSB. The 0.08 LSB
comes from the history of the array, not from the strobe, since conversion 16 with the nominal clock repeats
the later value.

An earlier form of the deck converted once per strobe time and changed the high time with `alterparam` and
`reset` between runs. One of its 20 runs gave code 89 from a different path of the search, while the same high
time alone, and in a loop of four, gave 153. We did not find the cause, and the deck now makes every strobe time
a conversion of its own in a single transient.
