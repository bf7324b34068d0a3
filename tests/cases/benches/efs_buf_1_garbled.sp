* ------------------------------------------------------------------
* efs_buf_1_garbled.sp  stand-in buffer cut short, for a failing run
* ------------------------------------------------------------------
.subckt efs_buf_1 A AN Z ZN VBN VRFP VDD VSS
rz        VDD      Z      {pole_load}
rzn       VDD      ZN
bz        Z        VSS    i = steered/2 - v(A, AN
