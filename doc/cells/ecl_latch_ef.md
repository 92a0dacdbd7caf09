# ecl_latch_ef

A series-gated ECL D latch with two emitter followers on each clock phase, transparent while CLK is high. It is the latch of the Toronto static divider with the double emitter follower on the clock (Laskin et al., "Low-Power, Low-Phase Noise SiGe HBT Static Frequency Divider Topologies up to 100 GHz", sections I.B and IV), ported to the npn13G2. The clock pins take level T, and the followers bring the clock down two Vbe to the clock pair. No follower sits inside the latch loop, so the data and hold pairs are those of ecl_latch_noef.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| D, DN | input | S | data, differential |
| CLK, CLKN | input | T | clock, transparent while CLK is high |
| Q, QN | output | S | data out, differential |
| VB | input | bias | tail and sink bias rail, driven by bias_tail |
| VCC | supply | | 4.0 V nominal |
| VEE | ground | | 0 V, substrate |

Level T swings from VCC to VCC - 0.30 V, and level S from VCC - 0.8 V to VCC - 1.1 V. An EF latch drives the D input of another EF latch directly, as in div2_ef.

## Circuit

The clock pair's emitters sit three Vbe below CLK, two in the followers and one in the pair. Its off device has the idle upper pair's common emitter on its collector, about one Vbe below the data level, so the data level sets that device's Vce. With the loads hung straight from VCC it would see about 2Vbe + 0.3 V, over BVCEO. RM, one rsil between VCC and both loads, carries the whole tail current and drops about 0.8 V, which moves the data, hold and output levels down to level S and leaves the off clock device at about 3Vbe - 0.8 V - Vbe_idle (1.46 V at most, see Headroom). The drop is RM times the tail current, and the tail current is V_RE / RE with RE of the same rsil, so the drop holds over temperature and corner.

Every current source carries an rsil in its collector that takes up the spare voltage: RTC under the clock pair, RS1C and RS2C above the follower sinks, and RF2C above the second follower. Each drop is V_RE times the ratio of two rsil values and so holds over temperature too.

An output that rises draws its charge from VL through RM. On the schematic without anything on VL, VL dipped at each edge and the falling output crossed its mid level later than the rising one by 1.1 ps at typ and up to 2.1 ps at slow (ecl_latch_ef_tran, `signoff sim --schematic`). Four npn13G2 (Nx = 10) with their collectors on VCC and base and emitter on VL hold VL with their collector junctions. We tied the emitter to the base because with the emitter on VCC the kit's model met a singular matrix at Vce = 0 in some operating points at 125 C.

| Device | Value | Nets (C B E or ends) |
|---|---|---|
| XRMA to XRMD | rsil, w = 1.5 um, 4 x 20.14 um (395 ohm) | VCC to VL |
| XQV1 to XQV4 | npn13G2, Nx = 10, collector junctions | VCC VL VL |
| XRL1A/B, XRL2A/B | rsil, w = 1.5 um, 2 x 14.79 um (148 ohm) | VL to Q, VL to QN |
| XQD1, XQD2 | npn13G2, Nx = 1 | data pair, QN/Q D/DN ED |
| XQH1, XQH2 | npn13G2, Nx = 1 | hold pair, QN/Q Q/QN EH |
| XQC1, XQC2 | npn13G2, Nx = 1 | clock pair, ED/EH K2/KN2 CT |
| XRTC | rsil, w = 1.5 um, 9.43 um (49 ohm) | CT to TC |
| XQT | npn13G2, Nx = 1 | tail, TC VB TE |
| XREA, XREB | rsil, w = 1.5 um, 2 x 12.21 um (124 ohm) | TE to VEE |
| XQF1, XQF1N | npn13G2, Nx = 1 | first followers, VCC CLK/CLKN K1/KN1 |
| XRS1C(N)A to H | rsil, w = 1 um, 8 x 21.04 um (1227 ohm) | K1 to S1C |
| XQS1, XQS1N | npn13G2, Nx = 1 | first sinks, S1C VB S1E |
| XRS1E(N)A/B | rsil, w = 1 um, 2 x 13.07 um (197 ohm) | S1E to VEE |
| XRF2C(N)A to E | rsil, w = 1 um, 5 x 21.57 um (785 ohm) | VCC to F2C |
| XQF2, XQF2N | npn13G2, Nx = 1 | second followers, F2C K1/KN1 K2/KN2 |
| XRS2C(N)A to E | rsil, w = 1 um, 5 x 19.29 um (707 ohm) | K2 to S2C |
| XQS2, XQS2N | npn13G2, Nx = 1 | second sinks, S2C VB S2E |
| XRS2E(N)A/B | rsil, w = 1 um, 2 x 14.00 um (210 ohm) | S2E to VEE |

