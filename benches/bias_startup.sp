bias_startup
* ------------------------------------------------------------------
* bias_startup.sp  efs_bias start-up on a slow supply ramp
* ------------------------------------------------------------------

* Supplies, reference and load inputs ramp together from zero
vdd    VDD    0      pwl(0 0 100n {vdd})
vss    VSS    0      0
iref   VDD    IREF   pwl(0 0 100n 50u)
va     A      0      pwl(0 0 100n {vdd})
van    AN     0      pwl(0 0 100n {vdd - vdd/3})

* Bias cell and one drive-1 tail
xdut   IREF   VBN    VRFP   VDD    VSS   efs_bias
xload  A      AN     Z      ZN     VBN   VRFP   VDD  VSS  efs_buf_1

.control
tran 0.5n 600n 0 2n
let last = length(time) - 1

* Settled values
let vbn_startup_v  = v(VBN)[last]
let vrfp_startup_v = v(VRFP)[last]
print vbn_startup_v
print vrfp_startup_v

* Settling, from the start of the ramp
let vbn_error  = abs(v(VBN) - vbn_startup_v)/vbn_startup_v
let vrfp_error = abs(v(VRFP) - vrfp_startup_v)/vrfp_startup_v
meas tran vbn_s  when vbn_error = 0.01 cross = last
meas tran vrfp_s when vrfp_error = 0.01 cross = last
let vbn_settle_ns  = vbn_s*1e9
let vrfp_settle_ns = vrfp_s*1e9
print vbn_settle_ns
print vrfp_settle_ns
let settle = vector(2)
let settle[0] = vbn_settle_ns
let settle[1] = vrfp_settle_ns
let startup_ns = vecmax(settle)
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

* Largest segment voltage, settled and over the whole run
let across = vector(3)
let across[0] = abs(feed_v)
let across[1] = abs(upper_v)
let across[2] = abs(lower_v)
let rhigh_max_v = vecmax(across)
print rhigh_max_v
let peaks = vector(3)
let peaks[0] = vecmax(abs(feed))
let peaks[1] = vecmax(abs(upper))
let peaks[2] = vecmax(abs(lower))
let rhigh_peak_v = vecmax(peaks)
print rhigh_peak_v

* Largest terminal voltage against the body at VSS
* The kit's r3_cmc model compares this voltage with its vmax. The
* unlabelled taps lie between VREF and VDD or VREF and VSS.
let ends = vector(4)
let ends[0] = abs(v(IREF)[last]      - v(VSS)[last])
let ends[1] = abs(v(VBN)[last]       - v(VSS)[last])
let ends[2] = abs(v(VDD)[last]       - v(VSS)[last])
let ends[3] = abs(v(xdut.vref)[last] - v(VSS)[last])
let rhigh_body_v = vecmax(ends)
print rhigh_body_v
.endc

.end
