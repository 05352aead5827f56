* known_answer_dut: an ideal stand-in for gyrator_core with a known answer, for the bench tests
* (tests/test_bench_crosscheck.py renders it; ideal parts: a test fixture, never a design).
* Series R-L from `in` to vss with C across the port: Z = 1 / (1/(R + j w L) + j w C),
* SRF = sqrt(1/(L C) - (R/L)^2) / (2 pi); a resistor from vdd to vss draws VDD / RDD.
* The pins come in ${PINS}: the test lists them in an order other than the design yaml's, so
* the benches must instance the DUT by the netlist's own port order.
.subckt gyrator_core ${PINS}
RS in m ${R}
LS m vss ${L}
CP in vss ${C}
RDD vdd vss ${RDD}
* C1 / C2 for the maps' alter lines (dut.py finds them by name): off the port, on a node of
* their own with a DC path, so they change nothing at the port
C1 nc1 vss 1p
C2 nc1 vss 1p
RC nc1 vss 1k
.ends
