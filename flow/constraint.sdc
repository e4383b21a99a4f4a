# ----------------------------------------------------------------------------
# constraint.sdc  easmix_trim against a virtual register clock
# ----------------------------------------------------------------------------

current_design easmix_trim

# ----------------------------------------------------------------------------
# Clock and port budgets
# ----------------------------------------------------------------------------

set period   20.0
set io_delay [expr {0.3 * $period}]

create_clock -name vclk -period $period

set_input_delay  $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]

# ----------------------------------------------------------------------------
# Drivers, loads and derates
# ----------------------------------------------------------------------------

# EN and TRIM arrive through buf_2 cells. ENA also drives the DAC foot switch
# (40 um of gate), so every output is given that heavier load.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
