Design review
=============

The architecture of the library was first read by three reviewers who had only the requirements and the architecture. One worked cases in normal operation, one at the limits and one against the power, current and CI budgets. A second reading of the architecture and the specification added four cases, and the first landed latch was then measured on a clean clone and on its extracted netlist. The bias_tail circuit was read by one more reviewer before its layout. Each finding is kept here with its fix and the row, test or run that covers it. Where the part is not built yet, the finding names the pending row that holds it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - rsil loads move by 0.79 to 1.49 over temperature and corner, so a fixed tail current and a fixed swing can't both hold.
     - high
     - The swing is held and the tail current follows 1/rsil. The tail row spans 1.3 to 2.7 mA, with 1.9 to 2.1 mA at the typical corner.
     - ``ecl_latch_noef_swing`` at -40, 27 and 125 C at both corners, and ``bias_tail_unit`` and ``bias_tail_unit_typ`` over the same temperatures and both supply ends. The latch's benches take VB from a bias_tail instance, and both cells are extracted in the same run (``signoff run`` on commit 7694cdc).
   * - 2
     - The off clock device of the EF latch sees about 2 Vbe + 0.3 V, over BVCEO.
     - high
     - One rsil above both loads drops the common mode by about 0.8 V (level S), and current sources get a collector rsil.
     - ``ecl_latch_ef_vce`` and ``ecl_latch_ef_ib`` at -40, 27 and 125 C and 3.8 and 4.2 V at both corners, on the extracted cell with VB from bias_tail (``signoff run`` on commit e535bcf). The off clock device reaches 1.46 V at most (slow, -40 C, 3.8 V), and the headroom table of the ecl_latch_ef datasheet lists it at every point beside every follower and sink. The fault ``follower_emitter_cut`` cuts the emitter of one clock follower in the macro and is caught by ``lvs``.
   * - 3
     - bias_tail had no topology that works over temperature and supply.
     - medium
     - A bandgap-type reference with start-up, a replica at the tail's density and a beta-helper follower.
     - ``bias_tail_unit``, ``bias_tail_unit_typ``, ``bias_tail_vce`` and ``bias_tail_ib`` at -40, 27 and 125 C and 3.8 and 4.2 V, ``bias_tail_load`` with 16 unit tails and ``bias_tail_start`` at -40, 27 and 125 C, all at both corners on the extracted cell (``signoff run`` on commit 7694cdc). The review of bias_tail below adds the loop's stability.
   * - 4
     - A latch started at its balanced point reports no swing.
     - medium
     - DC benches set and name the state.
     - ``benches/ecl_latch_noef_dc.sp`` sets the latch into six named states and stops with an error if Q is not the value that a state names. A ``.nodeset`` alone was found not to hold the state at 125 C, because the kit's npn13G2 sends every operating point there through gmin stepping, which drops it. The deck forces the state by ``.ic`` in the operating point that starts a 1 ns transient, runs it again forced to the levels where it settled, and reads the figures at the end. The divider's kick case waits for the dividers.
   * - 5
     - The output buffer's 0.25 V row was ambiguous, single-ended or differential.
     - medium
     - Single-ended swing of each output into 50 ohm to VCC, with a 50 ohm rsil back-termination.
     - ecl_outbuf is not built yet (pending ``ecl:spec:ecl_outbuf_*``).
   * - 6
     - The first stage table needed 48 to 165 minutes on two cores.
     - high
     - A 45 minute stage table, one transient per slew and load point, short mismatch runs, and only the 20 GHz sensitivity point in CI.
     - The first line of the stage table in the CI budget document, and the stage times that ``.ci/run`` prints (pending ``ithaca:budget:ci_time``).
   * - 7
     - The rails were rated above what Metal1 carries at 125 C.
     - medium
     - The Metal1 and Metal3 pair is rated about 4 mA at 125 C, and strap pitch follows from the datasheet currents.
     - The routed block's rail current check (pending ``ithaca:check:rail_current``).
   * - 8
     - An emitter follower falls at I/C, so a weak follower eats the skew budget.
     - medium
     - Follower current at least 0.15 V x C_L / 4.5 ps, and a stated bench load.
     - ``ecl_latch_ef_skew`` and ``ecl_latch_ef_skew_mismatch`` (at most 0.66 ps, and -2.39 to 1.87 ps in 30 samples, on commit e535bcf), and ``test_follower_fall_time_against_the_hand_estimate``, which compares the second clock follower's 10% to 90% fall into 20 fF with (C_L + C_sink) x 0.24 V / I within 20% (7.14 ps against 7.37 ps). The test showed that the sink's collector rsil puts about 20 fF of its own behind the follower, which the hand estimate must count, so the ecl_latch_ef datasheet sizes each follower from a measured load that includes it. ``ecl_xor2_ab`` is met at 0.16 ps at typ and 0.21 ps at slow, taken on each Y edge apart, after a 200 ohm rsil in each A line matched the A path to the B path, and ``test_ab_difference_against_a_second_simulation`` checks it with each input toggled alone. ``ecl_xor2_skew`` is met at 0.74 ps at most and ``ecl_xor2_skew_mismatch`` at 0.36 to 1.21 ps in 30 samples (``signoff run`` on commit 0054bd4). On a B edge the upper pair that takes the current must pull its common emitter down before the falling output moves, which gave -3.68 ps at 3 sigma on commit 3ae68f7, and a keep-alive rhigh on each common emitter (finding 18) halved that step.
   * - 9
     - A transient adds no device noise, so the added jitter reads as zero.
     - medium
     - The jitter bench places trnoise sources for shot and base-resistance noise and checks one figure by hand.
     - The jitter bench is not built yet (pending ``ithaca:study:jitter``).
   * - 10
     - The EF latch tail saturated at 3.42 V and -40 C.
     - high
     - VCC is 4.0 V with a 5% range, and the common-mode drop is 0.8 V.
     - ``ecl_latch_noef_vce`` and ``ecl_latch_noef_ib`` at 3.8 and 4.2 V and every temperature. The latch's tail collector rsil is 411 ohm at 2 mA, typ and 27 C (``benches/probes/rsil_values.sp`` on commit 11c1b19). It keeps the tail between 0.75 V and 1.43 V of Vce over both corners, -40 to 125 C and 3.8 to 4.2 V (the 130-point supply grid of the ecl_latch_noef datasheet, on the extracted latch at commit 11c1b19). In ecl_latch_ef the tail is 0.49 V forward at slow, -40 C and 3.8 V, and V_RE holds: the swing there is 0.287 V and the tail 2.17 mA, against 2.26 mA at 4.2 V (``ecl_latch_ef_vce``, ``ecl_latch_ef_ib`` and ``ecl_latch_ef_swing`` on commit e535bcf, and the headroom table of its datasheet, which lists the tail's Vcb).
   * - 11
     - A V_RE made from a difference of Vbe values alone is proportional to absolute temperature.
     - high
     - V_RE is a fraction of a bandgap voltage.
     - ``bias_tail_unit`` and ``bias_tail_start`` at -40, 27 and 125 C and ``ecl_latch_noef_swing`` on the real bias, on the extracted cells (``signoff run`` on commit 7694cdc). ``test_bandgap_voltage_against_the_hand_calculation`` and ``test_v_re_against_the_hand_calculation`` compare the simulated bandgap voltage and V_RE at typ and 27 C with the hand calculation of the bias_tail datasheet.

