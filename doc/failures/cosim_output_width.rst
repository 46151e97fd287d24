.. ---------------------------------------------------------------------------
.. cosim_output_width.rst   co-simulation wrapper one bit short
.. ---------------------------------------------------------------------------

Co-simulation wrapper one bit short
===================================

The first co-simulation wrapper declared an 87-bit output for the 88 signals
that fold_logic drives (code, cal_done, cal and 80 trim bits), so the MSB of
the code was dropped and every later node of the bracket list was shifted by
one place.

Cause
   The width was counted by hand. Icarus truncated the concatenation without
   an error.

Fix
   The outputs were split into ports of at most 32 bits whose widths add up
   to the node list. Verilator's lint, which runs in every build of the
   co-simulated view, now refuses a width mismatch.
