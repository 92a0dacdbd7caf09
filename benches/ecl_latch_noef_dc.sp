ecl_latch_noef DC bench: headroom, base current and swing in four states
* VB comes from the stand-in in vb_stand_in.sp, which signoff includes in every
* simulation through [spice] include, until bias_tail is drawn.
* The clock pins are driven at level M through emitter followers from level T.

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../cells/ecl_latch_noef/ecl_latch_noef.spice

.param vdd=4.0 swing=0.3
.param dsel=1 csel=1 qsel=1

VCC vcc 0 {vdd}
VEE vee 0 0

XVB vcc vb vee vb_stand_in

* data at level T
VD d 0 {vdd - swing*(1-dsel)}
VDN dn 0 {vdd - swing*dsel}

* clock at level M through followers sunk by 1.8 mA
VCT clkt 0 {vdd - swing*(1-csel)}
VCNT clknt 0 {vdd - swing*csel}
XQF1 vcc clkt clk vee npn13G2 Nx=1
XQF2 vcc clknt clkn vee npn13G2 Nx=1
IF1 clk vee 1.8m
IF2 clkn vee 1.8m

Xdut d dn clk clkn q qn vcc vee vb ecl_latch_noef

* State. The kit's npn13G2 sends every operating point at 125 C through gmin
* stepping, which drops a .nodeset, so the state is forced by .ic in the
* operating point that starts a short transient and is then released. The
* figures are read at the end of the transient, 1 ns after release.
.ic v(q)={vdd - swing*(1-qsel)} v(qn)={vdd - swing*qsel}

.control
set names = ( qd1 qd2 qh1 qh2 qc1 qc2 qt )
set states = ( track1 track0 hold1d1 hold1d0 )
let vce_all = vector(28)
let ib_all = vector(28)
let k = 0
let qhigh = vector(4)
let qnhigh = vector(4)
let s = 0
foreach state $states
  if s eq 1
    alterparam dsel=0
    alterparam qsel=0
    reset
  end
  if s eq 2
    alterparam dsel=1
    alterparam csel=0
    alterparam qsel=1
    reset
  end
  if s eq 3
    alterparam dsel=0
    reset
  end
  tran 2p 1n
  let last = length(time) - 1
  let qhigh[s] = v(q)[last]
  let qnhigh[s] = v(qn)[last]
  let vcol = vector(7)
  let vbas = vector(7)
  let vemi = vector(7)
  let vcol[0] = v(qn)[last]
  let vbas[0] = v(d)[last]
  let vemi[0] = v(xdut.ed)[last]
  let vcol[1] = v(q)[last]
  let vbas[1] = v(dn)[last]
  let vemi[1] = v(xdut.ed)[last]
  let vcol[2] = v(qn)[last]
  let vbas[2] = v(q)[last]
  let vemi[2] = v(xdut.eh)[last]
  let vcol[3] = v(q)[last]
  let vbas[3] = v(qn)[last]
  let vemi[3] = v(xdut.eh)[last]
  let vcol[4] = v(xdut.ed)[last]
  let vbas[4] = v(clk)[last]
  let vemi[4] = v(xdut.ct)[last]
  let vcol[5] = v(xdut.eh)[last]
  let vbas[5] = v(clkn)[last]
  let vemi[5] = v(xdut.ct)[last]
  let vcol[6] = v(xdut.tc)[last]
  let vbas[6] = v(vb)[last]
  let vemi[6] = v(xdut.te)[last]
  let ic = vector(7)
  let ib = vector(7)
  let ic[0] = @q.xdut.xqd1.qnpn13g2[ic]
  let ib[0] = @q.xdut.xqd1.qnpn13g2[ib]
  let ic[1] = @q.xdut.xqd2.qnpn13g2[ic]
  let ib[1] = @q.xdut.xqd2.qnpn13g2[ib]
  let ic[2] = @q.xdut.xqh1.qnpn13g2[ic]
  let ib[2] = @q.xdut.xqh1.qnpn13g2[ib]
  let ic[3] = @q.xdut.xqh2.qnpn13g2[ic]
  let ib[3] = @q.xdut.xqh2.qnpn13g2[ib]
  let ic[4] = @q.xdut.xqc1.qnpn13g2[ic]
  let ib[4] = @q.xdut.xqc1.qnpn13g2[ib]
  let ic[5] = @q.xdut.xqc2.qnpn13g2[ic]
  let ib[5] = @q.xdut.xqc2.qnpn13g2[ib]
  let ic[6] = @q.xdut.xqt.qnpn13g2[ic]
  let ib[6] = @q.xdut.xqt.qnpn13g2[ib]
  let i = 0
  foreach name $names
    let vce = vcol[i] - vemi[i]
    let vcb = vcol[i] - vbas[i]
    let icd = ic[i] * 1e3
    let ibd = ib[i] * 1e6
    echo "{$state}_{$name}_vce_v = $&vce"
    echo "{$state}_{$name}_vcb_v = $&vcb"
    echo "{$state}_{$name}_ic_ma = $&icd"
    echo "{$state}_{$name}_ib_ua = $&ibd"
    let vce_all[k] = vce
    let ib_all[k] = ibd + 1e9 * (ic[i] lt 10e-6)
    let i = i + 1
    let k = k + 1
  end
  let s = s + 1
end

* the hold states must keep Q high, and tracking must follow D
if qhigh[2] le qnhigh[2]
  echo "Error: the hold state with D high lost Q"
end
if qhigh[3] le qnhigh[3]
  echo "Error: the hold state with D low lost Q"
end
if qhigh[1] ge qnhigh[1]
  echo "Error: the latch did not track D low"
end

let vce_max = vecmax(vce_all)
let ib_min = vecmin(ib_all)
let swing_q = qhigh[0] - qhigh[1]
let swing_qn = qnhigh[1] - qnhigh[0]
let tail_ma = ic[6] * 1e3
echo "vce_max_v = $&vce_max"
echo "ib_min_ua = $&ib_min"
echo "swing_v = $&swing_q"
echo "swing_v = $&swing_qn"
echo "tail_ma = $&tail_ma"
.endc

.end
