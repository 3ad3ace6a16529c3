# ----------------------------------------------------------------------------
# mazclk_ctrl.sdc  controller timing constraints, ps and fF
# ----------------------------------------------------------------------------

current_design mazclk_ctrl

# ============================================================================
# Clocks
# ============================================================================
# cal_clk is the prescaler output halved, fvco*7/(2N) = fvco/8 at N = 28, and
# fdiv is fvco/N. The fastest ring is band code 0 at 0.20 V at ff (15.12 GHz in
# the vco bench), so cal_clk reaches 1.890 GHz (529.1 ps) and fdiv 540 MHz
# (1851.9 ps). Both periods are rounded down.
set period_ref  4000
set period_cal  529
set period_fdiv 1851

create_clock -name clk_ref -period $period_ref  [get_ports clk_ref]
create_clock -name cal_clk -period $period_cal  [get_ports cal_clk]
create_clock -name fdiv    -period $period_fdiv [get_ports fdiv]

# ============================================================================
# Ports
# ============================================================================
set inputs  [get_ports {reg_write reg_address* reg_wdata*}]
set outputs [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 $outputs

set_input_delay  -clock clk_ref -max 1200 $inputs
set_input_delay  -clock clk_ref -min 0    $inputs
set_output_delay -clock clk_ref -max 1200 $outputs
set_output_delay -clock clk_ref -min 0    $outputs

# rst_n asserts at once in every domain and is released by each domain's own
# reset synchroniser, so the port itself carries no timed path.
set_false_path -from [get_ports rst_n]

# ============================================================================
# Crossings
# ============================================================================
# Synchroniser first stages: request into cal_clk and frozen back into clk_ref.
# Each is given a full period of its own clock to resolve before use.
set_false_path -to [get_pins {calcount.request_sync.meta*/D calcount.acknowledge_sync.meta*/D}]

# The count bus is read only after frozen has passed the acknowledge
# synchroniser, at least one cal_clk period and two reference periods after its
# last change. The bound of one reference period leaves the second for the
# synchroniser.
set count_bus [get_cells calcount.count_cal*]
set_max_delay $period_ref -ignore_clock_latency -from $count_bus -to [get_clocks clk_ref]
set_false_path -hold -from $count_bus -to [get_clocks clk_ref]

# The Gray count moves one bit an fdiv edge. Bounding every bit to one fdiv
# period keeps the skew across the bus under one count. The paths start from
# the clock because synthesis merges the top Gray bit with the binary count's.
set gray_meta [get_pins fdivcount.gray_meta*/D]
set_max_delay $period_fdiv -ignore_clock_latency -from [get_clocks fdiv] -to $gray_meta
set_false_path -hold -from [get_clocks fdiv] -to $gray_meta

# ============================================================================
# Derate
# ============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05
