* pex_rc_double_count: a hand-written R+C netlist of a two-net cell (a, b) with the capacitance pattern
* Magic 8.3.629's extresist writes (Magic issue 550): each resistive net's capacitance to the substrate
* (vss) holds its own 5 fF (a) / 3 fF (b) PLUS the 10 fF coupling a-b, and the coupling capacitor is
* kept as well.  Its C-only twin is pex_c_double_count.spice.  Net a spreads over a.t0 (1/3) and a.t1
* (2/3) of its grounded capacitance; b sits on its own node.
.subckt dc_cell a b vss
R0 a a.t0 10
R1 a.t0 a.t1 20
R2 b b.t0 5
X0 a.t1 b.t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
C0 a b 10f
C1 a.t0 vss 5f
C2 a.t1 vss 10f
C3 b vss 13f
.ends
