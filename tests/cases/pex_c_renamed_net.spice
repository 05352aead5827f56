* pex_c_renamed_net: the C-only twin of pex_rc_renamed_net.spice (hand-written): a to vss 4 fF,
* n_1_2# to vss 2 fF, a to n_1_2# 7 fF.
.subckt rn_cell a vss
X0 a n_1_2# vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
C0 a n_1_2# 7f
C1 a vss 4f
C2 n_1_2# vss 2f
.ends
