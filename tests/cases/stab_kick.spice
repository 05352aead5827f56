* stab_kick: gyrator_core port kicked by a short current pulse, port ${TERMINATION}
* Method: from the operating point, a ${IKICK} A x ${TKICK} s current pulse into `in` at ${T1} s;
* the load is ${LOAD_TEXT}.  sim/gyrator_core/stability.py compares the peak-to-peak of
* V(in) over the middle and the last third of the ${TSTOP} s run: a response that does not decay
* (or grows) is unstable.  Counts only: the run length and the step are fixed numbers.
${LIB}
.temp ${TEMP}
${SOLVER_OPTION}
${DUT_INCLUDE}
${BIAS_EMULATION}
VDD vdd 0 ${VDD}
VDDB vddb 0 ${VDD}
${BIAS_LINE}
${DUT_LINE}
IKICK 0 in dc 0 pwl(0 0 ${T1} 0 ${T2} ${IKICK} ${T3} ${IKICK} ${T4} 0)
${LOAD}
.control
tran ${TSTEP} ${TSTOP} 0 ${TMAX}
${WRDATA}
.endc
.end
