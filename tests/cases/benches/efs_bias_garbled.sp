* ------------------------------------------------------------------
* efs_bias_garbled.sp  stand-in bias cell cut short, for a failing run
* ------------------------------------------------------------------
.subckt efs_bias IREF VBN VRFP VDD VSS
bon       on        0      v = min(max(v(VDD, VSS)/on_supply, 0), 1)
rvbn      vbn_set   VBN
bvrfp     vrfp_set  VSS    v = vrfp_target*v(on
