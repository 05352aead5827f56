* map_kick: gyrator_core port kicked by a short current pulse at each checked code point, port open
* and into ${RLOAD} ohm, in ONE ngspice process (sim/gyrator_core/maps.py; the second stability
* method beside the AAA pole fit of map_zin_wide, and the second Idd method beside its op).
* Method: from the operating point, a ${IKICK} A x ${TKICK} s current pulse into `in` at ${T1} s; the
* load is RLOAD through an ideal ${CBLK} F DC block, RLOAD = ${ROPEN} ohm (open) or ${RLOAD} ohm,
* set by alter.  ${TSTOP} s in steps of at most ${TMAX} s (counts, not seconds).  stability.py
* kick_verdict compares the peak-to-peak of V(in) over the middle and the last third; the supply
* current (core VDD + bias VDDB) of the open run, averaged over its last third, is Idd's twin.
${HEADER}
IKICK 0 in dc 0 pwl(0 0 ${T1} 0 ${T2} ${IKICK} ${T3} ${IKICK} ${T4} 0)
CBLKL in nl ${CBLK}
RLOAD nl 0 ${ROPEN}
.control
${POINTS}
.endc
.end
*@block point
${CODE}
alter rload = ${ROPEN}
tran ${TMAX} ${TSTOP} 0 ${TMAX}
let iddk = -i(vdd) - i(vddb)
${WRDATA_OPEN}
destroy all
alter rload = ${RLOAD}
tran ${TMAX} ${TSTOP} 0 ${TMAX}
${WRDATA_LOAD}
destroy all
*@endblock
