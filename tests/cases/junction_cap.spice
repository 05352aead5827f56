* junction_cap: the kit's junction subcircuit ${MODEL} in ngspice (tests/test_postlayout.py), tt, 27 C.
* 1. its small-signal capacitance from an AC drive at 1 MHz (C = -Im I / (2 pi f)) at zero bias: the
*    p-well of ../shared/notes/sky130-dnw-facts.md section 2 (area 15.44 um^2, perimeter 15.76 um)
*    whole, area only and perimeter only, then the whole one at 0.6 V reverse;
* 2. a junction of 100 um^2 / 40 um reverse-biased on the middle of a 1k / 1k divider of 1.8 V:
*    placed directly on the node (nd), and as pgflow/postlayout.py writes it (nw: junction_lines,
*    the kit subckt behind a 0 V source on its anode); a plain divider (nr) beside them.
${LIB}
.temp 27
XJA a 0 ${MODEL} area=15.44 perim=15.76
XJB b 0 ${MODEL} area=15.44 perim=0
XJC c 0 ${MODEL} area=1e-9 perim=15.76
VA a 0 dc 0 ac 1
VB b 0 dc 0 ac 1
VC c 0 dc 0 ac 1
VD vd 0 1.8
RD1 vd nd 1k
RD2 nd 0 1k
XJD nd vd ${MODEL} area=100 perim=40
RW1 vd nw 1k
RW2 nw 0 1k
${WRAPPED}
RR1 vd nr 1k
RR2 nr 0 1k
.control
set numdgt=12
op
print v(nd) v(nw) v(nr)
ac lin 1 1e6 1e6
let c_whole = -imag(i(va))/(2*pi*1e6)
let c_area = -imag(i(vb))/(2*pi*1e6)
let c_perim = -imag(i(vc))/(2*pi*1e6)
print c_whole c_area c_perim
alter va dc = -0.6
op
ac lin 1 1e6 1e6
let c_rev06 = -imag(i(va))/(2*pi*1e6)
print c_rev06
.endc
.end
