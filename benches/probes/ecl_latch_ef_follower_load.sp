ecl_latch_ef probe: the load that each clock follower drives, as charge over swing

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../cells/ecl_latch_ef/ecl_latch_ef.spice
.include ../../cells/bias_tail/bias_tail.spice
.option rshunt=1e12

.param vdd=4.0 swing=0.3 shift=0.8 edge=10p

VCC vcc 0 {vdd}
VEE vee 0 0
XVB vcc vee vb bias_tail

* one rising clock edge at 100 ps, D held high
VC clk 0 pulse({vdd-swing} {vdd} 100p {edge} {edge} 1n 2n)
VCN clkn 0 pulse({vdd} {vdd-swing} 100p {edge} {edge} 1n 2n)
VD d 0 {vdd-shift}
VDN dn 0 {vdd-shift-swing}

Xdut d dn clk clkn q qn vcc vee vb ecl_latch_ef

* The charge that a follower's emitter delivers beyond its sink's current, over the
* rise of its output, is the charge of everything on that net: the next base, the
* sink's collector through its rsil, and the wiring.
.control
save all @q.xdut.xqf1.qnpn13g2[ie] @q.xdut.xqs1.qnpn13g2[ic] @q.xdut.xqf2.qnpn13g2[ie] @q.xdut.xqs2.qnpn13g2[ic]
tran 0.05p 300p
linearize
let extra1 = -@q.xdut.xqf1.qnpn13g2[ie] - @q.xdut.xqs1.qnpn13g2[ic]
let extra2 = -@q.xdut.xqf2.qnpn13g2[ie] - @q.xdut.xqs2.qnpn13g2[ic]

* before the edge, and 100 ps after it
let first = 1800
let last = 4000
let step = time[1] - time[0]
let offset1 = mean(extra1[1000,1800])
let offset2 = mean(extra2[1000,1800])
let charge1 = (mean(extra1[first,last]) - offset1) * (last - first) * step
let charge2 = (mean(extra2[first,last]) - offset2) * (last - first) * step
let rise1 = v(xdut.k1)[last] - v(xdut.k1)[first]
let rise2 = v(xdut.k2)[last] - v(xdut.k2)[first]
if rise1 lt 0.25
  echo "Error: K1 rises only $&rise1 V"
  quit 1
end
if rise2 lt 0.25
  echo "Error: K2 rises only $&rise2 V"
  quit 1
end
let load1 = charge1 / rise1 * 1e15
let load2 = charge2 / rise2 * 1e15
let sink1 = @q.xdut.xqs1.qnpn13g2[ic][first] * 1e3
let sink2 = @q.xdut.xqs2.qnpn13g2[ic][first] * 1e3
echo "first_follower_load_ff = $&load1"
echo "second_follower_load_ff = $&load2"
echo "first_sink_ma = $&sink1"
echo "second_sink_ma = $&sink2"
.endc

.end
