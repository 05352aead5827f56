* input_level: gyrator_core Leq against the input level at ${F0} Hz (one condition, one code)
* (sim/gyrator_core/input_level.py renders this file; one cell per file).
* Source: a ${RSRC} ohm generator whose open-circuit sine amplitude steps through ${NLEV} levels of
* available power P = Vpk^2 / (8 R) (${PLEVELS} dBm), each held ${NPER} periods (the step ramps
* over one period), DC-blocked by an ideal ${CBLK} F capacitor (|X| = ${XBLK} ohm at f0; the
* port keeps its own DC level, and a DC shift of the port settles in a few periods), the port
* current sensed by the 0 V source VSNS.  One transient runs all levels in order (each level starts
* from the settled state of the one before), saved from t = 0 with the step held to at most
* 1/${PPP} period; input_level.py takes, per level, the Fourier coefficient at f0 of V(in) and
* i(vsns) over the level's last ${NMEAS} periods -> Z(P) -> Leq(P), checks settling (first half
* against second half of those periods) and finds the lowest P where |Leq(P) / Leq(small) - 1|
* reaches the limit (linear interpolation in dB between levels).
* Independent small-signal twin: an AC solve at f0 at the same operating point (VSNS carries ac 1:
* Z = V(in) / i(vsns) with the generator in place), compared with the lowest level's Leq.
${HEADER}
.option reltol=${RELTOL}
VENV env 0 pwl(${ENV_PWL})
BSIG src 0 V = v(env) * sin(${W0} * time)
RSRC src a ${RSRC}
CBLK a p ${CBLK}
VSNS p in dc 0 ac 1
.control
${CODE}
ac lin 1 ${F0} ${F0}
let zac = v(in) / i(vsns)
let zac_re = real(zac)
let zac_im = imag(zac)
print zac_re zac_im
destroy all
tran ${TSTEP} ${TSTOP} 0 ${TMAX}
${WRDATA}
.endc
.end
