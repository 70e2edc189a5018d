# chodroop_cal timing: LOGIC_CLK at 250 MHz and the divided clock that runs the walk

create_clock -name LOGIC_CLK -period 4.0 [get_ports LOGIC_CLK]

# The gate passes every second LOGIC_CLK pulse, so the divided clock is high for 2 ns of 8 rather
# than 4. No register uses its falling edge.
create_generated_clock -name HALF_CLK -source [get_ports LOGIC_CLK] -divide_by 2 \
  [get_pins half_clock_gate/GCLK]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Direct latch outputs
# A decision settles 2.5 to 3 ns after the sampling edge and holds until the next one starts, 2.0 ns
# after the following edge. A latch at its threshold can resolve later, which the synchronizer absorbs.
set_input_delay -clock LOGIC_CLK -max 3.0 [get_ports {DIRECT[*]}]
set_input_delay -clock LOGIC_CLK -min 2.0 [get_ports {DIRECT[*]}]

# Reset and start
set_input_delay -clock LOGIC_CLK -max 1.0 [get_ports {rst_n start}]
set_input_delay -clock LOGIC_CLK -min 0.0 [get_ports {rst_n start}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]

# The reset may be released on any edge: until start only the divider and the synchronizer move,
# and neither cares which edge comes first. Removal is therefore not checked.
set_false_path -hold -from [get_ports rst_n]

# Trim codes
# A new code should settle on the trim arrays before PH1 starts, 2.4 ns after the sampling edge, with
# 0.2 ns left for the wiring to the far slice and its trim drivers. The logic also drops the decision
# of the first conversion after a step, so a code that arrives a conversion late costs nothing.
set_output_delay -clock LOGIC_CLK -max 1.8 [get_ports {TRIM[*]}]
set_output_delay -clock LOGIC_CLK -min 0.0 [get_ports {TRIM[*]}]

# CAL and status
# These change only on divided edges. CAL has the two dropped decisions to settle in, so half a
# divided period is ample, and the status outputs get the same.
set_output_delay -clock HALF_CLK -max 4.0 [get_ports {CAL SAT[*] BUSY DONE}]
set_output_delay -clock HALF_CLK -min 0.0 [get_ports {CAL SAT[*] BUSY DONE}]

set_load 0.05 [all_outputs]
