* idd_op: gyrator_core supply current at the operating point
* Only the current of the core's source VDD is the core current; the bias emulation has its
* own source VDDB (not counted).  idd_a = -i(VDD) (ngspice: current into the source's n+).
${LIB}
.temp ${TEMP}
${DUT_INCLUDE}
${BIAS_EMULATION}
VDD vdd 0 ${VDD}
VDDB vddb 0 ${VDD}
${BIAS_LINE}
${DUT_LINE}
* the port is left to the core (no probe; the AC probes carry 0 DC)
.control
op
let idd_a = -i(vdd)
let iddb_a = -i(vddb)
print idd_a
print iddb_a
${PRINT_NODES}
.endc
.end
