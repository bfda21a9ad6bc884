# times in ns, capacitances in pF
current_design sinc3

set clk_period 7812.5
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

# Drivers and loads: a 4x buffer drives every input, the clock too; the host's logic loads each output with 10 fF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# 5% derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets count from the registers' mean clock arrival ('signoff help timing')
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# dout: the analog macro changes it within 1.5 us after CLK rises (at the earliest right at the edge);
# rst: the host's synchronous reset, from its own register on CLK, given the same window
set_input_delay {*}$outside -max 1500 [get_ports {dout rst}]
set_input_delay {*}$outside -min 0 [get_ports {dout rst}]

# word and valid go to the host's registers on the same clock: the host keeps 1.5 us of the period
# for its own paths and setup, and its hold asks for nothing past the edge
set_output_delay {*}$outside -max 1500 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
