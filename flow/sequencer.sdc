# Sequencer constraints

# Clock the swap at 10 kHz
create_clock -name swap_clk -period 100000 [get_ports swap_clk]

# Drive and load the ports
# The benches drive both inputs with 2 ns ramps, 1.2 ns between the Liberty's 20% and 80% points.
set_input_transition 1.2 [get_ports {pd swap_clk}]
set_load 0.01 [get_ports {connect swap}]

# Derate cells and nets by 5%
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Bound pd at the reset pins
# pd is asynchronous and the sequencer counts clock edges after its release, so it keeps a
# bound to every reset pin but no removal check. OpenSTA does not trace the flops' clear arcs,
# so the bound ends at those pins and not at the outputs.
set_input_delay 0 -clock swap_clk [get_ports pd]
set_max_delay 20 -ignore_clock_latency -from [get_ports pd] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports pd]

# Bound the outputs
# connect and swap drive analog switches and have no capture clock.
set_max_delay 20 -to [get_ports {connect swap}]
