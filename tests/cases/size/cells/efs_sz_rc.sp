* efs_sz_rc: rhigh divider and an idle NMOS for the size tests
.subckt efs_sz_rc A Z VDD VSS wres=1u lres=2u
+ wn=1u  ngn=2
XR1 A    Z    VSS      rhigh        w={wres} l={lres}
XR2 Z    VSS  VSS      rhigh        w={wres} l={lres}
XN1 Z    VSS  VSS VSS  sg13_lv_nmos w={wn}   l=0.13u ng={ngn}
.ends efs_sz_rc
