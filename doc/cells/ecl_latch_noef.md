# ecl_latch_noef

A series-gated ECL D latch, transparent while CLK is high. It is the latch of the Toronto static divider without clock followers (Laskin et al., "Low-Power, Low-Phase Noise SiGe HBT Static Frequency Divider Topologies up to 100 GHz", section I.B), ported to the npn13G2. The data pair steers the tail current while the clock is high, and the cross-coupled hold pair keeps the state while it is low.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| D, DN | input | T | data, differential |
| CLK, CLKN | input | M | clock, transparent while CLK is high |
| Q, QN | output | T | data out, differential |
| VB | input | bias | tail bias rail, driven by bias_tail |
| VCC | supply | | 4.0 V nominal |
| VEE | ground | | 0 V, substrate |

Level T swings from VCC to VCC - 0.30 V, and level M sits one Vbe lower, as an ecl_ef_buf gives it.

## Circuit

| Device | Value | Nets (C B E or ends) |
|---|---|---|
| XRL1, XRL2 | rsil, w = 1 um, l = 20.2 um (150 ohm) | VCC to Q, VCC to QN |
| XQD1, XQD2 | npn13G2, Nx = 1 | data pair, QN/Q D/DN ED |
| XQH1, XQH2 | npn13G2, Nx = 1 | hold pair, QN/Q Q/QN EH |
| XQC1, XQC2 | npn13G2, Nx = 1 | clock pair, ED/EH CLK/CLKN CT |
| XRC1, XRC2, XRC3 | rsil, w = 1 um, l = 18.6, 25.6 and 11.8 um in series (411 ohm) | CT to TC |
| XQT | npn13G2, Nx = 1 | tail, TC VB TE |
| XRE | rsil, w = 1 um, l = 16.8 um (124 ohm) | TE to VEE |

The resistances are those of the kit's rsil model at 2 mA, typ and 27 C, from benches/probes/rsil_values.sp (RL 148 ohm, XRC 411 ohm and XRE 124 ohm on commit 11c1b19). They grow by a factor of 1.31 at 125 C and shrink by 0.79 at -40 C.

