* VB stand-in until bias_tail is drawn: a diode-connected npn13G2 replica on an
* ideal V_RE source, fed the current that V_RE drives through a copy of the
* tail's emitter rsil, so the replica runs at the tail's current density

.subckt vb_stand_in VCC VB VEE
VREF ref VEE 0.25
XQR VB VB ref VEE npn13G2 Nx=1
VCOPY copy VEE 0.25
XRE copy sense VEE rsil w=1e-6 l=16.8e-6
VSENSE sense VEE 0
FREP VCC VB VSENSE 1
.ends vb_stand_in
