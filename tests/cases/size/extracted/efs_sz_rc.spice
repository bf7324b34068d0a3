* efs_sz_rc, extracted for the size tests
.subckt efs_sz_rc A Z VDD VSS
X0 A Z VSS rhigh w=1u l=2u
X1 Z VSS VSS rhigh w=1u l=2u
X2 Z VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X3 Z VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 A Z 2f
Cw1 Z VSS 3f
Cw2 a VSS 1.5f
Cw3 net_3_4 Z 0.25f
Cw4 net_3_4 VSS 0.5f
Cw5 VDD VDD 9f
.ends efs_sz_rc
