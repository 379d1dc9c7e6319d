# ----------------------------------------------------------------------------
# chain.sdc    20 ns clock of the chain block
# ----------------------------------------------------------------------------

current_design chain

set clk_name clk
set clk_port clk
set clk_period 20.0
set clk_io_pct 0.2

create_clock -name $clk_name -period $clk_period [get_ports $clk_port]

set data_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports $clk_port]]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock $clk_name $data_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]
