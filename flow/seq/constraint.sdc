# seq: timing constraints for the stock flow and for flow/run.py's corner-by-corner
# timing of the routed block. Units: ns, pF (the kit's Liberty).
current_design seq

# clk50: the sequencer's only clock, 50 MHz from the chip (architecture).
create_clock -name clk50 -period 20.0 [get_ports clk50]
# Jitter and skew not modelled by the tree: 0.2 ns against setup, 0.05 ns against hold.
set_clock_uncertainty -setup 0.2 [get_clocks clk50]
set_clock_uncertainty -hold 0.05 [get_clocks clk50]

# The specification's 5% derate, early and late, on cells and nets: the flow repairs
# against it, and flow/run.py times the routed block with it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: driven by a kit buffer (drive 4), each output loaded by 10 fF of wiring and
# the next block's gate.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# en is asynchronous to clk50 and only reaches the first flop of its two-flop
# synchroniser (en_meta). rst_n clears every flop asynchronously; a release near a
# clk50 edge can only leave en_meta undecided, as a change of en can (the second
# flop resolves it), since en_sync's D is the cleared en_meta and the clock gate,
# whose enable is 0 in reset, gives the state flops no edge until en_sync is 1.
# Both keep a bound on their wire, not a cycle: 5 ns from the port to the flops'
# pins (clock latency aside), and no hold check.
set_input_delay 0.0 -clock clk50 [get_ports {en rst_n}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# Outputs go to the analog blocks (bias, phase generator; clk_en through the phase
# generator's own two-flop synchroniser): settled within half a period of clk50.
set_output_delay -max 10.0 -clock clk50 [get_ports {bias_en ring_load clk_en ready}]
set_output_delay -min 0.0 -clock clk50 [get_ports {bias_en ring_load clk_en ready}]
