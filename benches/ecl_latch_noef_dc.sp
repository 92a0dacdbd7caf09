ecl_latch_noef DC bench: headroom, base current, swing and tail current in six states

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../cells/ecl_latch_noef/ecl_latch_noef.spice
.include ../cells/bias_tail/bias_tail.spice

.param vdd=4.0 swing=0.3
.param dsel=1 csel=1 qdrop=0 qndrop=0.3
.csparam swing_level={swing}

VCC vcc 0 {vdd}
VEE vee 0 0

XVB vcc vee vb bias_tail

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

* The state is forced by .ic and then released for 1 ns, because a .nodeset is
* dropped by the gmin stepping that every operating point at 125 C goes through.
* A track state starts from the value opposite to D, so tracking is shown by a
* transition, and a hold state starts from the value it must keep.
* Device heating does not settle within 1 ns and stays at the forced point, so
* each state is run a second time, forced to the levels where the first settled.
.ic v(q)={vdd - qdrop} v(qn)={vdd - qndrop}

.control
set names = ( qd1 qd2 qh1 qh2 qc1 qc2 qt )
set states = ( track1 track0 hold1d1 hold1d0 hold0d1 hold0d0 )
compose dlist values 1 0 1 0 1 0
compose clist values 1 1 0 0 0 0
compose qlist values 0 1 1 1 0 0
compose expect values 1 0 1 1 0 0

* device, level (0 data and hold, 1 clock, 2 tail)
compose level values 0 0 0 0 1 1 2

let vce_all = vector(42)
let vcb_all = vector(42)
let ic_all = vector(42)
let ib_all = vector(42)
let ib_on = vector(18)
let qv = vector(6)
let qnv = vector(6)
let tail_all = vector(6)
let bad = 0
let s = 0
foreach state $states
  let dv = dlist[s]
  let cv = clist[s]
  let pv = qlist[s]
  let qd = swing_level * (1 - pv)
  let qnd = swing_level * pv
  alterparam dsel=$&dv
  alterparam csel=$&cv
  let pass = 0
  while pass lt 2
    alterparam qdrop=$&qd
    alterparam qndrop=$&qnd
    reset

    * a transient that fails leaves no time vector, and last stays negative
    destroy all
    let last = -1
    tran 2p 1n
    let last = length(time) - 1
    if last lt 1
      echo "Error: the transient of $state failed"
      quit 1
    end
    let qd = v(vcc)[last] - v(q)[last]
    let qnd = v(vcc)[last] - v(qn)[last]
    let pass = pass + 1
  end

  * nets of each device, in the order of names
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

  * Q must be the value that the state names
  let qv[s] = v(q)[last]
  let qnv[s] = v(qn)[last]
  let qdiff = qv[s] - qnv[s]
  let want = expect[s]
  if want eq 1
    if qdiff lt 0.1
      echo "Error: $state ends with Q - QN = $&qdiff V, not high"
      let bad = 1
    end
  else
    if qdiff gt -0.1
      echo "Error: $state ends with Q - QN = $&qdiff V, not low"
      let bad = 1
    end
  end

  * exactly one device of each level carries 10 uA or more; a reverse-active
  * device counts, so the magnitude of Ic is compared
  let on = abs(ic) ge 10e-6
  let lv = 0
  while lv lt 3
    let count = 7 * mean(on * (level eq lv))
    if count ne 1
      echo "Error: $state has $&count devices carrying 10 uA or more at stack level $&lv"
      let bad = 1
    end
    let ib_on[3 * s + lv] = 7 * mean(ib * on * (level eq lv)) * 1e6
    let lv = lv + 1
  end

  let i = 0
  while i lt 7
    let vce_all[7 * s + i] = vcol[i] - vemi[i]
    let vcb_all[7 * s + i] = vcol[i] - vbas[i]
    let ic_all[7 * s + i] = ic[i] * 1e3
    let ib_all[7 * s + i] = ib[i] * 1e6
    let i = i + 1
  end
  let tail_all[s] = ic[6] * 1e3
  let s = s + 1
end

if bad ne 0
  quit 1
end

* per-device figures for the headroom table
let k = 0
foreach state $states
  foreach name $names
    let vce = vce_all[k]
    let vcb = vcb_all[k]
    let icd = ic_all[k]
    let ibd = ib_all[k]
    echo "{$state}_{$name}_vce_v = $&vce"
    echo "{$state}_{$name}_vcb_v = $&vcb"
    echo "{$state}_{$name}_ic_ma = $&icd"
    echo "{$state}_{$name}_ib_ua = $&ibd"
    let k = k + 1
  end
end

* swing in the track states (0, 1) and the hold states (2, 4)
let vce_max = vecmax(vce_all)
let ib_min = vecmin(ib_on)
let swing_track_q = qv[0] - qv[1]
let swing_track_qn = qnv[1] - qnv[0]
let swing_hold_q = qv[2] - qv[4]
let swing_hold_qn = qnv[4] - qnv[2]
let tail_ma = tail_all[0]
echo "vce_max_v = $&vce_max"
echo "ib_min_ua = $&ib_min"
echo "swing_v = $&swing_track_q"
echo "swing_v = $&swing_track_qn"
echo "swing_v = $&swing_hold_q"
echo "swing_v = $&swing_hold_qn"
echo "tail_ma = $&tail_ma"
.endc

.end
