EF latch probe: off clock device Vce with a common-mode rsil above the loads
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.param vdd=4.2 vre=0.25 swing=0.3 cm=0.8
.options temp=-40
VCC vcc 0 {vdd}
VREF ref 0 {vre}
XQR vb vb ref 0 npn13G2 Nx=1
VRE2 recopy 0 {vre}
XRE2 recopy sense 0 rsil w=1e-6 l=16.8e-6
VSENSE sense 0 0
FREP vcc vb VSENSE 1
* common-mode rsil and loads
XRCM vcc top 0 rsil w=1e-6 l=53.7e-6
XRL1 top q 0 rsil w=1e-6 l=20.2e-6
XRL2 top qn 0 rsil w=1e-6 l=20.2e-6
* data at level S, clock at level T through two followers
VD d 0 {vdd-cm}
VDN dn 0 {vdd-cm-swing}
VC clk 0 {vdd}
VCN clkn 0 {vdd-swing}
XF1 vcc clk f1 0 npn13G2 Nx=1
XF1N vcc clkn f1n 0 npn13G2 Nx=1
I1 f1 0 1.8m
I1N f1n 0 1.8m
XF2 vcc f1 f2 0 npn13G2 Nx=1
XF2N vcc f1n f2n 0 npn13G2 Nx=1
I2 f2 0 1.8m
I2N f2n 0 1.8m
XQD1 qn d ed 0 npn13G2 Nx=1
XQD2 q dn ed 0 npn13G2 Nx=1
XQH1 qn q eh 0 npn13G2 Nx=1
XQH2 q qn eh 0 npn13G2 Nx=1
XQC1 ed f2 ct 0 npn13G2 Nx=1
XQC2 eh f2n ct 0 npn13G2 Nx=1
XRC ct tc 0 rsil w=1e-6 l=10e-6
XQT tc vb te 0 npn13G2 Nx=1
XRE te 0 0 rsil w=1e-6 l=16.8e-6
.ic v(q)={vdd-cm} v(qn)={vdd-cm-swing}
.control
tran 2p 1n
let last = length(time) - 1
let vce_off = v(eh)[last] - v(ct)[last]
let vbe_idle = v(q)[last] - v(eh)[last]
let drop = v(vcc)[last] - v(top)[last]
let qs = v(q)[last]
let qns = v(qn)[last]
echo "off_clock_vce = $&vce_off idle_vbe = $&vbe_idle cm_drop = $&drop q = $&qs qn = $&qns"
.endc
.end
