# Capacitor array layout and its couplings

The array `sar_array` is drawn by `tools/draw_array.py` as one flat cell in `build/gds/sar_array.gds`. The script
takes every device from `spice/sar_array.spice` and the section plan from `tools/gen_array.py`, so a new switch
in the netlist is placed and wired without a change to the drawing. A new device kind needs one entry in the
script's list of kinds. The cell is 209 um by 213 um, 44,463 um² (`sar_array.area_um2` of the lvs check).

![sar_array as drawn](sar_array.png)

*The drawn array, made from build/gds/sar_array.gds by `tools/plot_array.py` (`make array-png`): capm, met2 to
met4 and the devices. The plate bus is at the top, the capacitor grid in the middle, the top trunks and the
switch row at the bottom.*

## Floor plan

The 5 um by 5 um cap_mim_m3_1 units sit on an 18 by 18 grid. The core of 16 by 16 holds the 256 section units,
and a ring of 64 dummies and the four `ref` units surrounds it. The `ref` units take the two lowest cells of
each side column of the ring. Rows are 6.8 um apart. Columns are 6.5 um apart where no top line passes
and wider at the nine channels that carry the top lines.

The main half uses columns 0, 3, 4, 7, 8, 11, 12 and 15, the secondary half the others, so the two halves
alternate in pairs of columns across the array. Every core cell (c, r) has a partner at (15 - c, 15 - r) with
the same section and group. Every group of two or more units is therefore centred exactly on the array's
centre. The two single-unit groups of a section sit on a pair of partner cells next to the centre (b0 at
(7, 7) and b1 at (8, 8) for M1). The central column pairs hold M1 to M5 and S1 to S4, the next pairs M6 and S5,
and the outer ones M7 and S6. Within its columns each group is spread in bit-reversed order.

## Wiring and shielding

| Layer | In the array | Under the array |
|---|---|---|
| met1 | one bottom-plate track per group under each column, up to the plate bus | device wiring, vdda tap rail |
| met2 | grounded sheet over the tracks; plate bus above the array (ports b0 to b56) | top trunks between grounded strips |
| met3 | bottom plates; ring frame and channel shields, grounded | grounded sheet between trunks and verticals; gate bus (ports rst_b to nrst_b, vref) |
| met4 | top pads, stubs and lines in slots of a grounded plane | top verticals in slots of the same plane |

Each unit's bottom plate reaches its track through a met3 tab and a via2 and via1 stack below the unit. Its top
plate is contacted by via3 to a met4 pad, and a short stub leads to the unit's line in the neighbouring channel.
In a column each section's units form one block, and the line of the lowest block runs nearest the column, so
no stub crosses another line. Lines leave the array at the bottom and land on the first tier of met2 trunks.
The transistors' risers land on the second tier, and one riser of each net clear of the channels connects
the two tiers.

We found in Magic's model three paths from a top to other nets, and the drawing closes each one:

- Magic's capacitance tables leave capm out. A top pad therefore couples to any met1 or met2 track that passes under
  its unit, although the bottom plate lies in between. The grounded met2 sheet covers the tracks.
- A plate ring fringes up to every met4 wire within a few um. A grounded met4 wire in between does not stop
  it, and only met3 in front of the ring edge does. Every channel therefore has a grounded met3 shield
  1.34 um from the capm, the closest spacing that Magic allows.
- Top lines side by side couple by several fF over a column. Each line and each vertical has its own slot in
  the plane, with a grounded guard between slots.

## Couplings of the top plates

The table comes from the extracted layout. It was made by these commands:

```
python3 tools/draw_array.py --out build/gds/sar_array.gds
signoff extract signoff/sar_array.toml sar_array
python3 tools/array_coupling.py
```

The shift of a coupling Cc is 256 Cc N / S with N = 1, where S is the capacitance joined at the first decision
that uses the top. That is 2^k units for Mk and 2^(j+1) units for Sj, with 53 fF units. For `top` we take its
smallest S (2 units), and for `ref` its own 4 units. The plate columns give the largest coupling to a bottom
plate of another section. The other columns give the largest coupling to any other net that moves after the
sampling instant (another top or a gate), under the same worst-case rule.

