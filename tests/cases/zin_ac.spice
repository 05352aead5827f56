* zin_ac: gyrator_core port impedance by an ideal AC current into `in`
* Method: ${IAC} A AC (0 DC) into `in`, return vss (= 0); Z(f) = V(in) / ${IAC} A.
* Evaluated by sim/gyrator_core/benches.py: Leq = Im Z / (2 pi f) and Rloss = Re Z at 100 MHz,
* Z at 10 MHz and 500 MHz, SRF = highest frequency where Im Z crosses zero going down.
* SRF refinement: a ${NPD} points/decade sweep reads a sharp resonance about 1 % low, so a
* second, linear sweep of ${SRF_NPTS} points over fc / ${SRF_SPAN} .. fc * ${SRF_SPAN} runs around
* the coarse crossing fc (meas: the LAST downward crossing of Im Z, i.e. the highest one);
* benches.py takes the SRF from it and checks that it lies between the two coarse points
* around fc.
${LIB}
.temp ${TEMP}
${SOLVER_OPTION}
${DUT_INCLUDE}
${BIAS_EMULATION}
* core supply and a separate source for the bias emulation (Idd counts both; see idd_op)
VDD vdd 0 ${VDD}
VDDB vddb 0 ${VDD}
${BIAS_LINE}
${DUT_LINE}
* probe: current INTO `in` (an I source pushes its current from n+ through itself into n-)
IAC 0 in dc 0 ac ${IAC}
.control
ac dec ${NPD} ${FSTART} ${FSTOP}
let imz = imag(v(in))
meas ac fsrf_coarse when imz=0 fall=last
${WRDATA}
let srf_f1 = fsrf_coarse / ${SRF_SPAN}
let srf_f2 = fsrf_coarse * ${SRF_SPAN}
ac lin ${SRF_NPTS} $$&srf_f1 $$&srf_f2
${WRDATA_SRF}
.endc
.end
