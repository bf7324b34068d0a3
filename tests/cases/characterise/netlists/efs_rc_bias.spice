* efs_rc_bias: dividers for the hand comparison
.subckt efs_rc_bias IREF VBN VRFP VDD VSS
RI  IREF VSS  10k
CI  IREF VSS  30f
RN1 VDD  VBN  100k
RN2 VBN  VSS  100k
RP1 VDD  VRFP 100k
RP2 VRFP VSS  50k
.ends efs_rc_bias
