* zin_tran: gyrator_core 100 MHz impedance and supply current in the time domain
* (independent of zin_ac / zin_vdrive / idd_op).
* Method: a small sine current (${IAMP} A, ${F0} Hz, 0 DC) into `in` through a DC-free
* injection: a Norton source (ISIG || ${RSRC} ohm) behind an ideal ${CBLK} F block cap,
* then the 0 V sense source VSNS (i(vsns) = the current that really enters `in`).
* Z = V(in) / I(in) at f0 does not depend on the source impedance, but the bench must be stable
* to reach a steady state: the loop is unstable when Z(s) + RSRC has right-half-plane zeros.
* A core with negative Re Z at its parallel resonance (rez_srf_ohm < 0) needs RSRC below
* |Re Z| there (an ideal current source, RSRC = inf, lets it oscillate); one with negative Re Z
* at a series resonance needs RSRC above |Re Z| there (a 50 ohm port let the R+C core at tt,
* 1.62 V, oscillate).  ${RSRC} ohm lies inside that window at every view / corner / supply
* measured (see benches.RSRC_OHM).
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
RSRC nrt 0 ${RSRC}
CBLK nrt inj ${CBLK}
VSNS inj in dc 0
.control
tran ${TSTEP} ${TSTOP} ${TSTART} ${TMAX}
${WRDATA}
.endc
.end
