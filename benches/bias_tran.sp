bias_tran
* ------------------------------------------------------------------
* bias_tran.sp  efs_bias settling of VRFP after power-up
* ------------------------------------------------------------------

* xdut powers up with VRFP free, so the VDD decoupling lifts it to the
* upper rail. xlow holds VRFP at VSS until 20 ns and starts from there.
* settle_ns is printed for both, each from its own start.
*
* The sources carry their final values as DC values, so the operating
* point gives the settled VRFP, with the hold released. Settling is judged
* against it, so a slow drift cannot pass as settled.

.param tails = 1

* Supplies ramp from zero in 1 ns
vdd    VDD    0      dc {vdd}          pwl(0 0 1n {vdd})
vss    VSS    0      0
iref1  VDD    IREF1  50u
iref2  VDD    IREF2  50u
va     A      0      dc {vdd}          pwl(0 0 1n {vdd})
van    AN     0      dc {vdd - vdd/3}  pwl(0 0 1n {vdd - vdd/3})

* Start from the upper rail
xdut   IREF1  VBN1   VRFP1  VDD    VSS   efs_bias
xload1 A      AN     Z1     ZN1    VBN1  VRFP1  VDD  VSS  efs_buf_1  m={tails}

* Start from the lower rail
xlow   IREF2  VBN2   VRFP2  VDD    VSS   efs_bias
xload2 A      AN     Z2     ZN2    VBN2  VRFP2  VDD  VSS  efs_buf_1  m={tails}
vhold  HOLD   0      dc 0              pwl(0 1 20n 1 20.1n 0)
shold  VRFP2  VSS    HOLD   0      clamp
.model clamp sw vt = 0.5 vh = 0.1 ron = 10 roff = 1e12

.control
* Settled state
op
let op1 = v(VRFP1)
let op2 = v(VRFP2)
set final1 = $&op1
set final2 = $&op2

* Power-up
tran 0.2n 1u 0 1n
let last   = length(time) - 1
let error1 = abs(v(VRFP1) - $final1)/$final1
let error2 = abs(v(VRFP2) - $final2)/$final2
meas tran upper_s when error1 = 0.01 cross = last
meas tran lower_s when error2 = 0.01 cross = last
let settle_ns = upper_s*1e9
print settle_ns
let settle_ns = (lower_s - 20.1e-9)*1e9
print settle_ns

* End of the run against the settled state
let end_error_pct = 100*(v(VRFP1)[last] - $final1)/$final1
print end_error_pct
let end_error_pct = 100*(v(VRFP2)[last] - $final2)/$final2
print end_error_pct
.endc

.end
