* efs_rc_test: RC buffer for the hand comparison
.subckt efs_rc_test A AN Z ZN VBN VRFP VDD VSS
R1  A    Z    10k
C1  Z    VSS  3f
R2  AN   ZN   20k
C2  ZN   VSS  3f
CA  A    VSS  4f
CAN AN   VSS  4f
CX  VDD  Z    2f
RL  VDD  VSS  100k
CB  VBN  VSS  3f
CR  VRFP VSS  5f
.ends efs_rc_test
