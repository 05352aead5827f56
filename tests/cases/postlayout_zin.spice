* postlayout_zin: Zin of gyrator_core at 100 MHz (tests/test_postlayout.py) on the schematic's sim netlist
* or on a post-layout wrapper (pgflow/postlayout.py) around a stand-in of the extracted active cell.
* HEADER: the benches' one deck header (sim/gyrator_core/dut.py: models, temperature, solver, the DUT,
* the bias emulation, VDD / VDDB, XBIAS, XDUT by pin name).  NODESET: the operating-point seed (the core
* has a second, dead DC state): study C's guess at tt 1.8 V on the DUT's own node paths.  CODE: the
* code point by `alter` (dut.code_lines: C1, C2 by c.xdut.xc1.c1 / c.xdut.xc2.c1, trim, band); CODE_B:
* a second C1 by alter.  PROBES / OPLINES / EXTRA: bench-only extras (an ideal capacitor on an inner
* node of XDUT, 0 F until EXTRA sets it; the readings of a junction at the operating point).
${HEADER}
${NODESET}
IAC 0 in dc 0 ac 1
${PROBES}
.control
set numdgt=12
${CODE}
op
${IDD}
print idd_a
${OPLINES}
ac lin 1 100e6 100e6
let zr = real(v(in))
let zi = imag(v(in))
print zr zi
${CODE_B}
ac lin 1 100e6 100e6
let zr_b = real(v(in))
let zi_b = imag(v(in))
print zr_b zi_b
${EXTRA}
.endc
.end
