* efs_buf_1: MCML buffer with an always-on lower device
.subckt efs_buf_1 A AN Z ZN VBN VRFP VDD VSS wt=20u lt=1u ngt=25 wlow=6u nglow=12 wpair=3u lpair=0.13u ngpair=6 wload=2u lload=0.5u ngload=4 wfix=1u lfix=1u ngfix=2
XNS tail VBN  VSS  VSS sg13_lv_nmos w={wt} l={lt} ng={ngt}
XN0 mid  VDD  tail VSS sg13_lv_nmos w={wlow} l={lpair} ng={nglow}
XN1 ZN   A    mid  VSS sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}
XN2 Z    AN   mid  VSS sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}
XP1 ZN   VRFP VDD  VDD sg13_lv_pmos w={wload} l={lload} ng={ngload}
XP2 Z    VRFP VDD  VDD sg13_lv_pmos w={wload} l={lload} ng={ngload}
XP3 ZN   VSS  VDD  VDD sg13_lv_pmos w={wfix} l={lfix} ng={ngfix}
XP4 Z    VSS  VDD  VDD sg13_lv_pmos w={wfix} l={lfix} ng={ngfix}
.ends efs_buf_1
