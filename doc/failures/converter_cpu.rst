.. ---------------------------------------------------------------------------
.. converter_cpu.rst        CPU time of the converter benches
.. ---------------------------------------------------------------------------

CPU time of the converter benches
=================================

The ramp, ripple and sine benches simulate the whole macro (about 1,060 MOS
and 5,590 circuit equations) with fold_logic co-simulated, at tstep 0.25 ns,
tmax 0.2 ns and KLU. They took about 5.1 s of CPU a clock cycle, so the seven
converter runs of a sign-off used about 200 of the 200 core-minutes that the
whole CI may take.

Cause
   ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it
   holds an XSPICE device, and says so in the log ("Reducing trtol to 1 for
   xspice 'A' devices"). The truncation-error limit on each step is
   proportional to trtol, so the steps through the comparator decision and
   reset are about 2.6 times shorter than with the usual value (trapezoidal
   rule, second order), and a quarter of the tried steps are rejected.

   The bridges, d_cosim and the front end cost little. The comparators and
   the clock buffer make the time points, and their devices take 90% of the
   load time.

Fix
   The converter decks set ``xtrtol=7`` in their control block, which
   restores the usual trtol and halves the CPU a cycle. No device, size,
   connection, bridge parameter, tmax or tstep changed. The change does not
   meet the gate set for it: on the design of 5fef096 it moved two of the
   288 ramp codes by one code at the typical corner (samples that sit on a
   comparator trip point, about 50 uV from it) and the sine's SNDR by
   0.13 dB, and no solver setting tried kept every code. It is taken
   because the converter runs could not otherwise fit the CI budget, and
   the unmet gate is listed in signoff/pending. The comparator benches
   (offset, trim) keep trtol 1 with reltol 1e-4, because their trip points
   must hold to tens of microvolts.

Breakdown
---------

The figures below come from short copies of the ramp bench (schematic view)
cut from a sign-off run's deck as benches/cpu_profile.py writes them (the
earlier copies also saved the trim and fold nodes). A copy runs to
1100 ns and reads ngspice's statistics at the end of reset (200 ns), of the
trim search (800 ns) and of the first 30 cycles of the ramp. The table gives
that last window per clock cycle at the typical corner. The machine was
shared with other simulations, so CPU seconds vary by about 10% from run to
run, and the counts are the firmer figures.

===================================  ===========  ===========
Per cycle, 800 to 1100 ns            trtol 1      trtol 7
===================================  ===========  ===========
CPU seconds                          6.91         3.35
Accepted time points                 155.3        88.1
Rejected time points                 48.9         11.8
Newton iterations                    744          406
Device load, s                       5.11         2.51
LU factorisation (KLU), s            0.76         0.35
Forward and back solve, s            0.20         0.09
Truncation-error check, s            0.24         0.11
Rest (events, bridges, output), s    0.61         0.29
===================================  ===========  ===========

The accepted points cluster at the two clock edges, where the 19
comparators decide and reset. The windows below are counted from the
rising edge of the clock at the pin, in the same runs.

==============================  ===========  ===========
Accepted points per cycle        trtol 1      trtol 7
==============================  ===========  ===========
0 to 0.5 ns (decision)           49.1         20.1
0.5 to 1.0 ns                    4.1          3.2
1.0 to 1.5 ns (logic outputs)    3.8          3.5
1.5 to 5.0 ns                    20.3         17.4
5.0 to 5.5 ns (reset)            48.8         20.7
5.5 to 10.0 ns                   29.3         23.3
==============================  ===========  ===========

The share of each part was measured on its own, at the typical corner:

* The front end with its bias reference, on the same input ramp with no
  comparators (1,131 equations), ran at 50 points a cycle, all at tmax, with
  2 Newton iterations each. Its devices take 0.60 ms an iteration against
  6.87 ms for the macro, which is 9% of the load time.
* The three bridges and the Verilator build of fold_logic, driven by ideal
  comparator outputs for 1000 cycles, took 13.6 ms a cycle with 80 points a
  cycle, which is 0.2% of a cycle of the macro. This covers the d_cosim call
  at every accepted point and the output of about 110 vectors.
* The comparators and the clock buffer take the remaining 90% of the load.

The decks of these two measurements are not kept in the project.

