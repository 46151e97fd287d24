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
   Not made yet. Buffering outp and outn with equal inverters before the
   latch, as the fine comparator does, removes the state-dependent load. At the preamplifier gain of 3 the
   present band is about +-1 LSB at the converter input around each fold
   boundary, which the bit synchronisation has to absorb.
