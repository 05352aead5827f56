# Attempts on rows that miss after extraction (issues 7 and 12)

**Issue 12 (read first).**  Every R+C figure below the issue-12 section was made on the R+C netlist as
Magic wrote it, which counts each resistive net's coupling capacitance a second time to the substrate
(Magic issue 550; pgflow/pex.py now rebuilds the capacitance from the C-only extraction).  At the
schematic's codes, tt 1.8 V, the rebuilt R+C view reads 43.8 / 67.4 / 90.9 nH, +22.6 / +33.3 / +30.9
ohm, SRF 1.41 / 1.12 / 1.01 GHz where Magic's read 44.3 / 68.1 / 95.5 nH, +28.9 / +43.7 / +40.5 ohm,
0.76 / 0.63 / 0.54 GHz (analysis/redesign/d/README.md, section 1).  The re-sizing against the
parasitics (sch_par, the model of pgflow/parasitics.py in the target drawing style) and every variant
tried, with the figure each reached on sch_par, are in analysis/redesign/d/README.md and (the SRF, the
stability verdicts, the Monte Carlo on sch_par) analysis/redesign/e/README.md; the row files below carry
the issue-12 attempts per row.  Best on sch_par so far (study E's z6d, a view with two hand edits, not yet a
schematic): every re-centre row at the six conditions but the ss 1.62 V SRF (1.096 GHz), 39 of 40 seeds.
Study F (analysis/redesign/f/README.md): with the MiM plate model z6d reads 1.080 GHz and 8.16 % (tt 1.62 V);
a resistor drawn at CC6's v1 side or RS2 775 ohm + 50 ohm hold every re-centre map row at the six
conditions on sch_par, but counted inside the banks' code ranges (mc.py since 84b23af) no candidate's
Monte Carlo reaches 38 of 40 on sch_par with every row held (36-38).

One file per spec row that the post-layout views (figures.json `pex_c`, `pex_rc`; `make layout
postmaps`) miss although the schematic meets it.  Each records what was tried in the layout (and,
where the layout alone could not do it, in the design), with the figure each attempt reached.

| row | schematic tt 1.8 V | best C-only tt 1.8 V | best R+C tt 1.8 V | file |
|---|---|---|---|---|
| leq_shift_c2_pct (<= 10 %) | 3.46 % | 21.1 % | not reached (Rloss 0 out of reach) | [leq_shift_c2_pct.md](leq_shift_c2_pct.md) |
| srf_GHz (>= 1 GHz) | 1.04 GHz | 0.75 GHz | not reached | [srf_GHz.md](srf_GHz.md) |
| rloss_low_ohm (<= -10 ohm) / Leq rows at Rloss 0 | -28.95 ohm | -19.2 ohm | Rloss >= +20 ohm at every code | [rloss_rc.md](rloss_rc.md) |
| supply drop at the devices (issue 7 target < 5 mV) | - | - | 16.9 mV | [supply_drop.md](supply_drop.md) |
| mc_yield (>= 38 of 40 seeds; schematic, tt_mm 1.62 V) | 39 of 40 (landed flow: 36, a 7-digit pole fit) | - | - | [mc_yield.md](mc_yield.md) |

How the post-layout figures are made: `sim/gyrator_core/maps.py --warm` (the schematic maps' final
points as the start; Zin(C1, C2) from a bilinear fit of 9 simulated points per band and trim, exact
because C1 and C2 are single capacitors that leave the operating point alone; the trim re-solved so
that each target's Rloss-0 point sits at the schematic's C2; then the schematic run's own inv / wide /
vdrive steps).  Run on the schematic it reproduces the full maps' figures (tests/test_warm_maps.py).

Sensitivities measured on the schematic at tt 1.8 V (warm method, codes re-solved), the base being
Leq change 3.46 %, SRF 1.04 GHz, Rloss -28.95 .. +36.18 ohm:

| 50 fF added at | Leq change % | SRF GHz | | 10 ohm in series with | Leq change % | SRF GHz | Leq min nH |
|---|---|---|---|---|---|---|---|
| g1 | 10.09 | 0.99 | | M2 source (v1) | 28.2 | 0.95 | 70.8 (unstable) |
| g6 | 9.82 | 1.02 | | M5 source (v3) | 37.0 | 1.03 | 75.7 (unstable) |
| g3 | 3.64 | 0.96 | | M9 source (v4) | 10.3 | 0.88 | 39.6 |
| in | 3.48 | 0.95 | | M4 source (e) | 4.6 | 1.05 | 39.6 |
| v1 | 3.92 | 1.05 | | M7 drain (e) | 4.4 | 1.05 | 39.6 |
| v3 | 3.89 | 1.04 | | M1 drain (v1) | 3.9 | 1.03 | 39.6 |
| v2 | 3.42 | 1.04 | | M4 drain (port) | 3.5 | 1.04 | 39.6 |
| v4, e, g9, c2s | <= 3.6 | >= 1.02 | | M6 drain, M9 drain | <= 3.6 | 1.04 | 39.6 |

The core is a cancellation circuit: two gates behind the 5 pF couplings (g1, g6) and the sources of
the two common-gate stages (M2, M5, whose 1/gm sets the loop gain) are where a few tens of fF or a
few ohms move the figures most.  The R+C extraction puts 6-8 ohm between the device terminals on v1,
e, v4 (li columns, contacts, straps; tests/test_gyrator_core_active_layout.py names the nets).
