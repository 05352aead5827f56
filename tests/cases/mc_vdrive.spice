* mc_vdrive: Zin at f0 by a VOLTAGE drive at a list of code points, in one ngspice process: the
* independent twin of the current-driven solves of mc_seeds (sim/gyrator_core/mc.py: one mismatch
* seed re-simulated in a fresh process) and of the K fit's C2 lines (sim/gyrator_core/fit_k.py).
* Models ${LIB_SECTION}; ${SEED_TEXT}.  Each point's code (C1, C2, trim, band) is set by the same
* `alter` lines as everywhere (dut.py code_lines); Z is read by a VOLTAGE drive: ${VAC} V AC through
* an ideal ${CBLK} F DC block, the port current sensed by the 0 V source VSNS,
* Z = V(in) / i(vsns) at ${F0} Hz, printed as zr<k>, zi<k>.
${HEADER}
${SEED_LINE}
VDRV drv 0 dc 0 ac ${VAC}
CCPL drv p ${CBLK}
VSNS p in dc 0
.control
${POINTS}
.endc
.end
