* efs_buf_1: MCML buffer with an always-on lower device
.subckt efs_buf_1 A AN Z ZN VBN VRFP VDD VSS wt=8u lt=0.5u ngt=10 wn=4u ln=0.13u ngn=8 wp=1u lp=0.13u ngp=2
XNS tail VBN  VSS  VSS sg13_lv_nmos w={wt} l={lt} ng={ngt}
XN0 mid  VDD  tail VSS sg13_lv_nmos w={wn} l={ln} ng={ngn}
XN1 ZN   A    mid  VSS sg13_lv_nmos w={wn} l={ln} ng={ngn}
XN2 Z    AN   mid  VSS sg13_lv_nmos w={wn} l={ln} ng={ngn}
XP1 ZN   VRFP VDD  VDD sg13_lv_pmos w={wp} l={lp} ng={ngp}
XP2 Z    VRFP VDD  VDD sg13_lv_pmos w={wp} l={lp} ng={ngp}
.ends efs_buf_1
