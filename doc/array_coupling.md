# Capacitor array layout and its couplings

The array `sar_array` is drawn by `tools/draw_array.py` as one flat cell in `build/gds/sar_array.gds`. The script
takes every device from `spice/sar_array.spice` and the section plan from `tools/gen_array.py`, so a new switch
in the netlist is placed and wired without a change to the drawing. A new device kind needs one entry in the
script's list of kinds. The cell is 218 um by 215 um, 47,050 um² (`sar_array.area_um2` of the lvs check).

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
alternate in pairs of columns across the array. The central pairs (7, 8) and (6, 9) hold the small sections,
M1 to M5 and S1 to S4. They are stacked from the bottom edge up, smallest lowest, and each cell (c, r) has its
partner at (15 - c, r). M1 therefore sits on (7, 15) and (8, 15), right above the switch row, and its top
reaches the row in a few um. These sections are centred across the array but not along the columns. The
larger sections (M6, M7, S5 and S6) fill the outer pairs, where each cell (c, r) has its partner at
(15 - c, 15 - r), so each of their groups is centred exactly on the array's centre. Within its columns
each group is spread in bit-reversed order.

## Wiring and shielding

| Layer | In the array | Under the array |
|---|---|---|
| met1 | one bottom-plate track per group under each column, up to the plate bus | device wiring, `tm` and `ts` straps, vdda tap rail |
| met2 | grounded sheet over the tracks; plate bus above the array (ports b0 to b56) | top trunks between grounded strips |
| met3 | bottom plates; ring frame and channel shields, grounded | grounded sheet between trunks and verticals; gate bus (ports rst_b to nrst_b, vrst) |
| met4 | top pads, stubs and lines in slots of a grounded plane | top verticals in slots of the same plane |

Each unit's bottom plate reaches its track through a met3 tab and a via2 and via1 stack below the unit. Its top
plate is contacted by via3 to a met4 pad, and a short stub leads to the unit's line in the neighbouring channel.
In a column each section's units form one block, and the line of the lowest block runs nearest the column, so
no stub crosses another line. Lines leave the array at the bottom and land on the first tier of met2 trunks.
The transistors' risers land on the second tier, and one riser of each net (its connector) joins the two
tiers. The most sensitive nets (the smallest joined capacitance first) get the line trunks nearest the array
and the device trunks nearest the switches, so their verticals are the shortest.

Magic's model gives three paths from a top to other nets, and the drawing closes each one:

- Magic's capacitance tables leave capm out. A top pad therefore couples to any met1 or met2 track that passes under
  its unit, although the bottom plate lies in between. The grounded met2 sheet covers the tracks.
- A plate ring fringes up to every met4 wire within a few um. A grounded met4 wire in between does not stop
  it, and only met3 in front of the ring edge does. Every channel therefore has a grounded met3 shield
  1.34 um from the capm, the closest spacing that Magic allows.
- Top lines side by side couple by several fF over a column. Each line and each vertical has its own slot in
  the plane, with a grounded guard between slots.

## Switch row

The switch row is ordered around the comparator node. The switches of `top` (`xstm`, `xnrst`, `xsts`) sit
together, and every switch on `tm` sits in one block to their left, with `xrstm1` and the junction switches,
the largest section's innermost. The secondary's block mirrors it on the right. A met1 strap under each block
joins the sources of its switches, so `tm` and `ts` need no device trunk. One riser takes each strap up to its
line trunk. It is the one with the fewest risers of other tops (and of `top`) within 3.2 um, and of those the
nearest the node's lines. The resets and compensation copies of each section sit just outside its block, the
smallest section nearest, beside the end that holds its junction switch.

Each transistor is drawn with fingers up to 4 um wide. Where a finger holds more than one contact, the drain
takes one contact at the top end and leaves upwards, and the source takes one at the bottom end and leaves
downwards. The li of one terminal then never runs beside the other terminal's li or diffusion for more than
about 0.3 um. In Magic's model an li strip also fringes onto the diffusion across the gate. With contacts
along the whole finger, drain and source li ran side by side, and `tm` had 0.93 fF to `tm7`.

A compensation copy has drain and source on one net. A copy of one finger takes its gate contact below the
finger, and a copy of several fingers takes all its contacts at the foot of the fingers, so that no li
crosses a gate bar. Every li crossing of a bar adds about 0.04 fF between `rst_d`
and the copy's top, which is a large share of the small sections' compensation charge.

Note that one contact per finger end raises the source and drain resistance of the switches, since the
current runs along the diffusion to that contact. Magic extracts capacitance only, so the benches do not see
it. The settling of the resets and junction switches at ss still has to be checked with that resistance
added.

Grounded met2 fingers stand between neighbouring risers where they leave the row, and the met3 sheet is left
out along the row of via stacks (Magic flags the narrow slivers that remain there otherwise). No riser comes
within 1.6 um of a line, to avoid a jogged plane strip that Magic flags (met4.5a).

## Couplings of the top plates

The table comes from the extracted layout. It was made by these commands:

```
python3 tools/draw_array.py --out build/gds/sar_array.gds
signoff extract signoff/sar_array.toml sar_array
python3 tools/array_coupling.py
```

The shift of a coupling Cc is 256 Cc N / S with N = 1, where S is the capacitance joined at the first decision
that uses the top. That is 2^k units for Mk and 2^(j+1) units for Sj, with 53 fF units. For `top` we take its
S at D13 (256 units), the one decision that it joins, and for `ref` and `refs` their own 2 units each. The plate columns give the largest coupling to a bottom
plate of another section. The other columns give the largest coupling to any other net that moves after the
sampling instant (another top or a gate), under the same worst-case rule.

