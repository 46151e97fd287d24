.. ---------------------------------------------------------------------------
.. logic_flow.rst           fold_logic placed, routed and timed
.. ---------------------------------------------------------------------------

============================
fold_logic placed and routed
============================

1. Flow
=======

fold_logic (rtl/fold_logic.sv) goes through the stock OpenROAD flow of the
installed flow scripts on the sky130hd platform, in sky130_fd_sc_hd.
flow/run_flow.sh runs it from synthesis to the final layout on one core,
times the routed design with its RCX parasitics in OpenROAD, and prints the
figures below. ``make flow`` writes everything under build/flow, and the
``flow`` bench of signoff/feldspar_fold.toml runs the same script in its own
folder. The flow's LVS target is not run.

The settings in flow/config.mk are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - Front end
     - Yosys with read_slang, no adder cells (doc/failures/encoder_adder_cells.rst)
   * - Corners
     - slow, sky130_fd_sc_hd__ss_n40C_1v60; fast, sky130_fd_sc_hd__ff_n40C_1v95
   * - Repair margins
     - 0.1 ns for setup and for hold
   * - Floorplan
     - 40% core utilisation, placement density 0.60
   * - Cores
     - 1

2. Constraints
==============

flow/fold_logic.sdc holds the clock of 10 ns on clk and derates of 0.95 on
early and 1.05 on late paths. The comparators decide on the rising edge
and fine_held and coarse_held capture on the falling edge that follows, so
the comparator outputs carry input delays against the rising edge. The
figures come from benches/clock_to_q.sp, one fine comparator at trim code
16 behind 3.1 kOhm and one coarse comparator behind the preamplifier's
6 kOhm, both on the clock buffer and loaded with 10 fF. The overdrive is
counted from each comparator's trip point, found by bisection from each
latch state. The delays below (ps) are from ``signoff sim
corners/converter.toml clock_to_q --corner CORNER``, schematics: the fine
comparator on the design of commit 09b4fb7 and the coarse comparator, with
the NOR latch it now shares with the fine one, on the design of commit
3331071 (the CPU column is that of the first runs).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Fine, 1 mV
     - Fine, 250 mV
     - Coarse, 1 mV
     - Coarse, 250 mV
     - clk to ck
     - CPU (s)
   * - tt
     - 1893
     - 1277
     - 745
     - 457
     - 258
     - 30.1
   * - ss_cold
     - 3577
     - 2216
     - 1412
     - 620
     - 341
     - 32.5
   * - ff_hot
     - 1257
     - 904
     - 566
     - 371
     - 215
     - 31.1

Delays count from the macro's clk pin. The maximum input delays are the
slowest of these (3.58 ns fine, 1.42 ns coarse). fold_logic takes its
clock from ck, as the comparators do, so the minimum input delays are the
fastest less the clock buffer's delay at ff_hot (0.68 ns fine, 0.15 ns
coarse). A decision nearer than 1 mV to the trip point resolves later than
the maximum.

rst_n, trim and cal are false paths. code and cal_done carry an output
delay of 2 ns for the route and the reader outside the macro.

3. Results
==========

The next table gives the figures of one ``signoff sim
signoff/feldspar_fold.toml flow --corner tt`` on the RTL of commit 09b4fb7
(extracted layout, RCX). Slack is the worse of the slow and fast corners.
The slack of the comparator inputs was read from the same routed design
with report_checks.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Path or note
   * - Setup slack
     - +1.226 ns
     - slow, fine_held[11] to trim[56], half a period
   * - Hold slack
     - +0.190 ns
     - fast, reset_sync[0] to reset_sync[1]
   * - Setup slack of the comparator inputs
     - +2.54 ns
     - slow, fine[0] to fine_held[0]
   * - Clock gate, setup and hold
     - +2.02 ns, +0.62 ns
     - inferred check on the AND gate of search_clk
   * - Violations after detailed routing
     - 0
     -
   * - Die area
     - 21,559 um2
     - 146.8 um square, 10,884 um2 of cells
   * - Cells
     - 878
     - 190 flip-flops and the latch, 47 clock buffers and inverters, 149
       port and repair buffers, 491 gates; 724 after synthesis
   * - Power at 100 MHz, typical
     - 1.43 mW
     - assumed activity after calibration (section 4)
   * - CPU
     - 454 to 567 s
     - user time of the whole run in two runs with equal figures, 468 to
       593 s of wall time

The comparator inputs reach their falling-edge capture with 2.31 ns of
clock insertion delay at the slow corner. Without that delay their setup
slack would be about 0.2 ns, because a fine decision of 1 mV takes 3.2 ns
after ck at ss_cold.

4. Power
========

Power is OpenSTA's report_power at sky130_fd_sc_hd__tt_025C_1v80 on the
routed netlist and its parasitics. ``flow/run_flow.sh VCD SCOPE`` reads the
activity from a VCD of fold_logic (SCOPE is its instance path in the VCD).
``make flow``, which ``make views`` runs, gives it the logic bench's
1024-sample sine after calibration (build/logic/activity.vcd, written by
``benches/logic_run.py --vcd``) and reads 0.72 mW, the figure that the sine
bench adds to power_mw. Without a VCD, as in the flow bench,
flow/routed_activity.tcl sets 0.5 transitions per cycle on the comparator
inputs, both capture stages and code, and 0 on the search registers, the
latch and every buffer of the stopped search clock, which gives the
1.43 mW of the table above. The synthesised netlist without clock tree or
wiring gave 0.92 mW under the same assumptions.
