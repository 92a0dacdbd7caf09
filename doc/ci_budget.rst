CI budget
=========

CI rebuilds every finished cell, runs the unit tests, tests the space beside wide metal lines in the built cells (``make spacing``) and runs ``signoff run signoff/ecl.toml`` whole. The whole run must end within 60 minutes on a machine of two cores, and the stage table below must sum to 45 minutes at most, which leaves room for a slower machine. Every limit in the benches is a count (cycles, points, samples), never a time, so a stage's time follows from the count of its runs and the time of one run.

Unit run
--------

The unit run is one transient of the extracted ecl_latch_noef, the deck ``benches/ecl_latch_noef_tran.sp`` as signoff writes it for the typical corner. The latch is clocked at 20 GHz for 8 clock cycles (400 ps at a 0.2 ps step), with the VB stand-in, the clock followers and the div2_noef clock-input load. It was run by ngspice on one thread (``set num_threads=1``) pinned to one core, three times, and took 1.00 to 1.05 s of wall time each. Characterisation and the divider studies are planned with this figure, scaled by their cycle counts.

Stage table
-----------

The times are those that ``.ci/run`` printed on a clean clone of main at commit 9b3724f, pinned to two cores with ``taskset -c 0,1``, with ecl_latch_noef, ecl_latch_ef, ecl_xor2 and bias_tail finished. Other ngspice and signoff runs used the remaining six cores of the machine at the same time, so the figures may read somewhat high. Signoff runs its checks in parallel, and the last column gives each check's own time as it printed it.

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
     - 5 s
     - pytest from PyPI, tool check
   * - unit tests
     - 406 s
     - pytest, 306 tests, with the KLayout runs of the build tests and the ngspice runs of the bench tests of the four cells
   * - cell build
     - 10 s
     - four KLayout macro runs
   * - signoff run
     - 885 s
     - drc (98 s), abutment (93 s), lvs (41 s), pex (41 s) and lef of the four cells, logic of both latches and ecl_xor2 (283 s), the spec rows (810 s) and 4 faults (74 s). The spec rows take each latch's DC bench (six states, each run twice) at 18 points and its transient at 2 corners and 30 mismatch samples, ecl_xor2's DC bench at 12 points and 6 swing points and its transient at 2 corners and 30 samples, and bias_tail's DC bench at 14 points and its start-up bench at 6
   * - Total
     - 1306 s
     -

The ecl_xor2 transient under mismatch and its logic are the largest additions since the three-cell table. Liberty, the routed block and the divider studies are not built yet, so their stages are still missing from the table (pending ``ithaca:budget:ci_time``).

The spacing stage came after the run of the table. It took 4 s in the ``.ci/run`` of commit 4c320b2 on a clean clone, with the machine's eight cores free to it and not pinned, for four cells and their 192 junctions. Its 61 unit tests are part of the unit stage.
