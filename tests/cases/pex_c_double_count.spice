* pex_c_double_count: the C-only twin of pex_rc_double_count.spice (hand-written): a to vss 5 fF,
* b to vss 3 fF, a to b 10 fF.
.subckt dc_cell a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
C0 a b 10f
C1 a vss 5f
C2 b vss 3f
.ends
