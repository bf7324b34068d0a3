* ------------------------------------------------------------------
* efs_buf_1_pole.sp  linear stand-in buffer, one pole on each pin
* ------------------------------------------------------------------
.subckt efs_buf_1 A AN Z ZN VBN VRFP VDD VSS

* Unity differential gain
rz        VDD      Z      {pole_load}
rzn       VDD      ZN     {pole_load}
bz        Z        VSS    i = steered/2 - v(A, AN)/pole_load/2
bzn       ZN       VSS    i = steered/2 + v(A, AN)/pole_load/2
cz        Z        VSS    {pole_cap_z}
czn       ZN       VSS    {pole_cap_zn}
.ends efs_buf_1
