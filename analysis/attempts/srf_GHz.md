# srf_GHz after extraction (limit >= 1 GHz at the largest Leq, schematic 1.04 GHz at tt 1.8 V)

The SRF is read at 80.8 nH (Rloss 0 and +10 ohm).  The schematic has 4 % margin: at 80 nH the
effective port capacitance may be ~0.32 pF in all.

| # | what was tried | SRF at 80.8 nH (tt 1.8 V) |
|---|---|---|
| 0 | schematic | 1.04 GHz |
| 1 | first layout, thin routes, port pin on the far edge (C-only) | 0.77 GHz |
| 2 | wide met3/met4 routes for the low-impedance nets (C-only) | 0.76 GHz |
| 3 | CC1 / CC6 turned round, trim re-solved (C-only) | 0.75 GHz |

Sensitivity (README.md): 50 fF on the port costs 0.09 GHz, on g3 0.08 GHz.  The C-only view has
~50 fF from the port to AC ground (M4 / MPI drains' wiring, the CC3 top-plate tab, RT9), ~72 fF from
g3, and 68-128 fF on v1 / v2 / v4 / e, each of which lowers the SRF a little more.  A layout can
trim a few fF off the port; it cannot give back 0.25 GHz: the core needs SRF margin in its sizing
(smaller MPI / M4 drains on the port, a smaller C1 at 80 nH).

## Issue 12
- Magic's R+C netlist had put 0.54 GHz at the 80.8 nH code; with the capacitance rebuilt from the
  C-only extraction it reads 1.01 GHz at that code (90.9 nH there), sch_par_x 1.007 GHz.
- On sch_par (the committed design in the target style) the SRF at the 80.8 nH point: figures.json
  "sch_par" (the flow's schpar-maps step).  The variant that meets every Leq and Rloss row on sch_par
  (vT2: C2 branch + 1.2 ns / C2, C1 up to 10 pF) reads 0.75-0.89 GHz: the branch is a resistor between
  v2 and v3 above ~130 MHz (analysis/redesign/d/README.md, section 4).
