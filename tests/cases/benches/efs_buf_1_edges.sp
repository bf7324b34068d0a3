* ------------------------------------------------------------------
* efs_buf_1_edges.sp  linear stand-in buffer with unequal rise and fall
* ------------------------------------------------------------------
.subckt efs_buf_1 A AN Z ZN VBN VRFP VDD VSS

* Direction of the differential output
bdir      dir      0      v = tanh((v(A, AN) - v(Z, ZN))/0.001)

* Unity differential gain, one pole whose time constant follows the direction
bz        VSS      Z      i = edge_cap*(v(VDD) - swing/2 + v(A, AN)/2 - v(Z))*((1 + v(dir))/tau_rise + (1 - v(dir))/tau_fall)/2
bzn       VSS      ZN     i = edge_cap*(v(VDD) - swing/2 - v(A, AN)/2 - v(ZN))*((1 + v(dir))/tau_rise + (1 - v(dir))/tau_fall)/2
cz        Z        VSS    {edge_cap}
czn       ZN       VSS    {edge_cap}
.ends efs_buf_1
