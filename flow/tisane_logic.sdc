current_design tisane_logic

# clocks
create_clock -name ref_clk -period 3333 [get_ports ref_clk]
# div_clk at its fastest, the top of band 7 divided by 12 during the band search
create_clock -name div_clk -period 2500 [get_ports div_clk]
set_clock_uncertainty -setup 30 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# port budgets
# Budgets count from the mean clock arrival at the registers once the tree is built. The lock
# sampler is clocked by ref_clk, so early and late are timed as ordinary inputs. Their
# synchroniser covers a sampler that resolves late, which no timing check can bound.
source /opt/signoff/sdc.tcl
set budget [expr {0.25 * 3333}]
set outside [at_mean_arrival ref_clk]
set inputs [get_ports {rst_n cfg_we cfg_addr* cfg_wdata* early late}]
set_input_delay {*}$outside -max $budget $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# crossings into synchronisers
# ref_clk and div_clk keep no fixed phase, so each path between them is bounded and its hold check
# cut. The Gray count is sampled on the falling edge of ref_clk, and in lock div_clk rises with
# ref_clk, so 1 ns keeps it settled well inside the half period. The first stages are named as
# endpoints because synthesis merges the top Gray bit into the binary count.
set first_stages [get_pins {edge_counter.gray_fall*/D watchdog.flag_synchroniser.meta*/D watchdog.ack_synchroniser.meta*/D}]
set_max_delay 1000 -ignore_clock_latency -to $first_stages
set_false_path -hold -to $first_stages

# watchdog clears
# ref_clk reaches the watchdog's level counters as data, through the gates that mix it with
# rst_n, and their clears are released asynchronously to div_clk by design.
set clears [get_pins {watchdog.low_count_q*/RESETN watchdog.high_count_q*/RESETN}]
set_max_delay 1000 -ignore_clock_latency -from [get_ports ref_clk] -to $clears
set_false_path -hold -from [get_ports ref_clk] -to $clears

# reset release in div_clk
# No synchroniser stands between rst_n and the div_clk registers, so their release is bounded to
# one divider period, counted from the input budget.
set_max_delay 2500 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks div_clk]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks div_clk]

# watchdog flag to the ports
# The flag gates lock, pump_en and the status read without a reference edge. Those paths start in
# div_clk and end at ports timed to ref_clk, and get half a reference period with the output budget.
set flag_outputs [get_ports {lock pump_en cfg_rdata*}]
set_max_delay 1667 -ignore_clock_latency -from [get_cells {watchdog.lost_flag*}] -to $flag_outputs
set_false_path -hold -from [get_cells {watchdog.lost_flag*}] -to $flag_outputs
