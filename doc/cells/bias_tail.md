# bias_tail

bias_tail holds the VB rail of a row segment. Every tail of the library is an npn13G2 (Nx = 1) with its base on VB and an rsil emitter resistor, so its current is V_RE / RE with V_RE = VB - Vbe, and a cell's swing is RL / RE times V_RE. bias_tail keeps V_RE near 0.25 V over -40 to 125 C and 3.8 to 4.2 V, which holds every swing near 0.30 V while the tail current follows 1/rsil (2.0 mA at typ and 27 C, about 2.5 mA at -40 C and 1.4 mA at the slow corner and 125 C).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VB | output | bias rail, Metal3 across the cell at y = 15.12 um, joined by abutment |
| VCC | supply | 4.0 V nominal, 3.8 to 4.2 V |
| VEE | ground | 0 V, substrate |

The cell has no logic. Its rows on the DC and start-up benches stand in for the logic and arcs checks.

## Circuit

The core is a Widlar bandgap whose gain device is the replica of a tail. XQ1 runs at about 0.28 mA and XQ2, eight times its size, at about 0.45 mA, so their Vbe differ by about 50 mV, which stands across R3 as V(e2). The replica XQ3 is an Nx = 1 device at the tail's current density (1.9 mA at typ and 27 C), and its Vbe is the base voltage n2. RBE across XQ3's base and emitter makes the core a Vbe multiplier, and the follower XQB closes the loop onto VB. When VB rises, n2 rises with it, XQ3 takes more of its feed, c3 falls and XQB pulls VB back. At balance

    VB = Vbe3 + V_RE,    V_RE = (R2 / RBE) VBG - (R2 / RV) (VCC - Vbe3),    VBG = Vbe3 + (RBE / R3) V(e2)

VBG is the bandgap voltage, a Vbe plus a scaled difference of two Vbe values at unequal density, and R2 / RBE is the rsil fraction that takes V_RE off it. Because VB is V_RE above the Vbe of a device at the tail's density, every tail on the rail carries V_RE / RE. A difference of Vbe values alone would be proportional to absolute temperature and move every swing by a factor of 1.7 over the range.

XQ3 is fed from VCC through RF, so its current moves by about 20% over the supply range, and its Vbe moves with it by about 39 ohm times the change (13 ohm of kT/qI and about 25 ohm of series resistance). That alone moved V_RE by 8% from 3.8 to 4.2 V. RV from VCC into n2 cancels it, and the second term of V_RE is that correction. Its share is large (about 0.21 V against 0.45 V for the bandgap term at typ and 27 C), so R2 and RV must stay in ratio. Both are rsil, so they do over temperature and corner.

XQM1 to XQM4 are four npn13G2 (Nx = 10) used as junction capacitors from n2 to XQ3's collector, about 160 fF in all. Their Miller effect gives the loop a dominant pole, and without them the rail rang at 7 to 12 GHz (see Stability below).

| Device | Value | Nets (C B E or ends) |
|---|---|---|
| XQ1 | npn13G2, Nx = 1, diode | n1 n1 VEE |
| XQ2 | npn13G2, Nx = 8 | n2 n1 e2 |
| XQ3 | npn13G2, Nx = 1, the replica | k3 n2 VEE |
| XQB | npn13G2, Nx = 1, the follower | kb c3 VB |
| XQM1 to XQM4 | npn13G2, Nx = 10, junction capacitors | k3 n2 k3 |
| R1 | rsil, w = 0.5 um, 4 x 21.33 um | VB to n1 |
| R2 | rsil, w = 1 um, 2 x 21.83 um | VB to n2 |
| R3 | rsil, w = 1 um, 14.53 um | e2 to VEE |
| RBE | rsil, w = 1 um, 7 x 17.78 um | n2 to VEE |
| RV | rsil, w = 0.5 um, 15 x 21.66 um | VCC to n2 |
| RF | rsil, w = 1.5 um, 10 x 21.0 um | VCC to c3 |
| RC3 | rsil, w = 1.5 um, 5 x 21.26 um | c3 to k3 |
| RCB | rsil, w = 1 um, 11 x 21.08 um | VCC to kb |

RC3 and RCB are the collector resistors of the replica and the follower. They take the spare voltage, so both stay under 1.45 V of Vce over the whole range. XQ1 sits at one Vbe and XQ2's collector is held at XQ3's Vbe, so both stay between 0.7 and 0.95 V of Vce at every supply and need no collector resistor. The capacitor devices have collector and emitter on one net and carry no current.

