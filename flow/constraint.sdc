# sar_ctrl at 32 MHz

create_clock -name clk -period 31.25 [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# q_reg selects the 92 bits of the current state, most of which go straight out. A fanout limit of 8 has the flow
# build that tree before placement, which gains about 0.3 ns on the lvl outputs over repairing it later.
set_max_fanout 8 [current_design]

# Port budgets count from the mean clock arrival at the registers: plain '-clock clk' before the tree, a reference
# pin after it. Seen from the clk port, every output is later by the tree's latency (doc/runs/flow.md).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# comparator decision: latch strobe plus decision time at ss, strobe alone at ff
set_input_delay {*}$outside -max 26.1 [get_ports q]
set_input_delay {*}$outside -min 18.4 [get_ports q]

# rst_n and pd have no phase to clk, so 5 ns only bounds their wires to the reset pins and synchroniser, and 0 keeps removal checked
set_input_delay {*}$outside -max 5.0 [get_ports {rst_n pd}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n pd}]

# every output valid 2.5 ns after the rising edge
set_output_delay {*}$outside -max 28.75 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst also opens on the falling edge (the sampling instant), 2.5 ns after that edge
set_output_delay {*}$outside -clock_fall -max 28.75 -add_delay [get_ports rst]
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay [get_ports rst]

# Each edge's changes on rst are held to that edge's own budget, never to the opposite edge half a cycle away.
set_false_path -setup -rise_from [get_clocks clk] -through [get_ports rst] -fall_to [get_clocks clk]
set_false_path -setup -fall_from [get_clocks clk] -through [get_ports rst] -rise_to [get_clocks clk]
