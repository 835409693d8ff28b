# CLOCK
# Both edges clock registers, so half-period paths assume a 50% duty cycle. The setup
# uncertainty leaves room for jitter and duty-cycle error of the chip clock.
create_clock -name clk -period 357.143 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set half_period 178.571

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICAL
set_input_transition 0.6 [get_ports clk]   ;# clkg inverter in sar_io at ss
set_input_transition 0.8 [get_ports rst]   ;# reset NAND in sar_io at ss
set_input_transition 1.0 [get_ports comp]  ;# latch output stage at ss
set_load 0.010 [all_outputs]               ;# one gate stage and the wire across the macro

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The latch fires on the rising edge and resolves within 50 ns. It can change right after the edge.
set_input_delay {*}$outside -max 50.0 [get_ports comp]
set_input_delay {*}$outside -min 0.0 [get_ports comp]

# Every output must reach its gate stage within 20 ns of the edge that launches it, which leaves
# the rest of the half period to the DAC and the sampling switches. The delay is set against
# both edges, so that each output is checked at the next edge of either sense. The stages have
# no hold requirement, so an output may change right at its edge.
set outputs [all_outputs]
set_output_delay {*}$outside -max [expr {$half_period - 20.0}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
set_output_delay {*}$outside -max [expr {$half_period - 20.0}] -clock_fall -add_delay $outputs
set_output_delay {*}$outside -min 0.0 -clock_fall -add_delay $outputs

# RESET
# rst is asynchronous. release_sync resynchronises its release, and every other register
# reloads its reset value until two rising edges later, so a release at any phase is safe.
# The bound only keeps the reset tree short, and removal is not timed. The input delay
# gives the port a clock, and the bound replaces its recovery check.
set_input_delay {*}$outside 0.0 [get_ports rst]
set_max_delay -ignore_clock_latency 20.0 -from [get_ports rst]
set_false_path -hold -from [get_ports rst]
