# ---------------------------------------------------------------------------
# logic_power.tcl     fold_logic power at 100 MHz, typical library
# ---------------------------------------------------------------------------

set liberty $::env(LOGIC_LIBERTY)
set netlist $::env(LOGIC_NETLIST)
set out     $::env(LOGIC_OUT)

# design
read_liberty $liberty
read_verilog $netlist
link_design  fold_logic

# clock
create_clock -name clk -period 10 [get_ports clk]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# ---------------------------------------------------------------------------
# Switching activity
# ---------------------------------------------------------------------------
# Activities are transitions per clock cycle. The comparator outputs are set
# to 0.5, since near Nyquist every fine comparator flips about every other
# conversion, and the capture registers copy them at the same rate. The other
# registers default to 0.1 because the trim and vote registers hold still once
# calibration ends. rst_n is held. Combinational nets take the activity
# propagated from these.
set_power_activity -input_ports [get_ports {fine[*] coarse[*]}] -activity 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0.0
set_power_activity -pins [all_registers -output_pins] -activity 0.1

set capture [get_pins -of_objects [get_nets {fine_held[*] coarse_held[*]}] -filter "direction == output"]
if {[llength $capture] != 19} {
    puts stderr "logic_power: expected 19 capture register outputs, found [llength $capture]"
    exit 1
}
set_power_activity -pins $capture -activity 0.5

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
report_power > $out/power_report.txt

# design_power lists internal, switching, leakage and total for the whole
# design first, in watts.
set total [lindex [sta::design_power [sta::cmd_scene]] 3]

if {![string is double -strict $total] || $total <= 0.0 || $total != $total} {
    puts stderr "logic_power: power could not be computed ($total)"
    exit 1
}

set handle [open $out/power.txt w]
puts $handle [format "logic_power_mw = %.4f" [expr {$total * 1000.0}]]
close $handle
