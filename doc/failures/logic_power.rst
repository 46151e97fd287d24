.. ---------------------------------------------------------------------------
.. logic_power.rst          fold_logic over its power budget
.. ---------------------------------------------------------------------------

fold_logic over its power budget
================================

OpenSTA gave fold_logic 2.29 mW (flow/logic_power.sh) at 100 MHz on the
Yosys netlist in sky130_fd_sc_hd at the typical corner (177 flip-flops),
against a budget of 1.0 mW. The activities were 0.5 on the comparator inputs
and their capture registers and 0.1 on every other register.

Cause
   The clock pins of all 177 flip-flops toggled every cycle, although the 80
   trim and 48 vote registers hold still once the search ends, and the
   activities charged the idle search logic with switching it does not do
   after calibration.

Fix
   The trim search and the reset synchroniser run on search_clk, which a
   latch and an AND gate in fold_logic stop once the state reaches DONE.
   The activities in flow/logic_power.tcl now describe the logic after
   calibration: 0.5 on the comparator inputs, both capture stages and the
   code register, 0 on the stopped registers and on search_clk. The same
   script gives 0.92 mW, of which the clock gate saves 0.34 mW (1.26 mW
   with the registers still and the clock running).
