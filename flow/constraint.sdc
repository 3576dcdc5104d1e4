# ==============================================================================
# constraint.sdc   SAR sequencer timing, 2 MHz calibration clock
# ==============================================================================

current_design sar

# ---- clock --------------------------------------------------------------------
# Both edges are used, the step and phase registers on the rising edge and
# the trim and fine registers on the falling edge. The period stays a literal
# because the platform reads it from this line for synthesis.
create_clock -name clk -period 500.0 -waveform {0 250} [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- derates ------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---- drive and load -----------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# ---- inputs -------------------------------------------------------------------
# comp comes from the latch, which fires on the rising edge and has decided
# well before the falling edge that samples it.
set_input_delay -clock clk -max 50.0 [get_ports comp]
set_input_delay -clock clk -min 0.0  [get_ports comp]

# rst_n only clears the synchronisers, the mode flags and the phase register,
# whose release is asynchronous to clk. Its wire to their flops keeps a bound
# instead of a recovery check, and has no removal check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# cal, load and chop are levels from the controller, asynchronous to clk, and
# enter their own two-flop synchronisers as data. They get no input delay,
# only the same bound on their wire as rst_n.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {cal load chop}]
set_false_path -hold -from [get_ports {cal load chop}]

# code_in is held steady from before the load edge until done, at least three
# periods, and the trim register samples it on a falling edge behind the load
# synchroniser. A bound on its wire stands in for a multicycle path to clk.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {code_in[*]}]
set_false_path -hold -from [get_ports {code_in[*]}]

# ---- outputs ------------------------------------------------------------------
# Switch enables, trim code, fire, phase and the fine DAC's gates drive the
# analog blocks' own inverters. code, fine and range are read by the
# controller while done is high, through pins like the others, so they share
# the same budget.
set_output_delay -clock clk -max 100.0 [all_outputs]
set_output_delay -clock clk -min 0.0   [all_outputs]
