# Design notes

Each failure met while designing gist-sar, with its cause and the fix now in the design. Figures come from
schematic runs (`signoff sim signoff/gist_sar.toml BENCH --corner C`) unless a note says otherwise.

## Bias

**Start-up held the loop back at ss.** The first start-up device shorted `vpg` to `vbn`. At ss and -40 C the
running loop has `vpg` at 0.38 V, below `vbn` at 0.71 V, so while `kick` was high the device held `vbn` down and
the startup bench saw no start. The device now pulls `vpg` to vssa, which overdrives the PMOS mirror, and a 2x
copy of the diode transistor drops `kick` once current flows. Settling is now under 0.09 us at every corner.

**Weak pull-up too strong.** A 0.42/8 pfet gated by `pda` sourced 1.1 to 1.8 uA at all times (tt to ff). It is now
a 0.42/6 hvt device with its gate on `vbn`, in series with a minimum hvt switch on `pda`, so it is strong only
while `vbn` is near 0. The whole bias draws 4.1 uA at tt.

**Kit model failures at ss, -40 C.** pfet_01v8_hvt at W = 0.42 um with L = 0.5, 8 or 10 um stops with BSIM4
parameter errors ("Pclm not positive"). We use L = 6 um for the pull-up and L = 0.15 um for the switch.

## Comparator

**Latch memory.** The first output latch loaded `la` and `lb` with different gates whose capacitance changed with
the stored q, so a 1.17 mV input after a large one of the other sign repeated the old decision at tt. Identical
inverters on `la` and `lb` now feed a NOR latch, and `pda` forces q low.

**Preamp noise bandwidth.** With only parasitics on its outputs the preamp reached beyond 1 GHz and the noise
estimate came out near 1.08 mV. 20 fF MIM caps on `pon` and `pop` put the pole near 140 MHz and also absorb the
latch kickback. The input pair went from W = 1 to 1.5 um (noise 658 to 531 uV at tt), which raises the
capacitance on `top` from 1.47 to 2.30 fF.

**Strobe delay.** A current-starved hvt delay varied too much over the corners, and its clock path toggled in
power-down. The delay is now a 41 kohm poly resistor into a 134 fF MIM cap, and the path only moves when `cen`
is high and `pda` low, so the running clock draws nothing in power-down.

**Trip-point spread.** The preamp's input pair was at minimum length (W/L 1.5/0.15), which gave the pair alone
about 22 mV sigma, and the latch's minimum-length pair added more through a preamp gain of only 5.4, low because
the pair's own output resistance sat in parallel with the loads. In the whole converter the trip point ranged
from -22 to +45 mV over five mismatch samples. The pair is now cascoded at W/L 1.1/0.4 (about 11 mV sigma) and the
latch pair is at L = 0.4 um behind a gain of 6.1. The cascode removes the Miller part of the input capacitance,
so the longer pair still puts only 2.1 fF on `top`. Over a dozen pair shapes the offset followed gate area alone,
and the input capacitance grows with the same area, so the Ctop budget holds the pair near 11 mV sigma. The
comparator alone now trips at -7.8, -1.8, -18.0, +4.2 and +10.8 mV for seeds 1 to 5 at tt (comp_offset bench in
plain ngspice runs, not the sign-off seeds).

**Missing codes from the trip point.** The first run of the model at tt gave no missing code in only 77% of 60
mismatch samples, with the trip point spread of the comparator alone (11.5 mV sigma). The codes went missing at
multiples of 32 in the samples whose trip point was beyond about -15 mV. The comparator sees a decision's
residue scaled by that step's charge-sharing factor, 0.64 at D1, 0.71 at a re-check on four units and 0.96 at
D13, so a -20 mV trip point moves the early thresholds by 6 to 7 LSB and the last ones by 4.4 LSB. The re-checks
only compare early decisions with each other, so nothing corrects the difference of more than one LSB between
the early and the late thresholds (design review C4). A larger input pair was no way out. The model gave 98%
with three times the gate area, but that puts 6 fF on `top` against the 2.8 fF of the comp_input_cap row.
The preamp now has output offset storage: while `rst` is high both inputs sit at vref, the latch gates are held
on `pon`, and 20 fF MIM capacitors between the preamp outputs and the latch gates store the preamp's output
offset. The trip point over the five sign-off seeds at tt went from -10.3 to +17.9 mV to -3.1 to +1.7 mV, the
input capacitance stayed at 2.09 fF, and the model now gives 100% at tt.

