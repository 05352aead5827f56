* map_margin: the lowest Re Zin over ${FSTART}..${FSTOP} Hz for a list of code points in ONE ngspice
* process (sim/gyrator_core/maps.py, the 50-ohm margin step: the trim is raised until Re Zin + 50
* stays positive at Rloss 0 and +R of the target).
* Method: 1 A AC (0 DC) into `in`; Z = V(in); ${NPD} points/decade; min of Re Z printed per point,
* and the operating point's supply current (maps.py refuses the core's second DC state).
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
let rr = real(v(in))
let mr = minimum(rr)
echo MINRE ${I} $$&mr
destroy all
*@endblock
