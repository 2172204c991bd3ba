# =============================================================================
# dg_seq.sdc         Timing constraints of the sequencer
# =============================================================================

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]

# Jitter of the 250 MHz source
set_clock_uncertainty -setup 0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Drive, load and derate
# -----------------------------------------------------------------------------
set inputs  [get_ports {rst_n test start code_in[*]}]
set outputs [get_ports {code[*] icode[*] fire strobe done}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# A level bridge's input and about 100 um of wire to it
set_load 0.02 $outputs

# Every cell and wire, data and clock, within 5 %
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Input budgets
# -----------------------------------------------------------------------------
# TEST and CODE_IN are quasi-static, and START is asynchronous and passes a
# two-flop synchroniser. They are still timed as synchronous inputs that leave
# 3 ns of the period to the block, so their paths stay short and need no
# exception. A minimum of 0 asks the flow for full hold repair.
set_input_delay -clock clk -max 1.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# RST_N is asserted asynchronously. Its release carries the same budget, so
# recovery and removal are checked at every flop.

# -----------------------------------------------------------------------------
# Output budgets
# -----------------------------------------------------------------------------
# CODE, ICODE, FIRE, STROBE and DONE reach the analog arrays and the injector
# through level bridges, which take 1 ns. Nothing downstream is clocked, so no
# hold time is asked of the outputs.
set_output_delay -clock clk -max 1.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
