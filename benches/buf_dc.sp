buf_dc
* ------------------------------------------------------------------
* buf_dc.sp  efs_buf_1 DC levels, gain, VSR and tail
* ------------------------------------------------------------------

* Supplies and bias
vdd    VDD   0     {vdd}
vss    VSS   0     0
iref   VDD   IREF  50u
xbias  IREF  VBN   VRFP  VDD  VSS  efs_bias

* Cell rails
vddc   VDDC  0     {vdd}
vssc   VSSC  0     0

* Driver chain
va1    A1    0     {vdd}
van1   AN1   0     {vdd - vdd/3}
xd1    A1    AN1   A2    AN2   VBN  VRFP  VDD   VSS  efs_buf_1
xd2    A2    AN2   A3    AN3   VBN  VRFP  VDD   VSS  efs_buf_1

* Cell input
vcm    CM    0     {vdd - vdd/6}
vid    ID    0     0
ba     A     0     v = v(CM) + v(ID)/2
ban    AN    0     v = v(CM) - v(ID)/2
xdut   A     AN    Z     ZN    VBN  VRFP  VDDC  VSSC  efs_buf_1

* Off-branch current probes
iz     Z     0     0
izn    ZN    0     0

* Tail copy for VDSAT
* The extracted netlist renumbers devices, so the tail's VDSAT is read from
* this copy of XNS, which follows the tail gate and drain voltages.
* Its size must follow XNS in cells/efs_buf_1.sp. efsteer size writes the
* parameters below with the tail's size.
.param copy_w=20u copy_l=1u copy_ng=25
ecd    CD    0     xdut.tail  0  1
ecg    CG    0     VBN        0  1
xcopy  CD    CG    0     0     sg13_lv_nmos  w={copy_w}  l={copy_l}  ng={copy_ng}  mm_ok=0

.control
set num_threads = 1

* Levels of a two-level cell
op
set levh = $&v(A3)
set levl = $&v(AN3)
set vddv = $&v(VDD)
set irefv = $&@iref[dc]
set vrfpv = $&v(VRFP)
let dv = $levh - $levl
let cm = ($levh + $levl)/2
set dvv = $&dv
set cmv = $&cm
alter vcm dc = $cmv

* State A high
alter vid dc = $dvv
op
let drop = v(VDDC) - v(Z)
let dropn = v(VDDC) - v(ZN)
set dz1 = $&drop
set dn1 = $&dropn
set ib1 = $&vssc#branch
set tl1 = $&v(xdut.tail)
set ds1 = $&@n.xcopy.nsg13_lv_nmos[vdss]

* State A low
alter vid dc = -$dvv
op
let drop = v(VDDC) - v(Z)
let dropn = v(VDDC) - v(ZN)
set dz0 = $&drop
set dn0 = $&dropn
set ib0 = $&vssc#branch
set tl0 = $&v(xdut.tail)
set ds0 = $&@n.xcopy.nsg13_lv_nmos[vdss]

* Switching point
alter vid dc = 0
op
set ibm = $&vssc#branch
set tlm = $&v(xdut.tail)
set dsm = $&@n.xcopy.nsg13_lv_nmos[vdss]

* Differential transfer
* Margins are taken on the differential signal, so noise on one wire of
* the pair may reach the full margin.
* The transfer is read on a 0.5 mV grid from -1.5 to 1.5 times the input
* swing. A coarse sweep on every 32nd grid point places three windows of
* the grid, at the zero crossing and at both unity-gain points, and only
* those are swept on the grid.
let span = 1.5*$dvv
let nspan = -span
set spanv = $&span
set nspanv = $&nspan
dc vid $nspanv $spanv 16m
let vod = v(Z) - v(ZN)
let slope = deriv(vod)
meas dc xzero find v(ID) when vod=0
set xzv = $&xzero
set unity = 0
if vecmax(slope) > 1
  meas dc xlow find v(ID) when slope=1 cross=1
  meas dc xhigh find v(ID) when slope=1 cross=2
  set xlv = $&xlow
  set xhv = $&xhigh
  set unity = 1
end

let from = $nspanv + 0.5m*floor(($xzv - 8m - $nspanv)/0.5m)
let to = from + 16m
set fromv = $&from
set tov = $&to
dc vid $fromv $tov 0.5m
let vod = v(Z) - v(ZN)
let slope = deriv(vod)
meas dc gain_a find slope when vod=0

