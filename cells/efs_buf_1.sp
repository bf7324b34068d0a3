* efs_buf_1: MCML buffer with an always-on lower device
.subckt efs_buf_1 A AN Z ZN VBN VRFP VDD VSS wt=8u lt=0.5u ngt=10 wpair=4u lpair=0.13u ngpair=8 wload=1u lload=0.13u ngload=2
XNS tail VBN  VSS  VSS sg13_lv_nmos w={wt} l={lt} ng={ngt}
XN0 mid  VDD  tail VSS sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}
XN1 ZN   A    mid  VSS sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}
XN2 Z    AN   mid  VSS sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}
XP1 ZN   VRFP VDD  VDD sg13_lv_pmos w={wload} l={lload} ng={ngload}
XP2 Z    VRFP VDD  VDD sg13_lv_pmos w={wload} l={lload} ng={ngload}
.ends efs_buf_1
