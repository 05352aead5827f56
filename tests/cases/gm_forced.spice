* forced-current gm check ${CELL} W=${W} L=${L} nf=${NF} m=${MULT} ID=${ID} VSB=${VSB}
* Sizing check (tests/test_sizing.py), one device alone: its drain current forced by Id, |VDS|
* held near ${VDS} V by a gate servo (Eg: gate = ${GAIN} x (V(d) - V(r))), so no VGS comes from
* a table.  vgate/vdrain printed at ID x (1 - dI), ID x (1 + dI), ID: gm = 2 dI ID / dVGS.
* nfet: Id from `top` (3.3 V) into the drain; pfet: Id out of the drain into `top` (0 V).
* m = the instance multiplier (1 for the check itself; a planted case scales it with ID).
${LIB}
.temp 27
Vs s 0 ${VS}
Vb b 0 ${VB}
Vtop top 0 ${VTOP}
Id ${ID_FROM} ${ID_TO} 0
Vref r 0 ${VREF}
Eg g s d r ${GAIN}
Xm1 d g s b ${CELL} W=${W} L=${L} nf=${NF} m=${MULT}
.control
alter id dc = ${ID_LO}
op
let vgate = v(g) - v(s)
print vgate
let vdrain = v(d) - v(s)
print vdrain
alter id dc = ${ID_HI}
op
let vgate = v(g) - v(s)
print vgate
let vdrain = v(d) - v(s)
print vdrain
alter id dc = ${ID}
op
let vgate = v(g) - v(s)
print vgate
let vdrain = v(d) - v(s)
print vdrain
.endc
.end