Second review
-------------

Each case was run as the shortest simulation that shows it, with the kit's models in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 4 30 22 44

   * - Case
     - Claim
     - Outcome
     - Run and result
   * - 1
     - With rsil loads, a held VB - Vbe can't meet the old 1.7 to 2.3 mA tail row and the swing rows together, and separate benches with ideal VB would hide it until cells and bias_tail are joined.
     - held for the old rows, already handled
     - The specification already holds the swing and spans 1.3 to 2.7 mA. The schematic DC bench with the stand-in gave swings of 0.292 to 0.301 V and tail currents of 1.36 to 2.56 mA over both corners, -40 to 125 C and both supply ends. The joined run on bias_tail now stands in the benches of both cells (finding 1 above).
   * - 2
     - The EF latch's off clock device stays above 1.6 V whatever the follower current, because its collector floats to the idle pair's emitter.
     - held for the old architecture, already handled
     - ``benches/probes/review_ef_off_clock.sp`` gave 2.18 V at -40 C and 4.2 V without a common-mode drop. With one rsil of about 400 ohm above the loads (0.75 V drop) it gave 1.19 to 1.50 V over both corners, -40 to 125 C and both supply ends, the greatest at wcs and -40 C. The built cell gives 1.46 V at most on its extracted netlist (finding 2 above).
   * - 3
     - ngspice adds no device noise in a transient, so a jitter bench on a noisy clock alone reports no added jitter.
     - held, not built yet
     - ``benches/probes/review_tran_noise.sp`` biases an npn13G2 stage for 200 ps and finds a collector spread of exactly 0 V. The jitter bench must place trnoise sources for each switching and tail device and check their level against a ``.noise`` run at one bias point (pending ``ithaca:study:jitter``).
   * - 4
     - The output buffer's 50 ohm load was undefined, so a DC row could pass at half swing.
     - already handled, not built yet
     - The specification row names 50 ohm to VCC on each output. The DC and transient benches of ecl_outbuf must both carry those loads beside the cell's own back-termination (pending ``ecl:spec:ecl_outbuf_*``, whose reason carries the rule).

