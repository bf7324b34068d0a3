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
* XRF1 and XRF2 lie in parallel between IREF and VBN, so rf gives both.
let rf = v(IREF)      - v(VBN)
let r1 = v(VDD)       - v(xdut.ref1)
let r2 = v(xdut.ref1) - v(xdut.vref)
let r3 = v(xdut.vref) - v(xdut.ref3)
let r4 = v(xdut.ref3) - v(xdut.ref4)
let r5 = v(xdut.ref4) - v(xdut.ref5)
let r6 = v(xdut.ref5) - v(VSS)
let rf_v = rf[last]
let r1_v = r1[last]
let r2_v = r2[last]
let r3_v = r3[last]
let r4_v = r4[last]
let r5_v = r5[last]
let r6_v = r6[last]
print rf_v
print r1_v
print r2_v
print r3_v
print r4_v
print r5_v
print r6_v

* Largest segment voltage, settled and over the whole run
let across = vector(7)
let across[0] = abs(rf_v)
let across[1] = abs(r1_v)
let across[2] = abs(r2_v)
let across[3] = abs(r3_v)
let across[4] = abs(r4_v)
let across[5] = abs(r5_v)
let across[6] = abs(r6_v)
let rhigh_max_v = vecmax(across)
print rhigh_max_v
let peaks = vector(7)
let peaks[0] = vecmax(abs(rf))
let peaks[1] = vecmax(abs(r1))
let peaks[2] = vecmax(abs(r2))
let peaks[3] = vecmax(abs(r3))
let peaks[4] = vecmax(abs(r4))
let peaks[5] = vecmax(abs(r5))
let peaks[6] = vecmax(abs(r6))
let rhigh_peak_v = vecmax(peaks)
print rhigh_peak_v

* Largest terminal voltage against the body at VSS
* The kit's r3_cmc model compares this voltage with its vmax.
let ends = vector(8)
let ends[0] = abs(v(IREF)[last]      - v(VSS)[last])
let ends[1] = abs(v(VBN)[last]       - v(VSS)[last])
let ends[2] = abs(v(VDD)[last]       - v(VSS)[last])
let ends[3] = abs(v(xdut.ref1)[last] - v(VSS)[last])
let ends[4] = abs(v(xdut.vref)[last] - v(VSS)[last])
let ends[5] = abs(v(xdut.ref3)[last] - v(VSS)[last])
let ends[6] = abs(v(xdut.ref4)[last] - v(VSS)[last])
let ends[7] = abs(v(xdut.ref5)[last] - v(VSS)[last])
let rhigh_body_v = vecmax(ends)
print rhigh_body_v
.endc

.end
