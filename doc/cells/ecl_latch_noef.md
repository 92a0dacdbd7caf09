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
| XRC1, XRC2, XRC3 | rsil, w = 1 um, l = 18.6, 25.6 and 11.8 um in series (415 ohm) | CT to TC |
| XQT | npn13G2, Nx = 1 | tail, TC VB TE |
| XRE | rsil, w = 1 um, l = 16.8 um (125 ohm) | TE to VEE |

The tail current is V_RE / RE, where V_RE = VB - Vbe is held at 0.25 V by the bias. The swing is RL / RE times V_RE, so it holds at 0.30 V over process and temperature while the tail current follows 1/rsil (2.0 mA at typ and 27 C). The tail collector rsil (XRC1 to XRC3, drawn in three pieces because 56 um does not fit the cell's height) drops about 0.8 V, which would otherwise stand across the tail and take it over BVCEO at 4.2 V and 125 C.

The SG13G2 Process Specification (section 2.7) gives rsil no current rating of its own and says that it is limited by the contacts. Every rsil here is 1 um wide with one contact bar at each end, and the loads, XRC and XRE carry at most 2.5 mA, at -40 C.

## Measured

The figures below come from `signoff run signoff/ecl.toml` on the extracted latch (Magic's wiring capacitance, 50.8 fF in all), with VB from the stand-in that the benches describe. The supply current is the tail current, because the latch has no follower.

| Figure | typ | slow | Limit |
|---|---|---|---|
| Swing at -40, 27, 125 C (V) | 0.295, 0.297, 0.298 | 0.291, 0.293, 0.293 | 0.25 to 0.35 |
| Tail current at -40, 27, 125 C (mA) | 2.53, 2.02, 1.56 | 2.21, 1.77, 1.36 | |
| Greatest Vce, any device, 3.8 and 4.2 V (V) | 1.43 | 1.40 | 1.6 at most |
| Least base current of a device carrying 10 uA or more (uA) | 3.05 | 4.45 | 0 at least |
| True-to-complement skew at 20 GHz (ps) | 0.54 | 0.50 | 2.0 at most |
| Skew under mismatch, 3 sigma of 30 samples (ps) | 1.13 | | 3.0 at most |
| Area (um2) | 725.76 | | |

The swing and tail current are read at the corner's own supply (4.0 V typ, 3.8 V slow), the Vce and base current over 3.8 and 4.2 V and -40 to 125 C. The skew bench loads each output with 10 fF and the clock input of a div2_noef (two clock pairs on 2 mA tails).

## Headroom

The DC bench benches/ecl_latch_noef_dc.sp sets the latch into four states (forced by .ic and released for 1 ns) and reads Vce, Vcb, Ic and Ib of every npn13G2 in each. The on device of a level is the one that carries the current. A greatest Vce below 1.6 V keeps every device under BVCEO, and the least Vcb shows how far a base-collector junction is forward biased.

<!-- headroom table: generated, do not edit -->
Corner typ, greatest Vce / least Vcb in V:

| Level | Device | -40 C, 3.8 V | -40 C, 4.2 V | 27 C, 3.8 V | 27 C, 4.2 V | 125 C, 3.8 V | 125 C, 4.2 V |
|---|---|---|---|---|---|---|---|
| data and hold pairs | on | 0.70 / -0.29 | 0.70 / -0.30 | 0.63 / -0.29 | 0.63 / -0.30 | 0.54 / -0.30 | 0.53 / -0.30 |
| data and hold pairs | off | 0.99 / -0.29 | 1.00 / -0.30 | 0.93 / -0.29 | 0.93 / -0.30 | 0.83 / -0.30 | 0.83 / -0.30 |
| clock pair | on | 0.96 / -0.03 | 0.96 / -0.03 | 0.91 / -0.01 | 0.91 / -0.02 | 0.84 / 0.01 | 0.84 / 0.01 |
| clock pair | off | 1.26 / 0.56 | 1.26 / 0.56 | 1.21 / 0.58 | 1.21 / 0.58 | 1.14 / 0.60 | 1.14 / 0.60 |
| tail | on | 0.79 / -0.20 | 1.16 / 0.17 | 0.89 / -0.04 | 1.27 / 0.35 | 1.05 / 0.22 | 1.43 / 0.61 |

Corner slow, greatest Vce / least Vcb in V:

| Level | Device | -40 C, 3.8 V | -40 C, 4.2 V | 27 C, 3.8 V | 27 C, 4.2 V | 125 C, 3.8 V | 125 C, 4.2 V |
|---|---|---|---|---|---|---|---|
| data and hold pairs | on | 0.72 / -0.29 | 0.71 / -0.30 | 0.65 / -0.29 | 0.64 / -0.30 | 0.55 / -0.29 | 0.55 / -0.30 |
| data and hold pairs | off | 1.01 / -0.29 | 1.01 / -0.30 | 0.94 / -0.29 | 0.94 / -0.30 | 0.84 / -0.29 | 0.84 / -0.30 |
| clock pair | on | 0.98 / -0.02 | 0.98 / -0.03 | 0.93 / -0.00 | 0.93 / -0.00 | 0.86 / 0.02 | 0.86 / 0.02 |
| clock pair | off | 1.28 / 0.57 | 1.28 / 0.57 | 1.23 / 0.59 | 1.23 / 0.59 | 1.16 / 0.62 | 1.16 / 0.61 |
| tail | on | 0.75 / -0.25 | 1.13 / 0.13 | 0.86 / -0.08 | 1.24 / 0.31 | 1.02 / 0.18 | 1.40 / 0.57 |

| State | Inputs and stored value |
|---|---|
| track1 | CLK and D high, so Q is high |
| track0 | CLK high and D low, so Q is low |
| hold1d1 | CLK low and D high, with Q held high |
| hold1d0 | CLK and D low, with Q held high |

Devices carrying under 10 uA count as off. Made by `python -m ithaca headroom ecl_latch_noef` from the ecl_latch_noef_dc runs in build/signoff/ecl, which `signoff run signoff/ecl.toml` makes on the extracted netlist.
<!-- end of headroom table -->
