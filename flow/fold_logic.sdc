# ---------------------------------------------------------------------------
# fold_logic.sdc           fold_logic timing constraints
# ---------------------------------------------------------------------------

current_design fold_logic

# ---------------------------------------------------------------------------
# Clock and derates
# ---------------------------------------------------------------------------
create_clock -name clk -period 10 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Comparator outputs
# ---------------------------------------------------------------------------
# Decision delays from benches/clock_to_q.sp, schematic, `signoff sim
# corners/converter.toml clock_to_q` at tt, ss_cold and ff_hot, the fine
# comparator on the design of 09b4fb7 and the coarse one with its NOR latch
# on the design of 3331071 (ps):
#
#   corner    fine 1 mV   fine 250 mV   coarse 1 mV   coarse 250 mV   clk to ck
#   tt        1893        1277           745           457            258
#   ss_cold   3577        2216          1412           620            341
#   ff_hot    1257         904           566           371            215
#
# The comparators decide on the rising edge and fine_held and coarse_held
# capture on the next falling one, so the delays are set against the rising
# edge. The maxima count from the macro's clk pin. fold_logic takes its
# clock from the clock buffer's output ck, as the comparators do, so the
# minima count from ck (ff_hot, 250 mV, less the buffer's 215 ps).
set fine_max   3.58
set fine_min   0.68
set coarse_max 1.42
set coarse_min 0.15

set_input_delay -clock clk -max $fine_max   [get_ports {fine[*]}]
set_input_delay -clock clk -min $fine_min   [get_ports {fine[*]}]
set_input_delay -clock clk -max $coarse_max [get_ports {coarse[*]}]
set_input_delay -clock clk -min $coarse_min [get_ports {coarse[*]}]

# ---------------------------------------------------------------------------
# Quasi-static ports
# ---------------------------------------------------------------------------
# rst_n is released once at power-up and reaches the search only through
# reset_sync, and code is not used until cal_done, 54 cycles later.
set_false_path -from [get_ports rst_n]

# trim and cal drive the comparators' DACs and input switches, which the
# search gives two whole cycles to settle before it votes.
set_false_path -to [get_ports {trim[*] cal}]

# code and cal_done are read on the next rising edge outside the macro,
# with 2 ns kept for the route and the reader's setup.
set_output_delay -clock clk -max 2.0 [get_ports {code[*] cal_done}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] cal_done}]

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------
set_input_transition 0.2  [all_inputs]
set_load             0.02 [all_outputs]
