* zin_vdrive: gyrator_core port impedance with a VOLTAGE drive, Z = V / I (independent of zin_ac)
* Method: an AC voltage (${VAC} V) drives the port and the 0 V source VSNS senses the current
* that enters `in`; Z(f) = V(in) / i(vsns).  zin_ac imposes the current and reads the voltage;
* here the voltage is imposed and the current read, so a wrong current sign or scale in either
* bench, or a wrong sense direction here, shows up as a disagreement.
* DC: the drive is AC-coupled through an ideal ${CBLK} F cap.  At DC the cap is open, so the
* port's operating point is EXACTLY the one of zin_ac (port left to the core, 0 DC injected),
* with no first `op` whose solver residue would leave a small DC current through the drive.
* The coupling is removed exactly because V is read at `in` itself (after the cap), not at the
* source: Z = V(in) / i(vsns) holds whatever the cap's impedance (it is 0.016 ohm at 10 MHz,
* so the port sees a stiff voltage drive over the whole sweep).
* The SRF is refined as in zin_ac: a second, linear sweep of ${SRF_NPTS} points over
* fc / ${SRF_SPAN} .. fc * ${SRF_SPAN} around the coarse crossing fc (meas: the LAST downward
* crossing of Im Z, i.e. the highest one).
* Evaluated by sim/gyrator_core/benches.py: Leq, Rloss at 100 MHz, the SRF and the supply current
* at the operating point (core VDD + bias emulation VDDB, as idd_op).
${LIB}
.temp ${TEMP}
${SOLVER_OPTION}
${DUT_INCLUDE}
${BIAS_EMULATION}
VDD vdd 0 ${VDD}
VDDB vddb 0 ${VDD}
${BIAS_LINE}
${DUT_LINE}
* drive: VDRV -> coupling cap -> VSNS (i(vsns) = current from p into `in`) -> port
VDRV drv 0 dc 0 ac ${VAC}
CCPL drv p ${CBLK}
VSNS p in dc 0
.control
* the supply current at this bench's own operating point: Idd's second method (idd_op is the first)
op
let idd_vdrive_a = -i(vdd) - i(vddb)
print idd_vdrive_a
ac dec ${NPD} ${FSTART} ${FSTOP}
let imz = imag(v(in) / i(vsns))
meas ac fsrf_coarse when imz=0 fall=last
${WRDATA}
let srf_f1 = fsrf_coarse / ${SRF_SPAN}
let srf_f2 = fsrf_coarse * ${SRF_SPAN}
ac lin ${SRF_NPTS} $$&srf_f1 $$&srf_f2
${WRDATA_SRF}
.endc
.end