Breakpoints restart the integration at first order with a short step. The
clock source sets four a cycle, at the start and end of each 100 ps edge,
and these fall inside the comparator activity that needs short steps in any
case. The output bridge sets two for each change of a code or trim bit,
1.02 and 1.07 ns after the rising edge (20 ps of input bridge, 1 ns of
d_cosim delay and the 50 ps edge), which accounts for the 3.8 points a cycle
in that window. The input bridge sets none (its events go out 20 ps after
the accepted point at which a threshold is crossed), and the PWL sources
have three corners a run.

Other settings
--------------

======================  ====================================================
Setting                  Finding (short copy, typical corner)
======================  ====================================================
tmax 0.5 ns, trtol 7     3.49 s a cycle, 68.5 points and 14.6 rejections;
                         moved comparator 15's trim from 15 to 16 and a ramp
                         code
tmax 1 ns, trtol 7       3.42 s a cycle, 64.9 points and 14.4 rejections;
                         moved 15 trims from 16 to 15 and a ramp code
tstep                    sets only the 0.25 ns grid that linearize writes and
                         the post scripts read; kept
reltol, abstol, chgtol   not loosened, as they set the accuracy of every
                         point
method                   trapezoidal kept; Gear was not run
KLU                      kept; factorisation is 11% of a cycle
Saved data               14 vectors (20 in the sine bench) are saved and
                         linearized once at the end; under 0.1% of a cycle
======================  ====================================================

A longer tmax removes points where the circuit is quiet, and those points
converge in two iterations, so it saved nothing measurable. At the typical
corner without mismatch every fine comparator ends its trim search on the
boundary between codes 15 and 16 (fifteen at 16 and comparator 15 at 15).
Any change of the solution near a decision can move a trim by one code and,
with it, codes of the ramp. Both tmax values did so and were rejected.

Gate
----

A change of trtol is accepted only if every code of the typical-corner ramp
bench equals that of the run with trtol 1, and the sine bench's SNDR stays
within 0.3 dB. The full benches were run at the typical corner (schematic)
from the deck of a sign-off run with only the trtol line changed. CPU
minutes are those of the whole run on the shared machine.

=====================================  ==========  ==========  ==========  ==========
Typical corner, schematic               trtol 1     trtol 2     trtol 3     trtol 7
=====================================  ==========  ==========  ==========  ==========
Ramp codes unlike trtol 1 (of 288)      reference   2           1           2
Ramp missing codes, worst error         0, 1 LSB    0, 1 LSB    0, 1 LSB    0, 1 LSB
Ramp CPU minutes (372 cycles)           40.3        33.5        30.3        23.2
Sine SNDR, dB                           33.99                   34.04       33.86
Sine codes unlike trtol 1 (of 128)      reference               1           5
Sine CPU minutes (211 cycles)           over 25                 19.4        14.9
=====================================  ==========  ==========  ==========  ==========

The sine bench was not completed with trtol 2. Every ramp code that moved
lies on the first sample of a new code (samples 46, 114 and 148, at codes 10,
25 and 33), and each moved by one code. Sample 114 moved with both trtol 3
and trtol 7, so its trip point lies closer to the sample than the shift that
trtol 3 causes. On a ramp of 0.23 LSB a sample, two moved codes in 288 stand
for a shift of the trip points of roughly 50 uV at the input, against a
residual offset sigma of 2.3 mV. The rows of the ramp bench do not change,
but no value of trtol passes the gate.

Seconds per cycle
-----------------

================================  ==========  ==========  ==========
Short ramp copy, 800 to 1100 ns    trtol 1     trtol 3     trtol 7
================================  ==========  ==========  ==========
tt, CPU seconds                    6.91                    3.35
tt, Newton iterations              744                     406
ss_cold, CPU seconds               6.70        5.63
ss_cold, Newton iterations         699         500
================================  ==========  ==========  ==========

The ss_cold run with trtol 3 shared the machine with more simulations than
the others and took 8.5 ms a Newton iteration against 7.1 ms. Per iteration
it would come to about 4.7 s a cycle.

Parallel runs
-------------

The CPU time of a run depends on how many simulations share the machine.
A copy of the tt sine deck cut at 500 ns (50 cycles, extracted fold_core,
commit 0490a39) was run alone and as several identical copies at once on
the eight-core machine used here.

