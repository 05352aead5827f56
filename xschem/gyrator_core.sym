v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname c1=@c1 c2=@c2"
template="name=x1 c1=2e-12 c2=8e-13"
}
V {}
S {}
E {}
L 4 -100 -220 100 -220 {}
L 4 100 -220 100 220 {}
L 4 100 220 -100 220 {}
L 4 -100 220 -100 -220 {}
L 7 -120 -180 -100 -180 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=in dir=inout sim_pinnumber=1}
T {in} -95 -186 0 0 0.2 0.2 {}
L 7 0 -240 0 -220 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=vdd dir=inout sim_pinnumber=2}
T {vdd} 5 -216 0 0 0.2 0.2 {}
L 7 0 220 0 240 {}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout sim_pinnumber=3}
T {vss} 5 204 0 0 0.2 0.2 {}
L 7 -120 -140 -100 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=vbn1 dir=in sim_pinnumber=4}
T {vbn1} -95 -146 0 0 0.2 0.2 {}
L 7 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vbn6 dir=in sim_pinnumber=5}
T {vbn6} -95 -106 0 0 0.2 0.2 {}
L 7 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vb2 dir=in sim_pinnumber=6}
T {vb2} -95 -66 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vbp dir=in sim_pinnumber=7}
T {vbp} -95 -26 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vg3 dir=in sim_pinnumber=8}
T {vg3} -95 14 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vtn dir=in sim_pinnumber=9}
T {vtn} -95 54 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vtp dir=in sim_pinnumber=10}
T {vtp} -95 94 0 0 0.2 0.2 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=band dir=in sim_pinnumber=11}
T {band} -95 134 0 0 0.2 0.2 {}
L 7 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=ibb dir=in sim_pinnumber=12}
T {ibb} -95 174 0 0 0.2 0.2 {}
T {@symname} -60 -250 0 0 0.25 0.25 {}
T {@name} 60 -250 0 0 0.25 0.25 {}
T {c1=@c1} -60 -210 0 0 0.2 0.2 {}
T {c2=@c2} -60 -190 0 0 0.2 0.2 {}