**Offset storage that settled too slowly.** With 53 fF storage capacitors the first conversion of the convert bench
at tt came out one code high. While `rst` is high the storage capacitor of one side sits across `pop` and `pon`,
which puts about 126 fF on the 62 kohm loads, a differential time constant near 8 ns by hand, and the bench's first
conversion only had 46 ns of `rst`. The controller's outputs only became valid at the first clock edge, because its
asynchronous reset saw no falling edge of `rst_n` at time zero, and `top` was not yet reset. The capacitors are now
20 fF (0.8 of the preamp's swing reaches the latch, 4 ns settling), and the whole-converter benches pull `rst_n`
low at 1 ns so that the reset acts as in silicon. The comparator benches hold `cen` low while `rst` is high, as the
controller does in tracking. A first comp_decide run that let the latch fire during the storage phase decided a
0.25 LSB input wrong, because the latch gates were left with the charge of a fired latch.

## Bootstrap and drivers

**Boost capacitor bottom dragged below ground.** While the boost capacitor charged vg at the start of tracking,
its bottom plate floated and followed the top down to -0.43 V, which put 2.25 V across the kick device. A
separate slow-falling copy of trk (pull-down L = 4 um) now holds the bottom at ground until vg is up.

**Cascode middle node floating while tracking.** It charged slowly and left 1.9 V between vg and that node. A
minimum hvt PMOS gated by trkb parks it at vdda while tracking.

**Kit model failures at ss.** pfet_01v8_hvt at W = 0.42 um with L = 0.5 or 0.6 um stops with a model parameter
error at ss, so the delay stages use L = 0.35 um and L = 1 um only.

**Too many driver devices.** A NAND and a NOR per group gave 9 to 11 devices, over 8 a group and about 450 in
total. Each group is now an inverter-style driver whose vref and vssa legs share one gate node, plus the vbus leg,
5 devices. The inverter's pull-down returns to a shared rail that sits at vdda while tracking, so no vref leg can
turn on before the vbus legs are off, and every vssa leg returns through one shared 40 um footer that is open
while tracking. The plates meet on the footer node during tracking but have no path to vssa.

**Leg error read on the reset edge.** leg_track first read 3.8 to 10 LSB at tt, and later 0.96 LSB at ff, because
the rst_b edge kicks the plates by 10 to 50 mV for about 0.3 ns through the tops, and at ff rst_b starts to move
before the rst input crosses 50%. The plates had settled to within 0.05 LSB before the edge. The bench now reads
them when rst falls through 90% of vdda, before rst_b moves. The kick is the same at every input, so it only adds
offset.

**Device-stress scan incomplete.** The first boot_ron scan missed `trks` and every plate, and listed a pair with no
device between them. It now scans every terminal pair of the main switch and of the 57 vbus legs, and reads
2.17 V at ff (boot_stress row, pending).

**Device stress at ff, three attempts (still open).** At ff (1.98 V, 85 C) the supply equals the 1.98 V limit, so
any overshoot of a node tied to a rail breaks it. The boot_ron bench scans the main switch and the 57 vbus legs,
and a separate scan of every terminal pair inside the bootstrap (scripts not committed, runs in build/) gave these
figures:

| Attempt | Change | Legs and main switch | Inside the bootstrap | Ron at 1.2 V, ff / ss |
|---|---|---|---|---|
| 1 | first cut, committed | 2.17 V (leg of b22 at a 0 to 1.2 V step) | 2.17 V (`trks` undershoot on xmsp) | 74.7 / 70.0 ohm |
| 2 | every helper thick-oxide, cascode removed | 1.95 V | not scanned | 75 / 4635 ohm (precharge too weak at ss) |
| 3 | hybrid: thin precharge and kick, thick inverters, slow release of the capacitor bottom | 1.87 V | 2.09 V (vg undershoot at trk rise) | 75.0 ohm / not run at ss |

The third attempt cut the leg stress by letting the boost follow the plates (a slow `trks` fall and a thick
follower), and removed the capacitor-bottom dip by delaying the kick until `trkb` has fallen. vg still floats
for a moment between those two edges and couples 65 mV below ground, so three thin pfets on vg see up to 2.09 V.
A weak keeper on vg in that gap, or thick precharge devices with a wider precharge checked at ss and -40 C, are
the next steps. The first cut stays in the design until a candidate passes every corner.

**Bootstrap stress at a crossing.** At ff with resistors and capacitors high (1.98 V, 85 C) the largest
thin-oxide stress is 2.24 V, between `vg` and the plate of a 16-unit group at the start of the tracking phase
after a 0 to 1.2 V step: `vg` is boosted to 2.61 V within a nanosecond while the plate, on capacitors at their
high corner, has only reached 0.37 V. It is the mechanism of the open ff row, made worse by the larger plates,
and slowing the boost so that `vg` follows the plates (the third attempt above) is the way on.

## Array

**Junction-switch charge shifted the late thresholds.** A closing junction switch takes about 2 fC per um of
channel charge from the joined top plates, and only the sections after the first in each half have one. Fitted
from the residue on `top` at every strobe of a tt convert run, the thresholds of the late decisions sat about
2 LSB below those of M1, S1 and `ref` (D3 -0.77, D5 -1.37, D12 -2.01 LSB), so the D3 and D5 re-checks disagreed
with the final decisions by 1.2 and 0.6 LSB, and a mismatch sample with 128.5 LSB at its input stuck at code
127. Every joining section now carries a copy of its junction switch with source and drain on its own top,
on while the tops are reset and off just after them, on a delayed `rst_b` made inside the array. The copy leaves
the charge that the junction switch later takes, so the two cancel. Reset and junction widths are also the same
per unit everywhere (0.25 um per unit, `ref` included). After the change every threshold lies within -0.2 to
-0.6 LSB, and the nominal tt run gives offset 0 LSB instead of 2.

**Comparator offset against the charge-sharing factor.** The comparator offset is divided by the charge-sharing
factor of the step, 0.905 at the D3 re-check against about 0.97 at the end, so with the trip points of -22 to
+45 mV seen in five mismatch samples early and late thresholds disagree by up to 0.7 LSB (case C4 of the design
review). The comparator's offset has to come down, mostly the latch's share through more preamp gain, because
the input device on `top` cannot grow within the Ctop budget.

**Re-checks on the secondary decided low.** The threshold bench (`signoff sim signoff/gist_sar.toml threshold
--corner C`, schematic) put the D3 re-check 0.69 LSB below D1 at tt, 1.05 LSB at ff, and reversed right D1
decisions near mid-scale. The main is sampled with `stm` closed, so that switch's channel charge is part of the
sample, and at each later return the half charge that `stm` left on its way out and the half that `nrst` gives
`top` on opening make up what `stm` draws on closing. The secondary meets `top` for the first time at its first
re-check, where only the `nrst` half arrives, so `ts` comes up about 0.45 fC short, and stays short for every
later re-check (0.28 LSB at D5, less as the secondary grows). A 0.55/0.15 pfet on `ts` gated by the delayed
`rst_b` now leaves that charge just after the resets. A full lvt copy of `sts` overshot by 0.35 LSB and a
0.42/0.15 pfet left 0.1 LSB. With it the spread of the thresholds went from 0.85 to 0.68 LSB at tt, 0.76 to
0.65 at ss and 1.04 to 0.78 at ff.

**Charge carried by top (R5).** What the thresholds still spread by is the charge that `top` takes away when it
leaves an array, Ctop r, where r is the residue it leaves with. Taking Ctop as 4.7 fF, the error that this
predicts for each decision, summed over every earlier departure from its own half and divided by that half's
joined capacitance, leaves every threshold within 0.05 LSB of the common offset at tt, ss and ff, but for D5
(0.04 to 0.1 LSB more). The worst case is the bench's 64.25 LSB input: D3 re-checks mid-scale with a 64 LSB
residue, and `top` leaves the secondary with it, so the D5 re-check of node 64 sits 0.63 LSB low at tt. To bring
the spread under 0.25 LSB, Ctop would have to be under about 1.5 fF, while the comparator input alone is 2.1 fF
and the three minimum top switches and the wire about 2.6 fF. Attempts, each a tt threshold run:

| Attempt | Change | Spread at tt | Result |
|---|---|---|---|
| 1 | first-connection charge on `ts` (above) | 0.68 LSB | kept; the switch-charge part is gone at every corner |
| 2 | comparator input pair halved to W/L 0.55/0.4 (Ctop 3.6 fF) | 0.52 LSB | not kept; noise 661 uV against 600 |
| 3 | `nrst` removed, so `top` carries one array's residue into the other | 1.25 LSB | not kept; D3 1.1 LSB high after a 64 LSB residue on the main |

Presetting the secondary to its next node before `top` leaves it would remove the D5 case, but the carry that
`top` takes from the main at D3 still moves D4 by 0.32 LSB (96.25 LSB input), and the main cannot be preset
because a disagreeing re-check mirrors its next node. This was worked through with the carry estimate above and
not simulated. The threshold row stays open with its figure, and the model of errors and noise carries the charge
exactly, as the plan has it.

**Junction switches leak at ff and 1.62 V.** At ff, 85 C and 1.62 V (a crossing, doc/runs/crossings.md) the
whole converter gave 25.5 LSB as code 32 and its thresholds spread by 3.4 LSB. After a decision with a large
residue the joined top sits up to 1.44 V high, 0.18 V under the gates of the off lvt junction switches, which
then leak tens of nA from it into the sections not yet joined, so the next decisions on that half come out low
(D2 by 1.9 LSB, D5 by 4.1 LSB at 64.25 LSB). The charge comes back when those sections join, so only the early
decisions suffer. Standard-Vt junction switches (same width, copies alike) at L = 0.35 um left the larger
sections unsettled at tt, and at L = 0.15 um brought the ff_low spread to 1.3 LSB only; lvt switches at
L = 0.5 um (a third attempt) brought it to 1.41 LSB with tt and ss unchanged (0.68 and 0.65 LSB). None met the
row, so none was taken into the drawn array. The tops now sit near vcm instead (Top side, "Leakage of the tops
at ff_low").

## Array layout

Figures in this section come from the extracted array (`signoff run signoff/sar_array.toml`, row
threshold_error, limit 0.25 LSB, 0.19 LSB on the schematic at tt).

**Tops coupled to each other through Magic's view of the array.** The first extraction put D1 39 LSB off. Magic
leaves capm out of its capacitance tables, so a top pad coupled to every met1 or met2 track under its unit
through the bottom plate. The plate rings fringed up to any met4 within a few um, which only met3 stops, and
top lines side by side coupled by several fF over a column (tm to tm2 24 fF). The tracks now run on met1 under
a grounded met2 sheet, every channel has a grounded met3 shield 1.34 um from the capm, and every top line has a
slot of its own with a grounded guard. No top now couples to a bottom plate of another section.

**Tops heavy with wiring.** The fixed first cut carried 129 fF to ground on `tm` against its own 106 fF and
113 fF on `ts`, from long guarded trunks to a distant switch row, and the junction switches' drain and source
straps ran side by side along their width (tm to tm7 0.93 fF). D1's attenuation fell from 0.85 to 0.42, and
because `tm` then moved much less than the floating sections when the plates parked, the junction switches'
drain-source capacitance put 2.4 LSB on D1 (row 1.77 LSB at tt, 2.14 at ff). The small sections (M1 to M5,
S1 to S4) now sit in the central columns right above the switch row, mirrored left to right only, the `tm`
and `ts` switches sit in two blocks under a met1 strap each, and every finger is at most 4 um with its drain
contacted at one end and its source at the other. `tm` is now 27 fF, `ts` 49 fF, `tm` to its sections 0.22 fF
in all, and the row is 0.17, 0.21 and 0.19 LSB at tt, ss and ff. The contact resistance of the end-contacted
fingers is not extracted (capacitance only) and was not simulated.

**Top reset cut short by the drawn gate lines.** On the extracted array 128.5 LSB converted to 127 at every
corner. The D3 re-check came out 1.2 LSB high after a +63 LSB residue at D2, but right after a -63 LSB one. The
drawn array puts 27 to 28 fF on `stm_b`, `sts_b` and `nrst_b` (5 fF was estimated), and the 0.84 um complex
gate that makes the `nrst_b` pulse then gave only 0.24 ns at tt, so `top` kept part of the main's residue
and took it into the secondary. The `nrst_b` gate is now 2.5 um, the `stm_b` and `sts_b` gates 2 um, and the
last delay tap 0.84/0.8, which keeps the sequence inside 3 ns at ss: the reset pulse is 0.76, 1.03 and
0.60 ns at tt, ss and ff, the smallest gap 272, 475 and 187 ps, and 128.5 LSB converts to 128. The
drivers_seq and leg_track benches no longer add estimated loads to the array's nets.

**Slivers from the second reference.** With `refs` added, the smallest line nets sorted first and a reference
took the trunk nearest the array. Its connector riser then landed 0.2 um under the plane's edge and left
slivers of met3 and met4 narrower than 0.3 um (m3.1, m4.1). The strapped tops `tm` and `ts`, which reach their
trunks from above only, now take the nearest trunks. The new reset device also put a grounded met2 finger
between two risers 2.2 um apart under a wide stretch of the met2 sheet, which Magic flagged (met2.3a). Fingers
between risers at least 2 um apart are now 0.6 um wide, which passes.

**Thresholds on the extracted array.** With the drawn array the threshold bench gives 1.00, 0.91 and 1.14 LSB at
tt, ss and ff (0.68, 0.65 and 0.78 on the schematic array), worst again at D5 of the 64.25 LSB input (-1.03 LSB
at tt). The drawn `top` has 5.4 fF to ground of its own, so Ctop is about 9 fF, and the charge that `top` carries
between the arrays grows with it. With no wiring at all the comparator input (2.1 fF) and the three switches
would still leave about 3.3 fF, about 0.5 LSB by the carry estimate of the Array section, so the row stays open
with its figure. Giving each array its own comparator input pair would carry no charge, but the two pairs'
offsets would then differ by several LSB from one decision to the next, so it was not drawn.

## Top side

Three attempts at sizing the one shared comparator node `top` left the thresholds at 0.68 to 1.25 LSB (Array,
"Charge carried by top"), and even with no wire the comparator input and three switches would have left about
0.5 LSB. The structure was changed instead. Each array now keeps its own comparator input on its own top for
the whole conversion: `tm` drives the main preamp and `ts` the secondary preamp, and each preamp compares
against its own reference sample capacitor (`ref` and `refs`, two units each). Main decisions and D13 are
latched from the main preamp, re-checks from the secondary preamp, and at D13 from both. Only the two
minimum switches `xstm` and `xsts` still touch both arrays. They close together at D13 through the join node
`top`, which sits on the reset bus whenever they are open. The drivers make the join (`jn_b`) and the join node's
reset (`tr_b`) from the controller's `stm` and `sts`, and the comparator takes `stm_b` and `sts_b` as its path
selects.

Both preamps run all the time, so an input device never changes its operating point under a floating top.
Each has two resistively loaded stages (gains 5.7 and 6 at tt). While `rst` is high each stage's output offset
is stored: the first stage's on capacitors to the second stage's gates, the second stage's on capacitors whose
latch-side plates are the gates of its own input pair in the StrongARM latch, all held on `vaz` (vref)
meanwhile. The pairs share the latch's regeneration devices and clock tail.
Select devices in each pair's drains pick the path while the latch is in reset, so the latch's own offset
is common to both paths. At D13 both pairs are selected and the latch sees the sum of the two preamps. The
sum is the joined level even while the join is still settling, because the two halves carry equal charge
weights (128 units each, within 0.5% with their wiring). The two minimum switches in series settle the join
far slower than a cycle, and the sum makes that harmless.

**Estimate of each decision's systematic error.** The figures below are per decision, in LSB at the input,
for the structure as drawn. They were put together after the first threshold runs of the new structure had
shown the comparator's own mechanisms (the failures below), not before any simulation.

| Source | Decisions | Estimate | Basis |
|---|---|---|---|
| Charge carried by a net that moves between the arrays | D3 to D13 | 0 | no capacitance moves; `top` joins only at D13, from vref |
| First connection of a top to the comparator | D1 to D12 | 0 | each input device sits on its top from the sampling instant on |
| The join node meeting the tops at D13 | D13 | 0 at the threshold | `top` arrives from the reset bus, on vcm like both tops at the threshold |
| Channel charge of the two join switches | D13 | 0.03 | 2 x 0.94 fC into 13.6 pF at tt, 11.6 pF at ff |
| Reset, park and junction charges of the array with 4 fF of comparator and wire on each top and reference | D1 to D12 | 0.10 to 0.18 spread | the array alone on its extracted netlist (`array_threshold`): 0.136, 0.101, 0.172 and 0.138 LSB at tt, ss, ff and ff_low |
| Comparator offset difference between the paths, nominal | re-checks against main decisions | 0.1 | symmetric schematic; `comp_offset` without mismatch puts both paths within its 1.2 mV step, and the drawn comparator within 0.6 mV |
| The other preamp's state seen through a shared reference | every decision | 0 | one reference capacitor a preamp; a shared `ref` moved by up to 1.5 mV (0.3 LSB) |
| Latch memory of the last decision or path | every decision | 0 | pair drains reset with the latch; see the failures below |
| Total spread | | 0.13 to 0.21 | against the thresholds row's 0.25 LSB |

The per-sample path difference is not in this table because the thresholds row is nominal. The model of errors
and noise draws it for each mismatch sample from the five seeds of its own trip-point deck (0.78 mV sigma at tt
with the two-stage preamps).

Threshold runs of the whole converter (schematic comparator, extracted array, `signoff sim
signoff/gist_sar.toml threshold --corner C`) give the spreads in the README (Results).

**Leakage of the tops at ff_low.** At ff, 85 C and 1.62 V a top that held a large residue sat within a few tens
of mV of the gates of its off lvt switches: with the tops reset to vref, `tm` reached 1.56 V after D1 with the
input near 0 V, and `ts` 1.60 V at its first preset. Its reset, junction and join switches then conducted in
weak inversion, and over a 62.5 ns hold `tm` and `ts` lost 32 and 34 LSB. Transitions 16 and 32 moved down by
2.5 and 3.8 LSB, past the codes below them: the code centres 13.5 to 15.5 LSB converted to 16 and 28.5 to
31.5 LSB to 32, so codes 14, 15 and 29 to 31 were missing (low_codes bench), while the nine code-error inputs
read right and the model, which leaves the leakage out, found no missing code. Three changes of the switches
were tried first (doc/runs/top_leak.md): standard-Vt switches stopped the leakage but left D2's junction
unsettled by 79.5 LSB on the array alone at tt, and standard Vt at L = 0.15 um and lvt at L = 1 um left 10.7
and 13.2 LSB. No threshold both passes the reset level at ss, -40 C and blocks 60 mV under its gate at ff,
85 C, and gates above vdda are ruled out at ff.

The tops and both references now sample `vcm` instead, a level that `sar_bias` makes one lvt source-gate drop
above ground: a diode-connected pfet_01v8_lvt (W/L 24/1) with its well on vdda like the top switches, fed 4 uA
by two copies of the bias mirror and by the tops' own charge, on 30 pF of lvt gate. It follows the switches'
threshold, low where they leak and high where they must pass it (about 0.84 V at ff and 85 C, 0.94 V at tt,
1.03 V at ss and -40 C), so a top's highest level stays 0.35 V under the gates at ff_low and each top loses
at most 0.033 LSB over its longest hold (doc/runs/top_leak.md). The diode only draws while `trk` is low, so
during tracking the level is held on the decap and the tops sample it flat. A reset bus in the drivers gives
the resets vref in the first tracking cycle, where the input's jump and the last conversion's charge settle
on the reference's own low impedance, and vcm for the rest of tracking; from the end of tracking the bus
floats on its own decap. The controller's `tref` chooses, in place of the unused `nrst`. Each conversion brings vcm about 5 pC from vref,
and the diode returns it during the conversion. In power-down a switch holds vcm on vref, so a wake starts
from a known level. The changes that this level took, each met as a failure below: parked sections, wider
junction switches, lvt input pairs and the first stage's own offset storage in the comparator.

**A fixed lower level served no corner set.** A fixed vcm of 0.8 V stopped the leakage but passed nothing at ss
and -40 C, where an lvt switch passing 0.8 V is 63 kohm um against 9 kohm um at 1.2 V, and it left the
preamp's input pair no tail. At ff and 1.98 V a section not yet joined, parked low as before, took its top to
-0.27 V at full-scale input, 2.25 V across the oxide of its off switches. vcm now follows the lvt threshold
(above), and every section but M1 parks its quarter group high, one unit of M2, from the end of tracking
until it is placed (sar_ctrl). An unplaced top then stays within 0.8 V under and 0.3 V over vcm, and the
largest voltage across a top switch's oxide is 1.93 V at ff (`top_range`, doc/runs/top_leak.md).

**vcm moved while the tops sampled it.** A first generator drew through its diode at all times, so vcm fell by
0.57 mV/ns at the sampling instant at ff, while the resets settle the tops with time constants up to 50%
apart (tm carries its junction switches' drains). The diode now draws only while the converter converts,
and during tracking only the bias copies move vcm, by 0.1 mV/ns.

**S6 had not joined ts by the D13 strobe.** With 0.25 um of junction switch a unit, as before, a switch
passing vcm settles about 1.7 times slower than at vref. At tt `ts` still moved by 0.3 LSB at the D13
strobe after S6 joined, and 151.5, 183.5 and 215.5 LSB converted one code low at tt and ss. Junction switches
and their copies are now 0.4 um a unit, which brought the thresholds to 0.19 LSB at tt.

**The reset bus and the tops' wiring.** The bus's drawn trunk passes 0.69 fF from `tm` and 0.63 fF from `ts`.
Left on vcm through the conversion, it carried vcm's droop (the diode taking back the tops' charge) into both
tops, and top_leak read a drift of 0.145 LSB over a hold. Cut from vcm at the end of tracking with nothing on it
but wiring, the bus took a 0.12 V step from its switch's gate, and the array's own D1 came out 0.85 LSB off at
ss. Drawn as a shielded trunk instead, it moved `rst_b` to 0.45 fF of `tm` and put D1 1.28 LSB off at tt. The
bus now floats from the end of tracking on 3.4 pF of its own lvt decap, which keeps the switch's 30 fC step
under 10 mV and holds the bus still while vcm droops; the array keeps its earlier drawing.

**D2 of the array's threshold path read in a stall.** The array's own threshold bench read every decision of
its path to code 127 from two inputs, 126.9 and 110.9 LSB, so D2's node (64 LSB) sat 47 to 63 LSB above them
and the chain 0.2 V under vcm. At ss and -40 C a junction switch barely conducts there, and D2 read 1.0 LSB
off although it settles once later decisions bring the chain back near vcm. The bench and the model's
threshold deck now read D2 from two more conversions 2 LSB either side of its node.

**The comparator at vcm.** With the tops' level at 0.84 V at ff and 85 C, the standard-Vt input pair left its
tail 0.07 V, below saturation: the first stage's gain fell to 4.6, its noise rose to 552 uV, and the drawn
comparator's input capacitance reached 2.94 fF against the 2.8 fF row. lvt pairs keep the tails at 0.17 V,
but their offset (10 mV sigma against 7 mV for the same area) reached the second stage through the first
stage's gain and, stored through both gains, held one second stage against its rail in mismatch sample 2 of
the convert bench (1.56 LSB of code error at tt). The first stage's offset is now stored on 40 fF capacitors
to the second stage's gates, so the second stage sees the signal alone, and its gain went from 3.3 to 6 to
keep the latch pair's offset, divided by the two stages' gains, as small as before. With 20 fF and the old
second stage, the paths' trip points differed by 0.92 mV sigma over the model's five seeds and its lowest
SNDR at ff was 44.2 dB; now 0.62 mV and 47.0 dB.

**vcm held on vref through a 1 um switch.** In power-down the hold switch recharged the 30 pF decap from its
running level with a 300 ns time constant, and the pd bench at ff read 10 uA from vref in its window. The
switch is 8 um wide.

**The first conversion after power-down at ff_low.** The hold switch leaves vcm at vref, and the diode only
draws while converting, so the first tracking after a release samples vcm near 1.21 V and vcm reaches its
0.84 V only from the second conversion on. At ff_low the tops leak through their off lvt switches for that one
conversion, as before they moved to vcm: in whole-converter runs outside the sign-off set, 14.5, 15.5, 29.5,
30.5 and 31.5 LSB first read 16, 16, 32, 32 and 32 and then their own codes. The wake bench converts 128.5 LSB
alone and the low_codes bench keeps pd low, so neither saw it. No fix is taken: the binding wake row (2 us)
holds with the second conversion, and only the stretch 1 us is missed at those inputs (datasheet, Wake-up).
Bringing vcm to its level before the first tracking, for instance by letting the diode draw from the release
until the first conversion, has not been tried.

**Gate capacitance near threshold.** The first decap was standard-Vt nfets 20 um long: at vcm they sat near
their threshold, and the long channel could not follow a conversion's charge within nanoseconds, so 13 pF of
gate gave about 1.7 pF. It is now lvt nfets 4 um long, strongly inverted at every corner's vcm.

**Latch-side selection carried charge between the paths.** The first cut kept one latch input pair and
switched the two preamps' storage plates onto its gates, with an equalising pulse on the gates between paths.
The latch gates then carried the last path's large differential (up to 0.9 V) into the plates of the next
one: the main path came back 117 mV off at the latch, about 23 mV at the input, and 128.5 LSB converted to
132. This is the Ctop carry again, moved to the latch gates. Each path's storage plates are now the gates of
its own latch pair, so nothing is switched between the paths.

**A deselected latch pair steered the decision.** With each pair selected by a device in its source, the
pair left out still had up to 1 V between its gates. Its floating source first let it push a transient
current into `da` or `db`, and with its source pulled to vdda it conducted from there into the low side. Both
moved small decisions by several mV. The select devices now sit in the pairs' drains, and the drains of the
pair left out are held at vdda by keepers.

**Pair drains kept the last decision.** The drain select devices pass no more than vdda less a threshold, so
a drain pulled low by one decision trailed its partner at the next strobe: after 0.9 V at the latch gates the
latch decided +5.7 mV against its sign, and 64.25 LSB converted to 63. Every pair drain now has its own reset
device on the latch clock.

**One reference for two preamps.** With both input pairs on one floating `ref`, the reference followed the
state of the preamp whose top was far from it (ts parked at -96 LSB saturates the secondary preamp): `ref`
moved by up to 1.5 mV between decisions, and D1 and D4 read +0.30 and -0.32 LSB. Each preamp now has its own
two-unit reference capacitor, so a path's own state only scales its residue and is zero at its threshold.

**One gain stage left the paths 1.5 mV apart.** With its own latch pair for each path, each path's residual
offset is that pair's offset over the preamp's gain and the storage's coupling (about 4.6), so the five seeds of
`comp_offset` put the secondary 1.5 mV sigma from the main (-3.0 to +0.6 mV). That difference widens the codes
on one side of each re-checked transition, and the model found no missing code in only 86% of its samples at tt
with an SNDR of 37.7 dB. Each path now has a second resistively loaded stage, gain 3.3, ahead of its storage,
and the seeds put the paths within the bench's 1.2 mV step of each other. A first second stage of gain 6 with
its storage plates held on its own output moved a plate past vdda whenever the stored offset and the signal
added up; the plate's storage switch then conducted and the plates drifted by up to 0.5 V. The stage's swing is
now 0.45 V and every plate is held on `vaz` (vref) while `rst` is high, which keeps the plates between 0.8 and
1.6 V.

**Strobe and decision on the drawn comparator.** The first extraction put the strobe 2.3 ns later at tt and 3.7 ns
at ss, and 13 fF of wiring on `la` and `lb` slowed the decision to 1.9 and 3.0 ns, so at ss q settled after
31.4 ns, past the next rising edge. The delay resistor is now 31 kohm and its capacitor 67 fF, and the last
clock buffer is twice as wide. The strobe is at 19.7, 23.1, 18.4 and 19.1 ns at tt, ss, ff and ff_low, q is
valid by 26.0 ns at ss, and the controller's flow takes that as q's latest arrival.

**The pair left out drew current through its drains.** With only drain selects, the input pair of the path
left out still had its sources on the clock tail. When the latch fired it drew current through its own drains,
which the minimum keepers could not hold, so they swung by up to 1 V with the pair's gates up to 1 V apart.
Through the drawn wiring that swing kicked `da` or `db`, and the drawn comparator decided a 15 mV latch input on
the secondary against its sign (8.5 LSB converted to 7). Keepers 4 um wide held the drains and fixed the codes,
but the pair's current then took the comparator from 106 to 159 uW and more. Each pair now also has a source
select to the clock tail, so the pair left out carries no current and minimum keepers hold its drains.

**The drawn comparator's secondary preamp recovered too slowly (open).** Before the secondary's first re-check
`ts` sits about 450 mV from `refs`, and its preamp is saturated. On the drawn comparator the first stage's
output was still 19 mV away from its settled value at the D3 strobe, 6 ns after `ts` had settled, so 127.5 LSB
converted to 128 at tt, ss and ff (the transitions row failed on that wrong code). A first stage of twice the
current and half the load recovered in time and met the transitions at tt, ss and ff on the drawn comparator,
but its gain fell from 5.7 to 4.1 and its noise rose from 425 to 528 uV, so the paths' trip points spread more
and the model's lowest SNDR at tt fell to 44.6 dB, under the 45 dB row. It was not kept. The whole converter
simulates the comparator's schematic until a first stage recovers in time at full gain, for example with a
clamp across its outputs; the drawn cell passes its own sign-off.

**D13 read on one top.** The threshold bench first read D13 on `tm` and put it 0.7 LSB off, because the join
has not settled at the strobe (tm and ts 1.7 LSB apart). What the latch compares is the sum of both preamps,
so the bench now reads the mean of the two residues, which equals the settled level.

**Transitions read at quarter-LSB inputs.** The first transition runs placed every input a quarter LSB from a
transition, so a transition 0.3 LSB off, inside the 0.5 LSB row, already gave a wrong code and failed the
figure outright. Only conversions at code centres (k + 0.5 LSB) now serve the transitions, with their ideal
code half an LSB from either side; the quarter-LSB conversions serve the thresholds row alone.

## Simulation

**Codes at ff were simulator error.** With `reltol=1e-3` ngspice let the comparator decide residues of up to
1.2 LSB against their sign at ff, and the same netlist gave codes up to 4 LSB apart when only the order of its
subcircuits changed, while the residues on `top` stayed within 0.01 LSB. Every bench now runs with
`reltol=1e-4`, which converts the nine inputs exactly at ff and tt in plain ngspice copies of the convert deck
and costs about 25% more CPU.

**Time steps held seven times too tight.** ngspice lowers the truncation-error factor `trtol` from 7 to 1 for
the whole circuit when a deck holds any XSPICE device, and the whole-converter decks hold the bridges and the
controller, so their analog devices ran at a seventh of the standard tolerance (`.options trtol` is reset too).
`set xtrtol=7` keeps the standard factor: the convert run at tt takes 19,304 time points instead of 34,623, and
no residue at ss moves by more than 0.007 LSB (doc/runs/residue_settings_ss.md). `.options bypass=1`, which
skips devices whose terminals have barely moved, was faster still but moved the first conversion's residues by
up to 0.33 LSB, and is not used.

**Kick on top at the strobe.** The latch kicks `top` by about 5 mV for 0.2 ns through the few fF behind the top
switch, while `ref` moves only 0.3 mV. The decision is set by then (0.07 LSB is decided right at ff), so nothing
was changed.

**Start-up read as never settling.** In the first whole sign-off run the startup bench printed 2 us at ss and
1.7 us at ff although the bias had started: with trapezoidal integration the comparator's supply current
alternated between 16.65 and 18.22 uA from one time step to the next, so it never stayed within 2% of its final
value. The planted start-up fault then looked useless because the row failed without it too. The bench now uses
gear integration, and settles in 0.06 to 0.07 us at every corner.

**Power and power-down benches printed nothing.** The first power and pd runs stopped with "vector is not
available" because the results of `.meas` lines are not vectors in the `.control` block that follows `run`. The
averages are now taken with `meas` inside the control block, with the window passed in by `.csparam`.

**Strobe sweep through alterparam.** A first D12 strobe sweep re-ran the converter with `alterparam` and
`reset` between runs, and one of twenty runs took another search path (code 89) that the same point did not
give when run alone. The cause was not found. The sweep now gives every strobe time its own conversion in one
transient. With a clock high time under about 1 ns at ss the strobe delay capacitor is not discharged, the
latch is not reset and the previous decision repeats, so the clock needs a high time of at least 1 ns.

**Mismatch seeds in a command bench.** A `.option seed` after the sign-off's header changed nothing, because the
header already holds `.option seed=1` and ngspice keeps the first one. The model's decks put their own seed
line before the header, and the model checks that two seeds give different unit capacitors.

**Trip points on a grid.** The model's first trip-point deck ramped `inn` at 0.5 mV and then 1.25 mV a strobe,
and every seed came out on that grid (-2.49, 1.22, -1.25, 1.24 and 1.25 mV at ss), coarse against a spread of
about 2 mV. The way up now starts half a cycle after the way down, so its strobes fall between the other's and
the mean resolves a quarter of a step, 0.6 mV at 2.5 mV a strobe. A 0.1 ns step limit instead of 40 ps moved a
trip point by 0.6 mV and was not taken. With the two-stage comparator every main-path seed then landed on one
grid point and the spread read 0.00 mV, so the deck now ramps 20 mV at 0.625 mV a strobe (a 0.31 mV grid), the
secondary's sweep starts a whole number of cycles after the main's, and seeds that all land on one point fail
the run.

**Re-checks took the error of D3.** With the tops on vcm the model's transitions came 0.264 LSB from the
transistors' at tt, against the 0.25 LSB row, at transition 248, which the D11 re-check decides: the model gave
D5 to D11 the systematic error of D3 (+0.22 LSB), which no run had checked. The re-checks D5 to D11 are now
measured on a path on which every main decision toggles (`model/decks/array_rechecks.sp`), at +0.08, +0.03,
+0.11 and +0.11 LSB at tt. Every transition but 248 then lies within 0.10 LSB of the transistors', and 248 stays
0.255 LSB apart: read at D11 from the conversion at 244.5 LSB, 3.5 LSB from its node, the transistors put it
0.26 LSB lower than the model. The same re-checks moved 64 LSB up, with
S5 28 of 32 units high as at 248, gave residues within 30 uV of those near 170 LSB on the array and comparator
alone, so what moves transition 248 in the whole converter lies outside them. The row stays open.

**Model module shadowed.** The model's netlist reader was first called `netlist`, the name of a module in
`tools/`, and the whole pytest run imported the wrong one. It is now `model/array_netlist.py`.

## Controller

**Code bits reversed.** The first bench run gave code 128 where 2 was expected, because the packed decision
bits were concatenated with b7 at the MSB. A `code_of()` function now places b1 at the MSB.

**vlnggen library name.** `ngspice vlnggen` names its library after the first source ending in `.v`, so with `.sv`
sources it wrote a file called `.so`, and it exits 0 when the build fails. The build links `sar_ctrl_cosim.v` to
the wrapper and then moves the library, so a failed build fails at the move.

**Wide ports through d_cosim.** An 84-bit output port does not compile through the vlnggen shim, and a port of 33
to 64 bits builds but gives wrong bits. The wrapper has three ascending 28-bit output ports and an ascending
4-bit input, so node k of the instance is bit k.

**Icarus limits.** Icarus 13 rejects unpacked-array parameters and variable bit selects into a struct member on
the left of an assignment, so the section tables are functions with case statements.

**Latch strobe in idle cycles.** `cen` was first high in every decision cycle, so the latch also fired in the
secondary cycles that make no decision, which costs power and hides the re-check count. `cen` is now part of the
candidate state and is high only in cycles that decide.

**Reset release not synchronised.** rst_n reaches the controller's flip-flops directly, so a release that comes
close to a clock edge from an asynchronous source can leave some flip-flops reset and others not for a cycle.
The flow gives rst_n a 5 ns input budget and checks removal (doc/runs/flow.md), which only holds for a release
timed to the clock. A two-stage reset synchroniser would delay the first conversion by two cycles and move every
whole-converter bench's timing, and was not added. The finding stays open.

**Setup slack lost after the parking and tref.** With the parking step and `tref` added, the flow ended at
-0.118 ns on an lvl output at ss. A 0.3 ns setup margin in the repair, fanout limits of 6, 10 and 12 and 30%
or 45% utilisation gave -0.24 to -0.003 ns. The critical path carried two slow cells: `q_reg`, a flop with
reset (0.85 ns from clock to Q), and `buffer_ports`' output buffer, clkdlybuf4s15_1, a delay cell of 0.5 ns at
ss on every output. `q_reg` now has no reset, because in reset both candidate states are the idle state and
`current` does not depend on it, and the flow may not use the clkdlybuf4s cells. The slack is +0.069 ns
(doc/runs/flow.md); either change alone gave -0.001 and +0.003 ns.

**nrst drove nothing.** With a comparator input on each top there is no shared comparator node to reset between
the arrays, and the drivers make the join node's reset from `stm` and `sts`, so the controller's `nrst` drove
a net that nothing read. Its output bit now carries `tref`, which puts the top resets on vref or vcm (Top
side).