========================  ================  ===========
Copies running at once     User CPU, s       Against one
========================  ================  ===========
1                          240.4             1.00
2                          237.2 to 238.8    0.99
4                          333 to 352        1.42
8                          388 to 396        1.63
========================  ================  ===========

The single and double runs had the machine to themselves. The runs of four
and eight copies shared it with up to two other simulations, and an earlier
single run under that load took 251.7 s.

Each ngspice process holds about 1 GB of memory, and the likely cause is
contention for the shared cache and memory bandwidth, which was not
measured. The short copies overstate the effect on whole runs. The whole
sine and ramp benches at tt (extracted core, commit 09b4fb7) were run two at
a time on an otherwise quiet machine with ``signoff sim``: the sine used
17.6 CPU minutes (1059 s under /usr/bin/time, netlisting included) against
18.6 in the eight-core CI run of ea7456b, and the ramp about 24.8 (its
ngspice ran 1490 s at full load on one core) against 30.2. Whole converter
runs therefore cost about 5 to 20% more CPU when eight share the machine,
not 50%. The one-comparator offset bench hardly changes: its 96 runs
took 56.8 core-minutes two at a time (``signoff sim
signoff/feldspar_fold.toml offset -j 2`` on commit c3b78bd) against 60.4 in
the eight-core CI run. The per-run figures of the eight-core .ci/run of d0bc1fe (178
core-minutes for the seven converter runs, 322 for the whole run) were
summed from /proc samples and are withdrawn (see Rusage below).

Settings tried in this stage
----------------------------

All on the typical corner with the extracted core.

==========================  =================================================
Setting                      Finding
==========================  =================================================
``.option bypass=1``         21% less CPU on the 500 ns copy (187 s against
                             238 s, three copies at once). On the whole ramp
                             bench 5 of 288 codes moved by one code against
                             the sign-off run of 386eefb, the sine read
                             33.22 dB against 32.95 dB and the bias current
                             20.39 uA against 20.29 uA. It fails the gate
                             and is not used.
``.option method=gear``      302 s against 238 s on the 500 ns copy; not used
offset bench, xtrtol 2, 3    raw offset moved by up to 0.19 and 0.09 mV on
                             three ff_hot samples, against a search step of
                             23 uV; not used
offset bench, bypass         the same three samples within one search step,
                             about 8% less CPU; not used for so small a gain
reset released at 40 ns      The record starts at 640 ns, 16 cycles earlier
                             (about 5% of a converter run), with the same
                             input at every sampling edge. One of
                             the 288 ramp codes moved by one code (sample
                             135, which bypass also moved), and 8 of the 128
                             sine codes moved, 32.93 dB against 32.95 dB. It
                             fails the gate and is not used.
==========================  =================================================

Every change tried moves the codes that lie within tens of microvolts of a
trip point, so no cut of the converter's CPU passes the gate of identical
codes.

Rusage
------

The CPU figures above that came from reading each process's counters in
/proc every 2 s while the .ci/run went on counted the children of a parent
again, and overstated the run. The rusage of a process counts it and every
child it waited for once (``/usr/bin/time -v``, user plus system time).
Single benches were timed that way, each run alone by ``signoff sim``
while other simulations shared the machine.

==================================================  ============  ==========  ==============
Bench, corner                                        Sampled       Rusage      Design
==================================================  ============  ==========  ==============
ramp, tt, one run                                    27.9 to 28.9  22.3        0ab9631
ripple, ss_cold, one run                             24.7 to 24.9  18.2        0ab9631
offset, tt, 32 runs one at a time                    0.66 a run    0.36 a run  0ab9631
offset, three corners, 96 runs six at a time         0.66 a run    0.33 a run  cal-only unit of 1.05 um
==================================================  ============  ==========  ==============

The sampled column is the per-process reading of the .ci/run of d0bc1fe.
The whole .ci/run of 0ab9631 on a clean clone had a rusage of 187
core-minutes on eight cores, and the same run pinned to two cores
finished in 94.3 minutes with 173.9 core-minutes. The .ci/run of cf803ad
took 146.9 core-minutes pinned to six cores (34.5 minutes), and 134.8
core-minutes and 73.8 minutes pinned to two, within the 200 core-minutes
and the 120 minutes that a two-core machine allows (README, section 5).
