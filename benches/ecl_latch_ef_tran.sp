ecl_latch_ef transient bench: true-to-complement skew at 20 GHz

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../cells/ecl_latch_ef/ecl_latch_ef.spice
.include ../cells/bias_tail/bias_tail.spice

.param vdd=4.0 swing=0.3 shift=0.8 period=50p edge=10p

VCC vcc 0 {vdd}
VEE vee 0 0

XVB vcc vee vb bias_tail

* clock at level T into the cell's own followers, D at level S changing while the clock is low
VC clk 0 pulse({vdd-swing} {vdd} 0 {edge} {edge} {period/2-edge} {period})
VCN clkn 0 pulse({vdd} {vdd-swing} 0 {edge} {edge} {period/2-edge} {period})
VD d 0 pulse({vdd-shift-swing} {vdd-shift} {period*0.75} {edge} {edge} {period-edge} {2*period})
VDN dn 0 pulse({vdd-shift} {vdd-shift-swing} {period*0.75} {edge} {edge} {period-edge} {2*period})

Xdut d dn clk clkn q qn vcc vee vb ecl_latch_ef

* fan-out: 10 fF of wire and the data inputs of two ecl_latch_ef, drawn as npn13G2
* pairs on ideal 2 mA tails with their collectors at level S
CWQ q vee 10f
CWQN qn vee 10f
VLS ls 0 {vdd-shift}
XLA1 ls q la vee npn13G2 Nx=1
XLA2 ls qn la vee npn13G2 Nx=1
ILA la vee 2m
XLB1 ls qn lb vee npn13G2 Nx=1
XLB2 ls q lb vee npn13G2 Nx=1
ILB lb vee 2m

.control
tran 0.2p 400p
let bad = 0

* A failed meas leaves its vector as it was, so each starts at a value that no
* waveform gives and is checked before use.

* Q follows D while the clock is high and holds it while the clock is low, so
* just before each rising clock edge it is high after an odd clock cycle
let qdiff = v(q) - v(qn)
compose at values 98p 148p 198p 248p 298p 348p 398p
compose expect values 1 0 1 0 1 0 1
let n = 0
while n lt length(at)
  let when = at[n]
  let sample = 1e3
  meas tran sample find qdiff at=$&when
  let want = expect[n]
  if sample gt 10
    echo "Error: no value of Q - QN at $&when s"
    let bad = 1
  end
  if want eq 1
    if sample lt 0.15
      echo "Error: Q - QN is $&sample V at $&when s, where Q must be high"
      let bad = 1
    end
  else
    if sample gt -0.15
      echo "Error: Q - QN is $&sample V at $&when s, where Q must be low"
      let bad = 1
    end
  end
  let n = n + 1
end

* measured cycle: Q rises after the clock edge at 255 ps and falls after 305 ps
let qtop = -1e3
let qntop = -1e3
let qbottom = 1e3
let qnbottom = 1e3
meas tran qtop max v(q) from=240p to=340p
meas tran qbottom min v(q) from=240p to=340p
meas tran qntop max v(qn) from=240p to=340p
meas tran qnbottom min v(qn) from=240p to=340p
let qswing = qtop - qbottom
let qnswing = qntop - qnbottom
if qswing lt 0.25
  echo "Error: Q swings only $&qswing V in the measured cycle"
  let bad = 1
end
if qnswing lt 0.25
  echo "Error: QN swings only $&qnswing V in the measured cycle"
  let bad = 1
end
let mid = (qtop + qbottom + qntop + qnbottom) / 4

let qrise = -1
let qnfall = -1
let qfall = -1
let qnrise = -1
meas tran qrise when v(q)=mid rise=1 td=240p
meas tran qnfall when v(qn)=mid fall=1 td=240p
meas tran qfall when v(q)=mid fall=1 td=290p
meas tran qnrise when v(qn)=mid rise=1 td=290p
let crossings = vector(4)
let crossings[0] = qrise
let crossings[1] = qnfall
let crossings[2] = qfall
let crossings[3] = qnrise
let lower = vector(4)
let lower[0] = 240p
let lower[1] = 240p
let lower[2] = 290p
let lower[3] = 290p
let n = 0
while n lt 4
  let edge_time = crossings[n]
  let from_time = lower[n]
  let to_time = from_time + 50p
  if edge_time lt from_time
    echo "Error: no crossing of the mid level for edge $&n after $&from_time s"
    let bad = 1
  end
  if edge_time gt to_time
    echo "Error: edge $&n crosses at $&edge_time s, outside its clock cycle"
    let bad = 1
  end
  let n = n + 1
end

if bad ne 0
  quit 1
end

* signed skew, Q crossing minus QN crossing, for the rising and the falling Q
let skew_rise = (qrise - qnfall) * 1e12
let skew_fall = (qfall - qnrise) * 1e12
echo "skew_rise_ps = $&skew_rise"
echo "skew_fall_ps = $&skew_fall"

* The mismatch row takes one value a sample, so skew_ps is the edge of larger
* magnitude with its sign kept, because its 3 sigma is taken about the mean.
if abs(skew_rise) ge abs(skew_fall)
  let skew = skew_rise
else
  let skew = skew_fall
end
echo "skew_ps = $&skew"
.endc

.end
