sz_bad
* ------------------------------------------------------------------
* sz_bad.sp  a deck that names a subcircuit nobody defines
* ------------------------------------------------------------------
va     A     0     {vdd}
xdut   A     Z     0     0     efs_sz_nosuch

.control
op
echo r_kohm = 1
.endc

.end