The tail current is V_RE / RE, where V_RE = VB - Vbe is held at 0.25 V by the bias. The swing is RL / RE times V_RE, so it holds at 0.30 V over process and temperature while the tail current follows 1/rsil (2.0 mA at typ and 27 C). The tail collector rsil (XRC1 to XRC3, drawn in three pieces because 56 um does not fit the cell's height) drops about 0.8 V, which would otherwise stand across the tail and take it over BVCEO at 4.2 V and 125 C.

The SG13G2 Process Specification (section 2.7) gives rsil no current rating of its own and says that it is limited by the contacts, while the kit's rsil PCell gives an Imax of 2 mA per um of width. Every rsil here is 1 um wide with one contact bar at each end. XRE carries the most, the tail current plus the tail's base current: 2.53 mA at typ, -40 C and 4.2 V, and 2.29 mA at slow, -40 C and 4.2 V (the supply grid below). The loads and XRC carry a little less. The tail path, and the load that carries the current, are at about 2 mA at typ and 27 C and over the PCell's Imax below that, by up to 27% at typ and -40 C. bias_tail is drawn to that rating, and this latch is not yet.

## Supply feeds

The latch has three supply feeds, and each carries the tail current at its greatest. XRE returns it to VEE, and the loads XRL1 and XRL2 take it from VCC while their side is low. That is more than 1 mA, so no feed runs along a Metal1 rail, which is 2 um wide and rated for 2 mA in all (1 mA per um of Metal1 and 0.4 mA a Via1 cut, SG13G2 Process Specification, section 2.15).

XRE's foot comes straight down to the VEE rail on a Metal1 strip 2.62 um wide, which takes in the ring's Metal1 and stops 0.2 um short of XRC1's foot. The strip lands on a feed tie at x = 1.92 um, whose 16 Via1 and 16 Via2 cuts take the current up to Metal3. The cell's end tie at x = 0 lies partly under the same strip and takes a share. Each load gets VCC on Metal3, down a strap 1.52 um wide from the rail to a block of 2 by 4 Via1 and Via2 cuts on its top. On the top, Metal1 only joins the block to the rsil's contact bar. Two of the four columns of cuts stand beside the bar, one on each side, so at most a quarter of the load current flows sideways through the 0.7 um of Metal1 on either side. The two blocks are mirror images about the centre line at x = 12.48 um.

| Feed | Rail | x (um) | Greatest current, typ / slow (mA) | Path to Metal3 | Metal1 between feed and tie |
|---|---|---|---|---|---|
| XRE foot (TE to VEE) | VEE | 0.14 to 2.76 | 2.53 / 2.29 | feed tie at x = 1.92 um, 16 cuts of each via (6.4 mA) | 2.53 mA across 2.62 um, 0.97 mA/um |
| XRL2 top (VCC to QN) | VCC | 4.12 to 5.64 | 2.52 / 2.27 | Metal3 strap 1.52 um wide (3.0 mA), 8 cuts of each via (3.2 mA) | 0.63 mA across 0.7 um, 0.90 mA/um |
| XRL1 top (VCC to Q) | VCC | 19.32 to 20.84 | 2.52 / 2.27 | Metal3 strap 1.52 um wide (3.0 mA), 8 cuts of each via (3.2 mA) | 0.63 mA across 0.7 um, 0.90 mA/um |

Metal3 is rated at 2 mA per um. Every greatest current is at -40 C and 4.2 V. For XRE it is the emitter current of XQT, and for a load it is the sum of the collector and base currents on its output, the largest over the six states of the DC bench. They come from `signoff sim signoff/ecl.toml ecl_latch_noef_dc --corner typ --out build/feeds_typ` and the same with `--corner slow` and `--out build/feeds_slow`, on the extracted cell at commit 88af8fa, at -40, 27 and 125 C and at 3.8 V, 4.2 V and the corner's own supply. tests/test_latch_noef.py builds the cell and checks the strip, the tie, the straps and the cuts against these currents.

## Measured

The figures below come from `signoff run signoff/ecl.toml` on commit 7694cdc, on the extracted latch (Magic's wiring capacitance, 50.8 fF in all), with VB from an extracted bias_tail in every bench. Its report is build/signoff/ecl/report.json, with the run values in build/signoff/ecl/spec/values.csv. The supply current is the tail current, because the latch has no follower.

| Figure | typ | slow | Limit |
|---|---|---|---|
| Swing at -40, 27, 125 C (V) | 0.290, 0.293, 0.294 | 0.290, 0.293, 0.294 | 0.25 to 0.35 |
| Tail current at -40, 27, 125 C (mA) | 2.48, 2.00, 1.54 | 2.20, 1.78, 1.37 | 1.9 to 2.1 at typ and 27 C |
| Greatest Vce, any device, 3.8 and 4.2 V (V) | 1.44 | 1.39 | 1.6 at most |
| Least base current of a device carrying 10 uA or more (uA) | 2.95 | 4.43 | 0 at least |
| Skew, rising and falling Q (ps) | -0.54, 0.49 | 0.54, -0.37 | 2.0 at most |
| Skew under mismatch, mean and 3 sigma of 30 samples (ps) | -2.22 to 2.31 | | 3.0 at most |
| Area (um2) | 754.79 | | |

The area is that of the 13-site cell (24.96 by 30.24 um), from `signoff run signoff/ecl.toml --only drc,lvs,abutment,pex,lef,original` on commit 88af8fa. Each swing is the least of four: Q and QN in the track states and in the hold states. The swing and tail current are read at the corner's own supply (4.0 V typ, 3.8 V slow), the Vce and base current over 3.8 and 4.2 V and -40 to 125 C.

On the 13-site cell with its feed ties, the full `signoff run signoff/ecl.toml` on commit 5f08025 (`make signoff`) met every row of the cell. The DC figures did not move. The greatest skew at the rows' points read 0.54 ps (slow), and the skew under mismatch -2.37 to 2.07 ps, against -2.22 to 2.31 ps in the table above. The nominal edges moved by 0.005 ps at most, so we take the change under mismatch to come from the mismatch draw of the redrawn netlist, which follows its devices. That was not run apart.

The skew bench clocks the latch with a 20 GHz square clock of 10 ps edges, brought to level M by npn13G2 followers on ideal 1.8 mA sinks, and loads each output with 10 fF and the clock input of a div2_noef (two clock pairs on 2 mA tails). Skew is the Q crossing minus the QN crossing, at the mid level of the measured cycle, and keeps its sign. The bench stops with an error, and prints no skew, when an edge is missing, an output swings under 0.25 V in the measured cycle, or Q differs from the expected toggle sequence before any rising clock edge from 100 ps on. The skew rows take one value a run, so the bench reports the edge of larger magnitude with its sign (skew_ps) beside both edges (skew_rise_ps and skew_fall_ps). Under mismatch that figure jumps between the two edges, which adds their systematic difference to the spread, so the 3 sigma above is larger than that of either edge alone.

The skew figures and the 2.0 ps limit hold only for that clock and that load. A 20 GHz sine clock with the same levels gives a larger skew. With a sine clock the skew exceeds 2.0 ps, and the cell fails the limit, when each output carries only the other latch of its 2:1 divider and 10 fF at 125 C and 3.8 V, and at 10 GHz with the stated load at the slow corner.

## DC convergence over supply and temperature

The DC bench was run on the extracted latch over a grid of 130 points at both corners: -40 to 125 C in 15 C steps with 105 C added, and 3.8 to 4.2 V in 0.1 V steps. The command was `signoff sim signoff/ecl.toml ecl_latch_noef_dc --out build/grid --at temp=-40,-25,-10,5,20,35,50,65,80,95,105,110,125 --at vdd=3.8,3.9,4.0,4.1,4.2 -j 6` on commit 7694cdc, with VB from an extracted bias_tail, and its report is build/grid/spec/table.md. Every point converged and every one of the six states held, with no error from the bench.

| Corner | Points | Greatest Vce (V) | Least base current (uA) | Swing (V) | Tail current (mA) |
|---|---|---|---|---|---|
| typ | 65 | 1.44 | 2.95 | 0.285 to 0.297 | 1.53 to 2.53 |
| slow | 65 | 1.39 | 4.43 | 0.290 to 0.301 | 1.37 to 2.28 |

Without a shunt, slow at 80 C and 4.1 V did not converge (singular matrix at the thermal node of one XRC piece). The kit's rsil subcircuit leaves the thermal node of its r3_cmc resistor unconnected while self-heating is off, so every simulation puts a 1 Tohm shunt on every node (`options = "rshunt=1e12"` in the [spice] section of signoff/ecl.toml). The grid above takes the shunt from the [spice] option. The kit's npn13G2 still sends 74 of the 130 operating points through gmin stepping, which then converges.

## Headroom

The DC bench benches/ecl_latch_noef_dc.sp sets the latch into six states and reads Vce, Vcb, Ic and Ib of every npn13G2 in each. A state is forced by .ic and released for 1 ns, then run again with .ic at the levels where it settled, because device heating does not settle within 1 ns. Each track state starts from the value opposite to D, so tracking is shown by a transition, and the hold states keep both values with D at either level. The bench stops with an error if Q is not the value that the state names, or if any stack level has other than exactly one device carrying 10 uA or more. A greatest Vce below 1.6 V keeps every device under BVCEO, and the least Vcb shows how far a base-collector junction is forward biased. The table below was made from the runs of `signoff run signoff/ecl.toml` on commit 7694cdc (build/signoff/ecl/spec/ecl_latch_noef_dc), where the columns at the corner's own supply come from the swing row's runs.

<!-- headroom table: generated, do not edit -->
Corner typ, greatest Vce / least Vcb in V:

| Level | Device | -40 C, 3.8 V | -40 C, 4 V | -40 C, 4.2 V | 27 C, 3.8 V | 27 C, 4 V | 27 C, 4.2 V | 125 C, 3.8 V | 125 C, 4 V | 125 C, 4.2 V |
|---|---|---|---|---|---|---|---|---|---|---|
| data and hold pairs | on | 0.71 / -0.29 | 0.70 / -0.29 | 0.70 / -0.30 | 0.64 / -0.29 | 0.63 / -0.29 | 0.63 / -0.30 | 0.54 / -0.29 | 0.54 / -0.30 | 0.54 / -0.30 |
| data and hold pairs | off | 0.99 / -0.29 | 0.99 / -0.29 | 0.99 / -0.30 | 0.93 / -0.29 | 0.93 / -0.29 | 0.93 / -0.30 | 0.83 / -0.29 | 0.83 / -0.30 | 0.83 / -0.30 |
| clock pair | on | 0.96 / -0.03 | 0.96 / -0.03 | 0.96 / -0.03 | 0.91 / -0.01 | 0.91 / -0.01 | 0.91 / -0.01 | 0.84 / 0.01 | 0.84 / 0.01 | 0.84 / 0.01 |
| clock pair | off | 1.26 / 0.57 | 1.26 / 0.56 | 1.26 / 0.56 | 1.21 / 0.58 | 1.21 / 0.58 | 1.21 / 0.58 | 1.14 / 0.60 | 1.14 / 0.60 | 1.14 / 0.60 |
| tail | on | 0.81 / -0.18 | 0.99 / 0.01 | 1.17 / 0.19 | 0.90 / -0.02 | 1.09 / 0.17 | 1.28 / 0.36 | 1.06 / 0.23 | 1.25 / 0.43 | 1.44 / 0.62 |

Corner slow, greatest Vce / least Vcb in V:

| Level | Device | -40 C, 3.8 V | -40 C, 4.2 V | 27 C, 3.8 V | 27 C, 4.2 V | 125 C, 3.8 V | 125 C, 4.2 V |
|---|---|---|---|---|---|---|---|
| data and hold pairs | on | 0.72 / -0.29 | 0.71 / -0.30 | 0.65 / -0.29 | 0.64 / -0.30 | 0.55 / -0.30 | 0.55 / -0.30 |
| data and hold pairs | off | 1.01 / -0.29 | 1.01 / -0.30 | 0.94 / -0.29 | 0.94 / -0.30 | 0.84 / -0.30 | 0.84 / -0.30 |
| clock pair | on | 0.98 / -0.02 | 0.98 / -0.03 | 0.93 / -0.00 | 0.93 / -0.01 | 0.86 / 0.02 | 0.86 / 0.02 |
| clock pair | off | 1.28 / 0.57 | 1.28 / 0.57 | 1.23 / 0.59 | 1.23 / 0.59 | 1.16 / 0.61 | 1.16 / 0.61 |
| tail | on | 0.76 / -0.25 | 1.11 / 0.11 | 0.85 / -0.09 | 1.22 / 0.29 | 1.01 / 0.17 | 1.39 / 0.55 |

| State | Inputs and stored value |
|---|---|
| track1 | CLK high, D high, Q preset low and driven high |
| track0 | CLK high, D low, Q preset high and driven low |
| hold1d1 | CLK low, D high, Q held high |
| hold1d0 | CLK low, D low, Q held high |
| hold0d1 | CLK low, D high, Q held low |
| hold0d0 | CLK low, D low, Q held low |

Devices carrying under 10 uA count as off. Made by `python -m ithaca headroom ecl_latch_noef` from the ecl_latch_noef_dc runs in build/signoff/ecl, which `signoff run signoff/ecl.toml` makes on the extracted netlist.
<!-- end of headroom table -->

## Mirror symmetry

The latch is two mirrored halves, so each device has a twin that must sit at the same operating point once the inputs are mirrored. Data inversion, which swaps D with DN and Q with QN at the same clock, maps the schematic onto itself. It maps each data and hold device onto its partner and the clock pair and the tail onto themselves. Clock inversion does not, because it would swap the data pair with the hold pair, whose bases sit on different nets. The clock followers of the bench are not the cell's and are not compared.

| Mirror | Mirrored states | Twins |
|---|---|---|
| data inversion | track1 and track0, hold1d1 and hold0d0, hold1d0 and hold0d1 | XQD1 and XQD2, XQH1 and XQH2, and each of XQC1, XQC2 and XQT with itself |

After each run of the DC bench, signoff runs `python3 -m ithaca.mirror ecl_latch_noef` on its log. It takes Vbe (Vce - Vcb), Vce and Ic of every device in every state, compares each with its twin in the mirrored state, and prints the largest difference of each kind (twin_vbe_mv, twin_vce_mv and twin_ic_ua). A pair further apart than its limit stops the run with an error line that names the device, its twin, both states, the mirror and the quantity, and the run then gives no figures. A device with no twin, a state with no mirrored state, and a missing or unreadable figure stop it as well. The Vce row alone would miss such a fault, because it judges only the worst device of the cell.

| Quantity | Largest difference, typ | Largest difference, slow | Limit |
|---|---|---|---|
| Vbe (mV) | 0.001 | 0.009 | 0.5 |
| Vce (mV) | 0.001 | 0.010 | 2 |
| Ic (uA) | 0.00001 | 0.00001 | 2 |

The differences are the largest over every pair and every point of the DC rows (-40, 27 and 125 C at 3.8 and 4.2 V and at the corner's own supply), on the extracted cells with VB from an extracted bias_tail. They come from `signoff sim signoff/ecl.toml ecl_latch_noef_dc ecl_latch_ef_dc ecl_xor2_dc --corner typ -j 2 --out build/signoff/mirror_typ` and the same with `--corner slow` and `--out build/signoff/mirror_slow`, on commit 24155f9, where each run folder's post.log holds the three figures. The largest, at slow, 27 C and 3.8 V, is XQC2 in track0 against itself in track1.

At DC the extracted halves are the same circuit, because extraction adds only wiring capacitance to the drawn devices. What is left is the rounding of the printed figures to six digits (10 uV at 1 V) and the step control of the 1 ns transient on which the bench reads each state. The limits are those of ecl_latch_ef and sit far above the differences of both latches. They also sit well under what a drawn asymmetry moves. XRL2 drawn 5% long (21.21 um) moved the Vce of XQD2 in hold0d0 against XQD1 in hold1d1 by 13.8 mV and stopped the bench, on the schematic at typ, 27 C and 4.0 V through the DC bench and the check of commit 24155f9, as `test_drawn_asymmetry_stops_the_dc_bench` runs it.

Vbe follows Ic as Vt ln(Ic1 / Ic2), so the 0.5 mV limit stands for a 2% current step in devices at the same Vce. The Ic limit of 2 uA is about 0.1% to 0.2% of an on device's current. The limits are set for runs without mismatch, as the DC rows are. A sampled run gives each device its own mismatch, which the check reads as asymmetry.
