* stab_dut_series: an ideal stand-in for gyrator_core with a known stability answer
* (tests/test_stability.py renders it; ideal parts: a test fixture, never a design).
* A series R-L-C from the port to vss with R possibly negative: the open port has no loop (its
* poles sit at s = 0 only); into 50 ohm the loop resistance is 50 + R, so R < -50 ohm oscillates.
.subckt gyrator_core ${PINS}
LS in m ${L}
CS m n ${C}
RS n vss ${R}
* a 1 Gohm DC path keeps the port's operating point defined (its poles stay in the left half-plane)
RDC in vss 1e9
RDD vdd vss 1k
* C1 / C2 for the maps' alter lines (dut.py finds them by name): off the port, on a node of
* their own with a DC path, so they change nothing at the port
C1 nc1 vss 1p
C2 nc1 vss 1p
RC nc1 vss 1k
.ends
