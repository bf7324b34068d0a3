* ------------------------------------------------------------------
* efs_buf_1_dc.sp  stand-in buffer for buf_dc, set by parameters
* ------------------------------------------------------------------
.subckt efs_buf_1 A AN Z ZN VBN VRFP VDD VSS

* Steering, input state and rail offset
* The off currents flow at the levels of a two-level cell and stop beyond
* 0.9 V of input, so that the fully steered input of the VSR search leaves
* the off branch empty.
bsteer    steer    0      v = sin(pi/2*min(max((v(A, AN) - in_offset)/full_steer, -1), 1))
bstate    state    0      v = tanh(v(A, AN)/0.01)
bpartial  partial  0      v = abs(v(A, AN)) < 0.9 ? 1 : 0
brail     rail     0      v = (vdd - v(VDD, VSS))/0.01

* Loads and branch currents
rz        VDD      Z      {load_z}
rzn       VDD      ZN     {load_zn}
bz        Z        VSS    i = (1 + rail_z*v(rail))*(steered*(1 - v(steer)) + v(partial)*(off_z*(1 + v(steer)) - off_zn*(1 - v(steer))))/2
bzn       ZN       VSS    i = (1 + rail_zn*v(rail))*(steered*(1 + v(steer)) - v(partial)*(off_z*(1 + v(steer)) - off_zn*(1 - v(steer))))/2

* Tail current beyond the branches, and tail node
bbleed    VDD      VSS    i = tail_mid - steered + (tail_a1 - tail_a0)/2*v(state) + ((tail_a1 + tail_a0)/2 - tail_mid)*v(state)*v(state)
btail     tail     0      v = drain_mid + (drain_a1 - drain_a0)/2*v(state) + ((drain_a1 + drain_a0)/2 - drain_mid)*v(state)*v(state)
.ends efs_buf_1
