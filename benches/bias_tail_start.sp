bias_tail start-up bench: VCC ramped from 0 V, unit tail current after it settles

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../cells/bias_tail/bias_tail.spice

.param vdd=4.0 ramp=100n

* Every node starts at 0 V, because the operating point at t = 0 has no supply.
VCC vcc 0 pwl(0 0 {ramp} {vdd})
VEE vee 0 0

Xdut vcc vee vb bias_tail

* the ecl_latch_noef tail, its collector rsil fed from the ramped supply
XQT tc vb te vee npn13G2 Nx=1
XRE te vee vee rsil w=1e-6 l=16.8e-6
XRC1 ct rca vee rsil w=1e-6 l=18.6e-6
XRC2 rca rcb vee rsil w=1e-6 l=25.6e-6
XRC3 rcb tc vee rsil w=1e-6 l=11.8e-6
BCT ct 0 v = max(v(vcc) - 1.8, 0)

.control
save all @q.xqt.qnpn13g2[ic]
tran 1n 1u 0 1n
let itail = @q.xqt.qnpn13g2[ic] * 1e3

* the post script reads the tail current and decides whether it settled
set wr_singlescale
set wr_vecnames
wrdata start.txt itail
.endc

.end
