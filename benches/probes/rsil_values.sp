Probe: resistance of the ecl_latch_noef rsil pieces at 2 mA
.lib cornerRES.lib res_typ
.option rshunt=1e12

IRL 0 rl 2m
XRL rl 0 0 rsil w=1e-6 l=20.2e-6

IRC 0 rc1 2m
XRC1 rc1 rc2 0 rsil w=1e-6 l=18.6e-6
XRC2 rc2 rc3 0 rsil w=1e-6 l=25.6e-6
XRC3 rc3 0 0 rsil w=1e-6 l=11.8e-6

IRE 0 re 2m
XRE re 0 0 rsil w=1e-6 l=16.8e-6

.control
foreach temp -40 27 125
  set temp = $temp
  op
  let rl_ohm = v(rl) / 2m
  let rc_ohm = v(rc1) / 2m
  let re_ohm = v(re) / 2m
  echo "rl_ohm_$temp = $&rl_ohm"
  echo "rc_ohm_$temp = $&rc_ohm"
  echo "re_ohm_$temp = $&re_ohm"
end
.endc
.end
