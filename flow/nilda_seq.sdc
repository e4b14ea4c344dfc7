# -----------------------------------------------------------------------------
# nilda_seq.sdc  Timing constraints of the wake sequencer
# -----------------------------------------------------------------------------

# clock
# 40 MHz from the radio's reference, with its jitter as uncertainty.
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# derate
# A 5% on-chip variation over the corner's own figures.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# PRE drives the two precharge switch gates (about 80 fF) across the macro.
set_load 0.1 [all_outputs]

# wake
# Asynchronous: only the synchroniser's first flop samples it.
set_false_path -from [get_ports wake]

# reset
# Released while wake is low: the synchroniser then samples 0, and the
# sequence flops see no clock, so no flop can go metastable on release.
set_false_path -from [get_ports rst_n]

# register inputs
# The radio's register file writes pre_cycles and ready_cycles on this clock,
# and only while the sequencer is idle. Setup is timed from a flop there;
# hold is not, since no gated edge samples them as they change.
set register_inputs [get_ports {pre_cycles[*] ready_cycles[*]}]
set_input_delay -max 5.0 -clock clk $register_inputs
set_input_delay -min 0.0 -clock clk $register_inputs
set_false_path -hold -from $register_inputs

# outputs
# EN and PRE go to the amplifier, READY back to the radio on this clock: each
# must settle within four fifths of a cycle.
set_output_delay -max 5.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
