# Controller through the OpenROAD flow

The controller rtl/sar_ctrl.sv is synthesised, placed and routed by the stock OpenROAD-flow-scripts flow on the
sky130hd platform (cells sky130_fd_sc_hd), and the routed layout is then timed at the slow and fast corners. The
whole run is one command, which prints the three figures that sign-off reads:

    make -s flow

The flow's settings are in flow/config.mk and the constraints in flow/constraint.sdc. flow/run_flow.sh empties
build/flow, runs the flow there on two cores, times the result with flow/timing.tcl and reads the figures with
flow/flow_figures.py. The flow's own output goes to build/flow/flow.log, and every figure of the run, including
those that are not printed, to build/flow/figures.txt.

## Flow

Yosys reads the SystemVerilog through its slang front end. The floorplan is square at 35% core utilisation, and
global placement aims at a density of 0.55. Timing is repaired at both corners at once (CORNERS = slow fast):

| Corner | Liberty | Extraction rules |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

These are the corners that signoff uses for sky130hd. Hold is repaired with a margin of 0.1 ns. The stock repair
after clock tree synthesis is switched off (SKIP_CTS_REPAIR_TIMING = 1) and done in flow/post_cts.tcl instead,
which reads the SDC again once the tree exists, so that the port budgets follow the built tree (see below).
A tie cell (conb_1) gets one site of padding on each side before every legalisation, because it breaks npc.2
beside some cells. The present RTL has no constant output, so no tie cell is placed.

After the flow, flow/timing.tcl extracts the routed layout afresh at each corner with the rules above, reads the
SDC and reports the worst slack of every path group at each corner. The setup figure is the worst of setup and
recovery, and the hold figure the worst of hold and removal. The violation count is that of the detailed
router's last pass, read from its DRC report and checked against its log.

## Constraints

| Port | Constraint | Reason |
|---|---|---|
| clk | period 31.25 ns | 32 MHz |
| q | input delay 26.1 ns max, 18.4 ns min | latch strobe 23.08 ns plus decision 2.95 ns at ss, strobe alone at ff (18.40 ns), on the extracted comparator (comp_decide) |
| rst_n, pd | input delay 5 ns max, 0 ns min | no phase to clk, so the budget only bounds their wires to the reset pins and the synchroniser |
| every output | output delay 28.75 ns max, 0 ns min | valid 2.5 ns after the rising edge, as the analog benches assume |
| rst | the same budget after the falling edge too | the resets open on the falling edge that ends cycle 2 |

Every cell and net is derated by 5%, early and late. Inputs are driven by a buf_2, and every output carries
10 fF. Note that rst changes on both edges (track on the rising edge, the flip-flop `sampled` on the falling
one). Each edge's paths are held to that edge's own 2.5 ns, and two setup-only false paths drop the pairing of
one edge's launch with the other edge's budget.

Port budgets count from the mean clock arrival at the registers, as signoff times them. The SDC sources
/opt/signoff/sdc.tcl and uses `at_mean_arrival clk`, which gives plain `-clock clk` before the tree and a
reference pin on a register near the mean after it. Seen from the clk port, every output is therefore later by
the tree's latency. flow/timing.tcl also times the outputs from the clk port itself, and the largest of those
delays at ss is the clock-to-output figure below. The bridges of the analog top use that figure, 3.9 ns, in
place of the plan's 2.5 ns (tools/gen_top.py), and every whole-converter bench runs with it.

The critical paths are the lvl outputs. q_reg picks one of the two candidate states, so it drives the select
inputs of 92 multiplexers, and most of these go straight to an output buffer. q_reg has no reset (in reset both
candidates are the idle state), which makes it a dfxtp, faster from clock to Q than a flop with reset, and the
flow may not use the clkdlybuf4s delay cells (flow/config.mk), which buffer_ports otherwise takes as the buffer
on every port. At ss the worst path (to lvl[34]) is made up as follows:

| Stage | Delay (ns) |
|---|---|
| clock tree to q_reg | 1.390 |
| q_reg clock to Q (dfxtp_4) | 0.801 |
| buf_12 and buf_6 of the select tree | 0.608 |
| mux2_2, select to output | 0.749 |
| output buffer (buf_1) | 0.275 |
| total from the clk port | 3.822 |

A fanout limit of 8 in the SDC makes the flow buffer the select net before placement. Without it the flow once
ended at -0.28 ns. A copy of q_reg for each group of outputs would give more margin, but the controller keeps a
single flip-flop on q on purpose, so that a late decision is read the same way by every register (design review
C2). The bridges of the analog top take the 3.9 ns measured from the clk port before this change, 0.08 ns more
than now.

## Results

The figures of the last run, flow/run_flow.sh (what `make -s flow` runs) in a copy of rtl/ and flow/ on
2026-12-26 on two cores, on the sources that put the tops on vcm:

| Figure | Value |
|---|---|
| setup slack, worst of ss and ff (ns) | +0.069 |
| hold slack, worst of ss and ff (ns) | 0.254 |
| violations after detailed routing | 0 |
| largest clock-to-output at ss, from the clk port (ns) | 3.822 |
| standard cells, tap cells aside | 1708 |
| cell area (um^2) | 14,499 |
| die area (um^2) | 38,226 (195.5 um square) |
| CPU time, user and system (min) | 9.5 |

Other settings run on the same sources before the two changes above, each once (setup slack): a setup margin
of 0.3 ns in the repair -0.143 ns, fanout limits of 6 and 12 -0.239 and -0.133 ns, 45% utilisation -0.104 ns.
With q_reg without reset alone: -0.001 ns, and with 45% utilisation -0.058, a fanout limit of 10 -0.061, 30%
utilisation -0.003 and a setup margin of 0.2 ns +0.022 ns. With the delay cells barred alone: +0.003 ns.
