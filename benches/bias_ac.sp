bias_ac
* ------------------------------------------------------------------
* bias_ac.sp  efs_bias replica loop phase margin
* ------------------------------------------------------------------

* The loop gain T follows from the admittance into VRFP with the loop
* working (xdut) and with the replica output held at AC ground (xopen):
* Y_dut = Y_open (1 + T). Each copy carries its own tails load, and each
* VRFP is driven through 1 F so that the operating point is untouched.

.param tails = 1

* Supplies, references and the load cells' inputs
vdd    VDD    0      {vdd}
vss    VSS    0      0
iref1  VDD    IREF1  50u
iref2  VDD    IREF2  50u
va     A      0      {vdd}
van    AN     0      {vdd - vdd/3}

* Loop working
xdut   IREF1  VBN1   VRFP1  VDD    VSS   efs_bias
xload1 A      AN     Z1     ZN1    VBN1  VRFP1  VDD  VSS  efs_buf_1  m={tails}
cdrv1  VRFP1  DRV1   1
vdrv1  DRV1   0      dc 0  ac 1

* Loop opened at the replica output
xopen  IREF2  VBN2   VRFP2  VDD    VSS   efs_bias
xload2 A      AN     Z2     ZN2    VBN2  VRFP2  VDD  VSS  efs_buf_1  m={tails}
cdrv2  VRFP2  DRV2   1
vdrv2  DRV2   0      dc 0  ac 1
chold  xopen.rep  0  1

.control
ac dec 100 1k 10g
let loop   = i(vdrv1)/i(vdrv2) - 1
let gain   = mag(loop)
let phase  = cph(loop)*180/pi
* A loop whose gain stays below 1 from the lowest frequency never crosses
* unity and cannot ring; its margin is printed as 180 degrees, and its DC
* gain shows how poorly it regulates (bias_dc loop_error_pct)
let loop_gain_dc = gain[0]
let phase_margin_deg = 180
if loop_gain_dc > 1
  meas ac unity_hz when gain = 1 fall = 1
  meas ac unity_phase find phase at = unity_hz
  let phase_margin_deg = 180 + unity_phase
end
print phase_margin_deg
print loop_gain_dc

* Capacitance on VRFP with the loop open
let open_pf = -imag(i(vdrv2))/(2*pi*frequency)*1e12
meas ac vrfp_pf find open_pf at = 10meg
.endc

.end
