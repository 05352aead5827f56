* bias_emulation.spice: bench-side drive of the gyrator_core bias, trim and band pins (tests/cases,
* one cell per file).
*
* Ideal currents into ONE-FINGER replicas of the core's own devices, as the bias block will
* do later (an ideal bench part: never inside the core).  For each pin of spec/gyrator_core.yaml
* with a bench_value (pins.<pin>.bench_value):
*   mirror  (NMOS device): I = current/nf from vdd into a diode finger of <device>, source at vss
*   mirror  (PMOS device): a diode finger of <device>, source at vdd, I = current/nf out to vss
*   level   : vb2-style gate level = v1 (a voltage above vss) + VGS of a diode finger of <device>
*             carrying current/nf (the finger's source sits on v1, as the core device's does)
*   voltage : a fixed voltage to vss
*   trim    : (vtn, vtp) an ideal current into a diode finger of the trim device (MTN: from vdd,
*             MTP: out to vss), 0 A here; the deck sets it per code with `alter i.xbias.i<pin>`
*             (sim/gyrator_core/dut.py code_lines: |trim| / nf).  1 Gohm keeps an idle gate defined.
*   sink    : (ibb) the bias block's current sink: an ideal current into a diode nfet (model, W, L
*             of the bench_value: bench-side, not a core device) mirrored 1:1 onto the pin
*   band    : (band) a VCVS copying the emulation's vdd onto the pin (gain 1, the pin at VDD) or
*             not (gain 0, the pin at vss); the deck sets it with `alter e.xbias.e<pin> gain`
*   bypass  : optional, any kind with a replica: an ideal capacitor from the pin to the replica's
*             source rail (a low-impedance bias line, as the bias block must give)
* replica finger = one finger of the core device of design/gyrator_core.yaml:
*   W = W_total/nf, the same L and model, nf=1, body on the net the core device's body is on.
*
* sim/gyrator_core/dut.py renders this file: it computes every placeholder from the yaml files
* (nothing is copied by hand) and emits one block per pin from the *@block templates below
* (those lines are SPICE comments; only the rendered text reaches ngspice).
* The subckt has its own supply pin: the bench feeds it from a SEPARATE source VDDB at the same
* voltage, so that its current can be reported apart; Idd counts it together with the core's VDD
* current (every branch the core draws from the supply).
.subckt biasemu ${PORTS}
${BLOCKS}
.ends biasemu
*
*@block mirror_n
* ${PIN}: NMOS mirror, diode finger of ${DEV} (${MODEL} ${WTOT}/${L} nf=${NF} -> W=${W}), I=${ITOT}/${NF}
I${PIN} vdd ${PIN} ${I}
XR${PIN} ${PIN} ${PIN} vss ${BODY} sky130_fd_pr__${MODEL} L=${L} W=${W} nf=1
${BYPASS}
*@endblock
*@block mirror_p
* ${PIN}: PMOS mirror, diode finger of ${DEV} (${MODEL} ${WTOT}/${L} nf=${NF} -> W=${W}), I=${ITOT}/${NF}
XR${PIN} ${PIN} ${PIN} vdd ${BODY} sky130_fd_pr__${MODEL} L=${L} W=${W} nf=1
I${PIN} ${PIN} vss ${I}
${BYPASS}
*@endblock
*@block level_n
* ${PIN}: level = ${V1} V + VGS of a finger of ${DEV} (${MODEL} ${WTOT}/${L} nf=${NF} -> W=${W}) at ${ITOT}/${NF}
I${PIN} vdd ${PIN} ${I}
XR${PIN} ${PIN} ${PIN} ${PIN}_lvl ${BODY} sky130_fd_pr__${MODEL} L=${L} W=${W} nf=1
V${PIN} ${PIN}_lvl vss ${V1}
${BYPASS}
*@endblock
*@block voltage
* ${PIN}: fixed ${V} V
V${PIN} ${PIN} vss ${V}
*@endblock
*@block trim_n
* ${PIN}: trim reference, diode finger of ${DEV} (${MODEL} ${WTOT}/${L} nf=${NF} -> W=${W}); current set by alter
I${PIN} vdd ${PIN} 0
XR${PIN} ${PIN} ${PIN} vss vss sky130_fd_pr__${MODEL} L=${L} W=${W} nf=1
R${PIN}L ${PIN} vss 1e9
${BYPASS}
*@endblock
*@block trim_p
* ${PIN}: trim reference, diode finger of ${DEV} (${MODEL} ${WTOT}/${L} nf=${NF} -> W=${W}); current set by alter
XR${PIN} ${PIN} ${PIN} vdd vdd sky130_fd_pr__${MODEL} L=${L} W=${W} nf=1
I${PIN} ${PIN} vss 0
R${PIN}L ${PIN} vdd 1e9
${BYPASS}
*@endblock
*@block band
* ${PIN}: band control (band 2 with the pin at ${BAND2_AT}); gain 1 = VDD, 0 = vss; set by alter
E${PIN} ${PIN} vss vdd vss ${GAIN1}
*@endblock
*@block sink_n
* ${PIN}: current sink, ${ITOT} A into a diode ${MODEL} W=${W}/L=${L}, mirrored 1:1 onto the pin
I${PIN}R vdd ${PIN}_ref ${ITOT}
XR${PIN}R ${PIN}_ref ${PIN}_ref vss vss sky130_fd_pr__${MODEL} L=${L} W=${W} nf=1
XR${PIN} ${PIN} ${PIN}_ref vss vss sky130_fd_pr__${MODEL} L=${L} W=${W} nf=1
*@endblock
