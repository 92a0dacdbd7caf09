* ecl_latch_noef: series-gated ECL D latch, transparent while CLK is high

.subckt ecl_latch_noef D DN CLK CLKN Q QN VCC VEE VB

* loads
XRL1 VCC Q VEE rsil w=1e-6 l=20.2e-6
XRL2 VCC QN VEE rsil w=1e-6 l=20.2e-6

* data pair
XQD1 QN D ED VEE npn13G2 Nx=1
XQD2 Q DN ED VEE npn13G2 Nx=1

* hold pair
XQH1 QN Q EH VEE npn13G2 Nx=1
XQH2 Q QN EH VEE npn13G2 Nx=1

* clock pair
XQC1 ED CLK CT VEE npn13G2 Nx=1
XQC2 EH CLKN CT VEE npn13G2 Nx=1

* tail with its collector rsil, which takes the spare voltage off the tail;
* XRC's 56 um are drawn as three upright pieces, as no column of the row is that tall
XRC1 CT RCA VEE rsil w=1e-6 l=18.6e-6
XRC2 RCA RCB VEE rsil w=1e-6 l=25.6e-6
XRC3 RCB TC VEE rsil w=1e-6 l=11.8e-6
XQT TC VB TE VEE npn13G2 Nx=1
XRE TE VEE VEE rsil w=1e-6 l=16.8e-6

.ends ecl_latch_noef
