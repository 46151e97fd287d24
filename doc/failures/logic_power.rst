.. ---------------------------------------------------------------------------
.. logic_power.rst          fold_logic over its power budget
.. ---------------------------------------------------------------------------

fold_logic over its power budget
================================

OpenSTA gives fold_logic 2.29 mW (flow/logic_power.sh, run by every build) at 100 MHz on the yosys netlist in
sky130_fd_sc_hd at the typical corner (177 flip-flops), against a budget of
1.0 mW. The activities are 0.5 on the comparator inputs and their capture
registers and 0.1 on every other register.

Cause
   The clock pins of all 177 flip-flops toggle every cycle, although the 80
   trim and 48 vote registers hold still once the search ends, and the
   encoder's majority and ones count switch with the comparator outputs.

Fix
   Not made yet. Gating the search registers' clock after cal_done would
   remove most of the sequential power. The converter's power row holds the
   whole budget, so the figure stands as measured.
