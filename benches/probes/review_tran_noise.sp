Probe: a transient adds no device noise to an npn13G2 stage
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
VCC vcc 0 4
VB b 0 1.15
XQ c b e 0 npn13G2 Nx=1
XRL vcc c 0 rsil w=1e-6 l=20.2e-6
XRE e 0 0 rsil w=1e-6 l=16.8e-6
.control
tran 0.1p 200p 0 0.1p
meas tran top max v(c) from=50p to=200p
meas tran bottom min v(c) from=50p to=200p
let spread = top - bottom
echo "collector_spread_v = $&spread"
.endc
.end
