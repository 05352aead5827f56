# Study F (issue 12): damping the floating-capacitor mode by design, and the Monte Carlo against the banks' ranges

Study E (../e/README.md) left z6d: a sizing that held the re-centre rows on `sch_par` (one at its aim) with
39 of 40 seeds, but whose plain schematic was unstable at tt 1.8 V because the ~8 MHz floating-capacitor
mode is damped there only by the layout's resistance between CC6's bottom plate and v1.  This study asks
which designed element damps the mode on both views, and re-counts every Monte Carlo against the code
ranges the banks must make.  Runs of 2026-12-18 07:59-10:55 UTC on HEAD 8fe07d7 .. 84b23af, 27 C,
continuous codes, band 2 only, maps' 50-ohm margin target -8 ohm in every copy (as z6d); every run folder
is under `build/study_d/<copy>/repo/build/` of the working tree (not committed).  One file per part, each
with the exact command and run folder of every figure:

| part | file | question |
|---|---|---|
| fa | fa_z6d.md | z6d re-made on today's tree (the MiM plate model instead of the hand edit); the plain schematic's tt 1.62 V "no operating point"; single changes for the ss 1.62 V SRF |
| fb | fb_trim.md | the plain schematic's trim-stability window at fixed codes; a stability-aware trim rule |
| fc | fc_rs2.md | RS2 raised with wider C1 / C2 ranges |
| fd | fd_damp.md | a resistor between CC6's bottom plate and v1, one or two values (a switched element) |
| fe | fe_combo.md | RS2 raised together with that resistor |
| fz | this file, section 5 | the Monte Carlo against the code ranges; the candidates with wider ranges |

**Result: no candidate holds every re-centre row on `sch_par` at the six conditions together with >= 38 of
40 seeds counted inside the banks' code ranges; issue 12 stays open.**  What was learnt:

1. **The plain schematic has no stable trim that is also flat** (fb, fixed-code scans, the disputed points
   settled with a 2 us kick): the mode's damping rises ~0.016 in Re p / |p| per uA of trim; the port into
   50 ohm turns stable at -32 uA (tt 1.8 V), -8 uA (ss 1.8 V), -63 uA (ff 1.8 V), -31 uA (tt 1.62 V), while the
   Leq change at 39.6 nH there is 10.8 / 15.1 / 6.8 / 11.4 % and grows ~2.6 %-points per 5 uA.  No trim
   rule can fix the schematic: a stability-aware rule (fb_rule.diff, a copy only) makes every point stable
   at a Leq change of 14-25 % and 10-35 nH less reach.
2. **The damping element is a resistor in series with CC6's bottom plate (v1 side)**; it moves every
   corner's flat trim up, into the damped region.  RS2 barely moves the mode at a fixed code (fc: Re p / |p|
   changes 0.03-0.08 between 650 and 1300 ohm) and costs the reach at ss.
3. **No single resistor value holds both views.**  On `sch_par` (which already has ~50 ohm of wiring there)
   the ff 1.8 V floor at 39.6 nH allows at most ~+20 ohm drawn (z6d -23.0, +15 ohm -21.9, +250 ohm -9.9 / -10.5,
   +450 ohm 39.6 nH not reached); on the plain schematic the flat trim is damped only from ~250 ohm (tt 1.62 V
   flatness 7.24 % at 250, 1.73 % at 450), ss 1.8 V needs 400-500 ohm with C1 up to 14 pF, and no value
   reaches 80.8 nH at ss / ff 1.8 V with C1 <= 12 pF (fd sections 2d-2g).  The plain schematic lacks the
   layout's node capacitance (v1 / v2 plates, the MiM bottom plates, e, g9: study E's schematic note),
   which is what gives the reach; the kit's MiM model has no bottom-plate parasitic.
4. **On `sch_par` alone two sizings hold every re-centre map row at the six conditions** (section 4):
   z6d + 15 ohm drawn (fz_ron15, C1 <= 12 pF) and RS2 775 ohm + 50 ohm drawn with C1 <= 13 pF / C2 <= 16 pF
   (fe_r775k50c13), and a switched element (0 / +250 ohm, chosen per condition) does too; but their Monte
   Carlo, counted inside the code ranges, is 36, 31 and 37 of 40 (section 5); with C1 and C2 to 20 pF z6d + 15 ohm
   reads 38 with ss 1.8 V at 8.4 % (aim 8) and two undecided second-method verdicts.
