# leq_shift_c2_pct after extraction (limit <= 10 %, schematic 3.46 % at tt 1.8 V)

Leq change over the C2 span that moves Rloss -10 .. +10 ohm, at 39.6 / 60 / 80.8 nH; the row takes the
worst.  Figures at tt 1.8 V from `maps.py --warm` on the C-only view (`pex_c`) unless said.

| # | what was tried | Leq change (39.6 / 60 / 80.8 nH) | worst |
|---|---|---|---|
| 0 | schematic (the committed core) | 3.0 / 3.5 / 0.6 % | 3.46 % |
| 1 | first layout: every net on the 0.26 um met1/met2 router, pins far out on the cell edges (C-only) | 25 / 18 / 8 % | 24.7 % |
| 2 | the low-impedance nets (in, e, v1..v4, c2s) on 1.2 um met3/met4 (layout/wide_router.py), landings on drain straps / body rings (C-only) | 25.1 / 17.8 / 8.3 % | 25.1 % |
| 3 | CC1 / CC6 turned round: their bottom plates (the ~57 fF substrate parasitic Magic extracts under each 5 pF MiM; the kit model has none) on v3 / v1 instead of g1 / g6, plus the trim re-solved per target (C-only) | 21.1 / 15.9 / 9.4 % | 21.1 % |
| 4 | as 3, landings on the source straps of the isolated-well devices instead of their rings (C-only) | 21.1 / 15.9 / 9.4 % | 21.1 % |

Why: 50 fF on g1 or g6 alone takes the schematic from 3.5 % to ~10 % (README.md here): the row rests
on the match of two loop gains set by the dividers CC / (CC + Cgate + Cpar).  After attempt 3 the
C-only view still carries on g1 / g6 the plates' routes and the MiM top plates' fringe (~20 fF each
to AC ground) and, more, the extracted capacitance at v1 / v3 / v4 / e (68-128 fF each, plus the
p-well junctions 37-79 fF) that the schematic's sizing never saw.

What is left to try (design, not layout): re-solve study C with the extracted node capacitances
(pex_c per-node totals, tests/test_gyrator_core_active_layout.py) in the sizing loop; couplings with a
larger C per parasitic (cap_mim_m4_2 stacked on cap_mim_m3_1); M1 / M6 gates driven from a buffer
rather than through 5 pF / 200 kohm.

## Issue 12
- The C-only view's 21 % at the schematic's codes is before the codes are re-solved; on sch_par the
  flat-trim lines exist at 60 and 80.8 nH at every condition with M6 at 24 fingers (<= 8 %), and at
  39.6 nH at none (analysis/redesign/d/README.md, sections 3 and 4: the flat trim carries a
  C1-independent Leq of ~40 nH, so 39.6 nH sits at small C1 where the -10 ohm end is out of reach).
- vT2 (C2 branch + 1.2 ns / C2): 2.1-3.9 % at all six conditions on sch_par; 19-43 % on the plain
  schematic at tt / ss.

- Study E (analysis/redesign/e/README.md): the Leq change over the -10..+10 ohm span on sch_par, worst of
  six conditions: committed 13.3 % (ss 1.8 V); vT2 3.9 %; srf_z5 2.2 %; z6d 4.4 % (tt 1.62 V: the margin
  target -8 ohm raises the trim off the flat one; 1.0-2.2 % elsewhere).

- Study F (analysis/redesign/f/README.md): on the plain schematic no trim is both stable and <= 8 % flat
  (fixed-code scans: the port into 50 ohm turns stable where the 39.6 nH change is 10.8 % at tt 1.8 V,
  15.1 % at ss 1.8 V, 11.4 % at tt 1.62 V); on sch_par z6d + 15 ohm drawn at CC6's v1 side 1.0-2.3 % at the
  six conditions (C1 <= 12 pF); with C1 / C2 to 16 pF the ss 1.8 V 60 nH margin trim jumps to +69 uA and the
  change to 10.1 % (the -8 ohm margin target on a nearly flat curve).
