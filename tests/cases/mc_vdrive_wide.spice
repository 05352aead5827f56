* mc_vdrive_wide: the second stability method of the mismatch Monte Carlo on a WRAPPED view (an
* extraction or sch_par around the active cell, pgflow/postlayout.py), many seeds in one ngspice
* process (sim/gyrator_core/mc.py run_vdrive_fits renders this file; one cell per file).
* Why not the kick: on a wrapped view with the wells' pw2dn junctions ngspice's transient stops at the
* kick's edge ("Timestep too small"), so, as the maps do on such views, the second method is the pole
* fit of ANOTHER bench's Zin: the voltage drive of map_vdrive.spice.  ${VAC} V AC through an ideal
* ${CBLK} F DC block, the port current sensed by the 0 V source VSNS, Z = V(in) / i(vsns); the
* current-driven sweep of mc_seeds.spice imposes the current and reads the voltage.
* Solver: ngspice Sparse (maps.TWIN_SOLVER), not the header's KLU, whose port current is noisy with
* the pw2dn junctions.
* Models: the mismatch section ${LIB_SECTION}, loaded once; each seed is `setseed N` + `mc_source`,
* then the nominal code and the seed's solved C1 / C2; its operating point's supply current (the
* core's second DC state gives no verdict) and a ${NPD} points/decade sweep ${FSTART}..${FSTOP} Hz
* written at full precision for the pole fit (stability.fit_verdict, open and into 50 ohm).
${HEADER}
VDRV drv 0 dc 0 ac ${VAC}
CCPL drv p ${CBLK}
VSNS p in dc 0
.control
${POINTS}
.endc
.end
*@block seed
* ---- seed ${SEED}
destroy all
${CODE}
op
${IDD}
destroy all
ac dec ${NPD} ${FSTART} ${FSTOP}
${WRDATA}
destroy all
*@endblock
