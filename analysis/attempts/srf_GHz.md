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

- Study E (analysis/redesign/e/README.md and SRF.md): the effective port capacitance at the 80.8 nH code is
  355 fF (tt 1.8 V) / 429 fF (ss 1.62 V) on the committed sch_par against 259 fF for 1.1 GHz; M3's gate
  (150-180 fF, to v2) is the largest term, then the port's and g3's wiring, MPI's drain, M4's overlap.
  Iterations on sch_par (SRF at 80.8 nH, worst of six conditions): vT2 0.74; M3 60 um lvt 0.77 (tt 1.62 V);
  band 2 only 0.79 (ss 1.62 V); M3 svt 72/0.18 0.88; + CC3 1 pF 0.95; + MPI halved 1.03 (other rows lost);
  + 500 ohm in series with CC3, RS2 550 ohm, vg3 0.14 V (srf_z5) 1.102; + RS2 650 ohm, C1 to 12 pF, C2 to
  8 pF, margin target -8 ohm (z6d) 1.096 GHz at ss 1.62 V, 1.30-1.63 GHz elsewhere.

- Study F (analysis/redesign/f/README.md): z6d re-made with the MiM plate model 1.080 GHz at ss 1.62 V (the
  model leaves ~10 fF more on g3 than the hand edit); CC3-series 600 / 750 ohm, CC3 0.8 pF, MPI 0.8x at most
  1.085; a resistor at CC6's v1 side lifts it: +15 ohm 1.12, +250 ohm 1.37, +450 ohm 1.39 GHz (worst of six
  1.12 / 1.37 / 1.39), at the cost of the ff 1.8 V floor above +15 ohm.
