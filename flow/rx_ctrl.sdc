current_design rx_ctrl

# Times are in ps and loads in fF, the units of the ASAP7 libraries.

# clocks
create_clock -name clk_1g -period 1000 [get_ports clk_1g]
create_clock -name clk_2g -period 500 [get_ports clk_2g]
set_clock_uncertainty 10 [all_clocks]

# The two clocks are synchronous with aligned rising edges, and no exception
# is set between them. deser changes word and word_toggle on the same clk_2g
# edge, and clk_1g samples them either half a clk_2g period later or on the
# shared edge, which are the default 500 ps setup and 0 ps hold checks.

# ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

foreach port [all_inputs -no_clocks] {
  if {[string match {din\[*\]} [get_full_name $port]]} {
    set_input_delay 100 -clock clk_2g $port
  } else {
    set_input_delay 200 -clock clk_1g $port
  }
}
set_output_delay 200 -clock clk_1g [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
