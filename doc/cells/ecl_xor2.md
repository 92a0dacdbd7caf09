# ecl_xor2

A series-gated ECL exclusive OR, Y = A xor B. A steers two upper pairs whose collectors cross on the two loads, and B steers the lower pair that picks which upper pair gets the tail current. B reaches the lower pair through a follower on each side, so all four inputs take level T like the outputs. It is the first cell of the library with two stack levels of logic, and ecl_maj3 and ecl_fa1 reuse its follower sizing and its matching of the A and B paths.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| A, AN | input | T | upper input, differential |
| B, BN | input | T | lower input, differential, shifted one Vbe down inside the cell |
| Y, YN | output | T | A xor B, differential |
| VB | input | bias | tail and sink bias rail, driven by bias_tail |
| VCC | supply | | 4.0 V nominal |
| VEE | ground | | 0 V, substrate |

Level T swings from VCC to VCC - 0.30 V. A pair that is not complementary leaves its current split, and the Verilog model then gives Y and YN as unknown.

## Circuit

With B high, XQB1 carries the tail current into EB, the common emitter of XQA1 and XQA2. A high then pulls Y low through XQA1, and A low pulls YN low through XQA2, so Y = not A. With B low, XQB2 feeds EBN, and XQA3 and XQA4 are wired the other way round, so Y = A. The tail is the latch's (an npn13G2 on VB over a 124 ohm rsil, 2.0 mA at typ and 27 C), and RL / RE is the latch's ratio, so the swing is held at 0.30 V while the current follows 1/rsil.

The lower pair's bases sit one follower Vbe below B, and its emitters CT a further Vbe down, so the tail's collector sits two Vbe below VCC, as in ecl_latch_noef. RTC (406 ohm) takes the spare 0.8 V off the tail. Each follower sink has a collector rsil (RSC, 619 ohm) that drops about 1.6 V. Each drop is V_RE times a ratio of two rsil, so it holds over temperature.

A reaches the upper pairs' bases through 200 ohm of rsil (RA, RAN). See Matched paths below.

Each common emitter also drains about 0.1 mA to VEE through 30 kohm of rhigh (XRKA and XRKB on EB, XRKNA and XRKNB on EBN), so the idle upper pair conducts a little and its common emitter moves less on a B edge. See Keep-alive below.

| Device | Value | Nets (C B E or ends) |
|---|---|---|
| XRL1A/B, XRL2A/B | rsil, w = 1.5 um, 2 x 14.79 um (148 ohm) | VCC to Y, VCC to YN |
| XRAA/B, XRANA/B | rsil, w = 1 um, 2 x 13.00 um (196 ohm) | A to AI, AN to AIN |
| XQA1, XQA2 | npn13G2, Nx = 1 | upper pair on EB, Y/YN AI/AIN EB |
| XQA3, XQA4 | npn13G2, Nx = 1 | upper pair on EBN, YN/Y AI/AIN EBN |
| XQB1, XQB2 | npn13G2, Nx = 1 | lower pair, EB/EBN BS/BNS CT |
| XRTCA to D | rsil, w = 1.5 um, 4 x 20.73 um (406 ohm) | CT to TC |
| XQT | npn13G2, Nx = 1 | tail, TC VB TE |
| XREA/B | rsil, w = 1.5 um, 2 x 12.21 um (124 ohm) | TE to VEE |
| XQF, XQFN | npn13G2, Nx = 1 | B followers, VCC B/BN BS/BNS |
| XRSC(N)A to H | rsil, w = 2 um, 8 x 21.04 um (619 ohm) | BS to SC |
| XQS, XQSN | npn13G2, Nx = 1 | follower sinks, SC VB SE |
| XRSE(N)A/B | rsil, w = 2 um, 2 x 11.50 um (89 ohm) | SE to VEE |
| XRKA/B, XRKNA/B | rhigh, w = 0.5 um, 2 x 4.5 um (29.8 kohm) | EB to VEE, EBN to VEE |

The resistances are those of the kit's rsil and rhigh models at typ and 27 C and each group's own current (2 mA in the tail path, 2.5 mA in the sinks, 0.1 mA in the rest), from benches/probes/ecl_xor2_rsil.sp. The rsil values shrink by a factor of 0.79 at -40 C and grow by 1.31 at 125 C, and the rhigh value goes the other way, to 34.7 kohm at -40 C and 23.7 kohm at 125 C. Every rsil that carries a current stays within the kit's rsil PCell Imax of 2 mA per um of width: the tail path is designed for 2.5 mA in 1.5 um and each follower path for 3.2 mA in 2 um, and the inner wiring and its via blocks are sized for those currents. At typ, -40 C and 4.2 V the two paths reach 2.52 and 3.27 mA (see Supply feeds), so that wiring runs up to 2% over its rating there.

