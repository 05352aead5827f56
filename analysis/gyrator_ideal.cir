* Nine-FET active inductor with independent Q control (Leifso, Haslett, McRory 2000, Fig. 1),
* small-signal form: one VCCS per FET, "GMk drain source gate source gmk".
* Reconstructed from Sections II and IV and eqs. 2-5 (see analysis/README.md):
*   M1,M2,M3  common-source cascode: M1 CS (gate v3), M2 common-gate cascode, M3 follower from the port
*   M5,M9,M6  feedback cascode: M6 CS (gate v1), M9 (gate v2) sets vd = v2 - v1, M5 gate-grounded load
*   M8,M4,M7  input stage: M8 cascode at the port, M4 (gate v2, source v1), M7 (gate vd) pulls M4's
*             current back out of v1.
* Matched pairs: M1=M2, M5=M6=M9, M4=M7.  Node 0 is every AC ground (vss, vdd, bias).
* Zin = V(in)/I(in) = s*Leq + Rloss with Leq, Rloss of eqs. 4 and 5 (K = 1).
.param gm2=2m gm3=2m gm5=1m gm4=2m gm8=3m
.param gm1={gm2} gm6={gm5} gm9={gm5} gm7={gm4}
.param c1=1p c2=1p
GM1 v1 0  v3 0  {gm1}
GM2 v2 v1 0  v1 {gm2}
GM3 0  v2 in v2 {gm3}
GM4 n8 v1 v2 v1 {gm4}
GM5 0  v3 0  v3 {gm5}
GM6 vd 0  v1 0  {gm6}
GM7 v1 0  vd 0  {gm7}
GM8 in n8 0  n8 {gm8}
GM9 v3 vd v2 vd {gm9}
C1 v2 v1 {c1}
C2 v2 v3 {c2}
