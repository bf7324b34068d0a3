* efs_rc_and2: ideal AND2 stage into RC outputs for the hand comparison
* Each pair acts through a tanh 5 mV wide, so the stage switches as the pair crosses.
.subckt efs_rc_and2 A AN B BN Z ZN VBN VRFP VDD VSS
BZ  zi   VSS  V = 0.8 + 0.1*(1 + tanh((V(A) - V(AN))/0.005))*(1 + tanh((V(B) - V(BN))/0.005))
R1  zi   Z    10k
C1  Z    VSS  5f
BZN zni  VSS  V = 1.2 - 0.1*(1 + tanh((V(A) - V(AN))/0.005))*(1 + tanh((V(B) - V(BN))/0.005))
R2  zni  ZN   10k
C2  ZN   VSS  5f
CXA VDD  A    1f
RL  VDD  VSS  100k
CB  VBN  VSS  3f
CR  VRFP VSS  5f
.ends efs_rc_and2
