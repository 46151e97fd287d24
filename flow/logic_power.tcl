# ---------------------------------------------------------------------------
# logic_power.tcl     fold_logic power and slow-corner setup slack
# ---------------------------------------------------------------------------

set liberty      $::env(LOGIC_LIBERTY)
set slow_liberty $::env(LOGIC_SLOW_LIBERTY)
set netlist      $::env(LOGIC_NETLIST)
set out          $::env(LOGIC_OUT)

# design, one netlist at two corners
define_corners typical slow
read_liberty -corner typical $liberty
read_liberty -corner slow    $slow_liberty
read_verilog $netlist
link_design  fold_logic

# clock, ideal
create_clock -name clk -period 10 [get_ports clk]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# ---------------------------------------------------------------------------
# Setup slack at the slow corner
# ---------------------------------------------------------------------------
set slack [sta::worst_slack -max -scene slow]
if {![string is double -strict $slack] || $slack != $slack || abs($slack) > 1e6} {
    puts stderr "logic_power: setup slack could not be computed ($slack)"
    exit 1
}
report_checks -scenes slow -path_delay max -group_path_count 5 -fields {fanout cap slew} > $out/timing_slow.txt

# ---------------------------------------------------------------------------
# Switching activity after calibration
# ---------------------------------------------------------------------------
# Activities are transitions per clock cycle. Near Nyquist every fine
# comparator flips about every other conversion, so the comparator outputs,
# the falling-edge capture registers, their rising-edge copies and the code
# register are set to 0.5. Once cal_done rises the trim search and the
# reset synchroniser hold still on a stopped clock, so their outputs, the
# gate's latch and search_clk are set to 0. rst_n is held. Combinational nets
# take the activity propagated from these.
#
# The gate is described by activities, since set_case_analysis on the latch
# output makes this OpenSTA crash in report_power.
set_power_activity -input_ports [get_ports {fine[*] coarse[*]}] -activity 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0.0
set_power_activity -pins [all_registers -output_pins] -activity 0.0

proc register_outputs {nets expected} {
    set pins [get_pins -of_objects [get_nets $nets] -filter "direction == output"]
    if {[llength $pins] != $expected} {
        puts stderr "logic_power: expected $expected register outputs on $nets, found [llength $pins]"
        exit 1
    }
    return $pins
}

set capture [register_outputs {fine_held[*] coarse_held[*]} 19]
set copy    [register_outputs {fine_sync[*] coarse_sync[*]} 19]
set output  [register_outputs {code[*]} 6]
set_power_activity -pins [concat $capture $copy $output] -activity 0.5

set gate      [register_outputs {search_open} 1]
set gated_clk [get_pins -of_objects [get_nets search_clk] -filter "direction == output"]
if {[llength $gated_clk] != 1} {
    puts stderr "logic_power: search_clk has [llength $gated_clk] drivers"
    exit 1
}
set_power_activity -pins [concat $gate $gated_clk] -activity 0.0

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
report_power -scene typical > $out/power_report.txt

# design_power lists internal, switching, leakage and total for the whole
# design first, in watts.
set total [lindex [sta::design_power [sta::find_scene typical]] 3]

if {![string is double -strict $total] || $total <= 0.0 || $total != $total} {
    puts stderr "logic_power: power could not be computed ($total)"
    exit 1
}

set handle [open $out/power.txt w]
puts $handle [format "logic_power_mw = %.4f" [expr {$total * 1000.0}]]
puts $handle [format "setup_slack_ns = %.3f" $slack]
close $handle
