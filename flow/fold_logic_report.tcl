# ---------------------------------------------------------------------------
# fold_logic_report.tcl    slack, power and size of the routed fold_logic
# ---------------------------------------------------------------------------

set results   $::env(FLOW_RESULTS)
set out       $::env(FLOW_OUT)
set sdc       $::env(FLOW_SDC)
set libraries $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

proc fail {message} {
    puts stderr "fold_logic_report: $message"
    exit 1
}

proc number {value what} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e6} {
        fail "$what could not be computed ($value)"
    }
    return $value
}

# ---------------------------------------------------------------------------
# Routed design at three corners
# ---------------------------------------------------------------------------
# The committed SDC is read again, not the flow's copy, so that the derates
# and input delays judged are the ones in the project.
define_corners slow fast typical
read_liberty -corner slow    $libraries/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast    $libraries/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $libraries/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db    $results/6_final.odb
read_sdc   $sdc
read_spef  $results/6_final.spef
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------------------
# Slack, worse of the slow and fast corners
# ---------------------------------------------------------------------------
set setup 1e30
set hold  1e30
foreach scene {slow fast} {
    set setup [expr {min($setup, [number [sta::worst_slack -max -scene $scene] "setup slack at $scene"])}]
    set hold  [expr {min($hold,  [number [sta::worst_slack -min -scene $scene] "hold slack at $scene"])}]
    report_checks -scenes $scene -path_delay max -group_path_count 5 -fields {fanout cap slew} \
        > $out/setup_$scene.txt
    report_checks -scenes $scene -path_delay min -group_path_count 5 -fields {fanout cap slew} \
        > $out/hold_$scene.txt
}
check_setup -verbose > $out/check_setup.txt

# The search clock's AND gate must be there and carry OpenSTA's inferred
# gating check, or the latch could pass a glitch that no slack shows.
set enable_pins [get_pins -of_objects [get_nets search_open] -filter "direction == input"]
if {[llength $enable_pins] != 1} {
    fail "search_open drives [llength $enable_pins] pins, not the one gate input"
}
set gating_setup [number [get_property $enable_pins slack_max] "gating setup slack"]
set gating_hold  [number [get_property $enable_pins slack_min] "gating hold slack"]
report_checks -through $enable_pins -path_delay min_max -format full_clock > $out/clock_gate.txt

# ---------------------------------------------------------------------------
# Size
# ---------------------------------------------------------------------------
# Cells with a signal pin count, which leaves out fill, tap and decap cells.
set block [ord::get_db_block]
set die   [$block getDieArea]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set die_area [expr {[$die dx] * [$die dy] / $micron / $micron}]
set cells 0
foreach instance [$block getInsts] {
    foreach terminal [[$instance getMaster] getMTerms] {
        if {[$terminal getSigType] in {SIGNAL CLOCK}} {
            incr cells
            break
        }
    }
}

# ---------------------------------------------------------------------------
# Power at the typical corner, 100 MHz
# ---------------------------------------------------------------------------
if {[info exists ::env(FLOW_VCD)] && $::env(FLOW_VCD) ne ""} {
    read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
    set activity "VCD $::env(FLOW_VCD)"
} else {
    source $::env(FLOW_ROOT)/flow/routed_activity.tcl
    set activity "assumed after calibration, flow/routed_activity.tcl"
}
report_power -scene typical > $out/power_report.txt
set total [lindex [sta::design_power [sta::find_scene typical]] 3]
if {![string is double -strict $total] || $total <= 0.0 || $total != $total} {
    fail "power could not be computed ($total)"
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
set handle [open $out/figures.txt w]
puts $handle [format "setup_slack_ns = %.3f" $setup]
puts $handle [format "hold_slack_ns = %.3f" $hold]
puts $handle [format "gating_setup_slack_ns = %.3f" $gating_setup]
puts $handle [format "gating_hold_slack_ns = %.3f" $gating_hold]
puts $handle [format "logic_power_mw = %.4f" [expr {$total * 1000.0}]]
puts $handle [format "die_area_um2 = %.1f" $die_area]
puts $handle "cell_count = $cells"
close $handle
puts "power activity: $activity"
