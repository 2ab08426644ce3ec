Design review
=============

The plan was reviewed before any design work, from the specification and the plan alone, and a second reading
of the plan added cases C1 to C4. Each row gives the failing case, its severity, what the design does about it
and the test or run that shows it. A run named here that is not built yet is on the pending list
(``signoff/pending``) and says so in the last column.

Two changes came after the review and have had no review of their own: the comparator's output offset storage,
which gave ``sar_comp`` the port ``rst`` (the fix of C4 below), and the bridges' clock-to-output of 3.9 ns in
place of the plan's 2.5 ns, taken from the routed controller (R2 below).

Cases D1 and D2 come from runs of the built converter, and E1 to E5 from a reading of the plan for the fourth
corner (ff_low), the new top side and the drawn blocks, against the netlists, notes and records. The top side
that answers D2 and E2 (one comparator input and one reference capacitor for each array, a join for D13) is
described in the design notes, Top side.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - At ss, -40 C and 1.62 V a bottom-plate leg gated from vdda is hundreds of kohm near vin = 0.9 V, so a
       2 pF group keeps its old charge through tracking.
     - serious
     - Every group's vbus leg is a thin-oxide NMOS on the boosted gate ``vg`` with its bulk on vbus, and vbus
       is pulled to vssa outside tracking.
     - ``leg_track`` bench at ss (vin 0 to 1.2 V in 50 mV steps, worst group error at the sampling instant);
       convert at ss with 179.5 LSB right after 204.5 LSB (the order of the nine inputs).
   * - R2
     - The array's half of a step did not close at ss, so input 153.5 LSB came out one code high.
     - serious
     - The latch strobes about 65% into the cycle from a gate-delayed clock, the step is budgeted per half at
       ss, and the bridges carry the controller's clock-to-output delay (2.5 ns in the plan, 3.9 ns from the
       routed controller at ss since the flow was built, ``doc/runs/flow.md``).
     - ``make residue`` (convert at ss at 153.5 and 179.5 LSB printing the residue on ``top`` at every strobe,
       recorded in ``doc/runs/residue_ss.txt``, codes 153 and 179); ``comp_decide`` at every corner; the D12
       strobe sweep at ss (``benches/d12_strobe.sp``, ``doc/runs/r2_strobe_sweep_ss.md``): every strobe from
       8.8 ns to the nominal 24.7 ns after the rising edge decides D12 right, a margin of at least 15.9 ns.
   * - R3
     - Driver leakage alone could reach the 2 uA power-down limit at ff, 85 C.
     - serious
     - Static logic on vdda is pfet_01v8_hvt, break-before-make is made once for all groups, at most 8 devices
       a group.
     - ``pd`` bench at ff, current per block after code 255 and after code 0; ``drivers_leak`` bench.
   * - R4
     - Tracking was shorter than its budget, on units larger than stated.
     - moderate
     - Input path at most 550 ohm, settling 0.25 LSB in 60 ns on 15.7 pF.
     - ``boot_ron`` and ``leg_track`` at ss; convert at ss (25.5 LSB after 128.5, 230.5 after 25.5).
   * - R5
     - Charge carried by ``top`` between the arrays shifts the next decision more than first stated.
     - moderate
     - Ctop at most Cu/16 (minimum top switches, a small comparator input), and the model carries the charge.
       The drawn ``top`` brings Ctop to about 9.5 fF (0.18 Cu), so the thresholds row stays open; the
       redundant search still leaves no missing code.
     - ``threshold`` bench at tt, ss and ff: after a 64 LSB residue at D3 the D5 re-check of node 64 sits
       0.63 LSB low at tt on the schematic array and 1.03 LSB low on the extracted array (``thresholds`` row
       0.99 to 1.14 LSB, pending, three attempts in ``doc/design_notes.md``). ``make r5``
       (``doc/runs/r5_ctop_ff.txt``, summary in ``doc/runs/r5_ctop_ff.md``): the model's Ctop sweep at ff
       (Cu/16, Cu/8, Cu/3 and as drawn) with D2 0.5 LSB off, which moves the D5 re-check by 0.35, 0.68, 1.73
       and 1.10 LSB and transition 64 by 0.35 to 0.56 LSB, and the whole converter at ff at 63.75 and
       192.25 LSB (codes 63 and 192, every residue under 1 LSB within 0.05 LSB of the model's).
   * - R6
     - The sign-off runs would not fit the CI time with about 1300 devices.
     - moderate
     - At most 700 devices, convert starts from a settled bias and simulates under 5 us.
     - The README's sign-off time (Results) records the device count, the CPU time per simulated microsecond
       of the tt convert run, the CPU and wall time of both ``signoff run`` configurations against 7e4c697,
       and the wall time of the whole ``.ci/run`` on a clean clone.
   * - R7
     - Power-down reached the analog blocks two cycles before the controller, so a conversion cut short was
       still flagged valid.
     - moderate
     - The controller drives ``pda`` from its synchronised pd and drops the conversion under way.
     - Controller bench, pd rising in each of the 16 cycles, failing on any dvalid of a conversion that
       ``pda`` overlaps (``ctrl_bench`` row); the whole converter at ss with pd rising in cycle 14
       (``benches/pd_cycle14.sp``, ``doc/runs/r7_pd_cycle14_ss.md``): D13 is decided before ``pda`` rises and
       code 153 is right; with pd in cycle 13 the conversion is dropped without dvalid. A pd that rises in the
       last cycle cannot stop that conversion behind a two-stage synchroniser, so the test is held to ``pda``
       rather than to the pin.
   * - R8
     - A thick-oxide bootstrapped switch has too little overdrive near full scale at ss.
     - moderate
     - Thin-oxide switches in an isolated p-well whose bulk is vbus.
     - ``boot_ron`` at ss (Ron at 1.08 V and 1.2 V).
   * - R9
     - Top-side PMOS switches have little overdrive at ss, -40 C.
     - moderate
     - Top switches and vref legs are pfet_01v8_lvt.
     - Ron tables of ``tools/sizing_tables.py`` at ss; the D12 strobe sweep of R2 at ss.
   * - C1
     - Wiring of a small section's top with 2 fF to bottom plates of sections not yet joined lowers the
       half-scale threshold by about 1.2 LSB, so code 127 goes missing while all nine inputs read right.
     - serious
     - The drawn array keeps every top away from other sections' plate straps, with grounded met2 and met3
       between a top and any track under or beside it. The extracted array has no capacitance from any top
       to a bottom plate of another section. The model takes every capacitance of every top net from an AC run
       of the extracted array, so any such coupling would be in its thresholds.
     - ``tools/array_coupling.py`` on ``build/extracted/sar_array.spice`` (``doc/array_coupling.md``, every
       shift 0 LSB); the ``threshold_error`` row of ``signoff/sar_array.toml`` on the extracted array; the
       whole converter's ``code_error`` rows, which simulate the extracted array.
   * - C2
     - A late q read by some registers as 1 and by others as 0 puts the array on a node the controller does not
       assume, and the code is wrong by tens of LSB.
     - serious
     - q is captured in one flip-flop that selects one of two next states computed the cycle before.
     - Controller bench (random q streams against the search model); the ``flow`` bench, which times q at its
       latest arrival at ss (strobe plus decision, 26.1 ns after the rising edge) through the routed
       controller (``flow_setup`` row).
   * - C3
     - A bias that never starts passes start-up (final value is leakage), wake (every code equal) and convert
       (settled bias).
     - serious
     - The benches start from the levels that power-down really leaves, ``startup`` compares the final tail
       current with its design value, and ``wake`` compares the settled code with the input's own code.
     - ``startup`` and ``wake`` benches; the planted fault ``bias_no_startup`` must fail ``bias_startup``.
   * - C4
     - Comparator offset divided by the charge-sharing factor shifts the early thresholds more than the late
       ones (0.6 LSB at D3 for 30 mV and 20 fF), which a constant offset in the model misses.
     - moderate
     - The model applies the trip point at the comparator, so each step sees it divided by its own factor (0.64
       at D1 to 0.96 at D13 at tt). With the comparator's first trip point spread (11.5 mV sigma) it found no
       missing code in only 77% of the samples at tt, so the preamp now has output offset storage, which
       took the spread to about 2 mV at an unchanged 2.1 fF on ``top`` (design notes, Comparator).
     - ``model`` bench at tt, ss and ff (``missing_codes`` row, trip points over five seeds printed);
       ``tests/test_model.py`` (the residue scaled by a known factor); the planted fault
       ``comp_offset_storage_shorted`` must fail the SNDR row at tt (``sndr_typical``); ``comp_offset`` row (five samples at tt).
   * - D1
     - At ff, 1.62 V and 85 C the off lvt switches on a top that sits 0.03 V under their gates (``tm`` after D1
       with the input near 0 V, ``ts`` at its first preset) leak enough to flip the next decision on that top:
       code 63 went missing and transitions 16 and 32 sat more than 1.25 LSB low.
     - serious
     - Fixed: the tops and references sample vcm, an lvt source-gate drop above ground (0.84 V at ff_low); the
       highest top stays 0.35 V under the off gates and loses at most 0.033 LSB a hold (design notes, Top side).
     - The ``low_codes``, ``thresholds`` and ``transitions`` rows of ``signoff/gist_sar.toml`` at every corner;
       ``signoff sim benches/model_records.toml top_leak`` and ``top_range`` (``doc/runs/top_leak.md``).
   * - D2
     - Transition 128 sat about 0.6 LSB high at ff: the D3 re-check, the secondary's first meeting with
       ``top``, and the charge ``top`` carried between the arrays moved the re-checks against the main
       decisions.
     - serious
     - Each array keeps its own comparator input and reference capacitor, so no capacitance moves between the
       arrays and no top meets the comparator at a new level; the arrays join only at D13.
     - ``thresholds`` and ``transitions`` rows at every corner; the estimate of every decision's error in the
       design notes (Top side); transition 128 reads within 0.2 LSB of the others at tt, ss and ff.
   * - E1
     - A transition read from the D13 residue cannot see D1 or D2, because D13 tests only odd nodes and one
       conversion a quarter LSB away shows at most 0.25 LSB.
     - serious
     - Each transition is read at the last decision that tests its node, through that step's attenuation, from
       conversions at code centres; a wrong code fails the figure outright.
     - ``tests/test_threshold_post.py``: a re-checked multiple of 8 (transition 64, read through the D5
       re-check) 0.6 LSB off in either sign gives 0.57 LSB, and a code of 127 for 128.5 LSB fails the figure;
       the ``transitions`` row.
   * - E2
     - Transition 128 is settled by the D3 re-check, the secondary's first meeting with ``top`` after a reset,
       not by the carry, so an estimate of the carry alone misses it.
     - serious
     - The estimate covers every first connection, reset, switch charge and the carry, for the new structure
       in which none of them is left but the array's own and the D13 join.
     - Design notes, Top side (the estimate table); ``thresholds`` and ``transitions`` rows.
   * - E3
     - A comparator input per array breaks D13 unless the tops can still join, and drawing the comparator after
       the structure can undo a met row.
     - serious
     - ``xstm`` and ``xsts`` join ``tm`` and ``ts`` through ``top`` at D13, and the latch takes both preamps
       with their own stored offsets there. The comparator is drawn (``tools/draw_comp.py``,
       ``signoff/sar_comp.toml``, PASS); on its extraction the secondary preamp did not recover from saturation
       by the D3 strobe, so the whole converter still simulates the comparator's schematic
       (``signoff/pending``).
     - Codes 0 and 255 and the transitions at 127 to 129 through the D13 join: the ``transitions`` row (127.5
       and 128.5 LSB), ``convert`` at every corner; ``sar_comp`` sign-off.
   * - E4
     - The CPU budget was set in wall time on 8 cores, while a later machine may have 2 cores and CI stops at
       120 minutes.
     - serious
     - At most 120 CPU-minutes for the whole ``.ci/run``, each bench's CPU recorded, whole-converter runs of
       at most 5 simulated us, the transitions from the threshold run plus one more run of 4.55 us a corner.
     - The README's sign-off time table (CPU of every bench and of the whole ``.ci/run``): 127.9 CPU-minutes
       and 26 minutes of wall time on 8 cores for 776aa51, over the ceiling and open in ``signoff/pending``
       (``ci_cpu``).
   * - E5
     - Leakage was budgeted per device, while a top has up to eight off switches leaking alike, and gates
       driven above vdda are no way out at ff where vdda is already the oxide limit.
     - serious
     - The budget is 0.05 LSB a top for all its off switches together at the highest level it reaches at
       ff_low, and no gate goes above vdda. Met with the tops on vcm (D1); the junction switches grew 1.6 times
       so that they pass vcm at ss.
     - ``top_leak`` at ff_low (``doc/runs/top_leak.md``); the ff_low rows.
