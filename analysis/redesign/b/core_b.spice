* gyrator_core_b: strategy-B study subckt (written by analysis/redesign/b/study_b.py)
.subckt gyrator_core_b in vdd vss vbn1 vbn6 vb2 vbp vg3 vtn vtp bandn c1=2e-12 c2=8e-13
* C1 (v2-v1) sets Leq, C2 (v2-v3) sets Rloss: ideal caps, continuous values
C1 v2 v1 {c1}
C2 v2 v3 {c2}
XM1 v1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.004531 nrs=0.004531 m=1
XM2 v2 vb2 v1 v1 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 nrd=0.002417 nrs=0.002417 m=1
XM3 vss g3 v2 v2 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 nrd=0.002417 nrs=0.002417 m=1
XM5 vdd vdd v3 v3 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725 m=1
XM6 v4 g6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 nrd=0.002417 nrs=0.002417 m=1
XM9 v3 g9 v4 v4 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 nrd=0.002417 nrs=0.002417 m=1
XM4 in v2 e e sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.004531 nrs=0.004531 m=1
XM7 e v4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=320 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1 nrd=0.0009062 nrs=0.0009062 m=1
XMP2 v2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.0029 nrs=0.0029 m=1
XMPI in vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=190 nf=38 ad=27.55 as=29 pd=201 ps=211.6 nrd=0.001526 nrs=0.001526 m=1
XMPIB in vbp pswn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625 m=1
XMPSW pswn bandn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.004833 nrs=0.004833 m=1
XMTN v3 vtn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.029 nrs=0.029 m=1
XMTP v3 vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 m=1
CC1 g1 v3 5e-12
CC6 g6 v1 5e-12
CC3 in g3 5e-12
RB1 vbn1 g1 200000
RB6 vbn6 g6 200000
RB3 vg3 g3 200000
CC9 g9 v2 5e-12
RT9 in g9 140000
RU9 vdd g9 360000
.ends gyrator_core_b
