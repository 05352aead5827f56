* gyrator_core passives in ngspice (tests/test_gyrator_core_schematic.py), the schematic's sim netlist:
*  - the C1 / C2 MiM element capacitance inside the kit subckt against the subckt parameters c1 / c2,
*  - the fixed MiMs against their yaml values,
*  - Zin at 100 MHz with c1 / c2 given as parameters, or changed by `alter` of the MiM elements,
*  - each resistor line of the netlist (xhigh_po, RS2's high_po) alone (0.1 V across, body at 0) against its yaml ohm,
*  - planted MiMs / resistors sized just past and just inside each gate's limit.
* Bias: study C's bench emulation (ideal references into one-finger replicas, the band-2 reference
* mirror sinking pin ibb), its .nodeset at tt 1.8 V, band 1 (band = 0), trim 0.
${LIB}
.temp 27
.include ${NETLIST}
${BIAS}
VDD vdd 0 1.8
VDDB vddb 0 1.8
VBAND band 0 0
${NODESET}
XDUT in vdd 0 vbn1 vbn6 vb2 vbp vg3 vtn vtp band ibb ${CELL} c1=${C1} c2=${C2}
IAC 0 in dc 0 ac 1
${PROBES}
.control
set numdgt=12
op
${PRINTS}
ac lin 1 100e6 100e6
let zr = real(v(in))
let zi = imag(v(in))
print zr zi
${ALTER}
.endc
.end
