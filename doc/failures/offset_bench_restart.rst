.. ---------------------------------------------------------------------------
.. offset_bench_restart.rst offset bench and transient restarts
.. ---------------------------------------------------------------------------

Offset bench and transient restarts
===================================

The offset bench bisects a DC input with alterparam and reset, so the
co-simulated logic has to start again for each of its 39 short transients.

Cause
   An Icarus instance runs once per ngspice process and reports that it
   cannot be reused, which voids the run. With Verilator the instance
   restarts, but the shim sends an output only when it changes. A forced
   trim code that stayed the same from one restart to the next never reached
   the bridges, so every bisection after the first ran at code 0 and the
   code 31 trip point came out near 0 mV.

Fix
   The harness is built with Verilator, and the forced code and its enable
   step up from 0 at 1 ns in every transient, so each run sends them afresh.
   Trip points at codes 0, 16 and 31 were checked against a deck that drives
   the trim pins from fixed sources (within 1.3 mV at the typical corner,
   schematic).
