* ------------------------------------------------------------------
* efs_buf_1_load.sp  stand-in buffer as a resistive bias load
* ------------------------------------------------------------------
.subckt efs_buf_1 A AN Z ZN VBN VRFP VDD VSS
rvbn      VBN       VSS    {load_r}
rvrfp     VRFP      VSS    {load_r}
rz        VDD       Z      8k
rzn       VDD       ZN     8k
.ends efs_buf_1