let nm_v = 0
set nmv = $&nm_v
if $unity > 0
  let from = $nspanv + 0.5m*floor(($xlv - 8m - $nspanv)/0.5m)
  let to = from + 16m
  set fromv = $&from
  set tov = $&to
  dc vid $fromv $tov 0.5m
  let vod = v(Z) - v(ZN)
  let slope = deriv(vod)
  meas dc vil find v(ID) when slope=1 cross=1
  set vilv = $&vil
  let from = $nspanv + 0.5m*floor(($xhv - 8m - $nspanv)/0.5m)
  let to = from + 16m
  set fromv = $&from
  set tov = $&to
  dc vid $fromv $tov 0.5m
  let vod = v(Z) - v(ZN)
  let slope = deriv(vod)
  meas dc vih find v(ID) when slope=1 cross=1
  let nmh = ($dn1 - $dz1) - vih
  let nml = $vilv - ($dn0 - $dz0)
  let nm_v = nmh
  if nml < nmh
    let nm_v = nml
  end
  set nmv = $&nm_v
  set nmhv = $&nmh
  set nmlv = $&nml
end

* Off-branch current, A high
* With the input fully steered the Z branch carries no current, so the sink
* current that restores the measured off level of Z equals the off current.
* The sink is read on a 10 nA grid from -1 to 25 uA. A 1 uA sweep finds the
* level, and the grid is swept only 100 nA either side of it.
* The 1 uA sweep starts at -2 uA because meas skips the first interval of a
* sweep. A level outside -1 to 25 uA is read as the nearer end.
let half = $vddv/2
set halfv = $&half
alter vcm dc = $halfv
alter vid dc = $vddv
dc iz -2u 25u 1u
let drop = v(VDDC) - v(Z)
let last = length(drop) - 1
if drop[1] >= $dz1
  let ioff1 = -1u
else
  if drop[last] > $dz1
    meas dc icoarse1 when drop=$dz1
    set coarsev = $&icoarse1
    let from = -1u + 10n*floor((icoarse1 + 1u)/10n) - 100n
    let to = from + 210n
    set fromv = $&from
    set tov = $&to
    dc iz $fromv $tov 10n
    let drop = v(VDDC) - v(Z)
    let last = length(drop) - 1
    if (drop[0] < $dz1) & (drop[last] > $dz1)
      meas dc ioff1 when drop=$dz1
    else
      let ioff1 = $coarsev
    end
  else
    let ioff1 = 25u
  end
end
set ioff1v = $&ioff1

* Off-branch current, A low
alter vid dc = -$vddv
dc izn -2u 25u 1u
let drop = v(VDDC) - v(ZN)
let last = length(drop) - 1
if drop[1] >= $dn0
  let ioff0 = -1u
else
  if drop[last] > $dn0
    meas dc icoarse0 when drop=$dn0
    set coarsev = $&icoarse0
    let from = -1u + 10n*floor((icoarse0 + 1u)/10n) - 100n
    let to = from + 210n
    set fromv = $&from
    set tov = $&to
    dc izn $fromv $tov 10n
    let drop = v(VDDC) - v(ZN)
    let last = length(drop) - 1
    if (drop[0] < $dn0) & (drop[last] > $dn0)
      meas dc ioff0 when drop=$dn0
    else
      let ioff0 = $coarsev
    end
  else
    let ioff0 = 25u
  end
end
set ioff0v = $&ioff0

* Rail offset, cell VDD 5 mV down and cell VSS 5 mV up
alter vcm dc = $cmv
alter vddc dc = $vddv - 5m
alter vssc dc = 5m
alter vid dc = $dvv
op
let drop = v(VDDC) - v(Z)
let dropn = v(VDDC) - v(ZN)
set odz1 = $&drop
set odn1 = $&dropn
alter vid dc = -$dvv
op
let drop = v(VDDC) - v(Z)
let dropn = v(VDDC) - v(ZN)
set odz0 = $&drop
set odn0 = $&dropn

