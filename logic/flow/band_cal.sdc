# band_cal constraints: clk_div 750 MHz, clk_ref 25 MHz, asynchronous to each other.
# Read by the flow at every step and by run.sh's sign-off timing (report.tcl), which loads
# one corner at a time. Times in ns, loads in pF (the kit's Liberty units).
current_design band_cal

# The prescaler's /4 output, through cml2cmos (duty 45-55%); only rising edges are used.
create_clock -name clk_div -period 1.333 [get_ports clk_div]
# The 25 MHz reference.
create_clock -name clk_ref -period 40.0 [get_ports clk_ref]
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.02 [all_clocks]

# 5% on-chip variation on cell and net delays, clock and data: late 1.05, early 0.95.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drivers and loads at the macro's edge: a buffer drives each input; code[3:0] drives the
# bank's switch gates and done a register outside, 10 fF each.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# code and done leave on clk_ref: 8 ns (20% of the period) for the wire and the far
# register or switch, no hold requirement beyond its own edge.
set_output_delay -clock clk_ref -max 8.0 [get_ports {code[*] done}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {code[*] done}]

# wake (DR-3) and rst_n, the power-on reset (RV-9), are asynchronous: through one AND gate
# they only clear the two reset synchronisers (wake_r1, rst_ref_n and wake_d1, rst_div_n)
# and are released through them, so no clock times them. Each arrives at no clock's edge
# (an unclocked 0 ns input delay); a bound keeps its clear at the four flops within one div
# period, and no hold (removal) check applies.
set_input_delay 0.0 [get_ports {wake rst_n}]
set_max_delay 1.333 -ignore_clock_latency -from [get_ports {wake rst_n}]
set_false_path -hold -from [get_ports {wake rst_n}]

# Crossing ref -> div: gate_ref into the 2-flop synchroniser gate_d1/gate_d2, the only
# path from clk_ref to clk_div. Its data path is held to one div period, so the first
# flop's resolution time stays about one div cycle; no hold check across domains.
set_max_delay 1.333 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]

# Crossing div -> ref: the 7-bit count into the keep decision and code, the only path
# from clk_div to clk_ref, a qualified crossing (band_cal.sv). The count stops at most
# 3 div cycles (4 ns) after the ref edge that closes the gate and is read one ref period
# (40 ns) later; it changes again only 2 div cycles after that read edge, which opens the
# next gate. Setup is bounded at half a ref period (20 ns, 15 ns to spare); hold is met by
# construction (2.7 ns after the edge against a flop's tens of ps), so it is not checked.
set_max_delay 20.0 -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
