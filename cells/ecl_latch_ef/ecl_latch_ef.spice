* ecl_latch_ef: series-gated ECL D latch with two emitter followers on each clock
* phase, transparent while CLK is high; data and outputs at level S, clock at level T

.subckt ecl_latch_ef D DN CLK CLKN Q QN VCC VEE VB

* common-mode rsil above both loads: it carries the whole tail current and drops
* about 0.8 V, which keeps the off clock device under BVCEO
XRMA VCC rm_1 VEE rsil w=1.5e-6 l=20.14e-6
XRMB rm_1 rm_2 VEE rsil w=1.5e-6 l=20.14e-6
XRMC rm_2 rm_3 VEE rsil w=1.5e-6 l=20.14e-6
XRMD rm_3 VL VEE rsil w=1.5e-6 l=20.14e-6

* VL held to VCC by the collector junctions of four idle npn13G2, because an output's
* rising edge draws its charge through RM and the dip in VL skews Q against QN. The
* emitter sits on the base: with it on VCC the kit's model met a singular matrix at
* Vce = 0 in some operating points at 125 C.
XQV1 VCC VL VL VEE npn13G2 Nx=10
XQV2 VCC VL VL VEE npn13G2 Nx=10
XQV3 VCC VL VL VEE npn13G2 Nx=10
XQV4 VCC VL VL VEE npn13G2 Nx=10

* loads
XRL1A VL rl1_1 VEE rsil w=1.5e-6 l=14.79e-6
XRL1B rl1_1 Q VEE rsil w=1.5e-6 l=14.79e-6
XRL2A VL rl2_1 VEE rsil w=1.5e-6 l=14.79e-6
XRL2B rl2_1 QN VEE rsil w=1.5e-6 l=14.79e-6

* data pair
XQD1 QN D ED VEE npn13G2 Nx=1
XQD2 Q DN ED VEE npn13G2 Nx=1

* hold pair
XQH1 QN Q EH VEE npn13G2 Nx=1
XQH2 Q QN EH VEE npn13G2 Nx=1

* clock pair, driven by the second followers
XQC1 ED K2 CT VEE npn13G2 Nx=1
XQC2 EH KN2 CT VEE npn13G2 Nx=1

* tail with its collector rsil and emitter rsil
XRTC CT TC VEE rsil w=1.5e-6 l=9.43e-6
XQT TC VB TE VEE npn13G2 Nx=1
XREA TE re_1 VEE rsil w=1.5e-6 l=12.21e-6
XREB re_1 VEE VEE rsil w=1.5e-6 l=12.21e-6

* CLK: first follower and its sink, whose collector rsil takes the spare voltage
XQF1 VCC CLK K1 VEE npn13G2 Nx=1
XRS1CA K1 rs1c_1 VEE rsil w=1.0e-6 l=21.04e-6
XRS1CB rs1c_1 rs1c_2 VEE rsil w=1.0e-6 l=21.04e-6
XRS1CC rs1c_2 rs1c_3 VEE rsil w=1.0e-6 l=21.04e-6
XRS1CD rs1c_3 rs1c_4 VEE rsil w=1.0e-6 l=21.04e-6
XRS1CE rs1c_4 rs1c_5 VEE rsil w=1.0e-6 l=21.04e-6
XRS1CF rs1c_5 rs1c_6 VEE rsil w=1.0e-6 l=21.04e-6
XRS1CG rs1c_6 rs1c_7 VEE rsil w=1.0e-6 l=21.04e-6
XRS1CH rs1c_7 S1C VEE rsil w=1.0e-6 l=21.04e-6
XQS1 S1C VB S1E VEE npn13G2 Nx=1
XRS1EA S1E rs1e_1 VEE rsil w=1.0e-6 l=13.07e-6
XRS1EB rs1e_1 VEE VEE rsil w=1.0e-6 l=13.07e-6
* CLK: second follower with its collector rsil, and its sink
XRF2CA VCC rf2c_1 VEE rsil w=1.0e-6 l=21.57e-6
XRF2CB rf2c_1 rf2c_2 VEE rsil w=1.0e-6 l=21.57e-6
XRF2CC rf2c_2 rf2c_3 VEE rsil w=1.0e-6 l=21.57e-6
XRF2CD rf2c_3 rf2c_4 VEE rsil w=1.0e-6 l=21.57e-6
XRF2CE rf2c_4 F2C VEE rsil w=1.0e-6 l=21.57e-6
XQF2 F2C K1 K2 VEE npn13G2 Nx=1
XRS2CA K2 rs2c_1 VEE rsil w=1.0e-6 l=19.29e-6
XRS2CB rs2c_1 rs2c_2 VEE rsil w=1.0e-6 l=19.29e-6
XRS2CC rs2c_2 rs2c_3 VEE rsil w=1.0e-6 l=19.29e-6
XRS2CD rs2c_3 rs2c_4 VEE rsil w=1.0e-6 l=19.29e-6
XRS2CE rs2c_4 S2C VEE rsil w=1.0e-6 l=19.29e-6
XQS2 S2C VB S2E VEE npn13G2 Nx=1
XRS2EA S2E rs2e_1 VEE rsil w=1.0e-6 l=14.00e-6
XRS2EB rs2e_1 VEE VEE rsil w=1.0e-6 l=14.00e-6

