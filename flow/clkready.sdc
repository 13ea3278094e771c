# clkready timing constraints
current_design clkready

# CKRAW, 12.8 MHz
set period 78.125
create_clock -name ckraw -period $period [get_ports CKRAW]
set_clock_uncertainty -setup 0.5 [get_clocks ckraw]
set_clock_uncertainty -hold 0.1 [get_clocks ckraw]
set_clock_transition 0.5 [get_clocks ckraw]

# Derate, 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs and outputs, a fifth of the period outside
set_input_delay [expr {0.2 * $period}] -clock ckraw [get_ports {RST_N RDY_SEL[*]}]
set_output_delay [expr {0.2 * $period}] -clock ckraw [get_ports READY]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {RST_N RDY_SEL[*] CKRAW}]

# Loads: a sky130_fd_sc_hd buffer each, 20 fF
set_load 0.02 [get_ports {CLK_OUT READY}]

# Reset entry
# RST_N clears the gate latch at once and so cuts a high phase of CLK_OUT in progress; that runt
# at reset entry is the design's (datasheet), so the clear's arc is not timed as a clock gate.
set_disable_timing -from RESET_B -to Q [get_cells gate_latch]
