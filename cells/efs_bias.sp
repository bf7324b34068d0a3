* efs_bias: replica bias, VBN and VRFP from IREF
.subckt efs_bias IREF VBN VRFP VDD VSS
+ wm=8u     lm=0.5u     ngm=10
+ wtail=8u  ltail=0.5u  ngtail=10
+ wpair=4u  lpair=0.13u ngpair=8
+ wload=1u  lload=0.13u ngload=2
+ wres=0.5u lres=2.7u   lfeed=2u
+ wot=1u    lot=0.5u    ngot=2
+ win=0.7u  lin=0.5u    ngin=2
+ wpd=1u    lpd=0.5u    ngpd=2
+ wpo=0.5u  ngpo=1
+ wnd=1u    lnd=0.5u    ngnd=2
+ wno=0.5u  ngno=1
+ wcp=8u    lcp=4u      ngcp=10
+ wcn=4u    lcn=2u      ngcn=5

* Mirror
XRF1 IREF VBN  VSS       rhigh        w={wres}  l={lfeed}
XRF2 IREF VBN  VSS       rhigh        w={wres}  l={lfeed}
XNM  VBN  VBN  VSS  VSS  sg13_lv_nmos w={wm}    l={lm}    ng={ngm}

* Replica half cell
XNS  tail VBN  VSS  VSS  sg13_lv_nmos w={wtail} l={ltail} ng={ngtail}
XN0  mid  VDD  tail VSS  sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}
XN1  rep  VDD  mid  VSS  sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}
XP1  rep  VRFP VDD  VDD  sg13_lv_pmos w={wload} l={lload} ng={ngload}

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
XPO2 VRFP inp  VDD  VDD  sg13_lv_pmos w={wpo}   l={lpd}   ng={ngpo}
XND  sink sink VSS  VSS  sg13_lv_nmos w={wnd}   l={lnd}   ng={ngnd}
XNO  VRFP sink VSS  VSS  sg13_lv_nmos w={wno}   l={lnd}   ng={ngno}

* Decoupling
XCP  VDD  VRFP VDD  VDD  sg13_lv_pmos w={wcp}   l={lcp}   ng={ngcp}
XCN  VSS  VBN  VSS  VSS  sg13_lv_nmos w={wcn}   l={lcn}   ng={ngcn}
.ends efs_bias
