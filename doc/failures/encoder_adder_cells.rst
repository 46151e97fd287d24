.. ---------------------------------------------------------------------------
.. encoder_adder_cells.rst  encoder path through the kit's adder cells
.. ---------------------------------------------------------------------------

Encoder path through the kit's adder cells
==========================================

The first run of the stock OpenROAD flow on fold_logic (flow/config.mk
without the adder setting, routed, RCX parasitics, 5% derate, propagated
clock) left -0.45 ns of setup slack at sky130_fd_sc_hd__ss_n40C_1v60 on the
path from fine_sync[2] through the majority, the 15:4 counter and the bit
synchronisation into code[0]. Timing repair after the clock tree and after
global routing resized 4 and 7 cells and could not close it.

Cause
   The flow's synthesis extracts full and half adders and maps them to the
   kit's fa and ha cells. Their SUM arcs take 1.0 to 1.4 ns each at the slow
   corner, and the carry-save counter puts three of them in series. The
   earlier figure of +1.21 ns (flow/logic_power.sh) came from ABC's own
   mapping, an ideal clock and no derate.

Fix
   flow/config.mk clears ADDER_MAP_FILE, so ABC maps the counter from
   gates. The same flow then gave +1.32 ns of worst setup slack with no
   other change, and 724 cells after synthesis against 809.