| Top | S (units) | Ground (fF) | Plate | C (aF) | Shift (LSB) | Other net | C (aF) | Shift (LSB) |
|---|---|---|---|---|---|---|---|---|
| tm | 2 | 33.6 | none | 0 | 0 | jm7_b | 404.6 | 0.977 |
| tm2 | 4 | 40.2 | none | 0 | 0 | jm2_b | 54.6 | 0.066 |
| tm3 | 8 | 62.8 | none | 0 | 0 | tm4 | 60.0 | 0.036 |
| tm4 | 16 | 94.0 | none | 0 | 0 | tm5 | 80.1 | 0.024 |
| tm5 | 32 | 133.3 | none | 0 | 0 | rst_b | 259.7 | 0.039 |
| tm6 | 64 | 183.7 | none | 0 | 0 | rst_b | 411.4 | 0.031 |
| tm7 | 128 | 333.5 | none | 0 | 0 | rst_b | 510.3 | 0.019 |
| ts | 4 | 48.4 | none | 0 | 0 | js6_b | 299.7 | 0.362 |
| ts2 | 8 | 74.5 | none | 0 | 0 | ts3 | 99.3 | 0.060 |
| ts3 | 16 | 104.9 | none | 0 | 0 | ts2 | 99.3 | 0.030 |
| ts4 | 32 | 173.7 | none | 0 | 0 | rst_b | 373.3 | 0.056 |
| ts5 | 64 | 187.3 | none | 0 | 0 | rst_b | 411.4 | 0.031 |
| ts6 | 128 | 246.4 | none | 0 | 0 | rst_d | 447.6 | 0.017 |
| top | 256 | 5.7 | none | 0 | 0 | ts | 92.9 | 0.002 |
| ref | 2 | 75.1 | none | 0 | 0 | refs | 90.3 | 0.218 |
| refs | 2 | 76.9 | none | 0 | 0 | ref | 90.3 | 0.218 |

No top has any capacitance to a bottom plate of another section in the extracted netlist, so the design
review's case C1 is met with no shift at all. The script also lists each top's capacitance to every net.

The couplings from a junction node to its sections' tops are small. `tm` has 0.30 fF to `tm2` to `tm7` in
all (0.18 fF to `tm7`), and `ts` has 0.21 fF to `ts2` to `ts6`. These only matter before a section joins,
while the section's top is static. The join node `top` meets `tm` and `ts` through 36 and 93 aF,
which at D13 is nothing against 256 units. The largest entries are gates of the junction switches, which are
static until their own join, and `ref` to `refs` (90 aF), which are static after the sampling instant.

The ground capacitance of `tm` is 34 fF and that of `ts` 48 fF. Most of it is the connector riser, which
crosses every trunk tier, the line trunk and the strap. Each of `ref` and `refs` carries about 75 fF of its own
wiring beside its two units. The largest entries of `tm` and `ts`, 0.40 fF to `jm7_b` and 0.30 fF to `js6_b`,
are the gates of the largest junction switches, 0.4 um of switch a unit, which move only when they join.

## Threshold error on the extracted array

The row `threshold_error` of `signoff run signoff/sar_array.toml` runs `benches/array_threshold.sp` on the
extracted array at each corner. The deck drives the plates and gates in the controller's order for the path to
code 127 (vin = 0.595 V, toggling at D2, the re-check on S1, then the main alone to D12). Main decisions are
read on `tm` against `ref` and the re-check on `ts` against `refs`, each top and reference loaded with 4 fF for
its comparator input and wire; the join stays open and `top` on the reset bus. A second conversion at 0.52 V gives
each step's attenuation. The limit is 0.25 LSB.

| Corner | Extracted array (LSB) | D1 error (LSB) | D1 attenuation | Largest error (LSB) |
|---|---|---|---|---|
| tt | 0.136 | +0.15 | 0.63 | +0.17 at D3 |
| ss | 0.101 | +0.08 | 0.66 | -0.11 at D6 |
| ff | 0.172 | +0.24 | 0.60 | +0.26 at D3 |
| ff_low | 0.138 | +0.19 | 0.60 | +0.24 at D3 |

The first column is the largest departure from the path's common offset, which is the row's figure; the
others are the errors themselves. At tt the errors are +0.15, +0.04, +0.17, -0.09, -0.09, +0.01, +0.04 and
+0.04 LSB at D1, D2, D3 (the re-check), D4, D6, D8, D10 and D12, from the clean-clone CI run of fde0594. The
first decision on each top sits highest, D1 on `tm` and D3 on `ts`, and the spread of the whole path is under
the row at every corner. With one comparator node moving between the arrays, before the top side was changed,
the same path gave 0.169, 0.205 and 0.187 LSB at tt, ss and ff.

## What was run

`signoff run signoff/sar_array.toml` took 75 s for its spec row and under 10 s for the rest in the CI run of fde0594 (96 s for the spec row in that of 678c239). It passes drc (KLayout and Magic), lvs,
pex and the `threshold_error` row at tt, ss, ff and ff_low. Magic's extraction log of that run has no "device missing terminal" warning.

The planted fault `array_swapped_straps` (`tests/faults/array_swapped_straps.patch`) places the plate bus
tracks in name order while the tabs use number order. Built by `make gds` in the sign-off's copy of the
project, it is caught by lvs.

The array's own row was not run with mismatch, at the corner crossings, or with the diffusion resistance of
the end contacts. The whole converter simulates this extraction at tt, ss, ff and ff_low and in its five mismatch
samples (signoff/gist_sar.toml), with the 1,155 couplings under 0.1 fF between two bottom plates moved to
ground by `make extract` (tools/lump_couplings.py; the comparison is in doc/runs/residue_settings_ss.md). No
coupling of a top is moved, so the table above holds for that netlist too.
