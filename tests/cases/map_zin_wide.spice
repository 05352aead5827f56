* map_zin_wide: gyrator_core Zin from ${FSTART} Hz to ${FSTOP} Hz at each checked code point, in ONE
* ngspice process (sim/gyrator_core/maps.py, the check at Rloss 0 and +R of each target).
* Method: 1 A AC (0 DC) into `in`, Z = V(in).  Per point: the operating point's supply current
* (core VDD + bias VDDB: Idd), a ${NPD} points/decade sweep (Leq, Rloss at f0 by interpolation in
* log f, Re Zin below the band, the data of the AAA pole fit of Z and of 1/(Z + 50)), and a dense
* sweep of ${NPD_SRF} points/decade over ${FSRF1}..${FSRF2} Hz: the SRF (highest downward zero of
* Im Z) is read there, inside the bracket of the coarse sweep's crossing (benches.srf_refined_hz).
${HEADER}
IAC 0 in dc 0 ac 1
.control
${POINTS}
.endc
.end
*@block point
${CODE}
op
${IDD}
destroy all
ac dec ${NPD} ${FSTART} ${FSTOP}
${WRDATA}
destroy all
ac dec ${NPD_SRF} ${FSRF1} ${FSRF2}
${WRDATA_SRF}
destroy all
*@endblock
