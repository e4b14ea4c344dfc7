# -----------------------------------------------------------------------------
# idle_power.tcl  Idle supply power of the routed sequencer
# -----------------------------------------------------------------------------

# design
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# idle activities
# Idle is wake held low with the 40 MHz clock running. The clock keeps the
# two transitions a period of its definition. Every other input is still:
# rst_n high, wake low, and the register inputs at any static value. The
# latched enable of the clock gate is then low, so it is set still and low,
# and the gated clock and the sequence flops behind it carry no activity.
# The clock net's own charge is drawn by the radio's clock driver, outside
# this figure.
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports rst_n -activity 0 -duty 1
set_power_activity -input_ports {pre_cycles[*] ready_cycles[*]} -activity 0 -duty 0.5
set gate_latch [get_cells -filter "ref_name == sg13g2_dllrq_1"]
if { [llength $gate_latch] != 1 } {
    error "expected one clock gate latch, found [llength $gate_latch]"
}
set_power_activity -pins [get_pins -of_objects $gate_latch -filter "direction == output"] \
    -activity 0 -duty 0

# report
report_power -digits 4
report_activity_annotation
set power [sta::design_power [sta::parse_scene {}]]
puts "idle_power_uw = [format %.4f [expr {[lindex $power 3] * 1e6}]]"
