set clk_period 5.0

# Chip-side ports get a fifth of the period on either side.
set chip_budget [expr {0.2 * $clk_period}]

# MACRO PIN TIMING
# These figures are provisional until the macro's pins are characterised. The access
# time comes from the read bench at ss in the CI run of c9fa77c. The DOUT hold and the
# pin setup and hold are estimates.
set macro_access_ss 2.857   ;# CLK rising to DOUT valid, ss
set macro_dout_hold_ff 1.0  ;# CLK rising to the first DOUT change, ff
set macro_setup_ss 0.15     ;# CE, WE, A, DIN setup to CLK, ss
set macro_hold_ff 0.10      ;# CE, WE, A, DIN hold after CLK, ff

current_design ticsa_bist

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# The macro's registers and the chip's sit on the same clock as this block, so the
# budgets count from the mean arrival at this block's registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set macro_inputs [get_ports {ce we addr[*] din[*]}]
set_output_delay {*}$outside -max $macro_setup_ss $macro_inputs
set_output_delay {*}$outside -min [expr {-$macro_hold_ff}] $macro_inputs

set_input_delay {*}$outside -max $macro_access_ss [get_ports {dout[*]}]
set_input_delay {*}$outside -min $macro_dout_hold_ff [get_ports {dout[*]}]

set chip_inputs [get_ports {start rst_n}]
set_input_delay {*}$outside -max $chip_budget $chip_inputs
set_input_delay {*}$outside -min 0 $chip_inputs

set chip_outputs [get_ports {done fail fail_addr[*] fail_data[*] fail_expected[*]}]
set_output_delay {*}$outside -max $chip_budget $chip_outputs
set_output_delay {*}$outside -min 0 $chip_outputs