* Rail offset on one side only, 10 mV of cell VSS rise and then of cell VDD
* drop; printed for the design review, no row judges them
alter vddc dc = $vddv
alter vssc dc = 10m
alter vid dc = $dvv
op
let drop = v(VDDC) - v(Z)
let dropn = v(VDDC) - v(ZN)
set sdz1 = $&drop
set sdn1 = $&dropn
alter vid dc = -$dvv
op
let drop = v(VDDC) - v(Z)
let dropn = v(VDDC) - v(ZN)
set sdz0 = $&drop
set sdn0 = $&dropn
alter vddc dc = $vddv - 10m
alter vssc dc = 0
alter vid dc = $dvv
op
let drop = v(VDDC) - v(Z)
let dropn = v(VDDC) - v(ZN)
set ddz1 = $&drop
set ddn1 = $&dropn
alter vid dc = -$dvv
op
let drop = v(VDDC) - v(Z)
let dropn = v(VDDC) - v(ZN)
set ddz0 = $&drop
set ddn0 = $&dropn

* Figures
let target = $vddv/3
let errz = 100*(($dz0 - $dz1)/target - 1)
let errzn = 100*(($dn1 - $dn0)/target - 1)
let swing_error_pct = errz
if abs(errzn) > abs(errz)
  let swing_error_pct = errzn
end
let oerrz = 100*(($odz0 - $odz1)/target - 1)
let oerrzn = 100*(($odn1 - $odn0)/target - 1)
let swing_error_offset_pct = oerrz
if abs(oerrzn) > abs(oerrz)
  let swing_error_offset_pct = oerrzn
end
let serrz = 100*(($sdz0 - $sdz1)/target - 1)
let serrzn = 100*(($sdn1 - $sdn0)/target - 1)
let swing_error_vss_pct = serrz
if abs(serrzn) > abs(serrz)
  let swing_error_vss_pct = serrzn
end
let derrz = 100*(($ddz0 - $ddz1)/target - 1)
let derrzn = 100*(($ddn1 - $ddn0)/target - 1)
let swing_error_vdd_pct = derrz
if abs(derrzn) > abs(derrz)
  let swing_error_vdd_pct = derrzn
end
let vsr1 = 1 - $ioff1v/$ib1
let vsr0 = 1 - $ioff0v/$ib0
let vsr = vsr1
if vsr0 < vsr1
  let vsr = vsr0
end
let terr1 = 100*($ib1/$irefv - 1)
let terr0 = 100*($ib0/$irefv - 1)
let terrm = 100*($ibm/$irefv - 1)
let tail_error_pct = terr1
if abs(terr0) > abs(terr1)
  let tail_error_pct = terr0
end
let hr1 = 1000*($tl1 - $ds1)
let hr0 = 1000*($tl0 - $ds0)
let hrm = 1000*($tlm - $dsm)
let headroom_mv = hr1
if hr0 < headroom_mv
  let headroom_mv = hr0
end
if hrm < headroom_mv
  let headroom_mv = hrm
end
let swing_z_v = $dz0 - $dz1
let swing_zn_v = $dn1 - $dn0
let vrfp_v = $vrfpv
let tail_drain_mid_v = $tlm

echo swing_error_pct = $&swing_error_pct
echo swing_error_offset_pct = $&swing_error_offset_pct
echo vsr = $&vsr
echo nm_v = $nmv
echo tail_error_pct = $&tail_error_pct
echo headroom_mv = $&headroom_mv
echo swing_z_v = $&swing_z_v
echo swing_zn_v = $&swing_zn_v
echo tail_error_mid_pct = $&terrm
echo tail_drain_mid_v = $&tail_drain_mid_v
echo vrfp_v = $&vrfp_v
echo swing_error_vss_pct = $&swing_error_vss_pct
echo swing_error_vdd_pct = $&swing_error_vdd_pct

* Parts of each pick
echo swing_error_z_pct = $&errz
echo swing_error_zn_pct = $&errzn
echo swing_error_offset_z_pct = $&oerrz
echo swing_error_offset_zn_pct = $&oerrzn
echo vsr_a1 = $&vsr1
echo vsr_a0 = $&vsr0
if $unity > 0
  echo nm_high_v = $nmhv
  echo nm_low_v = $nmlv
end
echo tail_error_a1_pct = $&terr1
echo tail_error_a0_pct = $&terr0
echo headroom_a1_mv = $&hr1
echo headroom_a0_mv = $&hr0
echo headroom_mid_mv = $&hrm
.endc

.end
