CI budget
=========

CI rebuilds every finished cell, runs the unit tests and runs ``signoff run signoff/ecl.toml`` whole. The whole run must end within 60 minutes on a machine of two cores, and the stage table below must sum to 45 minutes at most, which leaves room for a slower machine. Every limit in the benches is a count (cycles, points, samples), never a time, so a stage's time follows from the count of its runs and the time of one run.

Unit run
--------

The unit run is one transient of the extracted ecl_latch_noef, the deck ``benches/ecl_latch_noef_tran.sp`` as signoff writes it for the typical corner. The latch is clocked at 20 GHz for 8 clock cycles (400 ps at a 0.2 ps step), with the VB stand-in, the clock followers and the div2_noef clock-input load. It was run by ngspice on one thread (``set num_threads=1``) pinned to one core, three times, and took 1.00 to 1.05 s of wall time each. Characterisation and the divider studies are planned with this figure, scaled by their cycle counts.

Stage table
-----------

The times are those that ``.ci/run`` printed on a clean clone of main at commit 8a3f95c, pinned to two cores with ``taskset -c 0,1``, with ecl_latch_noef, ecl_latch_ef and bias_tail finished.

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
     - 152 s
     - pytest, with the KLayout runs of the build tests and the ngspice runs of the bench tests of the three cells
   * - cell build
     - 5 s
     - three KLayout macro runs
   * - signoff run
     - 342 s
     - drc, abutment, lvs, pex and lef of the three cells, logic of both latches, each latch's DC bench (six states, each run twice) at 18 points, its transient at 2 corners and 30 mismatch samples, bias_tail's DC bench at 14 points and its start-up bench at 6, and 4 faults
   * - Total
     - 501 s
     -

Liberty, the routed block and the divider studies are not built yet, so their stages are still missing from the table (pending ``ithaca:budget:ci_time``).
