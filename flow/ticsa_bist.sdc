set clk_period 5.0

# Chip-side ports get a fifth of the period on either side.
set chip_budget [expr {0.2 * $clk_period}]

# MACRO PIN TIMING
# Measured on transistors. The slow Liberty corner stands for the slow process at 1.08 V and the fast one for
# the fast process at 1.32 V, each from -40 to 125 C, so DOUT takes the slowest read access and the earliest
# DOUT change over those ranges. The access is that of ss at 1.08 V and 125 C (2.885 ns against 2.857 ns at
# -40 C) in the Read table of the extracted set of the corner crossings record (doc/crossings.rst), the
# slowest of every corner and crossing there. The fastest access there is ff at 1.32 V and -40 C (1.295 ns,
# against 1.318 ns at 125 C), and DOUT hold is taken at that corner. The record has no crossing of the fast
# process with best-case passives. DOUT hold and the pin setup and hold come from the model bench
# (`signoff sim signoff/ticsa.toml model --corner ss|ff`, and `--corner ss --at temp=125`, run on
# 2026-12-25). Setup and hold are the worst of those runs: setup at ss, 1.08 V, 125 C (0.110 ns, against
# 0.102 ns at -40 C) and hold at ss, -40 C (0.122 ns, against 0.081 ns at 125 C); ff gave 0.056 and 0.022 ns.
set macro_access_slow 2.885     ;# CLK rising to DOUT valid, ss, 1.08 V, 125 C
set macro_dout_hold_fast 1.139  ;# CLK rising to the output latch opening, ff, 1.32 V, -40 C
set macro_setup 0.110           ;# CE, WE, A, DIN setup to CLK, ss, 1.08 V, 125 C
set macro_hold 0.122            ;# CE, WE, A, DIN hold after CLK, ss, -40 C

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
set_output_delay {*}$outside -max $macro_setup $macro_inputs
set_output_delay {*}$outside -min [expr {-$macro_hold}] $macro_inputs

set_input_delay {*}$outside -max $macro_access_slow [get_ports {dout[*]}]
set_input_delay {*}$outside -min $macro_dout_hold_fast [get_ports {dout[*]}]

set chip_inputs [get_ports {start rst_n}]
set_input_delay {*}$outside -max $chip_budget $chip_inputs
set_input_delay {*}$outside -min 0 $chip_inputs

set chip_outputs [get_ports {done fail fail_addr[*] fail_data[*] fail_expected[*]}]
set_output_delay {*}$outside -max $chip_budget $chip_outputs
set_output_delay {*}$outside -min 0 $chip_outputs
