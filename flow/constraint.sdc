# Conversion control constraints

current_design therm_ctrl

set ref_period 1000.0
set osc_period 250.0
set io_fraction 0.2

# Define clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name osc -period $osc_period [get_ports osc]

# The oscillator runs free of clk_ref, and every signal between the two
# domains passes a two-flop synchroniser or is held still by the handshake
# while it is sampled, so the crossings are declared rather than timed.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks osc]

# Propagate clocks once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Reset is asserted asynchronously and released through a two-flop
# synchroniser in each domain, so the port itself carries no timing.
set_false_path -from [get_ports rst_n]

# Drive and load the boundary
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {start fine watch trip[*] hyst[*] rst_n}]
set_load 0.02 [all_outputs]

# Time the clk_ref interface
set_input_delay [expr {$ref_period * $io_fraction}] -clock clk_ref [get_ports {start fine watch trip[*] hyst[*]}]
set_output_delay [expr {$ref_period * $io_fraction}] -clock clk_ref [all_outputs]

# Derate cells and wires by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
