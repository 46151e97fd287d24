.. ---------------------------------------------------------------------------
.. coarse_hysteresis.rst    coarse comparator repeats its last decision
.. ---------------------------------------------------------------------------

Coarse comparator repeats its last decision
===========================================

The coarse comparator bench (benches/coarse.sp, schematic, nominal) finds
the trip point by bisection once after a 0 and once after a 1 held in the
output latch. The two trip points lie 68 mV apart at tt and 36 to 84 mV
apart at the crossed corners (84 mV at sf), centred within 0.6 mV of zero.
A 10 mV staircase at sf, up and back down, switched between 30 and 40 mV
from either side, slightly inside the bisection, which sets the state one
cycle before with a 250 mV input.

Cause
   The NAND SR latch hangs directly on the StrongARM outputs. The top
   device of each NAND stack has its channel formed or not depending on the
   state the latch holds, so outp and outn carry unequal gate loads that
   favour the previous decision. With the latch gates driven from ideal
   copies of outp and outn and 1.5 fF on each output in their place, the
   separation fell from 90 to 0.05 mV at sf (scratch run on the design
   before the eight-diode bias reference, not committed).

Fix
   The NAND latch is replaced by the fine comparator's output stage: equal
   inverters buffer outp and outn, and a NOR SR latch holds the decision,
   so both StrongARM outputs carry the same load whatever the state. The
   coarse bench then gives 0.05 mV of hysteresis, the bisection's
   resolution, at ss_cold_low_rc, ff_hot_low_vdd, sf and fs, with the trip
   point within that resolution of zero. Clock-to-q 10 mV past the trip is
   636 ps at ss_cold_low_rc and 367 to 386 ps at the others (``signoff sim
   corners/crossed.toml coarse`` at each crossed corner, schematic).