## Follower sizing

Each follower current is sized from the load it drives, at least 0.15 V x C_L / 4.5 ps (design review, finding 8), with the load measured as in ecl_latch_ef: the charge that the follower's emitter delivers beyond its sink's current while its output rises by 0.3 V, over 100 ps from a 10 ps edge of B (benches/probes/ecl_xor2_follower_load.sp). It takes in the lower pair's base, the wiring and the sink's collector side behind RSC, which the fall-time test of ecl_latch_ef showed must be counted.

| Netlist | C_L (fF) | Least current, 0.15 V x C_L / 4.5 ps (mA) | Sink current, typ and 27 C (mA) |
|---|---|---|---|
| schematic | 52.8 | 1.76 | 2.54 |
| extracted | 72.6 | 2.42 | 2.54 |

Both rows were run at typ and 27 C on commit 3ae68f7, the extracted one with the netlists of the `signoff run` of the measured table below. The sinks were first drawn at 1.4 mA on 1 um rsil, and the extracted load of that layout was 55 fF, which needed 1.84 mA. A wider rsil raises the current but adds its own capacitance to the load, so the sink rsil went to 2 um and RSE was shortened. The follower sinks therefore draw more than the tail. Most of the load is the sink's own collector side (RSC's capacitance to the substrate and the sink's collector junction), which a follower with a plain rsil pull-down would not avoid, since that rsil would be longer still.

## Matched paths

The B path has a follower and a second stack level more than the A path. On the schematic without RA, B-to-Y took 6.08 ps against 3.49 ps for A-to-Y at typ, and 8.80 ps against 4.77 ps at slow (ecl_xor2_tran by `signoff sim --schematic` on commit ddf22fc). The difference at slow, 4.0 ps, left no room under the 5 ps of ecl_xor2_ab for the wiring of the layout. Most of it is not the follower: raising the follower current from 1.4 to 1.7 mA moved B-to-Y by less than 0.1 ps. It is the lower pair handing its current up through an upper pair, whose common emitter must move before that pair conducts.

We therefore slow the A path to the B path's delay, and do not try to speed up B. A series rsil in each A line forms an RC with the upper pairs' base charge, and 200 ohm brought the difference to 0.17 ps at typ and 0.21 ps at slow on the schematic (commit f0bcd7f). On the extracted cell it is 0.16 ps at typ and 0.21 ps at slow (the run of the measured table below). Before the keep-alive it was 0.55 and 0.71 ps, because the wiring of EB and EBN slowed the B path a little more than the wiring of AI and AIN slowed A. Because RA is rsil, its delay follows the load rsil and the tail current over temperature and corner, as the B path's does. The A path gives up about 2.5 ps, so with inputs from ideal sources the cell's worst delay is within 0.2 ps of the B path's. Behind a level T output, such as that of a transparent ecl_latch_noef, the A path is the slower one, because RA adds to the driver's own resistance into the upper pairs' base charge while B enters a follower. The A-to-B difference and the skew are then larger, but stay within their limits. A block that needs a fast A input, and does not care how A and B line up, would want a variant without RA.

The A-to-B delay difference is the larger of two gaps, one for the rising and one for the falling Y edge, each between the worse B-to-Y delay and the worse A-to-Y delay to that edge over both states of the other input. Delays run from differential crossing to differential crossing. A gap on each edge can't hide behind equal worst delays on opposite edges, which `test_ab_difference_is_the_gap_between_the_worse_edges` checks with forced delays. `test_ab_difference_against_a_second_simulation` toggles one input alone in its own run and times it from the input's 50% point to Y's. It requires both delays within 15% and the difference within 0.6 ps. `test_delays_against_a_second_measurement` reads every event's delay from the written waveforms within 0.1 ps.

## Keep-alive

