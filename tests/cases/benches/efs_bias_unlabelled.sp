* ------------------------------------------------------------------
* efs_bias_unlabelled.sp  settling stand-in without the vref node
* ------------------------------------------------------------------
.subckt efs_bias IREF VBN VRFP VDD VSS

* Supply detection and slow drift
bon       on        0      v = min(max(v(VDD, VSS)/on_supply, 0), 1)
rdrift    on        drift  1k
cdrift    drift     0      {drift_tau/1k}

* Targets
* The drift capacitor is open in the operating point, so there the targets
* carry no drift and the outputs sit at them, less the share of the loads.
bvbn      vbn_set   VSS    v = vbn_target*v(on)*(1 + vbn_drift*(v(on) - v(drift)))
bvrfp     vrfp_set  VSS    v = vrfp_target*v(on)*(1 + vrfp_drift*(v(on) - v(drift)))

* Outputs, one pole each; VRFP is lifted by its share of the VDD step
rvbn      vbn_set   VBN    {source_r}
cvbn      VBN       VSS    {vbn_tau/source_r}
rvrfp     vrfp_set  VRFP   {source_r}
cvrfp     VRFP      VSS    {(1 - vrfp_kick)*vrfp_tau/source_r}
ckick     VDD       VRFP   {vrfp_kick*vrfp_tau/source_r}

* Reference input and divider tap
biref     IREF      VSS    v = iref_v*v(on)
bvref     tap       VSS    v = vref_v*v(on)
.ends efs_bias
