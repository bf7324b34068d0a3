sz_const
* ------------------------------------------------------------------
* sz_const.sp  a divider of ideal resistors, free of the cell's sizes
* ------------------------------------------------------------------
va     A     0     {vdd}
r1     A     M     3k
r2     M     0     1k

.control
set num_threads = 1
op
let quarter_v = v(M)
echo quarter_v = $&quarter_v
.endc

.end
