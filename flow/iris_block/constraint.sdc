current_design iris_block
set clk_period 10.0
create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay  [expr $clk_period * 0.2] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr $clk_period * 0.2] -clock core_clock [all_outputs]
# FOUT of the ring monitor and FLAG of the glitch sensor are asynchronous to clk by
# design (sampled by irb_samp_dff_1 / resynchronised by irb_samp_dff_2)
set_false_path -through [get_pins u_tmon/FOUT]
set_false_path -through [get_pins u_glt/FLAG]
