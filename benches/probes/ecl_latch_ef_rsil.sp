Probe: resistance of the ecl_latch_ef rsil groups at their typical currents
.lib cornerRES.lib res_typ
.option rshunt=1e12

IRM 0 rm_0 2.0m
XRM0 rm_0 rm_1 0 rsil w=1.5e-6 l=20.14e-6
XRM1 rm_1 rm_2 0 rsil w=1.5e-6 l=20.14e-6
XRM2 rm_2 rm_3 0 rsil w=1.5e-6 l=20.14e-6
XRM3 rm_3 0 0 rsil w=1.5e-6 l=20.14e-6

IRL1 0 rl1_0 2.0m
XRL10 rl1_0 rl1_1 0 rsil w=1.5e-6 l=14.79e-6
XRL11 rl1_1 0 0 rsil w=1.5e-6 l=14.79e-6

IRE 0 re_0 2.0m
XRE0 re_0 re_1 0 rsil w=1.5e-6 l=12.21e-6
XRE1 re_1 0 0 rsil w=1.5e-6 l=12.21e-6

IRTC 0 rtc_0 2.0m
XRTC0 rtc_0 0 0 rsil w=1.5e-6 l=9.43e-6

IRS1C 0 rs1c_0 1.4m
XRS1C0 rs1c_0 rs1c_1 0 rsil w=1.0e-6 l=21.04e-6
XRS1C1 rs1c_1 rs1c_2 0 rsil w=1.0e-6 l=21.04e-6
XRS1C2 rs1c_2 rs1c_3 0 rsil w=1.0e-6 l=21.04e-6
XRS1C3 rs1c_3 rs1c_4 0 rsil w=1.0e-6 l=21.04e-6
XRS1C4 rs1c_4 rs1c_5 0 rsil w=1.0e-6 l=21.04e-6
XRS1C5 rs1c_5 rs1c_6 0 rsil w=1.0e-6 l=21.04e-6
XRS1C6 rs1c_6 rs1c_7 0 rsil w=1.0e-6 l=21.04e-6
XRS1C7 rs1c_7 0 0 rsil w=1.0e-6 l=21.04e-6

IRS1E 0 rs1e_0 1.4m
XRS1E0 rs1e_0 rs1e_1 0 rsil w=1.0e-6 l=13.07e-6
XRS1E1 rs1e_1 0 0 rsil w=1.0e-6 l=13.07e-6

IRF2C 0 rf2c_0 1.3m
XRF2C0 rf2c_0 rf2c_1 0 rsil w=1.0e-6 l=21.57e-6
XRF2C1 rf2c_1 rf2c_2 0 rsil w=1.0e-6 l=21.57e-6
XRF2C2 rf2c_2 rf2c_3 0 rsil w=1.0e-6 l=21.57e-6
XRF2C3 rf2c_3 rf2c_4 0 rsil w=1.0e-6 l=21.57e-6
XRF2C4 rf2c_4 0 0 rsil w=1.0e-6 l=21.57e-6

IRS2C 0 rs2c_0 1.3m
XRS2C0 rs2c_0 rs2c_1 0 rsil w=1.0e-6 l=19.29e-6
XRS2C1 rs2c_1 rs2c_2 0 rsil w=1.0e-6 l=19.29e-6
XRS2C2 rs2c_2 rs2c_3 0 rsil w=1.0e-6 l=19.29e-6
XRS2C3 rs2c_3 rs2c_4 0 rsil w=1.0e-6 l=19.29e-6
XRS2C4 rs2c_4 0 0 rsil w=1.0e-6 l=19.29e-6

IRS2E 0 rs2e_0 1.3m
XRS2E0 rs2e_0 rs2e_1 0 rsil w=1.0e-6 l=14.00e-6
XRS2E1 rs2e_1 0 0 rsil w=1.0e-6 l=14.00e-6

.control
foreach temp -40 27 125
  set temp = $temp
  op
  let r = v(rm_0) / 2.0m
  echo "rm_ohm_$temp = $&r"
  let r = v(rl1_0) / 2.0m
  echo "rl1_ohm_$temp = $&r"
  let r = v(re_0) / 2.0m
  echo "re_ohm_$temp = $&r"
  let r = v(rtc_0) / 2.0m
  echo "rtc_ohm_$temp = $&r"
  let r = v(rs1c_0) / 1.4m
  echo "rs1c_ohm_$temp = $&r"
  let r = v(rs1e_0) / 1.4m
  echo "rs1e_ohm_$temp = $&r"
  let r = v(rf2c_0) / 1.3m
  echo "rf2c_ohm_$temp = $&r"
  let r = v(rs2c_0) / 1.3m
  echo "rs2c_ohm_$temp = $&r"
  let r = v(rs2e_0) / 1.3m
  echo "rs2e_ohm_$temp = $&r"
end
.endc
.end
