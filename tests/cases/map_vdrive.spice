* map_vdrive: gyrator_core Zin with a VOLTAGE drive at code points, in ONE ngspice process: the
* independent twin of the current-driven benches (map_zin100, map_zin_wide) for Leq, Rloss, the
* Leq change over the C2 span and the SRF (sim/gyrator_core/maps.py).
* Method: an AC voltage (1 V) drives the port through an ideal ${CBLK} F DC block and the 0 V source
* VSNS senses the current into `in`; Z = V(in) / i(vsns).  The current-driven benches impose the
* current and read the voltage; here the voltage is imposed and the current read, so a wrong sign or
* scale of either, or a reversed sense, shows up as a disagreement.  At DC the block is open: the
* port's operating point is the one of the current-driven benches.
* Per point: the operating point's supply current (maps.py refuses the core's second DC state), Z at
* f0 = ${F0} Hz (printed); at the SRF points also the ${NPD} points/decade sweep and
* the dense ${NPD_SRF} points/decade sweep over ${FSRF1}..${FSRF2} Hz (wrdata).
${HEADER}
VDRV drv 0 dc 0 ac 1
CCPL drv p ${CBLK}
VSNS p in dc 0
.control
${POINTS}
.endc
.end
*@block point
${CODE}
op
${IDD}
destroy all
ac lin 1 ${F0} ${F0}
let zv = v(in) / i(vsns)
let zr = real(zv)
let zi = imag(zv)
echo VPT ${I} $$&zr $$&zi
destroy all
*@endblock
*@block srf
${CODE}
ac dec ${NPD} ${FSTART} ${FSTOP}
${WRDATA}
destroy all
ac dec ${NPD_SRF} ${FSRF1} ${FSRF2}
${WRDATA_SRF}
destroy all
*@endblock
