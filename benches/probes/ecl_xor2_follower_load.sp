ecl_xor2 probe: the load that each B follower drives, as charge over swing

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../cells/ecl_xor2/ecl_xor2.spice
.include ../../cells/bias_tail/bias_tail.spice
.option rshunt=1e12

.param vdd=4.0 swing=0.3 edge=10p

VCC vcc 0 {vdd}
VEE vee 0 0
XVB vcc vee vb bias_tail

* one rising edge of B at 100 ps, A held high
VB b 0 pulse({vdd-swing} {vdd} 100p {edge} {edge} 1n 2n)
VBN bn 0 pulse({vdd} {vdd-swing} 100p {edge} {edge} 1n 2n)
VA a 0 {vdd}
VAN an 0 {vdd-swing}

Xdut a an b bn y yn vcc vee vb ecl_xor2

* The charge that the follower's emitter delivers beyond its sink's current, over the
* rise of its output, is the charge of everything on that net: the lower pair's
* base, the sink's collector through its rsil, and the wiring.
.control
save all @q.xdut.xqf.qnpn13g2[ie] @q.xdut.xqs.qnpn13g2[ic]
tran 0.05p 300p
linearize
let extra = -@q.xdut.xqf.qnpn13g2[ie] - @q.xdut.xqs.qnpn13g2[ic]

* before the edge, and 100 ps after it
let first = 1800
let last = 4000
let step = time[1] - time[0]
let offset = mean(extra[1000,1800])
let charge = (mean(extra[first,last]) - offset) * (last - first) * step
let rise = v(xdut.bs)[last] - v(xdut.bs)[first]
if rise lt 0.25
  echo "Error: BS rises only $&rise V"
  quit 1
end
let load = charge / rise * 1e15
let sink = @q.xdut.xqs.qnpn13g2[ic][first] * 1e3
echo "follower_load_ff = $&load"
echo "sink_ma = $&sink"
.endc

.end
