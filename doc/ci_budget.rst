CI budget
=========

CI rebuilds every finished cell, runs the unit tests and runs ``signoff run signoff/ecl.toml`` whole. The whole run must end within 60 minutes on a machine of two cores, and the stage table below must sum to 45 minutes at most, which leaves room for a slower machine. Every limit in the benches is a count (cycles, points, samples), never a time, so a stage's time follows from the count of its runs and the time of one run.

Unit run
--------

The unit run is one transient of the extracted ecl_latch_noef, the deck ``benches/ecl_latch_noef_tran.sp`` as signoff writes it for the typical corner. The latch is clocked at 20 GHz for 8 clock cycles (400 ps at a 0.2 ps step), with the VB stand-in, the clock followers and the div2_noef clock-input load. It was run by ngspice on one thread (``set num_threads=1``) pinned to one core, three times, and took 1.00 to 1.05 s of wall time each. Characterisation and the divider studies are planned with this figure, scaled by their cycle counts.

Stage table
-----------

The times are those that ``.ci/run`` printed on a clean clone of main at commit 754db0a, pinned to two cores with ``taskset -c 0,1``, with ecl_latch_noef as the only finished cell.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Stage
     - Time
     - Runs
   * - One extracted latch transient
     - 1.0 s
     - the unit above, one thread
   * - install
     - 2 s
     - pytest from PyPI, tool check
   * - unit tests
     - 44 s
     - pytest, with 20 KLayout runs of the build tests and 26 ngspice runs of the bench tests
   * - cell build
     - 2 s
     - one KLayout macro run
   * - signoff run
     - 55 s
     - drc, abutment, lvs, pex, lef, logic, the DC bench (six states, each run twice) at 18 points, the transient at 2 corners and 30 mismatch samples, and 3 faults
   * - Total
     - 103 s
     -

Liberty, the routed block and the divider studies are not built yet, so their stages are still missing from the table (pending ``ithaca:budget:ci_time``).