Review of the first latch
-------------------------

The landed ecl_latch_noef was measured on a clean clone and on its extracted netlist, with temperature and supply points beyond the rows, a hand calculation, a random draw of ten layout and schematic faults, and a read of the benches, the Python package and the tests. Findings 12 and 13 of the design review came from it. Each case below names the test or run that failed before its fix and passes after it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 64

   * - Case
     - Failing case
     - Fix, and the test or run that covers it
   * - 1
     - A tail emitter rsil drawn 24% too long (XRE at 20.9 um in macro and schematic) passed every row, with the tail at 1.74 mA at typ (finding 12).
     - The locked row ``ecl_latch_noef_tail_typ`` holds the tail at 1.9 to 2.1 mA at typ and 27 C. The change is kept as the fault ``xre_long``, which ``signoff run`` on commit 11c1b19 reports caught by that row at 1.74 mA (build/signoff/ecl/report.json).
   * - 2
     - The skew bench printed a passing skew after a failed measurement, with a short output swing, and for a latch that had lost its hold.
     - ``benches/ecl_latch_noef_tran.sp`` checks every edge, the swing of each output in the measured cycle and Q before each rising clock edge, and stops with an error. It prints a signed skew. Tests ``test_failed_measurement_stops_the_skew_bench`` (missing edge, 120 fF and 300 fF loads) and ``test_latch_that_loses_its_hold_stops_the_skew_bench`` (XQC2's emitter on QN, XQH1's collector and base swapped).
   * - 3
     - The DC bench preset each track state to the value that D gives, held only Q high, and passed a dead latch through an empty least value (finding 13).
     - Six states, each track state preset to the opposite of D, and an error unless exactly one device of each level carries 10 uA or more by magnitude. Tests ``test_hold_pair_that_stores_only_a_one_stops_the_dc_bench``, ``test_hold_pair_that_stores_only_a_zero_stops_the_dc_bench``, ``test_dead_latch_stops_the_dc_bench`` and ``test_track_state_that_does_not_move_stops_the_dc_bench``.
   * - 4
     - An operating point of the extracted latch did not converge at one supply and temperature point.
     - The kit's rsil leaves its resistor's thermal node unconnected, and every simulation now shunts every node with 1 Tohm through the [spice] options of the signoff configuration. The 130-point grid of the datasheet converges and holds every state at both corners. The same grid without the shunt failed at slow, 80 C and 4.1 V, with a singular matrix at that node.
   * - 5
     - The bench tests compared the DC deck with its own figures, so a slip in a device's nets passed.
     - One check per figure kind against a single-device run or a hand calculation at typ and 27 C: ``test_off_data_device_vce_is_the_vbe_of_its_on_partner``, ``test_tail_vce_against_the_hand_calculation``, ``test_on_device_base_current_is_ic_over_beta`` and ``test_skew_against_a_second_measurement``. The first of these showed that device heating had not settled within the 1 ns transient (4.7 mV of Vbe in the off data device's Vce), and the bench now runs each state twice. The tail's emitter taken at TC fails two of them.
   * - 6
     - The headroom table dropped or crashed on rows that differ between points, read a log with the bench's error line, skipped run folders it could not name and accepted nan.
     - ``ithaca/headroom.py`` stops with a message in each case, and reads the swing row's runs at the corner's own supply. Tests in ``tests/test_headroom.py``.
   * - 7
     - A garbled GDS crashed ``ithaca build`` and the LEF writer, and several LEF faults were untested.
     - Both stop with a message. Tests in ``tests/test_build.py`` and ``tests/test_lef.py``.
   * - 8
     - The datasheet gave 2.5 mA as the most that an rsil carries and 415 ohm for XRC, and this page gave 400 ohm.
     - Both now come from named runs: 2.56 mA in XRE at typ, -40 C and 4.2 V, and 411 ohm at 2 mA.

Review of bias_tail
-------------------

The bias_tail circuit was read before layout by one reviewer who had only the requirements, the schematic and its first simulated table, and who worked each case with the kit's models in ngspice. The findings and what was done about them:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 54

   * - Case
     - Finding
     - Severity
     - Fix, and the test or run that covers it
   * - 1
     - The loop had no dominant pole. Its gain crossed unity at 10 to 32 GHz with 8 to 21 degrees of margin for a rail of 0.1 to 1 pF, and VB rang at 7 to 12 GHz after a 0.2 V step of VCC.
     - high
     - Four npn13G2 (Nx = 10) as junction capacitors from n2 to the replica's collector, about 160 fF, whose Miller effect sets the crossing near 1 GHz. The cell keeps to npn13G2 and rsil. On the extracted cell the margin is 85, 71 and 53 degrees with 0.1, 1 and 3 pF on VB (benches/probes/bias_tail_loop.py at commit 7694cdc). The slower loop lets a fast supply step through, which the datasheet gives. ``test_loop_has_45_degrees_of_margin`` (0.1, 1 and 3 pF on the rail, typ and 27 C, loop broken at the follower's base) and ``test_loop_without_the_miller_capacitance_rings``, which keeps the uncompensated loop under 20 degrees.
   * - 2
     - The first bench held the tail's collector at 2.0 V, where it ran hotter than a latch tail, so the tail current it reported was 3% above that of a real tail.
     - medium
     - The benches use the ecl_latch_noef tail with its collector rsil up to VCC - 1.8 V, and the cell was retuned on it.
   * - 3
     - Below about 3.4 V the follower saturates against RCB and the loop opens. Between 2.0 and 3.15 V the replica then carries up to 1 mA at 2.1 to 2.2 V of Vce with its base current reversed, on every power-up.
     - medium
     - Not fixed. It lies below the rated supply, where no row applies, and the datasheet states that bias_tail is specified from 3.8 V and that the supply must ramp through 1.6 to 3.4 V without dwelling there.
   * - 4
     - The load limit is the follower's headroom, not the loop. The swing loss stays under 1% up to 32 tails and reaches 5% near 52 at wcs, 3.8 V and 125 C.
     - low
     - The datasheet states 16 tails, where the follower keeps 0.46 V of Vce at slow, 3.8 V and -40 C on the extracted cell.
   * - 5
     - XQ1 and XQ2 have no collector rsil.
     - low
     - Their Vce stays between 0.7 and 0.95 V at every supply from 0 to 4.4 V, because XQ1 is a diode and XQ2's collector is held at XQ3's Vbe. The datasheet says so.
   * - 6
     - The supply correction term is about 84% of V_RE at typ and 27 C, so the ratio R2 / RV carries it, and RV is 0.5 um wide against R2's 1 um.
     - low
     - Kept. Over the kit's corners the ratio of a 0.5 um to a 1 um rsil moves by at most 0.3%, which the bias_tail rows at both corners include.

