# ------------------------------------------------------------------
# constraint.sdc
# Sequencer clock and port timing
# ------------------------------------------------------------------

current_design thrum_seq

set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# enable and rst_n are asynchronous, and the synchroniser takes their
# release. They still get a fifth of the period, so that recovery and
# removal at the clear pins are timed.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {enable rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {enable rst_n}]

# outputs get the same fifth of the period
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {en run ready}]
set_load 0.02 [get_ports {en run ready}]
