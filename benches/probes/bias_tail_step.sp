Probe: bias_tail rail after a 0.2 V step of VCC and a 50 uA step of load, typ and 27 C
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.option rshunt=1e12
.include ../../cells/bias_tail/bias_tail.spice
.param rail=0.1p

VCC vcc 0 pwl(0 4.0 2n 4.0 2.02n 4.2)
Xdut vcc 0 vb bias_tail
XQT tc vb te 0 npn13G2 Nx=1
XRE te 0 0 rsil w=1e-6 l=16.8e-6
VCT tc 0 1.3
CRAIL vb 0 {rail}
ILOAD vb 0 pwl(0 0 4n 0 4.01n 50u)

.control
foreach rail 0.1p 1p 3p
  alterparam rail=$rail
  reset
  tran 0.2p 6n
  meas tran before avg v(vb) from=1.5n to=2n
  meas tran high max v(vb) from=2n to=3n
  meas tran low min v(vb) from=2n to=3n
  meas tran settled avg v(vb) from=3.8n to=4n
  meas tran after min v(vb) from=4n to=6n
  let supply_step_mv = 1e3 * max(abs(high - settled), abs(low - settled))
  let left_mv = 1e3 * abs(v(vb)[length(time) - 1] - settled)
  let load_step_mv = 1e3 * abs(after - settled)
  echo "rail $rail: supply_step_mv = $&supply_step_mv load_step_mv = $&load_step_mv"
end
.endc
.end
