* independent check of the VDS-axis table: ${CELL} ${CORNER} L=${L} W=${W} nf=${NF} |vgs|=${VGS} |vds|=${VDS}
* tests/test_gmid_table.py, one device alone (body on the source), DC operating points only:
* ID at the nominal bias, gm by |VGS| +- dV and gds by |VDS| +- dV (central differences of the DC
* drain current).  The table takes gm and gds from AC runs at 1 MHz and ID from the op's channel current.
* idrain = ${ISIGN} * i(vd): the current into an nfet's drain (-i(vd)) or out of a pfet's (+i(vd)).
${LIB}
.temp 27
Vd d 0 ${VD_NOM}
Vg g 0 ${VG_NOM}
Vs s 0 ${VS}
Xm1 d g s s ${CELL} W=${W} L=${L} nf=${NF}
.control
op
let idrain = ${ISIGN}*i(vd)
print idrain
alter vg dc = ${VG_LO}
op
let idrain = ${ISIGN}*i(vd)
print idrain
alter vg dc = ${VG_HI}
op
let idrain = ${ISIGN}*i(vd)
print idrain
alter vg dc = ${VG_NOM}
alter vd dc = ${VD_LO}
op
let idrain = ${ISIGN}*i(vd)
print idrain
alter vd dc = ${VD_HI}
op
let idrain = ${ISIGN}*i(vd)
print idrain
.endc
.end
