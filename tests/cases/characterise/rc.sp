* efsteer characterise: RC step for the parser tests
vi_a a 0 pwl(0 0.8 1e-10 0.8 2e-10 1.2)
r1 a z 10k
cl_z z 0 5f
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 2e-11 1e-9 0 2e-11
wrdata rc_waves.txt v(a) v(z) i(vi_a)
op
let s0_watts = v(a)*i(vi_a)
print s0_watts
let s0_z = v(z)
print s0_z
echo efsteer-end
quit
.endc
.end
