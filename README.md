# Ithaca

Ithaca is a library of series-gated emitter-coupled logic (ECL) cells for the IHP SG13G2 BiCMOS process. The cells are built from the kit's npn13G2 HBT, rsil resistor and ptap1 substrate tap. Its first purpose is a port of the Toronto static 2:1 divider (Laskin et al., "Low-Power, Low-Phase Noise SiGe HBT Static Frequency Divider Topologies up to 100 GHz") with and without clock followers. Around it we build a small carry family (XOR, majority, full adder) and the bias, buffer and divider cells that a real block needs. ecl_xor2 also drains each common emitter of its upper pairs through the kit's rhigh, because an rsil of that value would load the node with its own capacitance.

Every cell is a row cell on one site (ecl_site, 1.92 um x 30.24 um, four Metal2 tracks), so cells abut and OpenROAD can place and route them. Each cell has a KLayout Ruby macro that draws it, a hand-written SPICE schematic for LVS, a Verilog model, a LEF abstract, Liberty and a datasheet.

## Status

The row template and the four central cells are drawn: ecl_latch_noef, ecl_latch_ef (the latch with two followers on each clock phase, whose data and outputs sit at level S), ecl_xor2 and bias_tail, which holds the VB rail of every tail. Every row of the specification that is not met yet, and every cell not drawn yet, is listed in `signoff/pending` with its reason.

## Tools

The machine needs KLayout, ngspice, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), Python 3.11 or newer with pytest, and the `signoff` command. `signoff` is the project's sign-off, and the last line it prints decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

Build the cells and sign them off:

    make signoff

Run the tests, rebuild the cells and sign off (this is what CI runs):

    make test

The second command runs the unit tests, rebuilds every finished cell from its macro, tests the space beside wide metal lines (see Known issues), and ends in `signoff run signoff/ecl.toml`. The LEF views in lef/ are committed, and signoff's rebuilt check compares them with the ones just built. After a change to a cell, `make views` rebuilds them into lef/ for the commit.

## Commands

| Command | What it does |
|---|---|
| `python3 -m ithaca build CELL ...` | runs each cell's Ruby macro and writes build/gds/CELL.gds and build/lef/CELL.lef, and with `--install` copies the LEF into lef/ |
| `python3 -m ithaca check --drc --lvs` | runs `signoff run signoff/ecl.toml --only drc,lvs` and passes its verdict through |
| `python3 -m ithaca headroom CELL` | writes the headroom table of a cell's datasheet from the DC bench runs of the last signoff run |
| `python3 -m ithaca.measure start\|load [FOLDER]` | the figures of a bias_tail start-up or load run, which signoff calls after each run of those benches |
| `python3 -m ithaca.loop DECK` | the bias_tail loop bench: breaks the loop in the netlist that signoff hands it, runs DECK and prints the phase margin and unity-gain frequency |
| `python3 -m ithaca.spacing GDS ...` | tests M1.e, M1.f, Mn.e and Mn.f, with the kit's values, in each cell and in every pair of them side by side and across both rails, in every flip, and fails on any place that breaks one |
| `python3 -m ithaca.mirror CELL [FOLDER]` | compares every device of a DC bench run with its twin in the mirrored state, which signoff calls after each run of the ecl_latch_noef, ecl_latch_ef and ecl_xor2 DC benches |

`sim`, `sof`, `sens` and `lib` are not built yet.

## Known issues

signoff's drc and abutment checks run the kit's KLayout deck, whose M1.e and Mn.e tests (SG13G2 Open Source Layout Rules, sections 5.16 and 5.17) use KLayout's default shielding. Under it, two lines that are both wider than the rule's width are not found when they stand too close, while a thin line too close to a wide one is. The deck tests M1.f and Mn.f the same way. Until the deck finds such places, `make test` runs `python3 -m ithaca.spacing` on the built cells before signoff, and any place that it reports fails CI.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/template.rb | the row template used by every cell macro |
| cells/NAME/ | the cell's Ruby macro, schematic and Verilog model |
| lef/ | LEF abstracts, generated from the GDS by ithaca/lef.py |
| benches/ | ngspice decks that signoff runs for the specification rows, and in probes/ the short runs of the design review |
| signoff/ | the signoff configuration, the locked specification and the pending list |
| doc/ | template, design review, CI budget and cell datasheets |
| tests/ | unit tests, their inputs (tests/cases) and the fault patches (tests/faults) |
