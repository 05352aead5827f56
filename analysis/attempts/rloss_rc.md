# Rloss 0 (and every row read at it) on the R+C extraction

With R added (Magic `extresist`; supply and bias lines left out, layout.json `rc_ignore`), no code
reaches Rloss 0 at 60 nH: at the schematic's 60 nH code Rloss reads +49 ohm, and over the whole C2
range at 60 nH +24 .. +75 ohm.  The trim (current out of v3, -140 .. +80 uA) moves it by only ~0.12 ohm
per uA: at +80 uA the lowest is still ~+20 ohm.  So the R+C view gives no figure for the rows read
at Rloss 0 (Leq min / max, the span, the Leq change, SRF), and the list shows them missing there.

| # | what was tried | Rloss at the 60 nH schematic code (tt 1.8 V, R+C) |
|---|---|---|
| 1 | first layout, 0.26 um routes | +89 ohm |
| 2 | wide met3/met4 routes on in, e, v1..v4, c2s; landings on drain straps and body rings | +49 ohm |
| 3 | + CC1 / CC6 turned round, landings on the isolated devices' source straps | +49 ohm (trim at +80 uA: >= +20 ohm at every C2) |

Where the resistance is (extracted R between device terminal groups, 1 A in, the other group at 0):
v1 (M2 source to M1 drain) 7.8 ohm, e (M7 drain to M4 source) 6.1 ohm, v4 and v3 similar, most of it
in the devices' own li columns and contacts (8 x 23 ohm in parallel on M1's drain) and the straps
that collect them.  On the schematic 10 ohm in M2's or M5's source alone wrecks every row (README.md).

Attribution (attempt 4, `build/gca_try`-style runs, not in the flow): the same layout extracted with
the resistance of only some nets (Magic `extresist ignore` on the rest), tt 1.8 V, maps --warm:

| resistance extracted on | Rloss 0 at the targets | Leq change | SRF |
|---|---|---|---|
| none (C-only view) | reached | 21.1 % | 0.75 GHz |
| the port `in` only (153 R) | reached but 39.6 nH (38.9 nH at best) | 30.0 % | 0.59 GHz |
| v4 and e only (3495 R) | reached | 28.0 % | 0.69 GHz |
| v1 and v3 only: the sources of M2 and M5 (2161 R) | **not reached** (trim to +75..+80 uA) | - | - |
| the gate nets g1, g3, g6, g9 and v2 (M4's gate) only (2752 R) | **not reached** (trim +35..+68 uA) | - | - |
| every signal net but v1 and v3 (6401 R) | **not reached** | - | - |

So two things each take Rloss 0 out of reach on their own: the resistance at the sources of the
two common-gate stages (M2, M5) and the gate resistance of the AC-coupled gates (M6's 20 um poly
fingers ~200 ohm, M4's gate 63 ohm between its fingers and v2).

What is left to try: source / drain columns contacted on both ends and strapped on met2 along the
fingers (the primitive ties each drain column by one via1 in its middle); M2 and M5 drawn as several
parallel parts each with its own landing; and in the design, more margin on the common-gate stages
(larger gm2 / gm5 relative to the source resistance the layout can reach); gates contacted on both
ends and shorter fingers for M6 / M9 / M1 / M4 (M6's 20 um fingers were chosen for the vbn6
reference match, analysis/redesign/robust/README.md: that trade has to be made again with the gate
resistance in it).

## Issue 12: on the rebuilt R+C view and on sch_par
- The R+C view with its capacitance rebuilt (pgflow/pex.py): at the schematic's 60 nH code Rloss +33.3 ohm
  (Magic's netlist: +43.7), so Rloss 0 needs the codes re-solved, not a layout that removes 33 ohm.
- Where it comes from (sch_par_x, one net's resistance at a time on the caps-only view, 60 nH code):
  g6 +11.9 ohm, v3 +6.3, v1 +5.2, in +4.2, g1 +1.9, v4 +1.3; one terminal: M5's source +9.1 ohm and
  +45 % Leq, M2's source +3.0 ohm and +15 % Leq (analysis/redesign/d/README.md, section 2).
- The floor (Rloss at C2 min) is the row that binds after re-solving (ff 1.8 V, C1 3.5 pF, flat trim):
  schematic -54.6, + extracted devices -60.0, + C-only capacitance -37.6, + resistance +9.8 ohm;
  M6 at 24 fingers and the strapped drawing style (model): -15.2 ohm.
- Sizing attempts on sch_par with the floor each reached at 39.6 / 60 / 80.8 nH (reach.py, Leq change
  <= 8 %): analysis/redesign/d/README.md, section 4 -- the committed sizes reach no 39.6 nH line at any
  condition; the tau / C2 branch (vT2) reaches -20.6 ohm at ff 1.8 V and deeper elsewhere, at the cost
  of the SRF and the stability margin.

- Study E (analysis/redesign/e/README.md): the floor at the smallest C2 on sch_par, worst of the three
  targets and six conditions: committed design -6.0 ohm (ss 1.8 V, 39.6 nH; the 40 nH target's span not
  reached there); vT2 -18.2 (ff 1.8 V, 39.6 nH); srf_z5 -20.5; z6d -23.5 ohm (ff 1.8 V, 39.6 nH), -34.7 ..
  -420 elsewhere.

- Study F (analysis/redesign/f/README.md): the ff 1.8 V floor at 39.6 nH on sch_par against the resistor drawn
  at CC6's v1 side: 0 -23.0, +15 -21.9, +250 -9.9, +450 ohm not reached; RS2 775 / 900 ohm deepens it (-25 /
  -29 ohm) but loses the ss 1.62 V reach (69.8 / 42.5 nH); RS2 775 + 50 ohm with C1 <= 13 pF -21.6 ohm with
  every other row held at the six conditions.