| Top | S (units) | Ground (fF) | Plate | C (aF) | Shift (LSB) | Other net | C (aF) | Shift (LSB) |
|---|---|---|---|---|---|---|---|---|
| tm | 2 | 129.1 | none | 0 | 0 | tm7 | 925.0 | 2.234 |
| tm2 | 4 | 87.2 | none | 0 | 0 | tm | 177.4 | 0.214 |
| tm3 | 8 | 94.3 | none | 0 | 0 | tm | 191.3 | 0.116 |
| tm4 | 16 | 108.5 | none | 0 | 0 | tm | 237.1 | 0.072 |
| tm5 | 32 | 138.7 | none | 0 | 0 | tm | 347.9 | 0.053 |
| tm6 | 64 | 191.1 | none | 0 | 0 | rst_d | 612.0 | 0.046 |
| tm7 | 128 | 334.8 | none | 0 | 0 | rst_d | 1151.0 | 0.043 |
| ts | 4 | 113.0 | none | 0 | 0 | ts6 | 931.1 | 1.124 |
| ts2 | 8 | 106.5 | none | 0 | 0 | ts | 209.3 | 0.126 |
| ts3 | 16 | 117.0 | none | 0 | 0 | ts | 237.1 | 0.072 |
| ts4 | 32 | 125.9 | none | 0 | 0 | rst_d | 338.0 | 0.051 |
| ts5 | 64 | 161.7 | none | 0 | 0 | rst_d | 612.3 | 0.046 |
| ts6 | 128 | 244.2 | none | 0 | 0 | rst_d | 1154.0 | 0.044 |
| top | 2 | 4.2 | none | 0 | 0 | tm | 148.4 | 0.358 |
| ref | 4 | 74.3 | none | 0 | 0 | rst_b | 56.8 | 0.069 |

No top has any capacitance to a bottom plate of another section in the extracted netlist, so the design
review's case C1 is met with no shift at all. The script also lists each top's capacitance to every net.

The couplings to other nets are larger. A top couples to the main or secondary junction node (`tm`, `ts`)
mostly through its junction switch. Drain and source li fingers of the switch lie side by side along the
diffusion, and the rails and risers add to that. `tm` has 2.38 fF to `tm2` to `tm7` in all, 0.93 fF of it
to `tm7`. The compensation copies put their gate `rst_d` close to their section's top in the same way. These
couplings are not bottom-plate couplings, but a floating top moves when its plates park after sampling, so
they move thresholds in the same way (next section). The large capacitance to ground (129 fF on `tm`) comes
from the guarded lines and trunks. It lowers the attenuation of the early steps but moves no threshold.

## Threshold error on the extracted array

The row `threshold_error` of `signoff run signoff/sar_array.toml` runs `benches/array_threshold.sp` on the
extracted array at each corner. The deck drives the plates and gates in the controller's order for the path to
code 127 (vin = 0.595 V, toggling at D2, the re-check on S1 through `sts`, back to the main with an `nrst`
pulse, then the main alone to D12). A second conversion at 0.52 V gives each step's attenuation. The limit
is 0.25 LSB.

| Corner | Extracted array (LSB) | D1 error (LSB) | D1 attenuation |
|---|---|---|---|
| tt | 1.77 | -2.41 | 0.42 |
| ss | 1.48 | -1.97 | 0.45 |
| ff | 2.14 | -2.97 | 0.38 |

The same deck on the schematic (`signoff sim signoff/sar_array.toml array_threshold --corner tt --schematic`)
gives 0.19 LSB at tt with a D1 attenuation of 0.85.

The errors on the extracted array fall as the joined capacitance grows (tt: -2.41, -0.75, -0.43, -0.27,
-0.12, -0.02 and 0.04 LSB at D1, D2, D4, D6, D8, D10 and D12, and -1.14 LSB at the re-check D3). A fixed
charge against a capacitance that doubles with each step behaves like that. The couplings of `tm` to the
floating tops account for the D1 figure. Those tops drop by about 0.9 vin when the plates park, so 2.38 fF
against the 106 fF of M1 moves the half-scale node (0.6 V) by 0.6 x 2.38 x 0.9 / 106 V = 12 mV. That is about
2.6 LSB, against the -2.41 LSB of the bench. The row therefore stays failing until the switches' drain-source
capacitance is made small enough or compensated like their channel charge. The drawing cannot remove it,
because drain and source of a transistor always face each other along its width.

## What was run

`signoff run signoff/sar_array.toml` took about 20 s on this machine. It passes drc (KLayout and Magic), lvs and pex,
and fails the `threshold_error` row at all three corners. Magic reports 34 "device missing 1 terminal"
warnings, one per finger of the compensation copies, whose source is their own drain. Magic joins the two
terminals as the schematic does.

The planted fault `array_swapped_straps` (`tests/faults/array_swapped_straps.patch`) places the plate bus
tracks in name order while the tabs use number order. Built by `make gds`, it was caught by lvs: 106 nets
against 92, with plates of b3, b4, b5, b9 and others on the wrong strap. That run used a copy of the project
whose Makefile includes `mk/array.mk`. Until the project's Makefile includes it, `make gds` has no rule and
the fault check reports an error.

Mismatch, the whole converter on the extracted array and the corner crossings were not run.
