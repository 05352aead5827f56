* Nine-FET active inductor, redesigned input stage (issue 6): M4 stacked on M7 through a node e of
* their own.  Small-signal form as analysis/gyrator_ideal.cir: one VCCS per FET, "GMk drain source gate source gmk".
*   M1,M2,M3  common-source cascode, unchanged: M1 CS (gate v3), M2 common-gate cascode, M3 follower from the port
*   M5,M9,M6  feedback cascode, unchanged: M6 CS (gate v1), M9 (gate v2) makes v4 = v2 - v1 (v4 is the old vd),
*             M5 gate-grounded load
*   M4,M7     input stage on node e: M4 drain = the port, gate v2, source e; M7 drain e, gate v4, source gnd.
*             KCL at e: M4 carries exactly M7's current, so the port current is gm7 v4 and gm4 drops out.
*             Nothing of the input stage touches v1 any more.
*   M8        not used: in gyrator_ideal.cir it is a pure cascode whose gm8 drops out; M4 is M7's cascode here.
* Matched pairs the identities need: M1=M2, M5=M6=M9.  gm4 and gm7 are free (M4 = M7 is not needed).
* Node 0 is every AC ground (vss, vdd, bias).
* Zin = V(in)/I(in) = s*Leq + Rloss with Leq, Rloss of eqs. 4 and 5 (K = 1), gm4 of the paper read as gm7.
.param gm2=2m gm3=2m gm5=1m gm4=2m gm7=2m
.param gm1={gm2} gm6={gm5} gm9={gm5}
.param c1=1p c2=1p
GM1 v1 0  v3 0  {gm1}
GM2 v2 v1 0  v1 {gm2}
GM3 0  v2 in v2 {gm3}
GM4 in e  v2 e  {gm4}
GM5 0  v3 0  v3 {gm5}
GM6 v4 0  v1 0  {gm6}
GM7 e  0  v4 0  {gm7}
GM9 v3 v4 v2 v4 {gm9}
C1 v2 v1 {c1}
C2 v2 v3 {c2}
