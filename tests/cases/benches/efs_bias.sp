* ------------------------------------------------------------------
* efs_bias.sp  stand-in bias cell, fixed VBN and VRFP
* ------------------------------------------------------------------
.subckt efs_bias IREF VBN VRFP VDD VSS
riref   IREF   VSS    10k
vbn     VBN    VSS    {bias_vbn}
vrfp    VRFP   VSS    {bias_vrfp}
.ends efs_bias
