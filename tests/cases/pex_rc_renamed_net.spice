* pex_rc_renamed_net: a hand-written R+C netlist where extresist renamed an automatic net
* (n_1_2# of the C-only twin pex_c_renamed_net.spice becomes n_1_2.n0 / n_1_2.n1) and dropped its
* coupling to `a` (7 fF in the C-only twin), leaving only its substrate copy: n_1_2 holds 2 fF own +
* 7 fF to vss, a holds 4 fF + 7 fF.
.subckt rn_cell a vss
R0 a a.t0 10
R1 n_1_2.n0 n_1_2.n1 30
X0 a.t0 n_1_2.n1 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
C0 a.t0 vss 11f
C1 n_1_2.n0 vss 3f
C2 n_1_2.n1 vss 6f
.ends