Review of the ecl_xor2 keep-alive
---------------------------------

The keep-alive of ecl_xor2 (design review, finding 18) was read before layout by one reviewer who had only the requirements, the specification rows and the changed schematic, a single rhigh of w = 0.5 um and l = 10 um from each common emitter to VEE. The reviewer worked each case with ``signoff sim`` on the schematic and with its own ngspice decks, at typ and slow, -40 to 125 C and 3.8 to 4.2 V, with 0, 4 and 8 fF added on EB and EBN to stand in for the wiring, and with six planted faults. Nothing was run on an extracted cell, because no layout with the keep-alive existed yet. The cell was then drawn with two pieces of 4.5 um a side, which give the same resistance within about 10%.

The reviewer found no fault in the circuit. Without a keep-alive and with 4 fF added, the worst edge reads -1.24 ps at typ and -1.66 ps at slow. With it they read 0.31 and 0.22 ps, and the mismatch figure falls from -3.61 to 1.26 ps. The tail current and the swing stay within 1 mV and 0.001 mA of their values without it, and no device comes near 1.6 V of Vce. The keep-alive current runs from 59 uA (slow, -40 C, 3.8 V) to 135 uA (typ, 125 C, 4.2 V), and the output high level drops by RL times that current, 8 to 27 mV. Each rhigh carries 3.0 to 3.5 V at 0.3 mW.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 54

   * - Case
     - Finding
     - Severity
     - Fix, and the test or run that covers it
   * - 1
     - A rule of shares alone passes a level that carries no current. With the tail's base on VEE the lower level reads 55 pA and the tail 2.7 pA, and both pass on their ratios. As first worded the rule would also fail the followers and sinks, which all carry about 3 mA.
     - medium
     - The on device of each switching level must also carry 10 uA, and the followers and sinks keep the rule that all four carry 10 uA or more. ``test_broken_xor_stops_the_dc_bench`` (dead tail, an upper and a lower pair with collector and base swapped, an upper collector on the wrong load) and ``test_dc_switching_level_rule_at_its_limits``, which moves each threshold just past and just short of the nearest device.
   * - 2
     - The one-tenth share sets how large the keep-alive may be. The idle pair's on device carries 2.7 to 7.5% of the upper level at the specification corners and 8.6% at a fast corner (ff, bcs, 4.2 V, 125 C) that the specification does not hold. A 7.5 um rhigh would reach 10.8% there and a 5 um one 12 to 13% at typ and 125 C.
     - medium
     - Kept at about 30 kohm, so that the share stays under a tenth at every specification corner. The datasheet gives the share. A shorter rhigh would suit the extracted wiring slightly better (0.82 ps of mismatch figure at 5 um against 1.26 ps at 10 um, with 4 fF), and would need the rule to judge the idle pair by its own window.
   * - 3
     - The keep-alive current varies threefold over corners, because rhigh spreads by 25% either way and has a TC of -2300 ppm/K.
     - low
     - Kept. The skew stays under 0.36 ps on B edges over -40 to 125 C at typ and slow with 4 fF added. The datasheet gives the range.
   * - 4
     - rhigh is not among the devices that the architecture allows (npn13G2, rsil and ptap1).
     - low
     - The deviation is written down in the datasheet and the README. An npn13G2 sink on VB from EB would see about 2.8 V of Vce, and an rsil of the value needed would put its own capacitance on EB and EBN. rhigh has a model, a PCell in SG13_dev and rules in the kit's DRC deck, and signoff's drc and lvs pass on the drawn cell.
   * - 5
     - The wiring to each rhigh adds to EB and EBN, so the schematic figures must be confirmed on the extracted cell.
     - low
     - ``ecl_xor2_skew`` and ``ecl_xor2_skew_mismatch`` on the extracted cell, in the run that the datasheet names.