Without a keep-alive the idle upper pair carries almost nothing, and its common emitter rests 0.30 V above the active one. On a B edge the pair that takes the current must first pull that node down by 0.30 V, which delays the output that falls, while the output that rises follows the other pair at once. On the extracted cell of commit 3ae68f7 this gave the B edges up to 1.79 ps of skew against 0.47 ps on the A edges, and the skew under mismatch reached -3.68 ps at 3 sigma. A schematic run with 7 fF added to EB and EBN gave 2.2 ps, so the common emitter's own capacitance sets most of it.

Each common emitter therefore drains a small current to VEE through 30 kohm of rhigh. The idle pair's device with the high base then conducts about 0.1 mA, and the idle common emitter rests only 0.14 V above the active one, so it has less than half as far to move. Both figures come from benches/probes/ecl_xor2_keep_alive.py, which runs the cell at typ with 4 fF on each common emitter and with and without the four rhigh pieces. They hold within 10 mV over -40 to 125 C and are the same on the schematic and on the extracted netlist. On the extracted cell the B edges now give 0.72 ps at typ and 0.74 ps at slow at most, the A edges 0.27 ps, and the skew under mismatch 0.36 to 1.21 ps (see Measured). `test_keep_alive_holds_the_b_edge_skew` runs the schematic with 4 fF on each common emitter and requires the B edges under 0.5 ps with the keep-alive and over 1.0 ps without it.

| Figure, extracted cell, -40 to 125 C and 3.8 to 4.2 V | typ | slow |
|---|---|---|
| Keep-alive current, each side (uA) | 85 to 149 | 68 to 120 |
| Idle pair's conducting device, share of the upper level's current (%) | 3.3 to 8.1 | 2.9 to 7.4 |
| Least base current, at -40 C and 3.8 V (uA) | 0.057 | 0.081 |

The table is read from the ecl_xor2_dc runs of the measured table below, the current as the idle pair's emitter current and the share against the sum of the four upper devices' collector currents. The keep-alive costs about 0.2 mA of supply current. Both output levels drop by RL times the current, at most about 30 mV (at typ and 125 C), while the swing stays RL times the tail current. The idle pair's conducting device now has the least base current of the cell, which the row takes with no lower limit.

The current is held to about 0.1 mA by the DC bench's rule that every device of a switching level other than its on device carries less than a tenth of the level's current. The share peaks at typ, 125 C and 4.2 V, where rhigh is at its lowest, so a shorter rhigh would break the rule at that corner. rhigh varies by about 25% either way over its corners and by -2300 ppm/K, which the table's spread shows.

rhigh is not among the devices that the architecture names for the library (npn13G2, rsil and ptap1). An rsil of 30 kohm would need thousands of squares, with a capacitance on EB and EBN that would undo the gain. An npn13G2 sink on VB would see about 2.8 V of Vce (design review, review of the ecl_xor2 keep-alive, case 4). An npn13G2 switched by B into CT puts its collector capacitance on EB and EBN, and in a schematic trial that was not kept as a probe it gave 1.8 to 2.9 ps of B-edge skew. rhigh gives the value in 18 squares of 0.5 um, and the kit has its model, its PCell and its design rules. The cell draws two 4.5 um pieces on each side under RA.

## Measured

