buf_tran
* ------------------------------------------------------------------
* buf_tran.sp  efs_buf_1 FO4 delay and toggle rate
* ------------------------------------------------------------------

* Supplies and bias
vdd    VDD   0     {vdd}
vss    VSS   0     0
iref   VDD   IREF  50u
xbias  IREF  VBN   VRFP  VDD  VSS  efs_bias

* Delay chain, every stage loaded by four inputs
va1    A1    0     pulse({vdd - vdd/3} {vdd} 0.5n 20p 20p 1.98n 4n)
van1   AN1   0     pulse({vdd} {vdd - vdd/3} 0.5n 20p 20p 1.98n 4n)
xd1    A1    AN1   A2    AN2   VBN  VRFP  VDD  VSS  efs_buf_1
xe1    A2    AN2   E1    EN1   VBN  VRFP  VDD  VSS  efs_buf_1
xe2    A2    AN2   E2    EN2   VBN  VRFP  VDD  VSS  efs_buf_1
xe3    A2    AN2   E3    EN3   VBN  VRFP  VDD  VSS  efs_buf_1
xd2    A2    AN2   A     AN    VBN  VRFP  VDD  VSS  efs_buf_1
xf1    A     AN    F1    FN1   VBN  VRFP  VDD  VSS  efs_buf_1
xf2    A     AN    F2    FN2   VBN  VRFP  VDD  VSS  efs_buf_1
xf3    A     AN    F3    FN3   VBN  VRFP  VDD  VSS  efs_buf_1
xdut   A     AN    Z     ZN    VBN  VRFP  VDD  VSS  efs_buf_1
xl1    Z     ZN    L1    LN1   VBN  VRFP  VDD  VSS  efs_buf_1
xl2    Z     ZN    L2    LN2   VBN  VRFP  VDD  VSS  efs_buf_1
xl3    Z     ZN    L3    LN3   VBN  VRFP  VDD  VSS  efs_buf_1
xl4    Z     ZN    L4    LN4   VBN  VRFP  VDD  VSS  efs_buf_1

* Toggle search switch: the sizing step sets toggle_search to 0 to skip the
* bisection, which takes most of the run
.param toggle_search = 1
vts    TS    0     {toggle_search}

* Toggle copy, full-swing sine input and four loads
vcm    CM    0     {vdd - vdd/6}
vid    ID    0     dc 0 sin(0 {vdd/3} 1g)
ba     T     0     v = v(CM) + v(ID)/2
ban    TN    0     v = v(CM) - v(ID)/2
xtog   T     TN    Y     YN    VBN  VRFP  VDD  VSS  efs_buf_1
xm1    Y     YN    M1    MN1   VBN  VRFP  VDD  VSS  efs_buf_1
xm2    Y     YN    M2    MN2   VBN  VRFP  VDD  VSS  efs_buf_1
xm3    Y     YN    M3    MN3   VBN  VRFP  VDD  VSS  efs_buf_1
xm4    Y     YN    M4    MN4   VBN  VRFP  VDD  VSS  efs_buf_1

.control
set num_threads = 1

* Input levels from the chain
op
set searchv = $&v(TS)
let dv = abs(v(A2) - v(AN2))
let cm = (v(A2) + v(AN2))/2
set dvv = $&dv
set cmv = $&cm
alter vcm dc = $cmv

* DC levels of the toggle copy
alter vid dc = $dvv
op
let drop = v(VDD) - v(Y)
let dropn = v(VDD) - v(YN)
set dy1 = $&drop
set dn1 = $&dropn
alter vid dc = -$dvv
op
let drop = v(VDD) - v(Y)
let dropn = v(VDD) - v(YN)
set dy0 = $&drop
set dn0 = $&dropn
let need = 0.8*($dy0 - $dy1)
let needn = 0.8*($dn1 - $dn0)
let edge = 0.8*($dn1 - $dy1)
let nedge = -edge
set needv = $&need
set neednv = $&needn
set edgev = $&edge
set nedgev = $&nedge
alter vid dc = 0

* FO4 delay and 10-90 % transition, second edges
tran 1p 8.5n 0 10p
let vin = v(A) - v(AN)
let vout = v(Z) - v(ZN)
meas tran delay_rise trig vin val=0 rise=2 targ vout val=0 rise=2
meas tran delay_fall trig vin val=0 fall=2 targ vout val=0 fall=2
meas tran transition_rise trig vout val=$nedgev rise=2 targ vout val=$edgev rise=2
meas tran transition_fall trig vout val=$edgev fall=2 targ vout val=$nedgev fall=2
let delay_fo4_ps = 1e12*delay_rise
if delay_fall > delay_rise
  let delay_fo4_ps = 1e12*delay_fall
end
let transition_fo4_ps = 1e12*transition_rise
if transition_fall > transition_rise
  let transition_fo4_ps = 1e12*transition_fall
end
let delay_rise_ps = 1e12*delay_rise
let delay_fall_ps = 1e12*delay_fall
let transition_rise_ps = 1e12*transition_rise
let transition_fall_ps = 1e12*transition_fall
set delayv = $&delay_fo4_ps
set transv = $&transition_fo4_ps
set delayrisev = $&delay_rise_ps
set delayfallv = $&delay_fall_ps
set transrisev = $&transition_rise_ps
set transfallv = $&transition_fall_ps

* Toggle rate, bisection on a log scale over a fixed count
* The rate is the frequency of a sine at the full two-level swing. It passes
* when both pins reach 80 % of their DC swing over the last three of ten
* periods, with time steps of at most 1/50 period.
set flo = 50e6
set fhi = 64e9
set passed = 0
set rounds = 12
if $searchv < 0.5
  set rounds = 0
end
repeat $rounds
  let fm = sqrt($flo*$fhi)
  let period = 1/fm
  let tstep = period/50
  let tstop = 10*period
  let tfrom = 7*period
  set fmv = $&fm
  set stepv = $&tstep
  set stopv = $&tstop
  set fromv = $&tfrom
  alter @vid[sin] = [ 0 $dvv $fmv ]
  tran $stepv $stopv 0 $stepv
  meas tran ymax max v(Y) from=$fromv to=$stopv
  meas tran ymin min v(Y) from=$fromv to=$stopv
  meas tran ynmax max v(YN) from=$fromv to=$stopv
  meas tran ynmin min v(YN) from=$fromv to=$stopv
  if (ymax - ymin >= $needv) & (ynmax - ynmin >= $neednv)
    set flo = $fmv
    set passed = 1
  else
    set fhi = $fmv
  end
end
if $passed > 0
  let toggle_ghz = $flo/1e9
else
  let toggle_ghz = 0
end

echo delay_fo4_ps = $delayv
echo transition_fo4_ps = $transv
if $searchv > 0.5
  echo toggle_ghz = $&toggle_ghz
end
echo delay_rise_ps = $delayrisev
echo delay_fall_ps = $delayfallv
echo transition_rise_ps = $transrisev
echo transition_fall_ps = $transfallv
.endc

.end
