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

Later
   The converter benches now add the routed fold_logic's power instead of
   the synthesised figure. ``make flow`` places and routes fold_logic with
   the stock OpenROAD flow and reads the activity of the logic bench's
   1024-sample sine after calibration from a VCD: 0.72 mW at 100 MHz. The
   same routed netlist with the activities above reads 1.43 mW, of which
   the clock tree, the port buffers and the wiring are the part that the
   synthesised 0.92 mW left out (doc/logic_flow.rst).
