.. ---------------------------------------------------------------------------
.. encoder_setup.rst        encoder path over its half period
.. ---------------------------------------------------------------------------

Encoder path over its half period
=================================

OpenSTA on the synthesised fold_logic (typical mapping, ideal clock, no
repair) gave -5.91 ns of setup slack with sky130_fd_sc_hd__ss_n40C_1v60 on
the path from the falling-edge capture registers through the majority, the
16-input ones count, the bit synchronisation and the clamp into the first
rising-edge code stage.

Cause
   The encoder started from the falling-edge registers and so had 5 ns. Its
   arrival was 15.5 ns against 9.6 ns required. Moving the same logic to a
   full period still left -0.9 ns, because the count was mapped as a chain
   of ripple adders behind a subtractor for the upper fold half.

Fix
   The falling-edge capture is copied unchanged into rising-edge registers
   (fine_sync, coarse_sync), and the encoder runs over the whole period
   from them into code, which keeps the two-cycle latency. The count covers
   comparators 0 to 14 in a carry-save 15:4 counter, and on the upper half
   the phase is its bitwise inverse, since comparator 15 is set there. The
   worst setup slack is now +1.21 ns at ss_n40C_1v60 (flow/logic_power.sh).
   The old and new logic gave the same code, cal, cal_done and trim on
   random comparator sequences after reset and search, in Icarus and
   Verilator, once fine_sync was given a reset value (comparator 15 alone)
   that encodes to code 0.
