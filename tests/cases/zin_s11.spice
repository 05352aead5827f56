* zin_s11: gyrator_core port impedance from S11 at a 50 ohm port (independent of zin_ac)
* Method: an AC source behind ${Z0} ohm, DC-blocked by an ideal ${CBLK} F cap so the port's DC
* (set by the core itself) is not disturbed.  Reference plane = node p (before the block cap).
* Waves at p: a = (V + Z0 I)/(2 sqrt Z0), b = (V - Z0 I)/(2 sqrt Z0), I = current from p into
* the DUT (through VSNS); S11 = b/a.  sim/gyrator_core/benches.py takes
* Zin = Z0 (1+S11)/(1-S11), removes the known block cap (Zin - 1/(j w CBLK)), and finds Leq,
* Rloss at 100 MHz and the SRF as zin_ac does.
${LIB}
.temp ${TEMP}
${DUT_INCLUDE}
${BIAS_EMULATION}
VDD vdd 0 ${VDD}
VDDB vddb 0 ${VDD}
${BIAS_LINE}
${DUT_LINE}
* the 50 ohm port
VSRC src 0 dc 0 ac 1
RPORT src p ${Z0}
VSNS p pb dc 0
CBLK pb in ${CBLK}
.control
ac dec ${NPD} ${FSTART} ${FSTOP}
let wave_a = (v(p) + ${Z0} * i(vsns)) / (2 * sqrt(${Z0}))
let wave_b = (v(p) - ${Z0} * i(vsns)) / (2 * sqrt(${Z0}))
let s11 = wave_b / wave_a
${WRDATA}
.endc
.end
