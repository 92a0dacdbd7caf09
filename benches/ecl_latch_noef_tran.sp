ecl_latch_noef transient bench: clocked at 20 GHz, true-to-complement skew
* VB comes from the stand-in in vb_stand_in.sp (a [spice] include of signoff).
* The clock pins are driven at level M through emitter followers. Each output
* is loaded by 10 fF of wire and the clock input of div2_noef, that is the
* clock-pair bases of its two latches, drawn here as two npn13G2 pairs on 2 mA
* tails with their collectors at VCC. D toggles at half the clock rate, so Q
* toggles every clock cycle.

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../cells/ecl_latch_noef/ecl_latch_noef.spice

.param vdd=4.0 swing=0.3 period=50p edge=10p

VCC vcc 0 {vdd}
VEE vee 0 0

XVB vcc vb vee vb_stand_in

* clock at level M, D at level T changing while the clock is low
VCT clkt 0 pulse({vdd-swing} {vdd} 0 {edge} {edge} {period/2-edge} {period})
VCNT clknt 0 pulse({vdd} {vdd-swing} 0 {edge} {edge} {period/2-edge} {period})
XQF1 vcc clkt clk vee npn13G2 Nx=1
XQF2 vcc clknt clkn vee npn13G2 Nx=1
IF1 clk vee 1.8m
IF2 clkn vee 1.8m
VD d 0 pulse({vdd-swing} {vdd} {period*0.75} {edge} {edge} {period-edge} {2*period})
VDN dn 0 pulse({vdd} {vdd-swing} {period*0.75} {edge} {edge} {period-edge} {2*period})

Xdut d dn clk clkn q qn vcc vee vb ecl_latch_noef

* loads
CWQ q vee 10f
CWQN qn vee 10f
XLA1 vcc q la vee npn13G2 Nx=1
XLA2 vcc qn la vee npn13G2 Nx=1
ILA la vee 2m
XLB1 vcc qn lb vee npn13G2 Nx=1
XLB2 vcc q lb vee npn13G2 Nx=1
ILB lb vee 2m

.control
tran 0.2p 400p
meas tran qtop max v(q) from=200p to=400p
meas tran qbottom min v(q) from=200p to=400p
let mid = (qtop + qbottom) / 2
meas tran qrise when v(q)=mid rise=3
let start = qrise - 12.5p
meas tran qnfall when v(qn)=mid fall=1 td=$&start
meas tran qfall when v(q)=mid fall=1 td=$&qrise
let start = qfall - 12.5p
meas tran qnrise when v(qn)=mid rise=1 td=$&start
let edges = vector(2)
let edges[0] = abs(qrise - qnfall) * 1e12
let edges[1] = abs(qfall - qnrise) * 1e12
let skew = vecmax(edges)
echo "skew_ps = $&skew"
.endc

.end
