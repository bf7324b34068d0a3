bias_dc
* ------------------------------------------------------------------
* bias_dc.sp  efs_bias bias voltages and supply current
* ------------------------------------------------------------------

* Reference current, moved by the sizing step's VRFP window target
.param iref = 50u

* Supplies and reference
vdd    VDD   0     {vdd}
vss    VSS   0     0
iref   VDD   IREF  {iref}

* The cell draws its supply through vcell, so IREF stays out of idd_ua
vcell  VDD   VDDB  0
xdut   IREF  VBN   VRFP  VDDB  VSS  efs_bias

.control
op
let vbn_v  = v(VBN)
let vrfp_v = v(VRFP)
let idd_ua = i(vcell)*1e6
let iref_v = v(IREF)
let loop_error_pct = 100*(v(xdut.rep) - v(xdut.vref))/(v(VDD)/3)
print vbn_v
print vrfp_v
print idd_ua
print iref_v
print loop_error_pct
.endc

.end
