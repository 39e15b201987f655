# ----------------------------------------------------------------------------
# constraint.sdc    Timing constraints of fustrim_ctrl
# ----------------------------------------------------------------------------

current_design fustrim_ctrl

# ============================================================================
# Clock
# ============================================================================

create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ============================================================================
# Drive, load and fanout
# ============================================================================

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.01 [all_outputs]
set_max_fanout   8    [current_design]

# ============================================================================
# Asynchronous inputs
# ============================================================================

set async_inputs [get_ports {por_n core_ok low high_b ov_en}]
set_input_delay 0 -clock clk $async_inputs

# por_n, core_ok, low and high_b switch at any time and meet only
# synchronisers and asynchronous clears, so they keep a bound and lose their
# hold check. The bound is the 0.1 us that the reset response budget gives
# the logic. ov_en is a static strap and is bounded the same way.
set_max_delay 100 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ============================================================================
# Outputs
# ============================================================================

# the level shifters latch nothing, so every output only has to settle
# within the cycle that launched it
set_output_delay 0 -clock clk [all_outputs]
