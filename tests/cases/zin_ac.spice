* zin_ac: gyrator_core port impedance by an ideal AC current into `in`
* Method: ${IAC} A AC (0 DC) into `in`, return vss (= 0); Z(f) = V(in) / ${IAC} A.
* Evaluated by sim/gyrator_core/benches.py: Leq = Im Z / (2 pi f) and Rloss = Re Z at 100 MHz,
* Z at 10 MHz and 500 MHz, SRF = highest frequency where Im Z crosses zero going down.
${LIB}
.temp ${TEMP}
${DUT_INCLUDE}
${BIAS_EMULATION}
* core supply (its current is the core's) and a separate supply for the bias emulation
VDD vdd 0 ${VDD}
VDDB vddb 0 ${VDD}
${BIAS_LINE}
${DUT_LINE}
* probe: current INTO `in` (an I source pushes its current from n+ through itself into n-)
IAC 0 in dc 0 ac ${IAC}
.control
ac dec ${NPD} ${FSTART} ${FSTOP}
${WRDATA}
.endc
.end
