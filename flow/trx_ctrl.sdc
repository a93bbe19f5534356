# ---------------------------------------------------------------- flow/trx_ctrl.sdc
# Virtual clock, port budgets and derates for trx_ctrl

current_design trx_ctrl

# ---------------------------------------------------------------- virtual clock
# The decoder has no clock. A virtual clock times the paths from en and tx
# to rx_on and rx_off against the budgets below.
# The stock flow reads clk_period from this file as the synthesis target.
set clk_period 10.0
create_clock -name virtual -period $clk_period

# ---------------------------------------------------------------- port budgets
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  -clock virtual -max 2.0 [all_inputs]
set_input_delay  -clock virtual -min 0.1 [all_inputs]
set_output_delay -clock virtual -max 2.0 [all_outputs]
set_output_delay -clock virtual -min 0.0 [all_outputs]

# ---------------------------------------------------------------- derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05
