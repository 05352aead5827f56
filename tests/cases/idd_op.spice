* idd_op: gyrator_core supply current at the operating point
* Idd counts every branch the core draws from the supply, the bias replicas included: the core's
* source VDD and the bias emulation's source VDDB (kept apart only so that the core-only part can
* be reported as well).  ngspice: i(V) is the current into the source's n+, so a source that
* delivers current has i < 0:  idd_a = -i(vdd) - i(vddb),  idd_core_a = -i(vdd).
${LIB}
.temp ${TEMP}
${SOLVER_OPTION}
${DUT_INCLUDE}
${BIAS_EMULATION}
VDD vdd 0 ${VDD}
VDDB vddb 0 ${VDD}
${BIAS_LINE}
${DUT_LINE}
* the port is left to the core (no probe; the AC probes carry 0 DC)
.control
op
let idd_a = -i(vdd) - i(vddb)
let idd_core_a = -i(vdd)
print idd_a
print idd_core_a
${PRINT_NODES}
.endc
.end
