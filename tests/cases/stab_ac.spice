* stab_ac: gyrator_core port impedance over a wide band, for the pole fit of the stability check
* Method: 1 A AC (0 DC) into `in`, return vss; Z(f) = V(in) over ${FSTART}..${FSTOP} Hz at ${NPD}
* points/decade.  sim/gyrator_core/stability.py fits Z(s) and 1/(Z(s) + ${RLOAD} ohm) with AAA
* rational approximation (no stability enforced) and looks for right-half-plane poles.
${LIB}
.temp ${TEMP}
${SOLVER_OPTION}
${DUT_INCLUDE}
${BIAS_EMULATION}
VDD vdd 0 ${VDD}
VDDB vddb 0 ${VDD}
${BIAS_LINE}
${DUT_LINE}
IAC 0 in dc 0 ac 1
.control
ac dec ${NPD} ${FSTART} ${FSTOP}
${WRDATA}
.endc
.end