Start-up needs no extra path. RF drives XQB from the first volt of VCC, and RBE holds n2 under a Vbe until the core conducts, so there is no stable state without current. The start-up bench ramps VCC from 0 V and finds the DC current at -40, 27 and 125 C, and a reference whose RF is cut stops both benches with an error (tests in tests/test_bias_tail.py).

The kit rates rsil at 2 mA per um of width (the Imax of its rsil PCell). The replica's feed and collector resistors carry up to 2.5 mA at -40 C and 4.2 V and are drawn 1.5 um wide, and the follower's collector resistor carries up to 1.5 mA at 1 um. The other resistors stay under 1.8 mA per um.

## Hand calculation

At typ, 27 C and 4.0 V, with the drawn resistances from the rsil sheet (7.0 ohm/sq and 4.5 ohm um at each end, as the kit's PCell sizes it) and the device table of the architecture (Vbe of an Nx = 1 npn13G2 is 0.86 V at 0.7 mA and 0.93 V at 2.2 mA):

| Quantity | Hand | Simulated |
|---|---|---|
| R2, RBE, R3, RV (ohm) | 323.6, 934.2, 110.7, 4819 | |
| Vbe3 at 1.9 mA (V) | 0.926 | 0.917 |
| V(e2), the difference of Vbe (mV) | 43.4 | 49.5 |
| Bandgap voltage VBG (V) | 1.293 | 1.334 |
| V_RE = VB - Vbe3 (V) | 0.241 | 0.252 |
| V_RE across the unit tail's RE (V) | | 0.249 |

The hand column solves the equations of the circuit section with ideal exponential devices: XQ1's current from (VB - Vbe1) / R1 (0.27 mA), then V(e2) = I2 R3 = VT ln(8 I1 / I2), then VBG and V_RE, repeated until VB settles. The simulated column is the DC bench on the schematic as tests/test_bias_tail.py runs it, at commit 7694cdc, with VBG taken as V(n2) + (RBE / R3) V(e2) at the drawn ratio. The hand V(e2) is low by 6 mV because it leaves out the ohmic part of XQ1's Vbe (0.28 mA through about 25 ohm), and that carries into VBG and V_RE. The tests `test_bandgap_voltage_against_the_hand_calculation` and `test_v_re_against_the_hand_calculation` hold the two columns within 5% and 8%. The DC figures of the extracted cell are the same to every printed digit, because the extraction adds only capacitance.

## Measured

The figures below come from `signoff run signoff/ecl.toml` on commit 7694cdc, on the extracted cell (Magic's wiring capacitance, 354.6 fF in all). Its report is build/signoff/ecl/report.json, with the run values in build/signoff/ecl/spec/values.csv and each run's log under build/signoff/ecl/spec/bias_tail_dc and bias_tail_start. The unit tail is the ecl_latch_noef tail (npn13G2 with its 16.8 um emitter rsil and its 56 um collector rsil up to VCC - 1.8 V, where the clock pair's emitters sit).

| Figure | typ | slow | Limit |
|---|---|---|---|
| Unit tail at -40, 27, 125 C and 3.8 V (mA) | 2.46, 1.98, 1.52 | 2.22, 1.78, 1.37 | 1.3 to 2.7 |
| Unit tail at -40, 27, 125 C and 4.2 V (mA) | 2.55, 2.02, 1.54 | 2.30, 1.82, 1.39 | 1.3 to 2.7 |
| Unit tail at 27 C, 3.8 and 4.2 V (mA) | 1.98, 2.02 | | 1.9 to 2.1 at typ |
| Unit tail after VCC ramps from 0 V, -40, 27, 125 C (mA) | 2.51, 2.00, 1.54 | 2.22, 1.78, 1.37 | 1.3 to 2.7 |
| Settling time of that ramp, -40, 27, 125 C (ns) | 116, 120, 124 | 105, 102, 116 | |
| V_RE across the unit tail's RE, over the six points (V) | 0.243 to 0.252 | 0.248 to 0.257 | |
| VB at the corner (V) | 1.169 | 1.093 | |
| Swing loss with 16 unit tails (%) | 0.13 | 0.32 | 5 at most |
| Greatest Vce of the cell's devices (V) | 1.39 | 1.42 | 1.6 at most |
| Least base current of the cell's devices (uA) | 0.25 | 0.40 | 0 at least |
| Supply current at the corner (mA) | 3.64 | 2.45 | |
| Supply current, greatest over the six points (mA) | 4.71 | 4.18 | |
| Area (um2) | 2903 | | |

The cell is 50 sites wide (96 by 30.24 um), and its area is the `figures:` line of `signoff run signoff/ecl.toml --only drc,lvs,abutment,pex,lef,original` at commit bedd036.

The six points are -40, 27 and 125 C at 3.8 and 4.2 V, and the supply current is the cell's own, from VCC, less the unit tail. The start-up ramp takes VCC from 0 V to the corner's supply in 100 ns, and the settling time is when the tail current enters the 0.2% band of its final value for good. The measurement stops with an error, and prints no current, when the tail is still outside that band in the last 300 ns of the 1 us run or settles under 0.5 mA.

### Drive

One bias_tail drives 16 unit tails. The DC bench hangs 16 unit tails on a second bias_tail and compares their currents with that of the single tail, and the swing loss is the largest relative change. The loss is small because XQB is inside the loop. The limit is XQB's headroom: its base current grows with the load, and at slow, -40 C and 3.8 V its Vce falls from 0.56 V with one tail to 0.46 V with 16. The review of bias_tail found the loss under 1% up to 32 tails on the schematic, where XQB is close to saturation at that corner. A follower sink or a second tail of a drive variant counts as one unit tail for each 2 mA of tail current. The bench places the tails straight on VB, with no rail resistance between them, because each draws only 2.5 to 4.6 uA of base current.

### Headroom

Vce / Vcb / Ib (V, V, uA) of each device at the four extremes, from the logs of the same run. XQB is shown with one unit tail and with 16. XQM1 to XQM4 have collector and emitter on one net, so their Vce is 0.

| Corner, point | XQ1 | XQ2 | XQ3 | XQB | XQB, 16 tails |
|---|---|---|---|---|---|
| typ, -40 C, 3.8 V | 0.89 / 0.00 / 0.25 | 0.92 / 0.08 / 0.34 | 1.36 / 0.40 / 2.44 | 0.66 / -0.29 / 1.32 | 0.60 / -0.35 / 1.37 |
| typ, -40 C, 4.2 V | 0.89 / 0.00 / 0.25 | 0.94 / 0.10 / 0.34 | 1.15 / 0.17 / 3.38 | 1.15 / 0.21 / 1.32 | 1.08 / 0.13 / 1.38 |
| typ, 125 C, 3.8 V | 0.72 / 0.00 / 0.48 | 0.77 / 0.10 / 0.85 | 0.88 / 0.06 / 4.50 | 0.89 / 0.10 / 2.17 | 0.73 / -0.06 / 2.40 |
| typ, 125 C, 4.2 V | 0.72 / 0.00 / 0.47 | 0.78 / 0.12 / 0.85 | 0.67 / -0.17 / 5.79 | 1.39 / 0.61 / 1.99 | 1.23 / 0.44 / 2.30 |
| slow, -40 C, 3.8 V | 0.89 / 0.00 / 0.40 | 0.93 / 0.08 / 0.56 | 1.41 / 0.44 / 3.46 | 0.56 / -0.40 / 2.05 | 0.46 / -0.51 / 2.17 |
| slow, -40 C, 4.2 V | 0.89 / 0.00 / 0.41 | 0.95 / 0.10 / 0.56 | 1.21 / 0.21 / 4.79 | 1.04 / 0.08 / 2.07 | 0.92 / -0.04 / 2.22 |
| slow, 125 C, 3.8 V | 0.73 / 0.00 / 0.76 | 0.77 / 0.10 / 1.36 | 0.93 / 0.09 / 6.64 | 0.81 / 0.01 / 3.45 | 0.54 / -0.27 / 4.03 |
| slow, 125 C, 4.2 V | 0.73 / 0.00 / 0.76 | 0.79 / 0.12 / 1.36 | 0.72 / -0.14 / 8.54 | 1.31 / 0.51 / 3.28 | 1.02 / 0.22 / 3.93 |

The DC bench stops with an error unless every device of both cells carries 10 uA or more and each replica carries 0.5 mA or more. A reference held in a wrong state by the follower's avalanche current, which a cut RF gives, has every device on but the replica near 10 uA, and the second check catches it (`test_reference_with_no_start_up_path_stops_the_dc_bench`).

## Stability

The loop is broken at XQB's base. A 1 kH inductor closes it at DC and a 1 kF capacitor injects the ac drive, with one unit tail and a capacitor on VB. The signoff bench bias_tail_loop does this on the netlist of `signoff extract`: `python3 -m ithaca.loop` inserts the break into that netlist and runs benches/bias_tail_loop.sp at each corner and temperature, with 0.1, 1 and 3 pF on VB. It prints the least margin of the three rails as `margin_deg` and the unity-gain frequency at 1 pF as `ugf_ghz`, and it stops with an error when the gain never crosses unity, starts under unity or with the wrong sign, or when a loop file is missing or garbled. The figures below come from `signoff sim signoff/ecl.toml bias_tail_loop` at commit 9b9c43e.

| Corner, temperature | 0.1 pF | 1 pF | 3 pF |
|---|---|---|---|
| typ, -40 C | 1.16 GHz, 85.4 deg | 1.10 GHz, 71.0 deg | 0.92 GHz, 53.6 deg |
| typ, 27 C | 0.94 GHz, 85.1 deg | 0.90 GHz, 71.0 deg | 0.75 GHz, 53.4 deg |
| typ, 125 C | 0.69 GHz, 85.6 deg | 0.66 GHz, 71.9 deg | 0.55 GHz, 54.2 deg |
| slow, -40 C | 0.89 GHz, 86.7 deg | 0.86 GHz, 73.5 deg | 0.72 GHz, 56.6 deg |
| slow, 27 C | 0.74 GHz, 86.2 deg | 0.71 GHz, 73.4 deg | 0.60 GHz, 56.3 deg |
| slow, 125 C | 0.55 GHz, 86.5 deg | 0.53 GHz, 74.1 deg | 0.45 GHz, 57.0 deg |

The specification asks for 45 degrees with every rail at both corners, and for 0.855 to 0.945 GHz at 1 pF at typ and 27 C. The unity-gain frequency follows the tail devices' fT, which falls with temperature and at the slow corner, while the margin hardly moves. The 1 pF figure at typ and 27 C is also read by the probe benches/probes/bias_tail_loop.py, a second deck with its own break, and the test `test_loop_bench_against_the_probe_at_1_pf` holds the two within 1 degree on the schematic. The probe gave 0.49 GHz and 37.9 degrees with 10 pF on the netlist extracted at commit 7694cdc. Note that the schematic, with no wiring capacitance, reads 0.98 GHz at 1 pF, above the typ row, so the row is met only by the extracted cell.

Two drawn faults that leave the DC point as it is are kept as signoff faults, each planted in both the macro and the schematic so that drc and lvs pass. With XQM1 at Nx = 4 (`miller_nx4`) the typ row read 0.991 GHz, and with XQM1's collector and base swapped (`miller_collector_base`) it read 1.005 GHz, in `signoff run signoff/ecl.toml --only faults` on the tree of commit 2cb8f16. The least margin stayed at 50.9 and 50.7 degrees (3 pF, typ, 27 C, from `signoff sim signoff/ecl.toml bias_tail_loop` on a copy of commit 0adff73 with each patch), so only the unity-gain row catches them.

The loop gain at low frequency is about 24 dB. By estimate a rail of 16 unit tails and its Metal3 has about 0.6 pF (some 35 fF of base capacitance a tail), where the margin is over 60 degrees. A segment with more than 3 pF on VB (a decoupling capacitor, for example) brings the margin under 50 degrees and must be simulated. The tests `test_loop_has_45_degrees_of_margin` (0.1, 1 and 3 pF) and `test_loop_without_the_miller_capacitance_rings` (under 20 degrees without XQM1 to XQM4) run the probe on the schematic.

After the VEE feed tie was added (see Supply feeds), `signoff sim signoff/ecl.toml bias_tail_loop` at commit 2fff1c6 gave the figures of the table above to the printed digit, 0.898 GHz and 71.0 degrees at 1 pF and a least margin of 53.4 degrees at typ and 27 C.

## Supply feeds

The rails join Metal1 to Metal3 only at their ties. The kit rates Metal1 at 1 mA per um of width and a Via1 cut at 0.4 mA (SG13G2 Process Specification, section 2.15), so the 2 um Metal1 rail can carry 2 mA. We therefore bring every feed of more than about 1 mA up to Metal3 before it reaches the rail. The three VCC feeds and the two emitters on VEE come down to their rail on Metal3 through their own Via1 and Via2 stacks, and their Metal1 is only the head or emitter pad under those cuts. RBE and R3 end on one Metal1 pad on the VEE rail, and a feed tie (a 1.6 um Metal2 pad with 16 Via1 and 16 Via2 cuts, good for 6.4 mA) is placed under it at the site boundary x = 11.52 um. Apart from the substrate ring, which carries no current, nothing else touches the Metal1 rails, so they carry no feed current between two ties.

| Feed | Rail, x (um) | Greatest current (mA) | Path to Metal3 | Metal1 between feed and tie |
|---|---|---|---|---|
| RF, head of XRFA | VCC, 46.89 to 48.24 | 2.48 (typ, -40 C, 4.2 V) | 3 x 3 Via1 and Via2 on the head, Metal3 1.35 um wide | none |
| RCB, head of XRCBA | VCC, 13.54 to 14.34 | 1.47 (typ, -40 C, 3.8 V, 16 tails) | 2 x 2 Via1 and Via2 on the head, Metal3 0.8 um wide | none |
| RV, head of XRVA | VCC, 49.32 to 50.02 | 0.87 (typ, -40 C, 4.2 V) | 2 x 2 Via1 and Via2 on the head, Metal3 0.7 um wide | none |
| RBE and R3, feet of XRBEG and XR3 | VEE, 11.12 to 13.26 | 1.86, of which R3 0.51 (typ, -40 C, 4.2 V) | feed tie at 11.52 | R3's 0.51 mA over at most 1.1 um of pad and rail, 2.0 um wide (2.0 mA) |
| XQ3 emitter | VEE, 68.49 to 70.34 | 2.49 (typ, -40 C, 4.2 V) | 4 x 3 Via2 on the emitter, Metal3 1.85 um wide | none |
| XQ1 emitter | VEE, 57.41 to 58.21 | 0.36 (typ, -40 C, 4.2 V) | 2 Via2 on the emitter, Metal3 0.8 um wide | none |

The currents are the greatest of the feed figures (`feed_*_ma`, with one unit tail and with 16) that the DC bench prints at the six points, from `signoff sim signoff/ecl.toml bias_tail_dc --corner typ` and `--corner slow` on the extracted cell at commit 2fff1c6. Every feed peaks at typ and -40 C. Only the follower's feed grows with the load, from 1.42 to 1.47 mA, because it carries the base current of every tail. Its four cuts of each via are rated 1.6 mA, so a heavier load than 16 tails needs a larger stack on RCB's head. RBE has no device of its own to read, so the bench takes its return as the cell's supply current less the other returns and the base current of its tails. The test `test_supply_feeds_against_the_node_voltages` holds that figure within 5% of V(n2) over the drawn RBE.

The RBE and R3 pad lies over three of the tie's four columns of cuts, and RBE's foot stands straight over them. Only R3's current runs sideways on Metal1, from its foot to the nearest column, and the pad carries the whole 1.86 mA down onto the cuts across its 2.14 um width. The Metal1 rail towards the cell's end tie is in parallel with the feed tie, so even if the whole 1.86 mA took that path, it would stay within the rail's 2 mA.

## Limits of use

bias_tail is specified from 3.8 to 4.2 V. Below about 3.4 V XQB saturates against RCB and the loop opens. While it is open, XQ3 can stand above 1.6 V of Vce, the headroom limit of the library, from 1.6 V of VCC up to about 3.4 V. The review of bias_tail found that between 2.0 and 3.15 V XQ3 carries up to 1 mA at 2.1 to 2.2 V of Vce with its base current reversed. The supply must therefore ramp through the whole range from 1.6 to 3.4 V and never dwell in it. A fast step of VCC couples onto VB through RV and RF faster than the loop can answer. A 0.2 V step in 20 ps at typ and 27 C moved VB by up to 55 mV with 0.1 pF on the rail, 47 mV with 1 pF and 34 mV with 3 pF. A 50 uA step of load moved VB by 3.3 mV at most. Both come from benches/probes/bias_tail_step.sp on the schematic of commit 7694cdc. VCC must therefore be decoupled at the segment, and the cells' own supply current, which ECL keeps constant, makes no such step. The swing of a cell follows its own tail's Vce by about 1 mV of V_RE for 0.1 V, through the tail's heating, so the unit tail of the benches sits where the latch's tail sits.