Review of the routed block and the four-track site
--------------------------------------------------

One reviewer who had no part in the change read the requirements and the whole plan, with the Routed block section, the Template table and the order of work changed. It worked cases through with the datasheets' currents, a resistor model of one cell's rails, and OpenROAD's power-grid analysis on a probe block of every drawn cell. Findings 14 to 17 came from it. Two rows of empty template frames across a shared rail, with their cell ends 1 to 3 tracks apart, also broke V1.a, V1.b, V2.a, V2.b or M2.b, which set the four-track site.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Metal1 and Metal3 of a rail met only at the cell ends, and the cells fed VEE on Metal1. In ecl_xor2 the 2 um Metal1 rail carried 4.6 to 4.8 mA against 2 mA, and each eight-cut end tie 4.2 to 4.8 mA against 3.2 mA.
     - high
     - Every feed of more than about 1 mA has its own feed tie at the site boundary next to it, or comes down on Metal3.
     - The feed table of each datasheet, with the greatest currents from the DC bench runs and the Metal1 current by hand, now. Later the rail-current check of the routed block (pending ``ithaca:check:rail_current``), whose failing cases are to include the ecl_xor2 rail as drawn before the fix.
   * - 15
     - OpenROAD's power-grid analysis with each instance's current at its centre reported 0.78 mA at most on Metal1 while one ecl_xor2 carries 4.7 mA, and its greatest current moved from 7.5 to 14.8 mA with the placement of the sources.
     - high
     - The rail-current check solves a network of the drawn feeds, rail pieces, ties, straps and vias, with sources at the block's supply pins.
     - The check's own tests, a hand calculation of one cell and the ecl_xor2 case of finding 14, all still pending (``ithaca:check:rail_current``).
   * - 16
     - A crossing of a rail shared by two ecl_latch_noef rows takes 7.0 to 7.2 mA at a 34 um strap pitch, against 6.4 mA in the 16 Via3 cuts under a 2 um strap and 4 mA in the strap.
     - medium
     - TopMetal1 crosses every rail and comes down at each crossing, with the pitch and width set from the cut count and the densest window of feeds.
     - The rail-current check on the routed block, pending (``ithaca:check:rail_current`` and ``ecl:routed:*``).
   * - 17
     - At a four-track site ecl_latch_noef, ecl_latch_ef and ecl_xor2 had to widen, and with Liberty first every view of them would have been made twice.
     - medium
     - The site change and the widened cells come before Liberty.
     - The order of work. ecl_latch_noef (13 sites), ecl_latch_ef (64) and ecl_xor2 (46) are widened with bias_tail (50) before any Liberty, and signoff's abutment check passes on them in the run that the template page names.

