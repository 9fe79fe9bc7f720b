# Wake-up logic timing

current_design wake_top

# Clock of 1.6 MHz
# The flow takes synthesis's period from a line that sets clk_period.
set clk_period 625.0
create_clock -name clock -period $clk_period [get_ports clock]

# Host registers and the slicer, a fifth of the period each way
set budget [expr {0.2 * $clk_period}]
set inputs [all_inputs -no_clocks]
set_input_delay $budget -clock clock $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_output_delay $budget -clock clock [all_outputs]

# Output loads
# en carries the bias block's one-shot MIM of 0.3 pF besides its gates.
set_load 0.05 [all_outputs]
set_load 0.4 [get_ports en]

# Derate by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
