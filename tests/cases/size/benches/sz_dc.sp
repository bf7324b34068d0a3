sz_dc
* ------------------------------------------------------------------
* sz_dc.sp  efs_sz_rc resistance and divider ratio
* ------------------------------------------------------------------
.param iload = 0
.param copy_w=1u copy_ng=2

va     A     0     {vdd}
vd     VDD   0     {vdd}
vs     VSS   0     0
il     Z     0     {iload}
xdut   A     Z     VDD   VSS   efs_sz_rc

.control
set num_threads = 1
op
let r_kohm = v(A)/(-i(va))/1000
let ratio = v(Z)/v(A)
echo r_kohm = $&r_kohm
echo ratio = $&ratio
.endc

.end
