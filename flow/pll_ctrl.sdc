# ----------------------------------------------------------------------------
# pll_ctrl.sdc   timing constraints of pll_ctrl
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]

# fb is fastest with band 15 at its top and ratio 16. The vco bench at ff on
# the schematic puts that top at 1.682 GHz (range_high, CI of commit 8ecd6f0),
# 105.1 MHz or 9.51 ns at fb, and the period is rounded down to 9.0 ns.
create_clock -name fb -period 9.0 [get_ports fb]

# The only crossing is fb's Gray count, which the reference domain takes
# through two flip-flops, so the clocks are not timed against each other.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks fb]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Drivers, loads and derates
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set detector [get_ports {up dn}]
set bus_in   [get_ports {bus_addr[*] bus_write bus_wdata[*]}]
set bus_out  [get_ports {bus_rdata[*]}]
set analog   [get_ports {band[*] icp[*] ratio[*] pd en test_up test_dn preset bypass lock}]

# The detector pulses start at the reference edge in lock and end within its
# reset delay, and are sampled at the falling edge half a period later.
set_input_delay  -clock clk_ref -max 3.0 $detector
set_input_delay  -clock clk_ref -min 0.0 $detector

# The host's registers run on clk_ref and keep 30% of the period on each side
# of the port, which leaves 8 ns for the read mux from bus_addr to bus_rdata.
set_input_delay  -clock clk_ref -max 6.0 $bus_in
set_input_delay  -clock clk_ref -min 0.0 $bus_in
set_output_delay -clock clk_ref -max 6.0 $bus_out
set_output_delay -clock clk_ref -min 0.0 $bus_out

# The controls of the analog blocks and lock are levels that no clock samples.
# Half a period is kept for the wires, so a change settles before the next
# falling-edge sample.
set_output_delay -clock clk_ref -max 10.0 $analog
set_output_delay -clock clk_ref -min 0.0  $analog

# rst_n is asserted at any time and released through two flip-flops in each
# domain, so only the spread of its assertion is bounded.
set_max_delay 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