The resistances are those of the kit's rsil model at typ and 27 C and each group's own current (2 mA in the tail path, 1.4 and 1.3 mA in the sinks), from benches/probes/ecl_latch_ef_rsil.sp. They shrink by a factor of 0.79 at -40 C and grow by 1.31 at 125 C.

Every rsil of the tail path is 1.5 um wide, so it carries at most 2.5 mA (typ, -40 C) within the kit's rsil PCell Imax of 2 mA per um of width. The follower paths are 1 um wide and carry at most 1.76 mA.

## Follower sizing

A follower's output falls at I / C once the follower cuts off, so each follower current is sized from the load it drives, at least 0.15 V x C_L / 4.5 ps (design review, finding 8). The load of each follower was measured as charge over swing: the charge that the follower's emitter delivers beyond its sink's current while its output rises by 0.3 V, over 100 ps from a 10 ps clock edge (benches/probes/ecl_latch_ef_follower_load.sp). It takes in the next base, the wiring and the sink's own collector side, which sits behind the collector rsil but must be discharged by the same sink current.

| Follower | Drives | C_L, schematic (fF) | C_L, extracted (fF) | Least current, 0.15 V x C_L / 4.5 ps (mA) | Sink current, typ and 27 C (mA) |
|---|---|---|---|---|---|
| first (XQF1, XQF1N) | second follower's base, first sink side | 29.4 | 39.0 | 1.30 | 1.38 |
| second (XQF2, XQF2N) | clock pair's base, second sink side | 26.1 | 35.7 | 1.19 | 1.30 |

The loads and currents were measured at typ and 27 C by the probe on commit e535bcf, once with the schematic and once with the extracted netlists of the same `signoff run` as the measured table below (the probe's two .include lines pointed at build/signoff/ecl/netlists/). The sink currents follow 1/rsil like every tail, so at 125 C they are about 0.77 times the figures above, and the followers' fall time grows by the same factor. The slow corner's skew row is run there.

The sink's collector side is about 20 fF of each load (the rsil pieces' capacitance to the substrate and the sink's collector junction). The follower fall-time test (`test_follower_fall_time_against_the_hand_estimate`) puts the second CLK follower and its sink, taken from the schematic, on an ideal 20 fF load (the clock pair's bases and their wiring, rounded up) and compares its 10% to 90% fall with (C_L + C_sink) x 0.24 V / I, with C_sink from a second run that drives the sink side alone. On commit e535bcf at typ and 27 C the fall was 7.14 ps against 7.37 ps by hand (C_sink = 20.4 fF, I = 1.32 mA), and the test allows 20%. Without the sink side the estimate would be 3.65 ps, off by a factor of 2.

## Measured

