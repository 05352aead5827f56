* independent check ${CELL} ${CORNER} L=${L} vsb=${VSB} |vgs|=${VGS}
* gm/ID table check (tests/test_gmid_table.py), one device alone:
* ID by DC ops at |VGS| - dV, |VGS| + dV and |VGS| (gm = central difference of ID),
* Cgg by an AC run (Im(Ig)/omega, drain, source and body AC-grounded), and the op-point gm.
* idrain = ${ISIGN} * i(vd): the current into an nfet's drain (-i(vd)) or out of a pfet's (+i(vd)).
${LIB}
.temp 27
Vd d 0 ${VD}
Vg g 0 ${VG_NOM} ac 1
Vs s 0 ${VS}
Vb b 0 ${VB}
Xm1 d g s b ${CELL} W=${W} L=${L} nf=1
.control
alter vg dc = ${VG_LO}
op
let idrain = ${ISIGN}*i(vd)
print idrain
alter vg dc = ${VG_HI}
op
let idrain = ${ISIGN}*i(vd)
print idrain
alter vg dc = ${VG_NOM}
op
let idrain = ${ISIGN}*i(vd)
print idrain
ac lin 1 1e6 1e6
let cgg_ac = -imag(i(vg))/(2*pi*1e6)
print cgg_ac
op
let gm_op = abs(@m.xm1.m${CELL}[gm])
print gm_op
.endc
.end