The figures below come from `signoff run signoff/ecl.toml` on commit 0054bd4, on the extracted cell (Magic's wiring capacitance, 295 fF in all) with VB from an extracted bias_tail in every bench. Its report is build/signoff/ecl/report.json, with the other figures in the runs' logs. Delays run from the input's differential crossing to the output's, and each is the worse of the two edges and of both states of the other input.

| Figure | typ | slow | Limit |
|---|---|---|---|
| Swing at -40, 27, 125 C (V) | 0.290, 0.293, 0.294 | 0.290, 0.294, 0.295 | 0.25 to 0.35 |
| Tail current at -40, 27, 125 C (mA) | 2.48, 1.99, 1.54 | 2.20, 1.78, 1.38 | 1.9 to 2.1 at typ and 27 C |
| Sink current at 27 C (mA) | 2.56 | 2.26 | |
| Supply current at 27 C (mA) | 7.31 | 6.43 | |
| Supply current, greatest over -40 to 125 C and 3.8 to 4.2 V (mA) | 9.16 | 8.20 | |
| A-to-Y delay (ps) | 6.98 | 10.21 | |
| B-to-Y delay (ps) | 7.00 | 10.00 | |
| A-to-B difference (ps) | 0.16 | 0.21 | 5.0 at most |
| Skew, greatest of the eight edges, with its sign (ps) | 0.72 | 0.74 | 2.0 at most |
| Skew under mismatch, mean and 3 sigma of 30 samples (ps) | 0.36 to 1.21 | | 3.0 at most |
| Greatest Vce, any device, 3.8 and 4.2 V (V) | 1.49 | 1.45 | 1.6 at most |
| Least base current of a device carrying 10 uA or more (uA) | 0.057 | 0.081 | 0 at least |
| Area (um2) | 2670.8 (46 sites, 88.32 x 30.24 um) | | |

The area is that of the layout of commit a99bbaa, from `signoff run signoff/ecl.toml --only drc,lvs,abutment,pex,lef,original`, after the cell was counted in 1.92 um sites and given its feed ties. The swing and tail current are read at the corner's own supply, the Vce and base current over 3.8 and 4.2 V and -40 to 125 C. The supply current is the cell's own, read in a 0 V source in its VCC, the tail and both sinks.

On the 46-site cell with its feed ties, the full `signoff run signoff/ecl.toml` on commit 5f08025 (`make signoff`) met every row of the cell. The skew read 0.71 to 0.74 ps, the A-to-B difference 0.15 to 0.20 ps, and the skew under mismatch -0.47 to 1.86 ps, against 0.36 to 1.21 ps in the table above. The wiring capacitance of EB and EBN did not change and the nominal edges moved by 0.004 ps at most, so we take the change under mismatch to come from the mismatch draw of the redrawn netlist, which follows its devices. That was not run apart. In that draw some samples' worst edge is negative, so the paragraph on the skew under mismatch below holds for the run of commit 0054bd4 only.

The transient bench drives A, AN, B and BN from ideal sources with 10 ps edges. It moves A at 100, 200, 400 and 500 ps and B at 300, 600, 800 and 900 ps, so each input switches both ways with the other input low and high, and loads each output with 10 fF and one side of an npn13G2 pair on an ideal 2 mA tail, as the data input of an ecl_latch_noef would. It stops with an error, and prints no figure, when an output crossing is missing or falls more than 50 ps after its input edge, when an output swings less than 0.25 V, or when Y before an edge is not A xor B. The delays, the A-to-B difference and the skew in the table above are for these inputs.

The skew under mismatch meets its row. Each sample's figure is its edge of largest magnitude, and with the keep-alive it is a B edge of positive sign in all 30 samples (one of the two B edges that take Y low), so the figure no longer jumps between B edges of either sign. Thirty samples give the 3 sigma figure to about 13%, and a redrawn netlist has moved a latch's figure by 0.34 ps, both well inside the 1.8 ps left to the limit. Before the keep-alive the figure was -3.68 ps (commit 3ae68f7).

For comparison, the kit's sg13g2_xor2_1 in its typical Liberty (sg13g2_stdcell_typ_1p20V_25C) gives, at its smallest input transition (18.6 ps) and a load of 23.4 fF, 139 to 206 ps from A to X and 134 to 203 ps from B to X, over both edges and both states of the other input.

## Headroom

The DC bench benches/ecl_xor2_dc.sp sets the four input states and reads Vce, Vcb, Ic and Ib of all 11 npn13G2 in each. The bench names the on device of each switching level in each state (the upper device that the state turns on, the lower device and the tail) and judges it against the level's current, the sum of |Ic| over the level's devices. It stops with an error if Y is not A xor B, if an on device carries half of its level's current or less or under 10 uA, if any other device of a level carries a tenth of it or more, or if a follower or sink carries under 10 uA. The shares leave room for the keep-alive, and the 10 uA floor still fails a dead cell, whose levels would pass on their shares alone. `test_broken_xor_stops_the_dc_bench` keeps a dead tail, an upper and a lower pair with collector and base swapped and a collector on the wrong load failing, `test_dc_bench_with_a_wrong_on_table_stops` a wrong state, and `test_dc_switching_level_rule_at_its_limits` moves each threshold just past and just short of the nearest device. The operating point needs no forcing, because the cell holds no state.

The table counts a device as on when it carries 10 uA or more, so the idle pair's conducting device (about 0.1 mA) is listed with the upper pairs' on devices. Its collector sits on the high output, which is why the upper pairs' greatest on Vce is about 0.15 V above that of the active pair's on device.

<!-- headroom table: generated, do not edit -->
Corner typ, greatest Vce / least Vcb in V:

| Level | Device | -40 C, 3.8 V | -40 C, 4 V | -40 C, 4.2 V | 27 C, 3.8 V | 27 C, 4 V | 27 C, 4.2 V | 125 C, 3.8 V | 125 C, 4 V | 125 C, 4.2 V |
|---|---|---|---|---|---|---|---|---|---|---|
| upper pairs | on | 0.84 / -0.29 | 0.84 / -0.30 | 0.84 / -0.31 | 0.78 / -0.30 | 0.78 / -0.31 | 0.78 / -0.31 | 0.68 / -0.32 | 0.68 / -0.32 | 0.68 / -0.32 |
| upper pairs | off | 0.98 / 0.00 | 0.99 / -0.00 | 0.99 / -0.01 | 0.92 / -0.01 | 0.92 / -0.01 | 0.92 / -0.01 | 0.81 / -0.02 | 0.81 / -0.02 | 0.81 / -0.03 |
| lower pair | on | 1.00 / 0.01 | 1.00 / 0.01 | 1.00 / 0.01 | 0.93 / 0.01 | 0.94 / 0.01 | 0.94 / 0.01 | 0.84 / 0.01 | 0.84 / 0.01 | 0.84 / 0.01 |
| lower pair | off | 1.14 / 0.45 | 1.15 / 0.45 | 1.15 / 0.45 | 1.07 / 0.44 | 1.07 / 0.44 | 1.07 / 0.44 | 0.98 / 0.44 | 0.97 / 0.44 | 0.97 / 0.44 |
| tail | on | 0.78 / -0.21 | 0.96 / -0.03 | 1.14 / 0.15 | 0.89 / -0.04 | 1.07 / 0.15 | 1.26 / 0.34 | 1.06 / 0.24 | 1.25 / 0.43 | 1.44 / 0.62 |
| B followers | on | 1.30 / 0.00 | 1.30 / 0.00 | 1.30 / 0.00 | 1.24 / 0.00 | 1.24 / 0.00 | 1.24 / 0.00 | 1.14 / 0.00 | 1.14 / 0.00 | 1.14 / 0.00 |
| follower sinks | on | 1.02 / -0.24 | 1.19 / -0.08 | 1.35 / 0.09 | 1.05 / -0.16 | 1.23 / 0.02 | 1.40 / 0.20 | 1.12 / 0.00 | 1.30 / 0.19 | 1.49 / 0.38 |

Corner slow, greatest Vce / least Vcb in V:

| Level | Device | -40 C, 3.8 V | -40 C, 4.2 V | 27 C, 3.8 V | 27 C, 4.2 V | 125 C, 3.8 V | 125 C, 4.2 V |
|---|---|---|---|---|---|---|---|
| upper pairs | on | 0.84 / -0.30 | 0.85 / -0.31 | 0.78 / -0.31 | 0.78 / -0.31 | 0.68 / -0.32 | 0.68 / -0.32 |
| upper pairs | off | 1.00 / 0.00 | 1.00 / -0.01 | 0.93 / -0.01 | 0.93 / -0.02 | 0.83 / -0.02 | 0.83 / -0.03 |
| lower pair | on | 1.02 / 0.02 | 1.02 / 0.02 | 0.95 / 0.01 | 0.95 / 0.01 | 0.85 / 0.01 | 0.85 / 0.01 |
| lower pair | off | 1.18 / 0.47 | 1.18 / 0.47 | 1.10 / 0.46 | 1.10 / 0.46 | 1.00 / 0.45 | 1.00 / 0.45 |
| tail | on | 0.73 / -0.28 | 1.08 / 0.07 | 0.84 / -0.10 | 1.21 / 0.28 | 1.02 / 0.18 | 1.40 / 0.56 |
| B followers | on | 1.32 / 0.00 | 1.32 / 0.00 | 1.25 / 0.00 | 1.26 / 0.00 | 1.16 / 0.00 | 1.16 / 0.00 |
| follower sinks | on | 0.99 / -0.30 | 1.31 / 0.02 | 1.01 / -0.21 | 1.36 / 0.14 | 1.08 / -0.05 | 1.45 / 0.32 |

| State | Inputs and stored value |
|---|---|
| a0b0 | A low, B low, Y low |
| a0b1 | A low, B high, Y high |
| a1b0 | A high, B low, Y high |
| a1b1 | A high, B high, Y low |

Devices carrying under 10 uA count as off. Made by `python -m ithaca headroom ecl_xor2` from the ecl_xor2_dc runs in build/signoff/ecl, which `signoff run signoff/ecl.toml` makes on the extracted netlist.
<!-- end of headroom table -->

## Mirror symmetry

The cell is drawn in mirrored halves, so each device has a twin that must sit at the same operating point once the inputs are mirrored. Two operations map the schematic onto itself, each with Y and YN swapped. A inversion swaps A with AN, which maps each upper device onto its partner on the same common emitter. B inversion swaps B with BN, and with them EB with EBN, which maps each upper pair onto the other, the lower devices, followers and sinks onto their partners, and the tail onto itself. Inverting both is the two in turn, so its pairs are already held to twice the limit.

| Mirror | Mirrored states | Twins |
|---|---|---|
| A inversion | a0b0 and a1b0, a0b1 and a1b1 | XQA1 and XQA2, XQA3 and XQA4, and each of XQB1, XQB2, XQT, XQF, XQS, XQFN and XQSN with itself |
| B inversion | a0b0 and a0b1, a1b0 and a1b1 | XQA1 and XQA3, XQA2 and XQA4, XQB1 and XQB2, XQF and XQFN, XQS and XQSN, and XQT with itself |

After each run of the DC bench, signoff runs `python3 -m ithaca.mirror ecl_xor2` on its log. It takes Vbe (Vce - Vcb), Vce and Ic of every device in every state, compares each with its twin in the mirrored state, and prints the largest difference of each kind (twin_vbe_mv, twin_vce_mv and twin_ic_ua). A pair further apart than its limit stops the run with an error line that names the device, its twin, both states, the mirror and the quantity, and the run then gives no figures. A device with no twin, a state with no mirrored state, and a missing or unreadable figure stop it as well. The Vce row alone would miss such a fault, because it judges only the worst device of the cell.

| Quantity | Largest difference, typ | Largest difference, slow | Limit |
|---|---|---|---|
| Vbe (mV) | 0 | 0 | 0.5 |
| Vce (mV) | 0 | 0 | 2 |
| Ic (uA) | 0 | 0 | 2 |

The differences are the largest over every pair and every point of the DC rows (-40, 27 and 125 C at 3.8 and 4.2 V and at the corner's own supply), on the extracted cells with VB from an extracted bias_tail. They come from `signoff sim signoff/ecl.toml ecl_latch_noef_dc ecl_latch_ef_dc ecl_xor2_dc --corner typ -j 2 --out build/signoff/mirror_typ` and the same with `--corner slow` and `--out build/signoff/mirror_slow`, on commit 24155f9, where each run folder's post.log holds the three figures. Every twin agreed to every printed digit. At DC the extracted halves are the same circuit, because extraction adds only wiring capacitance to the drawn devices, and the bench reads a plain operating point, which the latches' 1 ns transients do not.

The limits are those of the latches, where the transient leaves up to 19 uV of Vce, and they sit well under what a drawn asymmetry moves. Each change below was made to the schematic and run through the DC bench and the check of commit 24155f9 at typ, 27 C and 4.0 V, as the cases of `test_drawn_asymmetry_stops_the_dc_bench` run them.

| Change | Quantity and largest difference | Device and twin | Stopped |
|---|---|---|---|
| XRSCNA 27% short (15.36 um) | Vce 45.2 mV | XQSN in a0b0, XQS in a0b1 | yes |
| XRSENA 10% short (10.35 um) | Ic 77.7 uA | XQSN in a0b0, XQS in a0b1 | yes |
| XRL2A 5% long (15.53 um) | Vce 7.1 mV | XQA1 in a0b0, XQA2 in a1b0 | yes |
| XRKNA 27% long (5.72 um) | Vbe 3.6 mV | XQA2 in a0b0, XQA4 in a0b1 | yes |
| XRANA 27% long (16.51 um) | Vbe 0.11 mV | XQA1 in a0b0, XQA2 in a1b0 | no |

The A lines carry only the upper pairs' base current, a few uA, so even a 27% error in one of them moves the operating point by about 0.1 mV. No DC limit can see it, and the test keeps that case as an expected failure.

Vbe follows Ic as Vt ln(Ic1 / Ic2), so the 0.5 mV limit stands for a 2% current step in devices at the same Vce. The Ic limit of 2 uA is about 0.1% of a sink's or the tail's current. The limits are set for runs without mismatch, as the DC rows are. A sampled run gives each device its own mismatch, which the check reads as asymmetry.

## Supply feeds

The cell takes VEE and VCC from the rails of its row, each of which is a 2 um Metal1 rail under a 2 um Metal3 rail. The two layers are joined only at ties, and the kit rates Metal1 at 1 mA per um of width and a Via1 cut at 0.4 mA (SG13G2 Process Specification, section 2.15), so the Metal1 rail carries 2 mA at most. A feed that draws more than about 1 mA therefore must not run along the Metal1 rail. Each VEE feed of that size comes straight down onto its own tie at a site boundary, with its Metal1 over the tie's cuts, and every VCC feed comes down from the Metal3 rail on Metal3. A feed tie has 16 Via1 and 16 Via2 cuts (6.4 mA). Before the feed ties, the design review's resistor model of the VEE rail gave 4.6 to 4.8 mA on its Metal1 and 4.2 to 4.8 mA in each eight-cut end tie.

The currents are the greatest of the four input states at every point of the DC rows (-40, 27 and 125 C at 3.8 and 4.2 V and at the corner's own supply). They come from `signoff sim signoff/ecl.toml ecl_xor2_dc --corner typ` and the same with `--corner slow` on commit a99bbaa, on the extracted cell, read from the runs' logs by `python3 benches/probes/ecl_xor2_feeds.py`. All of them are greatest at typ, the sinks, tail and loads at -40 C and 4.2 V and the keep-alive at 125 C and 4.2 V. The slow corner gives 2.93 mA in a sink, 2.28 mA in the tail, 2.34 mA in a load and 0.12 mA in a keep-alive.

| Feed | Rail | x (um) | Greatest current (mA) | Path to Metal3 | Metal1 on the way, by hand (mA per um, rating 1.0) |
|---|---|---|---|---|---|
| XRSEB inner head (XQS emitter) | VEE | 20.28 to 23.84 | 3.27 | own tie at 23.04 | 3.27 mA in the 3.56 um feed, 0.92 |
| XRSENB inner head (XQSN emitter) | VEE | 64.48 to 68.04 | 3.27 | own tie at 65.28 | 3.27 mA in the 3.56 um feed, 0.92 |
| XREB foot (XQT emitter) | VEE | 25.70 to 28.32 | 2.52 | own tie at 26.88 | 2.52 mA in the 2.62 um feed, 0.96 |
| XRKB foot (EB keep-alive) | VEE | 36.08 to 36.54 | 0.15 | Metal1 rail to a tie | 0.15 mA in the 0.46 um feed, 0.32, and 0.30 mA on the rail, 0.15 |
| XRKNB foot (EBN keep-alive) | VEE | 51.78 to 52.24 | 0.15 | Metal1 rail to a tie | as XRKB |
| XQF collector | VCC | 22.63 to 24.28 | 3.27 | Metal3, 1.65 um wide | none |
| XQFN collector | VCC | 64.05 to 65.70 | 3.27 | Metal3, 1.65 um wide | none |
| XRL1A (Y load) | VCC | 31.96 to 33.31 | 2.60 | Metal3, 1.35 um wide | none |
| XRL2A (YN load) | VCC | 55.02 to 56.37 | 2.60 | Metal3, 1.35 um wide | none |

The x range is that of the feed where it meets the rail. Each sink's inner head stands directly over its tie, so its current runs straight down. The tail's foot (x = 26.86 to 28.32 um) lies half over its tie's cuts (26.13 to 27.63 um), and the rest of its current runs at most 0.7 um sideways through the 2.6 um of Metal1 that the foot's pad and the rail give it, about 0.5 mA per um. The two keep-alive feeds are the only current on the Metal1 rail, between the ties at 26.88 and 65.28 um, so that stretch carries 0.30 mA at most. The VCC Metal1 rail carries no feed current. The Metal3 drops are rated at 2 mA per um and carry 1.98 (followers) and 1.93 (loads) mA per um.

These figures count only the cell's own feeds. In a row, the Metal1 and Metal3 rails between two ties also share whatever current the row carries along to its straps, which the routed block's rail current check must judge. `test_wide_feeds_land_on_their_own_ties` builds the cell and requires every Metal1 feed wider than 1 um (the macro sizes Metal1 at 1 mA per um) to cover all 16 cuts of an inner tie, and `test_feeds_without_their_ties_are_found` removes the feed ties and requires the three wide feeds to be found.
