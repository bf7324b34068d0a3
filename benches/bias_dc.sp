bias_dc
* ------------------------------------------------------------------
* bias_dc.sp  efs_bias bias voltages and supply current
* ------------------------------------------------------------------

* Supplies and reference
vdd    VDD   0     {vdd}
vss    VSS   0     0
iref   VDD   IREF  50u

* The cell draws its supply through vcell, so IREF stays out of idd_ua
vcell  VDD   VDDB  0
xdut   IREF  VBN   VRFP  VDDB  VSS  efs_bias

.control
op
let vbn_v  = v(VBN)
let vrfp_v = v(VRFP)
let idd_ua = i(vcell)*1e6
let iref_v = v(IREF)
print vbn_v
print vrfp_v
print idd_ua
print iref_v
.endc

.end
