bias_startup
* ------------------------------------------------------------------
* bias_startup.sp  efs_bias start-up on a slow supply ramp
* ------------------------------------------------------------------

* The sources carry their final values as DC values, so the operating
* point gives the settled state, while the transient starts from zero.
* Settling is judged against that operating point, not against the end
* of the run, so a slow drift cannot pass as settled.

.param tails = 1

* Supplies, reference and load inputs ramp together from zero
vdd    VDD    0      dc {vdd}          pwl(0 0 100n {vdd})
vss    VSS    0      0
iref   VDD    IREF   dc 50u            pwl(0 0 100n 50u)
va     A      0      dc {vdd}          pwl(0 0 100n {vdd})
van    AN     0      dc {vdd - vdd/3}  pwl(0 0 100n {vdd - vdd/3})

* Bias cell and its tails
xdut   IREF   VBN    VRFP   VDD    VSS   efs_bias
xload  A      AN     Z      ZN     VBN   VRFP   VDD  VSS  efs_buf_1  m={tails}

.control
* Settled state
op
let vbn_op  = v(VBN)
let vrfp_op = v(VRFP)
set vbnv  = $&vbn_op
set vrfpv = $&vrfp_op

* Power-up from zero
tran 0.5n 600n 0 2n
let last = length(time) - 1
let vbn_startup_v  = v(VBN)[last]
let vrfp_startup_v = v(VRFP)[last]
print vbn_startup_v
print vrfp_startup_v

* End of the run against the settled state
let vbn_end_error_pct  = 100*(vbn_startup_v - $vbnv)/$vbnv
let vrfp_end_error_pct = 100*(vrfp_startup_v - $vrfpv)/$vrfpv
print vbn_end_error_pct
print vrfp_end_error_pct

* Settling within 1 % of the settled state, from the start of the ramp
* The last crossing of the 1 % band is taken. A value that leaves the band
* again before the end shows in the end errors above.
let vbn_error  = abs(v(VBN) - $vbnv)/$vbnv
let vrfp_error = abs(v(VRFP) - $vrfpv)/$vrfpv
meas tran vbn_s  when vbn_error = 0.01 cross = last
meas tran vrfp_s when vrfp_error = 0.01 cross = last
let vbn_settle_ns  = vbn_s*1e9
let vrfp_settle_ns = vrfp_s*1e9
print vbn_settle_ns
print vrfp_settle_ns

* The later of the two, counted from the end of the 100 ns ramp
let startup_ns = vbn_settle_ns
if vrfp_settle_ns > startup_ns
  let startup_ns = vrfp_settle_ns
end
let startup_ns = startup_ns - 100
if startup_ns < 0
  let startup_ns = 0
end
print startup_ns

* Voltage end to end of each rhigh segment
* XRF1 and XRF2 lie in parallel between IREF and VBN. The divider taps
* other than VREF carry no label in the layout, so the divider is read
* in two groups, XR1 and XR2 above VREF and XR3 to XR6 below it, and
* each group's voltage is shared by its equal segments in series.
let feed  = v(IREF) - v(VBN)
let upper = (v(VDD) - v(xdut.vref))/2
let lower = (v(xdut.vref) - v(VSS))/4
let feed_v  = feed[last]
let upper_v = upper[last]
let lower_v = lower[last]
print feed_v
print upper_v
print lower_v

* Largest terminal voltage against the body at VSS
* The kit's r3_cmc model compares this voltage with its vmax, which the
* kit leaves at its default.
let ends = vector(4)
let ends[0] = abs(v(IREF)[last])
let ends[1] = abs(v(VBN)[last])
let ends[2] = abs(v(VDD)[last])
let ends[3] = abs(v(xdut.vref)[last])
let rhigh_body_v = vecmax(ends)
print rhigh_body_v
.endc

.end
