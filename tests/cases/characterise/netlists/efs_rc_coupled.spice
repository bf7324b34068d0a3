* efs_rc_coupled: RC buffer whose Z couples into VRFP, for the fixture supply tests
.subckt efs_rc_coupled A AN Z ZN VBN VRFP VDD VSS
R1  A    Z    10k
C1  Z    VSS  3f
R2  AN   ZN   20k
C2  ZN   VSS  3f
CK  Z    VRFP 3f
RL  VDD  VSS  100k
RB  VBN  VSS  100k
CB  VBN  VSS  3f
CR  VRFP VSS  5f
.ends efs_rc_coupled
