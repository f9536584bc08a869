current_design ermine_seq
source /opt/signoff/sdc.tcl

# CLOCK
# 4 MHz; the sequencer uses both edges, so a phase is a 125 ns half-cycle.
set period 250.0
create_clock -name clk -period $period [get_ports clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORT DRIVE AND LOAD
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# Outputs drive the gates of the channel's switches and their level shifting, about 20 fF each.
set_load 0.02 $outputs

# PORT BUDGETS
# Each port gets a fifth of a half-cycle, 25 ns: a falling-edge register meets
# the ports half a cycle after the rising edge, and the comparators and switches
# of the channel need the rest of the phase to settle.
set budget [expr {0.2 * $period / 2}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $budget $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $budget $outputs
set_output_delay {*}$outside -min 0 $outputs
