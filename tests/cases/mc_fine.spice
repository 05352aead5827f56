* mc_fine: the finer stability method of the mismatch Monte Carlo, many seeds in one ngspice process
* (sim/gyrator_core/mc.py renders this file; one cell per file).
* Where the pole fit and the kick part at a seed, the seed's port impedance is swept densely around
* each suspect pole: ${NPTS} linear AC points over f (1 -+ ${HALF_WIDTH}) per window, written at full
* precision; stability.fine_verdict fits them together with the seed's wide sweep (mc_seeds.spice).
* Models: the mismatch section ${LIB_SECTION}, loaded once; each seed is `setseed N` + `mc_source`,
* then the nominal code and the seed's solved C1 / C2.
* Probe: ${IAC} A AC (0 DC) into `in`: Z = V(in) / ${IAC} A.
${HEADER}
IAC 0 in dc 0 ac ${IAC}
.control
${CONTROL}
.endc
.end
