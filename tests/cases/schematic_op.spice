* gyrator_core schematic netlist: op with ideal bias (test bench only)
* tests/test_gyrator_core_schematic.py: kit models, the xschem simulation netlist, the core with
* ideal bias sources on its pins; prints every node voltage and every FET's drain current.
${LIB}
.include ${NETLIST}
${SOURCES}
X1 ${PORTS} ${CELL}
.control
op
print ${NODES}
${ID_PRINTS}
.endc
.end
