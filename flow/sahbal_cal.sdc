# ==============================================================================
# sahbal_cal.sdc    timing constraints of the calibration controller
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 40.0
create_clock -name clk -period $period [get_ports clk]

# Cells and nets, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
# Each output drives the input of one kit gate in the top level (sel_b two),
# with its fast-corner Liberty capacitance plus 5 fF of wire. done leaves the
# top level and is given one buffer input as well.

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

set buf_1_a   0.00245
set inv_1_a   0.00306
set or2_1_a   0.00266
set wire      0.005

set_load [expr {$buf_1_a + $wire}]            [get_ports {trim[*] det_en cmp_clk done}]
set_load [expr {$or2_1_a + $wire}]            [get_ports sel_a]
set_load [expr {$inv_1_a + $buf_1_a + $wire}] [get_ports sel_b]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# Budgets count from the mean clock arrival at the registers once the tree is
# built. A budget from the launch edge is written as a period less the budget.

set outside [at_mean_arrival clk]

# The comparator is clocked through cmp_clk from the falling edge and its
# decision on cmp is read on the next rising edge, so both ports count from
# the falling edge and share the half period after it.
set cmp_clk_budget  3.0   ;# cmp_clk out of the controller
set cmp_decision   12.0   ;# two buffers and the comparator, 2.6 ns for 1 mV at ss_cold
set cmp_return     [expr {$cmp_clk_budget + $cmp_decision}]   ;# 5 ns left for the path inside

set_output_delay {*}$outside -clock_fall -max [expr {$period - $cmp_clk_budget}] [get_ports cmp_clk]
set_output_delay {*}$outside -clock_fall -min 0.0                                [get_ports cmp_clk]
set_input_delay  {*}$outside -clock_fall -max $cmp_return                        [get_ports cmp]
set_input_delay  {*}$outside -clock_fall -min 0.0                                [get_ports cmp]

# The trim code, the swap and the enables are levels that the detectors settle
# on for 55 ns before the next decision, so 5 ns from the rising edge is ample.
set level_budget 5.0
set levels       [get_ports {trim[*] sel_a sel_b det_en done}]

set_output_delay {*}$outside -max [expr {$period - $level_budget}] $levels
set_output_delay {*}$outside -min 0.0                              $levels

# rst_n is asynchronous and only enters the two-stage reset synchronizer,
# which retimes its release. Its paths keep a bound of half a period and get
# no removal check.
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
