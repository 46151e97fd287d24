# ---------------------------------------------------------------------------
# routed_activity.tcl      fold_logic activity after calibration, routed
# ---------------------------------------------------------------------------

# Without a VCD the activities are transitions per clock cycle: 0.5 on the comparator inputs,
# both capture stages and the code register, 0 on the search registers, the
# gate's latch and the stopped search clock, and rst_n held.
set_power_activity -input_ports [get_ports {fine[*] coarse[*]}] -activity 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0.0
set_power_activity -pins [all_registers -output_pins] -activity 0.0

proc register_outputs {nets expected} {
    set pins [get_pins -of_objects [get_nets $nets] -filter "direction == output"]
    if {[llength $pins] != $expected} {
        puts stderr "routed_activity: expected $expected register outputs on $nets, found [llength $pins]"
        exit 1
    }
    return $pins
}

set capture [register_outputs {fine_held[*] coarse_held[*]} 19]
set copy    [register_outputs {fine_sync[*] coarse_sync[*]} 19]
set output  [register_outputs {code[*]} 6]
set_power_activity -pins [concat $capture $copy $output] -activity 0.5

# ---------------------------------------------------------------------------
# Stopped search clock
# ---------------------------------------------------------------------------
# The gate's output is set as well as the latch, because OpenSTA passes the
# clock through an AND gate whose other input has no activity but a duty of
# 0.5. The tree's buffers behind the gate take the 0 from there.
set enable [register_outputs {search_open} 1]
set gate   [get_cells -of_objects [get_pins -of_objects [get_nets search_open] -filter "direction == input"]]
if {[llength $gate] != 1} {
    puts stderr "routed_activity: search_open drives [llength $gate] cells, not the one gate"
    exit 1
}
set gated_clk [get_pins -of_objects $gate -filter "direction == output"]
set_power_activity -pins [concat $enable $gated_clk] -activity 0.0
