.. ---------------------------------------------------------------------------
.. cosim_icarus_hang.rst    converter benches stalled in d_cosim
.. ---------------------------------------------------------------------------

Converter benches stalled in d_cosim
====================================

The first converter runs at the typical corner made no progress in 45
minutes. A deck of the bridges and fold_logic alone, with no transistors,
did not finish 3 ns of transient either.

Cause
   ngspice 45's Icarus shim (ivlng) stalls at time zero when a module has
   more than 64 output bits, on one port or several. fold_logic has 88.
   Decks with 64 outputs ran in milliseconds, decks with 65 or 72 stalled.

Fix
   fold_logic is co-simulated through Verilator (ngspice's vlnggen) in every
   converter bench and in the offset bench. The Verilator shim reads at most
   32 bits a port (it shifts a 32-bit constant) and sends an output only when
   it changes, so the wrapper uses five ports and holds its outputs at 0
   until the first clock edge, which makes the reset trims reach the
   comparators. With it, 40 ns of the whole converter at the typical corner
   took 26 s of transient analysis.
