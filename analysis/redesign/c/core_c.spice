* gyrator_core_c: study-C subckt (written by analysis/redesign/c/study_c.py from core_c.py)
.subckt gyrator_core_c in vdd vss vbn1 vbn6 vb2 vbp vg3 vtn vtp band ibb c1=2e-12 c2=8e-13 rs1=0.001 rs2=400
* C1 (v2-v1), C2 (v2-v3): ideal study caps with a series resistance (the bank switch)
C1 v2 c1s {c1}
RS1 c1s v1 {rs1}
C2 v2 c2s {c2}
RS2 c2s v3 {rs2}
XM1 v1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.004531 nrs=0.004531 m=1
XM2 v2 vb2 v1 v1 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 nrd=0.002417 nrs=0.002417 m=1
XM3 vss g3 v2 v2 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 nrd=0.002417 nrs=0.002417 m=1
XM5 vdd vdd v3 v3 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725 m=1
XM6 v4 g6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=120 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3 nrd=0.002417 nrs=0.002417 m=1
XM9 v3 g9 v4 v4 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 nrd=0.002417 nrs=0.002417 m=1
XM4 in v2 e e sky130_fd_pr__nfet_01v8_lvt L=0.15 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.004531 nrs=0.004531 m=1
XM7 e v4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=480 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4 nrd=0.0006042 nrs=0.0006042 m=1
XMP2 v2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.0029 nrs=0.0029 m=1
XMPI in vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=130 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1 nrd=0.002231 nrs=0.002231 m=1
XMPIB e vbpb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=114.29 nf=16 ad=16.57 as=18.64 pd=118.9 ps=133.8 nrd=0.002537 nrs=0.002537 m=1
XMRB vbpb vbpb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=7.14 nf=1 ad=2.071 as=2.071 pd=14.86 ps=14.86 nrd=0.04062 nrs=0.04062 m=1
XMSWB vbpb band ibb vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=1
XMTN v3 vtn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.029 nrs=0.029 m=1
XMTP v3 vtp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 m=1
XMCB2 vss vb2 vss vss sky130_fd_pr__nfet_01v8 L=4 W=700 nf=70 ad=101.5 as=104.4 pd=720.3 ps=740.9 nrd=0.0004143 nrs=0.0004143 m=1
XMCBP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=1000 nf=100 ad=145 as=147.9 pd=1029 ps=1050 nrd=0.00029 nrs=0.00029 m=1
XMCBB vdd vbpb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=500 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.1 nrd=0.00058 nrs=0.00058 m=1
XCC1 v3 g1 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=1
XCC6 v1 g6 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=1
XCC3 in g3 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=1
XCC9 v2 g9 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=1
XRB1 vbn1 g1 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.15 mult=1
XRB6 vbn6 g6 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.15 mult=1
XRB3 vg3 g3 vss sky130_fd_pr__res_xhigh_po_0p35 L=27.15 mult=1
XRT9 in g9 vss sky130_fd_pr__res_xhigh_po_0p35 L=19.01 mult=1
XRU9 vdd g9 vss sky130_fd_pr__res_xhigh_po_0p35 L=48.83 mult=1
.ends gyrator_core_c
