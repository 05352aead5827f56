* stab_dut_parallel: an ideal stand-in for gyrator_core with a known stability answer
* (tests/test_stability.py renders it; ideal parts: a test fixture, never a design).
* A parallel tank at the port: L (with a small series R for a DC path) || C || RP.  RP < 0 is a
* negative conductance: the open port's pole pair sits at sigma = -1 / (2 RP C) (right half-plane
* when RP < 0); 50 ohm across the port swamps it.
.subckt gyrator_core ${PINS}
LS in m ${L}
RS m vss ${RS}
CP in vss ${C}
RP in vss ${RP}
RDD vdd vss 1k
* C1 / C2 for the maps' alter lines (dut.py finds them by name): off the port, on a node of
* their own with a DC path, so they change nothing at the port
C1 nc1 vss 1p
C2 nc1 vss 1p
RC nc1 vss 1k
.ends
