* bias_emulation.spice: bench-side drive of the gyrator_core bias pins (tests/cases, one cell per file).
*
* Ideal currents into ONE-FINGER replicas of the core's own devices, as the bias block will
* do later (an ideal bench part: never inside the core).  For each bias pin of
* spec/gyrator_core.yaml (pins.<pin>.bench_value):
*   mirror  (NMOS device): I = current/nf from vdd into a diode finger of <device>, source at vss
*   mirror  (PMOS device): a diode finger of <device>, source at vdd, I = current/nf out to vss
*   level   : vb2-style gate level = v1 (a voltage above vss) + VGS of a diode finger of <device>
*             carrying current/nf (the finger's source sits on v1, as the core device's does)
*   voltage : a fixed voltage to vss
* replica finger = one finger of the core device of design/gyrator_core.yaml:
*   W = W_total/nf, the same L and model, nf=1, body on the net the core device's body is on.
*
* sim/gyrator_core/benches.py renders this file: it computes every placeholder from the yaml files
* (nothing is copied by hand) and emits one block per bias pin from the *@block templates
* below (those lines are SPICE comments; only the rendered text reaches ngspice).
* The subckt has its own supply pin: the bench feeds it from a SEPARATE source VDDB at the same
* voltage, so that its current can be reported apart; Idd (idd_op, zin_tran) counts it together
* with the core's VDD current (every branch the core draws from the supply).
.subckt biasemu ${PORTS}
${BLOCKS}
.ends biasemu
*
*@block mirror_n
* ${PIN}: NMOS mirror, diode finger of ${DEV} (${MODEL} ${WTOT}/${L} nf=${NF} -> W=${W}), I=${ITOT}/${NF}
I${PIN} vdd ${PIN} ${I}
XR${PIN} ${PIN} ${PIN} vss ${BODY} sky130_fd_pr__${MODEL} L=${L} W=${W} nf=1
*@endblock
*@block mirror_p
* ${PIN}: PMOS mirror, diode finger of ${DEV} (${MODEL} ${WTOT}/${L} nf=${NF} -> W=${W}), I=${ITOT}/${NF}
XR${PIN} ${PIN} ${PIN} vdd ${BODY} sky130_fd_pr__${MODEL} L=${L} W=${W} nf=1
I${PIN} ${PIN} vss ${I}
*@endblock
*@block level_n
* ${PIN}: level = ${V1} V + VGS of a finger of ${DEV} (${MODEL} ${WTOT}/${L} nf=${NF} -> W=${W}) at ${ITOT}/${NF}
I${PIN} vdd ${PIN} ${I}
XR${PIN} ${PIN} ${PIN} ${PIN}_lvl ${BODY} sky130_fd_pr__${MODEL} L=${L} W=${W} nf=1
V${PIN} ${PIN}_lvl vss ${V1}
*@endblock
*@block voltage
* ${PIN}: fixed ${V} V
V${PIN} ${PIN} vss ${V}
*@endblock
