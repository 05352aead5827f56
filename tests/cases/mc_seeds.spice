* mc_seeds: mismatch Monte Carlo of gyrator_core, many seeds in one ngspice process
* (sim/gyrator_core/mc.py renders this file; one cell per file).
* Models: the mismatch section ${LIB_SECTION}, loaded once; each seed is `setseed N` + `mc_source`
* (the deck is re-expanded with new mismatch draws, the kit is not re-read), then the nominal
* code (trim, band) is applied again and C1, C2 are solved for Leq = ${LEQ_TARGET_NH} nH and
* Rloss = 0 at ${F0} Hz by ${NEWTON_ITERS} Newton steps on a finite-difference stencil
* (C1 x (1 + ${REL_STEP}), C2 x (1 + ${REL_STEP})): a small C1 x C2 grid around the current point,
* interpolated linearly, then stepped (counted, never timed).  The last point is verified by its own
* AC solve (MCVER) and a wide sweep is written for the pole fit (stability).
* Probe: ${IAC} A AC (0 DC) into `in`: Z = V(in) / ${IAC} A.
${HEADER}
IAC 0 in dc 0 ac ${IAC}
.control
${CONTROL}
.endc
.end
