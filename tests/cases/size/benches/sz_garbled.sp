sz_garbled
* ------------------------------------------------------------------
* sz_garbled.sp  efs_sz_rc with a figure line that is no number
* ------------------------------------------------------------------
va     A     0     {vdd}
vs     VSS   0     0
xdut   A     Z     VSS   VSS   efs_sz_rc

.control
op
echo r_kohm = 7.4.1
.endc

.end