Random draw on ecl_latch_ef, ecl_xor2 and bias_tail
---------------------------------------------------

Ten layout and schematic faults were drawn at random on ecl_latch_ef, ecl_xor2 and bias_tail, each planted in both views where LVS would otherwise catch it, and signed off in full. Four were caught on their merits: RF doubled, XQB's collector metal cut, XQ1's emitter on kb, and XQ1's collector and emitter swapped. Two failed only because the ecl_latch_ef DC bench lost its operating point at one point, and four passed every check. The cases below come from that draw and from a read of the benches and datasheets that followed it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 64

   * - Case
     - Failing case
     - Fix, and the test or run that covers it
   * - 1
     - XQM1 of bias_tail at Nx = 4 instead of 10 (unity gain 0.90 to 0.99 GHz at 1 pF), and XQM1 with collector and base swapped (1.01 GHz), passed, because the loop was judged only on the schematic in the unit tests.
     - The loop is the signoff bench ``bias_tail_loop`` on the extracted cell, with the rows ``bias_tail_loop_margin`` and ``bias_tail_loop_ugf_typ``. Both changes are kept as the faults ``miller_nx4`` and ``miller_collector_base``, caught by the typ row at 0.991 and 1.005 GHz. The bench's tests pick the least margin in either order and stop on a loop that never crosses unity, a garbled or missing loop file and a netlist with no single follower, and ``test_loop_bench_against_the_probe_at_1_pf`` holds the bench within 1 degree of the probe's own deck.
   * - 2
     - A follower collector rsil of ecl_latch_ef (XRF2CNA) drawn 27% short in both views moved XQF2N's Vce by 53 mV and passed, because the Vce row judges only the worst device of the cell.
     - The three DC benches compare every device with its twin in the mirrored state (``python3 -m ithaca.mirror``), with limits of 0.5 mV of Vbe, 2 mV of Vce and 2 uA of Ic that each datasheet states with the baseline and the reason. ``test_short_follower_collector_rsil_stops_the_ef_bench`` and ``test_drawn_asymmetry_stops_the_dc_bench`` (seven more drawn asymmetries in the three cells), and cases just past each limit in both directions in ``tests/test_mirror.py``. An A-line rsil of ecl_xor2 drawn 27% long moves only base current, about 0.1 mV, and is kept as a listed miss.
   * - 3
     - With either Miller fault in bias_tail, whose DC point did not move, the ecl_latch_ef DC bench failed at typ, 125 C and 3.8 V with ``Transient op failed, timestep too small``.
     - At 125 C the self-heating of npn13G2 sends ngspice's first Newton solve to NaN, so every forced operating point there hangs on gmin stepping, which failed on these extracted netlists. The bench skips that solve (``noopiter``), which moved the unchanged design's figures by the last printed digit at most. With each fault and without, it converged at every point of both corners on the extracted cells (the Convergence section of the ecl_latch_ef datasheet names the runs). ``test_self_heating_sends_the_first_newton_solve_to_nan_at_125c`` keeps the cause. The failure showed only on the extracted netlists, so no unit test shows the fix itself.
   * - 4
     - ``tests/test_bias_tail.py`` passed a load file whose single-tail line came from the loaded rail, and no test read ``load_loss_pct``. The row then read 0% against 0.129% from the real deck.
     - ``test_load_figure_comes_from_the_two_tails`` compares the single line with ``unit_tail_ma`` and the load figure with the tail currents that a separate ``print`` line reads, and ``test_load_check_catches_the_lone_tail_read_from_the_loaded_rail`` keeps the case.
   * - 5
     - A Metal1 pad removed from an ecl_xor2 sink rsil head left the head connected through the via block's own landing, so no figure moved, but about 2.8 mA per um (3.2 mA) then runs sideways in that Metal1 against 1 mA per um.
     - Not fixed. Neither signoff nor the project judges current density inside a cell, and ``ithaca:check:cell_current`` stays pending. The rail-current check of the routed block is to be built so that it can later read a cell's own wiring as well.
   * - 6
     - The latch skew held only at the bench's square clock and load, the ecl_xor2 delays only from ideal sources, and XQ3 of bias_tail exceeded 1.6 V of Vce below 3.4 V of VCC.
     - The datasheets state these conditions.
