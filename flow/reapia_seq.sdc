# ---------------------------------------------------------------------------
# reapia_seq.sdc  timing constraints of the test-mode sequencer
# ---------------------------------------------------------------------------
current_design reapia_seq

# chop clock, 1 MHz
set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# inputs launched by the controller on the rising clock edge
set inputs [get_ports {en test gin[*]}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]

# outputs into capnet's gates and the tester
set outputs [get_ports {gout[*] lsel strobe}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.01 $outputs

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
