current_design kispdh_sequencer

# CLOCK
# 16 MHz from the microcontroller; the flow reads the period from the line below
set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]

# The comparator output also clocks the toggle of the sequencer's edge catcher. One rise a 16 MHz cycle bounds
# the toggle's own loop; the toggle reaches clk only through its two-flop synchroniser, whose first stage may go
# metastable, so that crossing is bounded by one period of data path and no clock relation.
create_clock -name peak -period $clk_period [get_ports peak]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks peak]

# The microcontroller's oscillator may shorten one cycle by its jitter. Hold is launched and captured on one
# edge, so it gets none.
set_clock_uncertainty -setup 0.5 [get_clocks {clk peak}]

# Cell and wire delays may be 5% off the Liberty and extraction at either end.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs  [get_ports {rst_n enable test read_done peak}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $inputs]
set_load 0.02 $outputs

# The microcontroller's registers launch test, read_done, enable and rst_n on the same 16 MHz edge. Its
# clock-to-output, logic and route to the macro are given 40% of the period. The minimum is 0, so that the
# hold check takes no credit for its clock-to-output.
set_input_delay -max [expr {0.4 * $clk_period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs

# ready, valid and timeout are sampled by the microcontroller on the next edge, which needs the same 40% for
# route and setup. The switch lines only drive level shifters, and their order is set by whole cycles, so they
# get the same window.
set_output_delay -max [expr {0.4 * $clk_period}] -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs

# EXCEPTIONS
# rst_n and enable clear every register at once. Their release reaches the state only through the run_sync
# pair, and nothing that the outputs show moves before that, so a register that leaves reset one cycle late is
# harmless and removal is not checked. Recovery stays timed.
set_false_path -hold -from [get_ports {rst_n enable}]

# peak comes from the comparator and has no clock. Its first register is a synchroniser stage, so only the
# route is bounded by the input delay above and hold is not checked.
set_false_path -hold -from [get_ports peak]
