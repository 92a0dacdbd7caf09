* bias_tail: rsil-referenced bias for the VB rail of the ECL cells

.subckt bias_tail VCC VEE VB

* core: Q2 (Nx = 8) runs at about an eighth of Q1's current density
XR1A VB r1_1 VEE rsil w=0.5e-6 l=21.33e-6
XR1B r1_1 r1_2 VEE rsil w=0.5e-6 l=21.33e-6
XR1C r1_2 r1_3 VEE rsil w=0.5e-6 l=21.33e-6
XR1D r1_3 n1 VEE rsil w=0.5e-6 l=21.33e-6
XQ1 n1 n1 VEE VEE npn13G2 Nx=1
XR2A VB r2_1 VEE rsil w=1.0e-6 l=21.83e-6
XR2B r2_1 n2 VEE rsil w=1.0e-6 l=21.83e-6
XQ2 n2 n1 e2 VEE npn13G2 Nx=8
XR3 e2 VEE VEE rsil w=1.0e-6 l=14.53e-6

* Vbe multiplier across the replica; its ratio to R2 takes V_RE off the bandgap voltage
XRBEA n2 rbe_1 VEE rsil w=1.0e-6 l=17.78e-6
XRBEB rbe_1 rbe_2 VEE rsil w=1.0e-6 l=17.78e-6
XRBEC rbe_2 rbe_3 VEE rsil w=1.0e-6 l=17.78e-6
XRBED rbe_3 rbe_4 VEE rsil w=1.0e-6 l=17.78e-6
XRBEE rbe_4 rbe_5 VEE rsil w=1.0e-6 l=17.78e-6
XRBEF rbe_5 rbe_6 VEE rsil w=1.0e-6 l=17.78e-6
XRBEG rbe_6 VEE VEE rsil w=1.0e-6 l=17.78e-6

* supply correction into n2, which cancels the change of the replica's feed with VCC
XRVA VCC rv_1 VEE rsil w=0.5e-6 l=21.66e-6
XRVB rv_1 rv_2 VEE rsil w=0.5e-6 l=21.66e-6
XRVC rv_2 rv_3 VEE rsil w=0.5e-6 l=21.66e-6
XRVD rv_3 rv_4 VEE rsil w=0.5e-6 l=21.66e-6
XRVE rv_4 rv_5 VEE rsil w=0.5e-6 l=21.66e-6
XRVF rv_5 rv_6 VEE rsil w=0.5e-6 l=21.66e-6
XRVG rv_6 rv_7 VEE rsil w=0.5e-6 l=21.66e-6
XRVH rv_7 rv_8 VEE rsil w=0.5e-6 l=21.66e-6
XRVI rv_8 rv_9 VEE rsil w=0.5e-6 l=21.66e-6
XRVJ rv_9 rv_10 VEE rsil w=0.5e-6 l=21.66e-6
XRVK rv_10 rv_11 VEE rsil w=0.5e-6 l=21.66e-6
XRVL rv_11 rv_12 VEE rsil w=0.5e-6 l=21.66e-6
XRVM rv_12 rv_13 VEE rsil w=0.5e-6 l=21.66e-6
XRVN rv_13 rv_14 VEE rsil w=0.5e-6 l=21.66e-6
XRVO rv_14 n2 VEE rsil w=0.5e-6 l=21.66e-6

* replica at the tail's current density, fed from VCC, with its collector rsil
XRFA VCC rf_1 VEE rsil w=1.5e-6 l=21.00e-6
XRFB rf_1 rf_2 VEE rsil w=1.5e-6 l=21.00e-6
XRFC rf_2 rf_3 VEE rsil w=1.5e-6 l=21.00e-6
XRFD rf_3 rf_4 VEE rsil w=1.5e-6 l=21.00e-6
XRFE rf_4 rf_5 VEE rsil w=1.5e-6 l=21.00e-6
XRFF rf_5 rf_6 VEE rsil w=1.5e-6 l=21.00e-6
XRFG rf_6 rf_7 VEE rsil w=1.5e-6 l=21.00e-6
XRFH rf_7 rf_8 VEE rsil w=1.5e-6 l=21.00e-6
XRFI rf_8 rf_9 VEE rsil w=1.5e-6 l=21.00e-6
XRFJ rf_9 c3 VEE rsil w=1.5e-6 l=21.00e-6
XRC3A c3 rc3_1 VEE rsil w=1.5e-6 l=21.26e-6
XRC3B rc3_1 rc3_2 VEE rsil w=1.5e-6 l=21.26e-6
XRC3C rc3_2 rc3_3 VEE rsil w=1.5e-6 l=21.26e-6
XRC3D rc3_3 rc3_4 VEE rsil w=1.5e-6 l=21.26e-6
XRC3E rc3_4 k3 VEE rsil w=1.5e-6 l=21.26e-6
XQ3 k3 n2 VEE VEE npn13G2 Nx=1

* Miller capacitance across the replica, the junctions of four npn13G2 with collector
* and emitter on k3 (about 160 fF), which sets the loop's dominant pole near 1 GHz;
* without it the rail rings at 7 to 12 GHz
XQM1 k3 n2 k3 VEE npn13G2 Nx=10
XQM2 k3 n2 k3 VEE npn13G2 Nx=10
XQM3 k3 n2 k3 VEE npn13G2 Nx=10
XQM4 k3 n2 k3 VEE npn13G2 Nx=10

* beta-helper follower onto the rail, with its collector rsil
XRCBA VCC rcb_1 VEE rsil w=1.0e-6 l=21.08e-6
XRCBB rcb_1 rcb_2 VEE rsil w=1.0e-6 l=21.08e-6
XRCBC rcb_2 rcb_3 VEE rsil w=1.0e-6 l=21.08e-6
XRCBD rcb_3 rcb_4 VEE rsil w=1.0e-6 l=21.08e-6
XRCBE rcb_4 rcb_5 VEE rsil w=1.0e-6 l=21.08e-6
XRCBF rcb_5 rcb_6 VEE rsil w=1.0e-6 l=21.08e-6
XRCBG rcb_6 rcb_7 VEE rsil w=1.0e-6 l=21.08e-6
XRCBH rcb_7 rcb_8 VEE rsil w=1.0e-6 l=21.08e-6
XRCBI rcb_8 rcb_9 VEE rsil w=1.0e-6 l=21.08e-6
XRCBJ rcb_9 rcb_10 VEE rsil w=1.0e-6 l=21.08e-6
XRCBK rcb_10 kb VEE rsil w=1.0e-6 l=21.08e-6
XQB kb c3 VB VEE npn13G2 Nx=1

.ends bias_tail
