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
L 4 -100 -280 100 -280 {}
L 4 100 -280 100 280 {}
L 4 100 280 -100 280 {}
L 4 -100 280 -100 -280 {}
L 7 -120 -240 -100 -240 {}
B 5 -122.5 -242.5 -117.5 -237.5 {name=in dir=inout sim_pinnumber=1}
T {in} -95 -246 0 0 0.2 0.2 {}
L 7 0 -300 0 -280 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=vdd dir=inout sim_pinnumber=2}
T {vdd} 5 -276 0 0 0.2 0.2 {}
L 7 0 280 0 300 {}
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout sim_pinnumber=3}
T {vss} 5 264 0 0 0.2 0.2 {}
L 7 -120 -200 -100 -200 {}
B 5 -122.5 -202.5 -117.5 -197.5 {name=vbn1 dir=in sim_pinnumber=4}
T {vbn1} -95 -206 0 0 0.2 0.2 {}
L 7 -120 -160 -100 -160 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=vbn6 dir=in sim_pinnumber=5}
T {vbn6} -95 -166 0 0 0.2 0.2 {}
L 7 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=vb2 dir=in sim_pinnumber=6}
T {vb2} -95 -126 0 0 0.2 0.2 {}
L 7 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vbp dir=in sim_pinnumber=7}
T {vbp} -95 -86 0 0 0.2 0.2 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vg3 dir=in sim_pinnumber=8}
T {vg3} -95 -46 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vtn dir=in sim_pinnumber=9}
T {vtn} -95 -6 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vtp dir=in sim_pinnumber=10}
T {vtp} -95 34 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=band dir=in sim_pinnumber=11}
T {band} -95 74 0 0 0.2 0.2 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=ibb dir=in sim_pinnumber=12}
T {ibb} -95 114 0 0 0.2 0.2 {}
L 7 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=v2 dir=inout sim_pinnumber=13}
T {v2} -95 154 0 0 0.2 0.2 {}
L 7 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=v1 dir=inout sim_pinnumber=14}
T {v1} -95 194 0 0 0.2 0.2 {}
L 7 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=c2s dir=inout sim_pinnumber=15}
T {c2s} -95 234 0 0 0.2 0.2 {}
T {@symname} -60 -310 0 0 0.25 0.25 {}
T {@name} 60 -310 0 0 0.25 0.25 {}
