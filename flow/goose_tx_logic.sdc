current_design goose_tx_logic

set clock_period 12.5
set io_delay [expr {$clock_period * 0.2}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_delay $io_delay -clock clk [get_ports {rst_n data valid}]
set_output_delay $io_delay -clock clk [get_ports {in rst take pd}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n data valid ready vref_ok}]
set_load 0.01 [all_outputs]

# ready and vref_ok come from the macro, asynchronous to clk, and are
# synchronised inside
set_false_path -from [get_ports {ready vref_ok}]
