* zin_tran: gyrator_core 100 MHz impedance and supply current in the time domain
* (independent of zin_ac / zin_vdrive / idd_op).
* Method: a small sine current (${IAMP} A, ${F0} Hz, 0 DC) into `in` through a DC-free
* injection: a Norton source (ISIG || ${Z0} ohm) behind an ideal ${CBLK} F block cap,
* then the 0 V sense source VSNS (i(vsns) = the current that really enters `in`).  The 50 ohm
* source impedance is what a measurement port gives: it keeps a core that has negative
* resistance at its self-resonance from oscillating as it would behind an ideal current
* source (an open port; see rez_srf_ohm from zin_ac).  Z = V(in) / I(in) at f0 does not depend
* on the source impedance.
* The run settles for ${NSETTLE} periods and keeps the next ${NMEAS} periods (tstart, plus one
* period before them), the time step held to at most 1/${PPP} period.
* sim/gyrator_core/benches.py resamples the kept periods on a uniform grid, takes the Fourier
* coefficient at f0 of V(in) and of i(vsns) -> Z (Leq, Rloss), checks settling (first half vs
* second half of the kept periods) and that the response is small-signal (harmonics), and
* averages the supply current over the whole kept periods: the core's VDD plus the bias
* emulation's VDDB, as idd_op counts it.
${LIB}
.temp ${TEMP}
${SOLVER_OPTION}
.option reltol=${RELTOL}
${DUT_INCLUDE}
${BIAS_EMULATION}
VDD vdd 0 ${VDD}
VDDB vddb 0 ${VDD}
${BIAS_LINE}
${DUT_LINE}
* probe: ISIG pushes its current from node 0 through itself into nrt; with RSRC it is the
* Norton source; CBLK blocks DC; VSNS carries the current into `in`
ISIG 0 nrt dc 0 sin(0 ${IAMP} ${F0} 0 0 0)
RSRC nrt 0 ${Z0}
CBLK nrt inj ${CBLK}
VSNS inj in dc 0
.control
tran ${TSTEP} ${TSTOP} ${TSTART} ${TMAX}
${WRDATA}
.endc
.end
