# hibtherm_counter timing constraints

current_design hibtherm_counter

set reference_period 1000.0
set io_fraction 0.2

# osc is constrained at 5 MHz, above the oscillator's highest frequency, which
# the model puts near 3.4 MHz at code 0 and 110 C.
set osc_period 200.0

# Clocks
create_clock -name clk_ref -period $reference_period [get_ports clk_ref]
create_clock -name osc -period $osc_period [get_ports osc]
set_clock_uncertainty 0.1 [all_clocks]

# Crossings between the asynchronous clocks
# The gate, busy and en flags pass through two-register synchronisers, the
# handshake holds the edges and offset buses for at least one receiving cycle,
# and the osc tick count crosses in Gray code.
# Each crossing is bounded by one osc period, and its hold check is dropped.
set_max_delay $osc_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks osc]
set_max_delay $osc_period -ignore_clock_latency -from [get_clocks osc] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks osc]
set_false_path -hold -from [get_clocks osc] -to [get_clocks clk_ref]

# Reset release in the osc domain
# gate_ref is still low when rst_n rises, so every osc-domain register loads its
# own reset value on the next osc edges whenever the release lands. The Gray tick
# count's first step changes one bit, so a late release only delays it. Its
# recovery check against osc is dropped.
set_false_path -from [get_ports rst_n] -to [get_clocks osc]

# Ports on clk_ref
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay [expr {$reference_period * $io_fraction}] -clock clk_ref [all_inputs -no_clocks]
set_output_delay [expr {$reference_period * $io_fraction}] -clock clk_ref [all_outputs]