* CLKN: first follower and its sink, whose collector rsil takes the spare voltage
XQF1N VCC CLKN KN1 VEE npn13G2 Nx=1
XRS1CNA KN1 rs1cn_1 VEE rsil w=1.0e-6 l=21.04e-6
XRS1CNB rs1cn_1 rs1cn_2 VEE rsil w=1.0e-6 l=21.04e-6
XRS1CNC rs1cn_2 rs1cn_3 VEE rsil w=1.0e-6 l=21.04e-6
XRS1CND rs1cn_3 rs1cn_4 VEE rsil w=1.0e-6 l=21.04e-6
XRS1CNE rs1cn_4 rs1cn_5 VEE rsil w=1.0e-6 l=21.04e-6
XRS1CNF rs1cn_5 rs1cn_6 VEE rsil w=1.0e-6 l=21.04e-6
XRS1CNG rs1cn_6 rs1cn_7 VEE rsil w=1.0e-6 l=21.04e-6
XRS1CNH rs1cn_7 S1CN VEE rsil w=1.0e-6 l=21.04e-6
XQS1N S1CN VB S1EN VEE npn13G2 Nx=1
XRS1ENA S1EN rs1en_1 VEE rsil w=1.0e-6 l=13.07e-6
XRS1ENB rs1en_1 VEE VEE rsil w=1.0e-6 l=13.07e-6
* CLKN: second follower with its collector rsil, and its sink
XRF2CNA VCC rf2cn_1 VEE rsil w=1.0e-6 l=21.57e-6
XRF2CNB rf2cn_1 rf2cn_2 VEE rsil w=1.0e-6 l=21.57e-6
XRF2CNC rf2cn_2 rf2cn_3 VEE rsil w=1.0e-6 l=21.57e-6
XRF2CND rf2cn_3 rf2cn_4 VEE rsil w=1.0e-6 l=21.57e-6
XRF2CNE rf2cn_4 F2CN VEE rsil w=1.0e-6 l=21.57e-6
XQF2N F2CN KN1 KN2 VEE npn13G2 Nx=1
XRS2CNA KN2 rs2cn_1 VEE rsil w=1.0e-6 l=19.29e-6
XRS2CNB rs2cn_1 rs2cn_2 VEE rsil w=1.0e-6 l=19.29e-6
XRS2CNC rs2cn_2 rs2cn_3 VEE rsil w=1.0e-6 l=19.29e-6
XRS2CND rs2cn_3 rs2cn_4 VEE rsil w=1.0e-6 l=19.29e-6
XRS2CNE rs2cn_4 S2CN VEE rsil w=1.0e-6 l=19.29e-6
XQS2N S2CN VB S2EN VEE npn13G2 Nx=1
XRS2ENA S2EN rs2en_1 VEE rsil w=1.0e-6 l=14.00e-6
XRS2ENB rs2en_1 VEE VEE rsil w=1.0e-6 l=14.00e-6

.ends ecl_latch_ef
