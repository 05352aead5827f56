* gyrator_core against study C (the file name is historical): the operating point at tt 1.8 V, 27 C,
* trim 0, band 1 then band 2, with the bench of analysis/redesign/c/sim_c.py (bias emulation: ideal
* references into one-finger replicas fed from vddb, the band-2 reference mirror sinking pin ibb; the
* per-condition .nodeset, because the core has a second, dead DC state; no bench bypass: the MOS caps
* are in the core).  The same deck runs study C's own subckt (gyrator_core_c, XPARAMS = its rs1 / rs2)
* and the schematic netlist (gyrator_core); Idd = I(VDD) + I(VDDB) as the study counts it.
* IPLANT draws a planted extra supply current (the Idd gate's cases, band 1; 0 otherwise).
* tests/test_gyrator_core_schematic.py
${LIB}
.temp 27
.include ${NETLIST}
${BIAS}
VDD vdd 0 1.8
VDDB vddb 0 1.8
VBAND band 0 0
${NODESET}
XDUT in vdd 0 vbn1 vbn6 vb2 vbp vg3 vtn vtp band ibb ${CELL} c1=2e-12 c2=8e-13 ${XPARAMS}
IAC 0 in dc 0 ac 1
IPLANT vdd 0 0
.control
set numdgt=10
op
let idd = -i(vdd) - i(vddb)
print idd
let vin = v(in)
print vin
${PLANT}
alter iplant dc = 0
alter vband dc = 1.8
op
let idd2 = -i(vdd) - i(vddb)
print idd2
let vin2 = v(in)
print vin2
.endc
.end
