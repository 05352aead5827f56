v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 7 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=in dir=inout sim_pinnumber=1}
T {in} -95 -106 0 0 0.2 0.2 {}
L 7 0 -160 0 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout sim_pinnumber=2}
T {vdd} 5 -136 0 0 0.2 0.2 {}
L 7 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout sim_pinnumber=3}
T {vss} 5 124 0 0 0.2 0.2 {}
L 7 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vbn1 dir=in sim_pinnumber=4}
T {vbn1} -95 -66 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vbn6 dir=in sim_pinnumber=5}
T {vbn6} -95 -26 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vb2 dir=in sim_pinnumber=6}
T {vb2} -95 14 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vbc dir=in sim_pinnumber=7}
T {vbc} -95 54 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vbp dir=in sim_pinnumber=8}
T {vbp} -95 94 0 0 0.2 0.2 {}
T {@symname} -60 -170 0 0 0.25 0.25 {}
T {@name} 60 -170 0 0 0.25 0.25 {}