5. **The Monte Carlo was counting seeds the banks cannot make** (product change 84b23af, section 5): mc.py
   solved C1 / C2 per seed without bounds; now a seed counts only inside the code ranges its maps searched.
   The committed schematic keeps 39 of 40 (every seed inside); the committed `sch_par` goes 27 -> 25
   (seeds 16 and 36 at C2 10.4-10.6 fF, under the 40 fF all-off residual); z6d 39 -> 37 (seeds 5 and 24 need
   C1 12.7 and 16.1 pF of a 12 pF range).  Widening the ranges to 16 pF brings seed 5 back but moves the
   maps' C1 grid, and with it the margin trims (below).
6. **The maps' margin rule is a knife-edge at -8 ohm:** where the worst min Re Zin curve runs nearly flat near
   the target, a 0.5 ohm shift moves the chosen trim by 14-50 uA and the Leq change with it (fa: tt 1.62 V
   60 nH +13.9 -> +27.6 uA, 4.4 -> 8.2 %; fz_w15: ss 1.8 V 60 nH +69.3 uA, 10.1 %).  A rule that targets a
   trim margin (uA above the damped edge) rather than an ohm level would not have this cliff; not tried.

Product changes from this study: 144eef6 (maps: the fallback seed solved in the condition's first band --
the plain schematic's tt 1.62 V "no operating point" of a band-2-only code plan, fa section 2) and 84b23af
(mc: the code-range term, tests/test_mc.py).  The committed design is unchanged.

## 1. z6d on today's tree (fa)
The MiM plate model (pgflow/parasitics.py MIM_PLATE) leaves ~10 fF more on g3 than study E's hand edit:
every SRF 0.02-0.03 GHz lower (ss 1.62 V 1.096 -> 1.080 GHz), and at tt 1.62 V the 60 nH margin trim moves
+13.9 -> +27.6 uA (Leq change 4.41 -> 8.16 %); every other figure within 1.3 ohm; MC 39 of 40 recorded
(37 inside the ranges).  Single changes for the ss 1.62 V SRF (CC3-series 600 / 750 ohm, CC3 0.8 pF, MPI
0.8x): at most 1.085 GHz, none at 1.1 (fa section 3).

## 2. The plain schematic's window (fb) -- see item 1 above; tables in fb_trim.md sections 1-3.

## 3. The resistor at CC6 (fd, fe)
`sch_par`, drawn value on top of the ~50 ohm wiring (fd_r450, fd_r250, fz_ron15: rins edit on XCC6_1's v1
side; C1 <= 12 pF, C2 <= 8 pF):

| sch_par | drawn | tt 1.8 | tt 1.62 | ss 1.8 | ss 1.62 | ff 1.8 | ff 1.62 |
|---|---|---|---|---|---|---|---|
| floor at 39.6 nH, ohm (aim <= -20) | 0 (fa_z6d) | -54.1 | -75.5 | -97.2 | -145.7 | -23.0 | -34.0 |
| | +15 (fz_ron15) | -51.7 | -72.0 | -93.9 | -139.6 | **-21.9** | -32.7 |
| | +250 (fd_r250) | -29.5 | -41.8 | -57.5 | -76.9 | **-9.9** | **-16.6** |
| | +450 (fd_r450) | **-19.2** | -26.9 | -39.1 | -49.4 | **not reached** | **-8.8** |
| Leq change, % (aim <= 8) | 0 / +15 / +250 / +450 | 1.96 / 1.5 / 0.86 / 0.79 | **8.16** / 2.3 / 0.61 / 0.45 | 1.11 / 1.2 / 1.36 / 1.38 | 1.03 / 1.1 / 2.61 / 1.59 | 2.24 / 2.0 / 1.13 / 4.26 | 1.05 / 1.0 / 0.98 / 1.30 |
| SRF at 80.8 nH, GHz (aim >= 1.1) | 0 / +15 / +250 / +450 | 1.46 / 1.50 / 1.67 / 1.65 | 1.28 / 1.31 / 1.53 / 1.53 | 1.32 / 1.35 / 1.55 / 1.54 | **1.080** / 1.12 / 1.37 / 1.39 | 1.60 / 1.63 / 1.78 / 1.76 | 1.44 / 1.47 / 1.66 / 1.64 |
| stable by the maps' rule | 0 / +15 / +250 / +450 | y / y / y / n | y / y / y / y | y / y / y / y | **n** / **n** / y / y | y / y / y / y | y / y / y / y |

(The "n" at 0 and +15 ohm, ss 1.62 V: the second method parts from the fit at one point; at z6d's code study
E's finer methods settled it stable, at fa_z6d's code fa did the same; the maps' rule counts it "not stable".
+450 ohm, tt 1.8 V: one 400 ns kick.)  Idd 3.18-3.78 mA everywhere.

So +15 ohm holds every row at five conditions (at ss 1.62 V the second method parts from the fit at one
point; not settled at this code); +250 ohm holds four (not the ff floors).  Two states (0 or +15 ohm at tt / ff, +250 ohm at ss; fd section 4: a
resistor with a bypass switch, chosen per condition like the band) hold all six on `sch_par`.

RS2 with the resistor (fe): the ff 1.8 V floor allows the resistor up to ~75 ohm at RS2 775 ohm, and the
ss 1.62 V reach then needs C1's grid line at 13 pF; fe_r775k50c13 (RS2 775, +50 ohm, C1 <= 13 pF, C2 <= 16 pF)
holds every row at the six conditions on `sch_par` (ff 1.8 V floor -21.62 ohm, ss 1.62 V SRF 1.19 GHz, every
point stable, change <= 1.15 %), and fails the plain schematic (ss 1.8 V reaches 35-46 nH; tt 1.62 V 68.2 nH,
16.8 %, one kick).

The plain schematic with the drawn value alone (fd sections 2-2h): 450-500 ohm holds tt 1.62 / tt 1.8 V
(every point stable, change 1.0-1.7 %), ss 1.62 V (one kick settled stable by the finer methods), ff 1.62 V;
misses 80.8 nH at ss / ff 1.8 V with C1 <= 12 pF; 400 ohm with C1 <= 14 pF holds five conditions (not
ss 1.62 V).

## 4. (see section 3: the `sch_par` tables per drawn value)

## 5. The Monte Carlo inside the code ranges
mc.py (84b23af) counts a seed only when its solved C1 and C2 lie inside maps.json meta.codes (limits
inclusive); a maps.json without them, or with garbled ones, stops the run before any simulation.  The
earlier runs re-judged without simulation by `fz_recount.py` (the runs' own per-seed points and verdicts):

| run (tt_mm 1.62 V, seeds 1..40) | view | C1 / C2 range, pF | recorded | inside the ranges | outside |
|---|---|---|---|---|---|
| committed design (CI clone of 8fe07d7, mc.py re-run with the term, /tmp clone) | schematic | 0.6-5 / 0.04-2.2 | 39 | **39** | none |
| committed design (same clone) | sch_par | 0.6-5 / 0.04-2.2 | 27 | **25** | 16, 36 (C2 10.4-10.6 fF) |
| committed design, the reported 80-seed draw (same clone) | schematic | | 80 | **80** | none |
| z6d (study E) | sch_par | 0.6-12 / 0.04-8 | 39 | 37 | 5, 15, 24 |
| fa_z6d | sch_par | 0.6-12 / 0.04-8 | 39 | 37 | 5, 15, 24 |
| fz_ron15 (+15 ohm) | sch_par | 0.6-12 / 0.04-8 | 38 | 36 | 5, 15, 24 |
| fz_m10 (margin target -10 ohm) | sch_par | 0.6-12 / 0.04-8 | 36 | 34 | 5, 15, 24 |
| fd_r250 (+250 ohm) | sch_par | 0.6-12 / 0.04-8 | 38 | 37 | 15, 24 |
| fd_r450 (+450 ohm) | sch_par | 0.6-12 / 0.04-8 | 38 | 37 | 16 |
| fe_r775k50c13 | sch_par | 0.6-13 / 0.04-16 | 38 | 31 | 5, 7, 14, 15, 20, 31, 32, 40 |
| plain, 450 / 500 ohm drawn (fd) | schematic | 0.6-12 / 0.04-8 | 39 / 39 | 37 / 37 | 15, 24, 32 |
| plain, 250 ohm drawn (fd) | schematic | 0.6-12 / 0.04-8 | 38 | 30 | 10 seeds |
| plain z6d, no resistor (fa, fb) | schematic | 0.6-12 / 0.04-8 | 38 | 27 | 12-13 seeds |

(Seed 15 is also "not solved" in every run: its mismatch puts Leq at the nominal code at -9..-89 nH.)
fd re-ran its Monte Carlo runs with the new mc.py (fd_damp.md section 3c): the solved points identical seed
by seed, the counts those of the re-judging above -- sch_par 37 at +450 / +350 / +250 ohm, the plain schematic
37 at 500 and 450 ohm, 30 at 250 ohm (C1 <= 12 pF).
With the ranges widened to 16 pF (runs of this part, mc.py of HEAD, so counted inside the ranges):

| run | C1 / C2 range, pF | rows on sch_par (maps' rule) | MC |
|---|---|---|---|
| fz_w15: z6d + 15 ohm | 0.6-16 / 0.04-16 | every row at five conditions; ss 1.8 V Leq change 10.1 % (60 nH margin trim +69.3 uA) | **37** (15 not solved, 24 at C1 16.01 pF, 34 unstable open by the settled verdict) |
| fz_w15c18: z6d + 15 ohm | 0.6-18 / 0.04-16 | every row at five conditions; ss 1.8 V change 9.8 % and one second-method verdict | **34** (nominal trim +4.4 uA; 15 not solved, 24 at C2 20.0 pF (range 16), 12 / 21 / 23 / 39 unstable) |
| fz_w15c20: z6d + 15 ohm | 0.6-20 / 0.04-20 | every row but ss 1.8 V change 8.4 %; tt 1.62 and ss 1.62 V one second-method verdict each | **38** (nominal trim +12.6 uA; 15 not solved, 23 unstable) |
| fz_w250: + 250 ohm | 0.6-16 / 0.04-16 | ff 1.8 / ff 1.62 V floors -10.5 / -16.6 ohm; tt 1.62 and ss 1.62 V one twin verdict | **38** (15 not solved, 23 unstable into 50 ohm) |
| fz_pw500: plain schematic, 500 ohm at CC6 | 0.6-16 / 0.04-16 | tt 1.62 V map: every row, change 1.03 %, every point stable | **38** (15 not solved; 24 into 50 ohm: fit stable, kick grows, the dense AC fit finds an RHP pole at 11.6 MHz) |
| plain schematic, 300 ohm | 0.6-16 / 0.04-16 | tt 1.62 V map: change **8.91 %** (39.6 nH), every point stable | **39** (15 not solved) |
| plain schematic, 250 ohm | 0.6-16 / 0.04-16 | tt 1.62 V map: every row, change 7.30 %, every point stable | **38** (15 not solved; 32 into 50 ohm by the settled verdict) |

Commands: `VARGS="--set codes.c1_max=16e-12 --set codes.c2_max=16e-12" CORES=a,b analysis/redesign/f/fz_run.sh
fz_w15 "rins:XCC6_1:v1__cc6_bottom:15" "..."` (and `... fz_w250 ...:250`), the other conditions by
analysis/redesign/e/srf_maps_more.sh; the plain runs by fz_pw.sh (500 ohm) and fz_pwr.sh R CORES (250 / 300
ohm), in the copy fz_pw500 (fd_r450's copy with c1_max = c2_max = 16 pF).

The two z6d + 15 ohm runs with C1 to 18 and 20 pF differ mostly by the nominal trim the maps chose at tt
1.62 V (+4.4 against +12.6 uA) and read 34 against 38: the count follows the nominal trim (the mismatch acts
like a trim offset of sigma ~2.5 uA, study E section 4), i.e. the margin rule's choice, more than the ranges.

Reading: with C1 and C2 to 16 pF the plain schematic with 250-500 ohm at CC6 reaches 38-39 of 40 inside the
ranges at tt 1.62 V; on `sch_par` the same drawn values (+250 ohm) lose the ff floors, and the value the
ff floors allow (+15 ohm) reaches 37 with one ss 1.8 V map row lost to the margin rule's cliff.  A switched
element (low at tt / ff, high at ss) holds the six `sch_par` conditions, and its Monte Carlo condition
(tt 1.62 V) reads on `sch_par` 36 / 37 of 40 in the low state (C1 <= 12 / 16 pF) and 37 / 38 in the high
state (the 16 pF high-state map carrying one undecided second-method verdict at tt 1.62 V): on the limit at
best, where the plain schematic in the high state reads 38-39.

## 6. What is left for issue 12
- A sizing whose Monte Carlo holds inside the ranges: seeds 5 / 24 need C1 to ~16 pF at the 60 nH
  nominal; the nominal point should sit lower in the C1 range (a larger gm5 / smaller Leq per pF), or the
  mismatch spread of Leq at the nominal code (13-31 nH std on these candidates, 4.9 nH on the committed
  sch_par) must come down -- the candidates' wider Leq per pF multiplies the mismatch.
- The maps' margin rule: a trim margin above the damped edge instead of an ohm level (item 6).
- The drawn element: the resistor at CC6 (res_high_po, with the next layout's CC6 route counted in it),
  switched or not; the schematic then carries it, and a schematic bench with the MiM plate parasitic and
  the node capacitors the layout will add is the honest plain view (study E's schematic note).
- Seed 15's "not solved" in every run: whether a seed whose Leq at the nominal code is negative can be
  reached at all inside the ranges was not examined.
