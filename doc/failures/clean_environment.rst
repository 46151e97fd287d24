.. ---------------------------------------------------------------------------
.. clean_environment.rst    views that failed to build in a bare environment
.. ---------------------------------------------------------------------------

Views that failed to build in a bare environment
================================================

Two rehearsals of the CI run on a fresh clone, under ``env -i`` with only
PATH and an empty HOME, stopped in ``make views``.

xschem exit status with the new symbols
   xschem returned 10 for ladder.sch once xschem/ladder.sym existed beside
   it, although the netlist was written, and make stopped. The schematic's
   vrefp and vrefn are bidirectional pins, and the first symbols from
   xschem/symbols.py drew them as inputs. When xschem netlists a cell as a
   subcircuit it compares the schematic's pins with the symbol's, and the
   mismatch sets the exit status. The symbols now keep each pin's
   direction from the netlist's PININFO line and place only vdd and vss at
   the bottom. Every cell then netlists with status 0, and the seven
   netlists are the same as without the symbols.

Magic without PDK_ROOT
   Magic's sky130A.magicrc reads PDK_ROOT from the environment and falls
   back to a path under HOME, so with PDK_ROOT unset no technology loaded
   and layout/fold_core.tcl wrote no GDS. The Makefile already defaulted
   PDK_ROOT for its own paths but did not export it. It now exports
   PDK_ROOT and FLOW_HOME, with /opt/pdk and /opt/orfs/flow as defaults, so
   Magic, xschem, the flow and signoff see the same kit.
