* efs_bias: replica bias, VBN and VRFP from IREF
.subckt efs_bias IREF VBN VRFP VDD VSS
+ wt=20u    lt=1u       ngt=25
+ wlow=6u   lpair=0.13u nglow=12
+ wpair=3u  ngpair=6
+ wload=2u lload=0.5u ngload=4
+ wfix=1u lfix=1u    ngfix=2
+ wres=1u   lres=2.7u   wfeed=0.5u lfeed=2u
+ wot=2u    lot=0.5u    ngot=4
+ win=6u    lin=1u      ngin=12
+ wpd=2u    lpd=0.5u      ngpd=4
+ wnd=4u    lnd=2u      ngnd=5
+ wcp=24u    lcp=4u      ngcp=30
+ wcn=4u    lcn=2u      ngcn=5

* Mirror
XRF1 IREF VBN  VSS       rhigh        w={wfeed} l={lfeed}
XRF2 IREF VBN  VSS       rhigh        w={wfeed} l={lfeed}
XNM  VBN  VBN  VSS  VSS  sg13_lv_nmos w={wt}    l={lt}    ng={ngt}

* Replica half cell
XNS  tail VBN  VSS  VSS  sg13_lv_nmos w={wt}    l={lt}    ng={ngt}
XN0  mid  VDD  tail VSS  sg13_lv_nmos w={wlow}  l={lpair} ng={nglow}
XN1  rep  VDD  mid  VSS  sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}
XP1  rep  VRFP VDD  VDD  sg13_lv_pmos w={wload} l={lload} ng={ngload}
XP3  rep  VSS  VDD  VDD  sg13_lv_pmos w={wfix}  l={lfix}  ng={ngfix}

* Reference divider, VREF two thirds up
XR1  VDD  ref1 VSS       rhigh        w={wres}  l={lres}
XR2  ref1 VREF VSS       rhigh        w={wres}  l={lres}
XR3  VREF ref3 VSS       rhigh        w={wres}  l={lres}
XR4  ref3 ref4 VSS       rhigh        w={wres}  l={lres}
XR5  ref4 ref5 VSS       rhigh        w={wres}  l={lres}
XR6  ref5 VSS  VSS       rhigh        w={wres}  l={lres}

* Amplifier
XNA  com  VBN  VSS  VSS  sg13_lv_nmos w={wot}   l={lot}   ng={ngot}
XNI1 inn  VREF com  VSS  sg13_lv_nmos w={win}   l={lin}   ng={ngin}
XNI2 inp  rep  com  VSS  sg13_lv_nmos w={win}   l={lin}   ng={ngin}
XPD1 inn  inn  VDD  VDD  sg13_lv_pmos w={wpd}   l={lpd}   ng={ngpd}
XPD2 inp  inp  VDD  VDD  sg13_lv_pmos w={wpd}   l={lpd}   ng={ngpd}
XPO1 sink inn  VDD  VDD  sg13_lv_pmos w={wpd}   l={lpd}   ng={ngpd}
XPO2 VRFP inp  VDD  VDD  sg13_lv_pmos w={wpd}   l={lpd}   ng={ngpd}
XND  sink sink VSS  VSS  sg13_lv_nmos w={wnd}   l={lnd}   ng={ngnd}
XNO  VRFP sink VSS  VSS  sg13_lv_nmos w={wnd}   l={lnd}   ng={ngnd}

* Decoupling
XCP  VDD  VRFP VDD  VDD  sg13_lv_pmos w={wcp}   l={lcp}   ng={ngcp}
XCN  VSS  VBN  VSS  VSS  sg13_lv_nmos w={wcn}   l={lcn}   ng={ngcn}
.ends efs_bias