The figures below come from `signoff run signoff/ecl.toml` on commit e535bcf, on the extracted latch (Magic's wiring capacitance, 392.5 fF in all) with VB from an extracted bias_tail in every bench. Its report is build/signoff/ecl/report.json, with the row values in build/signoff/ecl/spec/values.csv and the other figures in the DC runs' logs.

| Figure | typ | slow | Limit |
|---|---|---|---|
| Swing at -40, 27, 125 C (V) | 0.287, 0.291, 0.294 | 0.287, 0.292, 0.295 | 0.25 to 0.35 |
| Tail current at -40, 27, 125 C (mA) | 2.45, 1.98, 1.54 | 2.17, 1.77, 1.37 | 1.9 to 2.1 at typ and 27 C |
| First and second sink current at 27 C (mA) | 1.38, 1.31 | 1.24, 1.18 | |
| Supply current at 27 C (mA) | 7.35 | 6.60 | |
| Supply current, greatest over -40 to 125 C and 3.8 to 4.2 V (mA) | 9.32 | 8.50 | |
| Common-mode drop VCC - VL at 27 C (V) | 0.78 | 0.79 | |
| Greatest Vce, any device, 3.8 and 4.2 V (V) | 1.45 | 1.46 | 1.6 at most |
| Greatest Vce of the off clock device (V) | 1.45 | 1.46 | 1.6 at most |
| Least base current of a device carrying 10 uA or more (uA) | 1.51 | 2.34 | 0 at least |
| Skew, rising and falling Q (ps) | -0.54, 0.43 | -0.51, 0.66 | 2.0 at most |
| Skew under mismatch, mean and 3 sigma of 30 samples (ps) | -2.39 to 1.87 | | 3.0 at most |
| Area (um2) | 3715.9 (64 sites, 122.88 x 30.24 um) | | |

The area is that of the 1.92 um site, from the `figures:` line of `signoff run signoff/ecl.toml --only drc,lvs,abutment,pex,lef,original` on commit 18f9ace. The DC rows of the table were run again on that commit, on the latch with its feed ties, and gave the same figures at the precision of the table (see Convergence).

On the 64-site cell with its feed ties, the full `signoff run signoff/ecl.toml` on commit 5f08025 (`make signoff`) met every row of the cell. The skew at the rows' points read -0.62 to -0.54 ps at its worst corner (typ), and the skew under mismatch -2.17 to 2.04 ps, against -2.39 to 1.87 ps in the table above.

The swing and tail current are read at the corner's own supply (4.0 V typ, 3.8 V slow), the Vce and base current over 3.8 and 4.2 V and -40 to 125 C. The supply current is the cell's own, without bias_tail, read in a 0 V source in the cell's VCC. It is the tail plus four sinks plus the small base currents, so a row of EF latches draws about 0.06 mA per um of rail at typ and 27 C.

The skew bench is that of ecl_latch_noef with the clock at level T and D at level S. It drives the clock pins with a 20 GHz square clock of 10 ps edges and loads each output with 10 fF and two npn13G2 pairs on ideal 2 mA tails whose collectors sit at level S, as the data inputs of two EF latches would. Skew is the Q crossing minus the QN crossing at the mid level of the measured cycle.

The skew figures and the 2.0 ps limit hold only for that clock and that load. A 20 GHz sine clock with the same levels gives a larger skew. With a sine clock the skew exceeds 2.0 ps, and the cell fails the limit, when each output carries only the other latch of its 2:1 divider and 10 fF at 125 C and 3.8 V.

## Supply feeds

Metal1 and Metal3 of a rail are joined only at ties, which the template draws at both cell ends and which a cell can add at an inner site boundary. The kit rates Metal1 at 1 mA per um of width and a Via1 cut at 0.4 mA (SG13G2 Process Specification, section 2.15), and the template takes 2 mA per um for Metal2 and Metal3 and 0.4 mA for a Via2 cut. The 2 um Metal1 rail can therefore carry 2 mA between two ties, and each of the latch's larger feeds must reach Metal3 without running along it. Two kinds of feed do that here:

- A VEE feed on Metal1 lands on a tie of its own at the site boundary under it, a 1.6 um Metal2 pad with 16 Via1 and 16 Via2 cuts (6.4 mA). Its Metal1 column spans all four cut columns of the tie, so its current goes straight up.
- A VCC feed, and the second sinks' VEE feed, comes down to the Metal3 rail on a Metal3 strap from its own Via1/Via2 stack beside the device.

| Feed | Rail | x (um) | Greatest current (mA) | Path to Metal3 | Metal1 between feed and tie |
|---|---|---|---|---|---|
| XRS1EB, XRS1ENB (first sinks XQS1, XQS1N) | VEE | 24.16 to 26.36, 96.52 to 98.72 | 1.77 | own tie at x = 24.96 and 97.92 | 2.2 um wide, 0.80 mA/um |
| XREB (tail XQT) | VEE | 48.18 to 51.32 | 2.49 | own tie at x = 49.92 | 3.14 um wide, 0.79 mA/um |
| XRS2EB, XRS2ENB (second sinks XQS2, XQS2N) | VEE | 24.25 to 25.15, 97.73 to 98.63 | 1.67 | 2 x 3 stack (2.4 mA), Metal3 0.9 um (1.8 mA) | none |
| XQF1, XQF1N collectors | VCC | 30.22 to 31.12, 91.76 to 92.66 | 1.77 | 2 x 3 stack, Metal3 0.9 um | none |
| XRF2CA, XRF2CNA (second followers XQF2, XQF2N) | VCC | 3.01 to 3.91, 118.97 to 119.87 | 1.67 | 2 x 3 stack, Metal3 0.9 um | none |
| XRMA (loads, the whole tail current) | VCC | 46.61 to 47.86 | 2.48 | 3 x 3 stack (3.6 mA), Metal3 1.25 um (2.5 mA) | none |
| XQV1 to XQV4 collectors | VCC | 34.91 to 35.51, 41.12 to 41.72, 81.16 to 81.76, 87.37 to 87.97 | under 0.0001 | one cut of each via, Metal3 0.6 um | none |
| ptap1 ring | VEE | all round | substrate leakage | Metal1 rail | leakage only |

A feed that is drawn twice is one of a mirrored pair, listed with both strips, and its twin draws the same current. The tail's feed is not mirrored, so its tie is not either. The greatest currents are those of `signoff sim signoff/ecl.toml ecl_latch_ef_dc --corner typ` and `--corner slow` on commit 18f9ace, on the extracted latch, and every one of them falls at typ, -40 C and 4.2 V, because the tail and sinks follow 1/rsil and the slow corner's rsil is larger. We took a sink or tail feed as Ic + Ib of its device, a collector feed as Ic, and XRMA as the collector currents of the data and hold pairs plus the hold pair's base currents. The QV collectors draw the supply current less the other VCC feeds, which is within the rounding of the printed figures (0.01 uA) in every state. The ring carries only the leakage of the reverse-biased collector-substrate junctions, which the bench does not read.

Take XRS1EB as an example. Its head lies in the bottom band at x = 26.2 um, and its 1.77 mA used to come down 1.5 um of Metal1 into the rail and run along it to the end ties. It now drops through 2.2 um of Metal1 onto the tie at x = 24.96 and leaves Metal1 there.

Between two ties the Metal1 rail still runs in parallel with Metal3, so it takes a share of whatever current the rail carries along the row. The probe benches/probes/ecl_latch_ef_vee_rail.sp (`ngspice -b ecl_latch_ef_vee_rail.sp` in its folder, on commit 634e858) models the VEE rail of one latch with the feed currents above, the typical sheet resistances of the kit's Magic extraction rules (110 mohm/sq on Metal1, 88 mohm/sq on Metal3, 9 ohm a cut) and Metal3 held at both cell ends. With the ties the Metal1 rail carries 1.39 mA at most, next to an end tie, and a feed tie 1.25 mA. Without them the three VEE feeds on Metal1 (both first sinks and the tail) put 3.16 mA on it. Note that Metal1 takes about 44% of the rail current between two ties, so a rail of a block can carry about 4.5 mA along its length, from both rows that share it, before its Metal1 passes 2 mA. The strap pitch must keep the rail current under that.

## Headroom

The DC bench benches/ecl_latch_ef_dc.sp sets the latch into the same six states as that of ecl_latch_noef and reads Vce, Vcb, Ic and Ib of the 15 npn13G2 of the latch, its followers and its sinks in each. A state is forced by .ic and released for 1 ns, and then run again with .ic at the levels where it settled. The bench stops with an error if Q is not the value that a state names, if a stack level of the latch has other than exactly one device carrying 10 uA or more, or if any of the eight followers and sinks carries less. The off clock device's Vce is the clock pair's off row, 1.46 V at most (slow, -40 C and 3.8 V).

The four junction devices on VL are not in the table, because extraction gives parallel devices no names of their own. Their base and emitter are one net, so each has Vce = Vcb = VCC - VL, the common-mode drop (0.75 to 0.81 V over every point), which the bench prints for each state and counts in its greatest Vce.

The most forward junction is that of the second sinks at slow, -40 C and 3.8 V (Vcb = -0.62 V, Vce = 0.64 V). At -40 C a base-collector junction carries no current to speak of at that bias, and the sink current there moves by 3% between 3.8 and 4.2 V, as the tail's does. The tail itself is 0.49 V forward at that point, 0.06 V more than the architecture's probe gave, because RTC takes 0.1 V off its collector.

<!-- headroom table: generated, do not edit -->
Corner typ, greatest Vce / least Vcb in V:

| Level | Device | -40 C, 3.8 V | -40 C, 4 V | -40 C, 4.2 V | 27 C, 3.8 V | 27 C, 4 V | 27 C, 4.2 V | 125 C, 3.8 V | 125 C, 4 V | 125 C, 4.2 V |
|---|---|---|---|---|---|---|---|---|---|---|
| data and hold pairs | on | 0.76 / -0.28 | 0.74 / -0.29 | 0.72 / -0.29 | 0.67 / -0.29 | 0.66 / -0.29 | 0.65 / -0.29 | 0.55 / -0.29 | 0.55 / -0.29 | 0.54 / -0.30 |
| data and hold pairs | off | 1.04 / -0.28 | 1.03 / -0.29 | 1.01 / -0.29 | 0.96 / -0.29 | 0.95 / -0.29 | 0.94 / -0.30 | 0.85 / -0.29 | 0.84 / -0.30 | 0.84 / -0.30 |
| clock pair | on | 1.15 / 0.13 | 1.14 / 0.13 | 1.13 / 0.13 | 1.01 / 0.07 | 1.01 / 0.07 | 1.00 / 0.07 | 0.81 / -0.03 | 0.81 / -0.03 | 0.80 / -0.03 |
| clock pair | off | 1.45 / 0.71 | 1.44 / 0.71 | 1.43 / 0.71 | 1.31 / 0.65 | 1.31 / 0.65 | 1.30 / 0.65 | 1.11 / 0.56 | 1.11 / 0.56 | 1.10 / 0.56 |
| tail | on | 0.57 / -0.42 | 0.76 / -0.23 | 0.95 / -0.04 | 0.75 / -0.18 | 0.94 / 0.02 | 1.14 / 0.22 | 1.02 / 0.19 | 1.22 / 0.39 | 1.41 / 0.59 |
| first clock followers | on | 1.25 / 0.00 | 1.25 / 0.00 | 1.26 / 0.00 | 1.19 / 0.00 | 1.19 / 0.00 | 1.19 / 0.00 | 1.10 / 0.00 | 1.10 / 0.00 | 1.10 / 0.00 |
| first follower sinks | on | 0.89 / -0.35 | 1.06 / -0.17 | 1.24 / 0.01 | 0.94 / -0.24 | 1.12 / -0.05 | 1.31 / 0.14 | 1.02 / -0.06 | 1.21 / 0.13 | 1.40 / 0.32 |
| second clock followers | on | 1.20 / -0.06 | 1.19 / -0.07 | 1.18 / -0.08 | 1.07 / -0.13 | 1.06 / -0.14 | 1.06 / -0.14 | 0.87 / -0.23 | 0.87 / -0.24 | 0.87 / -0.24 |
| second follower sinks | on | 0.70 / -0.54 | 0.88 / -0.35 | 1.07 / -0.17 | 0.81 / -0.37 | 1.00 / -0.17 | 1.19 / 0.02 | 0.99 / -0.10 | 1.18 / 0.10 | 1.38 / 0.30 |

Corner slow, greatest Vce / least Vcb in V:

| Level | Device | -40 C, 3.8 V | -40 C, 4.2 V | 27 C, 3.8 V | 27 C, 4.2 V | 125 C, 3.8 V | 125 C, 4.2 V |
|---|---|---|---|---|---|---|---|
| data and hold pairs | on | 0.75 / -0.29 | 0.71 / -0.30 | 0.66 / -0.29 | 0.64 / -0.30 | 0.55 / -0.29 | 0.55 / -0.31 |
| data and hold pairs | off | 1.04 / -0.29 | 1.01 / -0.30 | 0.96 / -0.29 | 0.94 / -0.31 | 0.85 / -0.30 | 0.84 / -0.31 |
| clock pair | on | 1.16 / 0.14 | 1.14 / 0.14 | 1.02 / 0.08 | 1.01 / 0.07 | 0.82 / -0.02 | 0.82 / -0.03 |
| clock pair | off | 1.46 / 0.72 | 1.44 / 0.73 | 1.32 / 0.66 | 1.31 / 0.66 | 1.12 / 0.57 | 1.12 / 0.57 |
| tail | on | 0.52 / -0.49 | 0.90 / -0.11 | 0.71 / -0.23 | 1.09 / 0.16 | 0.98 / 0.14 | 1.37 / 0.54 |
| first clock followers | on | 1.27 / 0.00 | 1.27 / 0.00 | 1.20 / 0.00 | 1.21 / 0.00 | 1.11 / 0.00 | 1.11 / 0.00 |
| first follower sinks | on | 0.82 / -0.43 | 1.16 / -0.09 | 0.88 / -0.31 | 1.24 / 0.05 | 0.97 / -0.13 | 1.34 / 0.25 |
| second clock followers | on | 1.20 / -0.08 | 1.17 / -0.10 | 1.07 / -0.15 | 1.05 / -0.16 | 0.87 / -0.25 | 0.86 / -0.26 |
| second follower sinks | on | 0.64 / -0.62 | 1.00 / -0.25 | 0.76 / -0.43 | 1.13 / -0.05 | 0.94 / -0.16 | 1.32 / 0.23 |

| State | Inputs and stored value |
|---|---|
| track1 | CLK high, D high, Q preset low and driven high |
| track0 | CLK high, D low, Q preset high and driven low |
| hold1d1 | CLK low, D high, Q held high |
| hold1d0 | CLK low, D low, Q held high |
| hold0d1 | CLK low, D high, Q held low |
| hold0d0 | CLK low, D low, Q held low |

Devices carrying under 10 uA count as off. Made by `python -m ithaca headroom ecl_latch_ef` from the ecl_latch_ef_dc runs in build/signoff/ecl, which `signoff run signoff/ecl.toml` makes on the extracted netlist.
<!-- end of headroom table -->

## Mirror symmetry

The latch is two mirrored halves, so each device has a twin that must sit at the same operating point once the inputs are mirrored. Two operations map the schematic onto itself. Data inversion swaps D with DN and Q with QN at the same clock. Clock inversion swaps CLK with CLKN, which turns a track state into the hold state with the same D and Q, and maps each clock follower and sink onto its CLKN twin. Clock inversion would also swap the data pair with the hold pair, whose bases sit on different nets, so the clock pair and the tail are compared with themselves under data inversion only.

| Mirror | Mirrored states | Twins |
|---|---|---|
| data inversion | track1 and track0, hold1d1 and hold0d0, hold1d0 and hold0d1 | XQD1 and XQD2, XQH1 and XQH2, and each of XQC1, XQC2, XQT and the eight followers and sinks with itself |
| clock inversion | track1 and hold1d1, track0 and hold0d0 | XQF1 and XQF1N, XQS1 and XQS1N, XQF2 and XQF2N, XQS2 and XQS2N |

After each run of the DC bench, signoff runs `python3 -m ithaca.mirror ecl_latch_ef` on its log. It takes Vbe (Vce - Vcb), Vce and Ic of every device in every state, compares each with its twin in the mirrored state, and prints the largest difference of each kind (twin_vbe_mv, twin_vce_mv and twin_ic_ua). A pair further apart than its limit stops the run with an error line that names the device, its twin, both states, the mirror and the quantity, and the run then gives no figures. A device with no twin, a state with no mirrored state, and a missing or unreadable figure stop it as well.

We need this check because the Vce row judges only the cell's worst device. A follower collector rsil (XRF2CNA) drawn 27% short in both views passed every row, because the greatest Vce is the off clock device's, and the table below gives what it moves.

| Quantity | Largest difference, typ | Largest difference, slow | Limit |
|---|---|---|---|
| Vbe (mV) | 0.010 | 0.0085 | 0.5 |
| Vce (mV) | 0.018 | 0.019 | 2 |
| Ic (uA) | 0.03 | 0.03 | 2 |

The differences are the largest over every pair and every point of the DC rows (-40, 27 and 125 C at 3.8 and 4.2 V and at the corner's own supply), on the extracted cells with VB from an extracted bias_tail. They come from `signoff sim signoff/ecl.toml ecl_latch_noef_dc ecl_latch_ef_dc ecl_xor2_dc --corner typ -j 2 --out build/signoff/mirror_typ` and the same with `--corner slow` and `--out build/signoff/mirror_slow`, on commit 24155f9, where each run folder's post.log holds the three figures. The largest Vce and Ic differences are between XQF2 in track0 and XQF2N in hold0d0 at -40 C and 3.8 V.

At DC the extracted halves are the same circuit, because extraction adds only wiring capacitance to the drawn devices. What is left is the rounding of the printed figures to six digits (10 uV at 1 V) and the step control of the 1 ns transient on which the bench reads each state. The limits sit about 50 to 100 times above the largest difference, so a cell redrawn with the same symmetry keeps well clear of them. They also sit well under what a drawn asymmetry moves. Each change below was made to the schematic and run through the DC bench and the check of commit 24155f9 at typ, 27 C and 4.0 V, as the cases of `test_short_follower_collector_rsil_stops_the_ef_bench` and `test_drawn_asymmetry_stops_the_dc_bench` run them, and each stopped the bench.

| Change | Quantity and largest difference | Device and twin |
|---|---|---|
| XRF2CNA 27% short (15.75 um) | Vce 52.0 mV | XQF2N in hold1d1, XQF2 in track1 |
| XRS2ENA 10% short (12.60 um) | Ic 49.3 uA | XQS2N in hold1d1, XQS2 in track1 |
| XRL2A 5% long (15.53 um) | Vce 6.7 mV | XQD2 in hold0d0, XQD1 in hold1d1 |

Vbe follows Ic as Vt ln(Ic1 / Ic2), so the 0.5 mV limit stands for a 2% current step in devices at the same Vce. The Ic limit of 2 uA is about 0.1% to 0.2% of an on device's current. The Vce limit of 2 mV is under a third of what XRL2A drawn 5% long moves.

The limits are set for runs without mismatch, as the DC rows are. A sampled run gives each device its own mismatch, which the check reads as asymmetry.

## Convergence

The forced operating point of hold0d1 at slow, 125 C and 4.2 V met a singular matrix with the 1 Tohm node shunt of every simulation, in an internal node of a data device. The DC bench therefore shunts every node with 100 Gohm (40 pA at 4 V). Where both shunts converged, the figures agreed to every printed digit. Every point of the rows converges with it.

At 125 C every forced operating point goes through gmin stepping, because the self-heating of the kit's npn13G2 sends ngspice's first Newton solve to NaN there. One npn13G2 with fixed terminal voltages at 125 C already does it, and does not with selft = 0 (`test_self_heating_sends_the_first_newton_solve_to_nan_at_125c`). Whether the gmin stepping that followed converged then hung on details of the netlist that move nothing at DC. With either Miller fault of bias_tail planted (XQM1 drawn with Nx = 4, or with its collector and base swapped, the faults miller_nx4 and miller_collector_base), VB stayed where it was, yet the bench stopped at typ, 125 C and 3.8 V with `Transient op failed, timestep too small`, in the second pass of hold1d1 with the first fault and of track0 with the second. The run's log shows dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point failing in turn. The first fault's operating point, run alone with ngspice's debug output, showed the first Newton solve ending in NaN, dynamic gmin stepping failing at its first step and true gmin stepping stalling near 1.6e-8 S. On the schematics both faults converged at that point, so the failure shows only on the extracted netlists. The DC bench therefore skips the first Newton solve (ngspice's noopiter option) and starts at gmin stepping.

The bench was run by `signoff sim signoff/ecl.toml ecl_latch_ef_dc --corner typ` and `--corner slow` on the extracted netlists, at every point of its rows (-40, 27 and 125 C at 3.8, 4.0 and 4.2 V for typ, and at 3.8 and 4.2 V for slow), without a fault and with each fault planted in a copy. The runs before the change were on commit a5eaebb and those after it on commit e1a74e4.

| Netlist | Before, typ | Before, slow | After, typ | After, slow |
|---|---|---|---|---|
| unchanged | 9 of 9 | 9 of 9 | 9 of 9 | 9 of 9 |
| miller_nx4 | 8 of 9, no operating point at 125 C and 3.8 V | 9 of 9 | 9 of 9 | 9 of 9 |
| miller_collector_base | 8 of 9, no operating point at 125 C and 3.8 V | 9 of 9 | 9 of 9 | 9 of 9 |

On the unchanged design the 3,393 figures of each corner agreed before and after the change to the last printed digit or two. Voltages moved by 10 uV at most, and currents of 1 nA or more by 3e-5 of their value at most (10 nA on a 1.51 mA sink current). The currents of off devices under 1 nA, near ngspice's current tolerance of 1 pA, moved by up to 0.3 pA. The unit tests that break the latch still stop the bench with its error line. The DC benches of ecl_latch_noef and ecl_xor2 take VB from the same bias_tail and still make the first Newton solve. Run the same way on commit e1a74e4 with each fault planted, they converged and held every state at every point of both corners.

The move to the 1.92 um site (commit 11c23eb, 64 sites) changed only the extracted latch's wiring capacitance and net names, and with them the order of ngspice's matrix. On that commit the bench stopped at typ, 27 C and 4.0 V in track1 and at typ, 125 C and 3.8 V in hold0d0, both with `Transient op failed, timestep too small`, and the same two decks without noopiter converged and held every state. At 27 C the first Newton solve converges, and dynamic gmin stepping from the bare .ic levels met the self-heating NaN that it avoids. The bench therefore skips the first Newton solve only above 110 C. At 110 C and below it is made again as before commit e1a74e4, which covers the grid points up to 110 C that converged that way on commit e535bcf.

With the feed ties of commit 8dc13c7 and this bench (commit 18f9ace), `signoff sim signoff/ecl.toml ecl_latch_ef_dc --corner typ` and `--corner slow` converged at 9 of 9 points of each corner, and the mirror check gave the largest differences of the Mirror symmetry table. Against the points that converged on 11c23eb, voltages moved by 10 uV at most, currents of 1 nA or more by 3e-5 of their value at most, and off currents under 1 nA by 0.3 pA at most, so no row moved. With each Miller fault of bias_tail planted in a copy of that commit, the typ corner converged at 9 of 9 points as well. The slow corner was not run with the faults.

Off the rows' points the forced operating point is still fragile. The DC bench was run on the extracted latch over a grid of 120 points at both corners, -40 to 125 C in 15 C steps by 3.8 to 4.2 V in 0.1 V steps, by `signoff sim signoff/ecl.toml ecl_latch_ef_dc --out /tmp/grid_final --corner typ,slow --at temp=-40,-25,-10,5,20,35,50,65,80,95,110,125 --at vdd=3.8,3.9,4.0,4.1,4.2 --samples 0 -j 7` on commit e535bcf, before the bench skipped the first Newton solve, and it has not been run again since. At 118 points every state converged and held, and the greatest Vce and least base current stayed within the measured table. At slow and 4.2 V, the operating points of track1 at 50 C and hold0d0 at 80 C ended in a singular matrix, and the bench stopped with an error there. A retry inside the deck from levels 5 mV lower converged at both, but signoff takes the first failure's error line as a failed run, so the deck does not retry.

## Limits of use

- The data pins take level S only. A level T signal on D would put the data pair's collectors below its bases by up to 1.1 V.
- Each follower's current is sized for the load inside the cell. The CLK pins load the driver with the first followers' bases only.
