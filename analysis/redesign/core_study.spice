* gyrator_core_study: issue-6 redesign study (written by analysis/redesign/study.py)
.subckt gyrator_core_study in vdd vss vbn1 vbn6 vb2 vbp vg3 vtn vtp band bandn c1=6e-13 c2=1.5e-13
* C1 (v2-v1) sets Leq, C2 (v2-v3) sets Rloss: ideal caps, continuous values
C1 v2 v1 {c1}
C2 v2 v3 {c2}
XM1 v1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208 m=1
XM2 v2 vb2 v1 v1 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208 m=1
XM3 vss g3 v2 v2 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.004833 nrs=0.004833 m=1
XM5 vdd vdd v3 v3 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.009667 nrs=0.009667 m=1
XM6 v4 g6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.4 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.009667 nrs=0.009667 m=1
XM9 v3 g9 v4 v4 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd=0.009667 nrs=0.009667 m=1
XM4 in v2 e e sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 m=1
XM7 e v4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 m=1
XM4B in v2 eb eb sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 m=1
XM7B eb v4 swn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 m=1
XMSW swn band vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.004833 nrs=0.004833 m=1
XMP2 v2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 nrd=0.00145 nrs=0.00145 m=1
XMPI in vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.004833 nrs=0.004833 m=1
XMPIB in vbp pswn vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.004833 nrs=0.004833 m=1
XMPSW pswn bandn vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 m=1
XMTN v3 vtn vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=1
XMTP v3 vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=1
CC1 g1 v3 2e-12
CC6 g6 v1 2e-12
CC3 in g3 2e-12
RB1 vbn1 g1 200000
RB6 vbn6 g6 200000
RB3 vg3 g3 200000
CC9 g9 v2 2e-12
RT9 in g9 300000
RU9 vdd g9 200000
.ends gyrator_core_study
