* PEX load: ${NETLIST_NAME}
* tests/test_pex.py: the extracted testcell instanced in ITS pin order; D = G = 0.9 V,
* S = VSS = 0, 1 V on the MiM; idrain = the nfet's drain current at that bias.
${LIB}
.include ${NETLIST}
Xdut ${PORTS} testcell
${SOURCES}
.control
op
let idrain = -i(VD)
print idrain
.endc
.end
