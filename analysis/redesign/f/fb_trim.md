# fb: the trim-stability window of z6d's plain schematic, and a stability-aware trim rule (issue 12)

Status: finished 2026-12-18 (the last run ended 09:28 UTC).  No run of this study is still going.

**Verdict: no.**  On the plain z6d schematic, without a drawn damping resistor, no trim is stable open
and into 50 ohm while keeping the Leq change <= 8 % at tt 1.8, ss 1.8 or tt 1.62 V.  At ff 1.8 V one such
trim exists (-60 uA, change 6.8 %), but it leaves no room for the 5 uA mismatch margin and fails the
maps' -8 ohm 50-ohm margin target.

1. **Study E's reading is confirmed at fixed codes** (section 1).  C1 was re-solved at each trim for
   39.6 / 60 / 80.8 nH at Rloss 0, using the maps' own steps.  The floating-capacitor mode (6-11 MHz)
   gains damping steadily as the trim rises, about 0.016 in Re p / |p| per uA.  The port is stable open
   above about -42 / -22 / -70 / -42 uA and into 50 ohm above about -32 / -8 / -63 / -31 uA (tt 1.8 /
   ss 1.8 / ff 1.8 / tt 1.62 V).  The maps' flat trims on the plain schematic (tt 1.8 V: -48..-57 uA)
   sit below those crossings.  Where the AAA pole fit and the 400 ns kick disagreed, a 2 us kick agreed
   with the fit at every checked point that had a stable fit (section 1b).  The 400 ns kick reads a
   mode at Re p / |p| > about -0.1 as "grows".  At ss 1.8 V, +15 uA, the 2 us kick's "grows" into 50 ohm
   comes from its verdict's noise floor (residues of ~2 uV against a 1.9 uV floor).  At tt 1.8 V, -40 uA, three of six 2 us kicks into 50 ohm read "decays" where the fit has a
   right-half-plane pole; that disagreement is unresolved.
2. **Stability costs flatness faster than the row allows.**  The Leq change at a fixed target grows
   about 2.5 (tt) to 5 (ff) %-points per 5 uA at 39.6 nH.  At the first trim where the port into 50 ohm
   is stable (fit, confirmed by the 2 us kick at tt and ff 1.8 V), the 39.6 nH change is 10.8 % (tt
   1.8 V), 15.1 % (ss 1.8 V), 6.8 % (ff 1.8 V) and 11.4 % (tt 1.62 V).  With the 5 uA margin on top it
   is 13.4 / 18.5 / 11.7 / 13.8 %.  ss 1.8 V also misses 60 and 80.8 nH at every trim (C1 <= 12 pF).
3. **The stability-aware rule** (fb_rule.diff, this copy only) raises the trim from the margin trim in
   5 uA steps until the trim and the trim 5 uA below it are both stable by both methods, at Rloss 0 and
   +R.  On the plain schematic it makes every point stable at all four conditions, at Leq changes of
   17.3 / 25.3 / 14.4 / 16.2 % (tt 1.8 / ss 1.8 / ff 1.8 / tt 1.62 V).  Leq max is 67.8 / 45.3 / 76.1 /
   73.3 nH, every value a miss.  MC on the plain schematic, tt 1.62 V: 38 of 40.  11 of the 38 passing
   seeds solve at C1 above the 12 pF code range, which mc.py does not clip.  The map without the rule
   also gives 38 of 40.  On sch_par the rule is mild: it moved one trim at two of six conditions (ss
   1.62 / ss 1.8 V, 39.6 nH, +10 / +5 uA, change 1.0 -> 3.9 % and 1.1 -> 1.7 %).  It keeps the ff 1.8 V
   floor (-23.0 ohm), makes ss 1.62 V "stable by both methods" (z6d's disputed twin point is stepped
   over), and gives MC 39 of 40 on sch_par.
4. **Not from the rule:** z6d's sch_par view re-made with today's MiM plate model (no `ccs` hand edit)
   reads 1.080 GHz SRF at ss 1.62 V (z6d 1.096) and 8.16 % Leq change at tt 1.62 V (z6d 4.41 %).  The
   -8 ohm margin target moves the 60 nH trim to +27.6 uA there (section 3).

So a trim rule alone does not give z6d a schematic-level version.  At every condition the plain
schematic's stable trims lie where its Leq is far from flat.  The schematic needs a damping element (or
a trim-independent change to the mode) that does not move the flat trim.  That is the open lever of
study E's "z6d without its parasitics", section 8; the present runs rule out the trim as that lever.

Question: can the maps choose a trim that is stable on the plain z6d schematic (no drawn damping
resistor) at a Leq-flatness cost the rows allow (Leq change <= 8 % over the -10..+10 ohm span), at
tt 1.8, ss 1.8, ff 1.8 and tt 1.62 V?  This checks the reading in "z6d without its parasitics"
(study E), section 3: that the floating-capacitor mode's damping depends on the trim, and that the maps'
flat trim on the plain schematic lands where the mode is undamped.  That reading had not been checked
at fixed codes before these runs.

## Setup

- Copy: `build/study_d/fb_z6d/repo`, made by
  `PYTHONPATH=. taskset -c 4,5 .venv/bin/python analysis/redesign/d/variant.py fb_z6d --set M6.nf=24
  --set codes.c1_max=12e-12 --set codes.bands=[2] --tau 1.2e-9 --set M3.model=pfet_01v8 --set M3.l=0.18
  --set M3.w=72 --set M3.nf=18 --set CC3.value=1e-12 --set RS2.ohm=650 --set codes.c2_max=8e-12
  --bias vg3.value=0.14` (today's tree: pgflow/parasitics.py models the 1 pF MiM's plate itself, so the old
  `ccs` hand edit is not applied), then the view edit `rins:XCC3_1:in__cc3_top:500` (study E's
  srf_attr.py apply) on its sch_par view, and `MARGIN_MIN_RE_OHM = -8.0` in the copy's mapsolve.py.
  The design yaml, spec and dut.py are identical to z6d's copy (diff empty).
- Plain schematic netlist: z6d's `gyrator_core.sch_z6d.spice` (RINS 500 ohm on CC3's port side, the
  tau / C2 branch RC2T written in), copied to `build/gyrator_core/gyrator_core.sch_z6d.spice` in the copy.
- Scan script: `analysis/redesign/f/fb_scan.py` (run inside the copy).  At each trim (band 2) it runs the
  maps' C1 x C2 grid (maps.grids: 9 x 13), finds C1 for each target Leq at Rloss 0 (mapsolve.line_figures /
  target_point, as the maps' step_fixed does), then runs the maps' own Condition steps at that trim:
  step_c1ref, step_inv (the Leq change over -10..+10 ohm; the floor = the lowest Rloss in the C2 range,
  at the smallest C2), check_points (Rloss 0 and +10 ohm), step_wide (the AAA pole fit, open and
  1/(Z+50); min Re Zin over the margin band) and step_kick (a 1 fC kick, open and into 50 ohm, 400 ns).
  The wide step's sweep is fitted again (stability.fit_verdict) to list every kept pole.  The "mode"
  column is the least-damped pole between 2 and 40 MHz (the floating-capacitor mode), shown as f and
  Re p / |p|.  A positive value is a right-half-plane pole.
- All runs: `taskset -c 4,5`, 27 C, ngspice one thread, at most two processes at once.
- Self-check: `fb_scan.py --cond tt/1.8 --trims=-55,-20 --targets 60` (folder build/fb/test_tt) reproduces
  the maps' own 60 nH point on this netlist (maps_sch_tt_1p8 of z6d: trim -54.8 uA, C1 9.625 pF, change
  0.9 %, all four verdicts unstable).  At -55 uA the scan gives C1 9.633 pF, change 0.97 %, fit and kick
  unstable open and into 50 ohm, mode 7.8 MHz at Re p/|p| +0.214 (open).

Verdict string: `fit open / fit 50, kick open / kick 50`.  "." means stable, "x" means unstable (RHP pole
or growing kick), "?" means no verdict.

## 1. Fixed-code trim scan on the plain schematic

Command (inside the copy, one process per condition, two at once):
`PYTHONPATH=. taskset -c 4,5 .venv/bin/python /work/main/analysis/redesign/f/fb_scan.py --netlist
build/gyrator_core/gyrator_core.sch_z6d.spice --cond COND --trims=LIST --root build/fb/scan_sch_<cond>
--out build/fb/scan_sch_<cond>.json`.  Tables: `analysis/redesign/f/fb_sum.py build/fb/scan_sch_<cond>.json`.

The first tt / ss 1.8 V runs stopped in their kick step.  The maps' guard against a second DC state
raised an error because some open kicks settled in the relaxation oscillation (1.5 / 1.63 mA against a
3.57 / 3.45 mA seed).  fb_scan.py now records such a kick as a verdict ("R" in the tables) and does not
raise an error.  The tt / ss 1.8 V tables below come from a second run with `--reuse-kick`.  That run
redid every other step and read the first run's kick files (the same points: every file present, 216 /
252).

Table key: the change and floor columns are for 39.6 / 60 / 80.8 nH.  The verdicts are four characters
at R0, then four at R+10 ohm, per target.  The mode columns give Re p / |p| of the 60 nH point's
floating-capacitor mode: open / into 50 ohm, at R0, then at R+.  "*" marks a target the C1 range
(<= 12 pF) does not reach; the value shown is from the nearest line.

### tt 1.8 V (run folder build/study_d/fb_z6d/repo/build/fb/scan_sch_tt_1p8, json scan_sch_tt_1p8.json)

| trim uA | C1 @60 pF | change % | floor ohm | verdicts R0/R+ 39.6 ; 60 ; 80.8 | 60 nH mode open / 50 (R0 ; R+) |
|---|---|---|---|---|---|
| -60 | 9.45 | 8.0 / 1.6 / 0.8* | -96 / -141 / -170* | xxxxR/xxxx ; xxxx/xxxx ; xxxx/xxxx | +0.30 / +0.56 ; +0.25 / +0.44 |
| -55 | 9.63 | 4.5 / 1.0 / 0.9* | -108 / -155 / -182* | xxxx/xxxx ; xxxx/xxxx ; xxxx/xxxx | +0.21 / +0.45 ; +0.17 / +0.35 |
| -50 | 9.81 | 1.9 / 1.9 / 1.7* | -120 / -168 / -195* | xxxx/xxxx ; xxxx/xxxx ; xxxx/xxxx | +0.13 / +0.35 ; +0.10 / +0.27 |
| -45 | 9.98 | 2.6 / 3.3 / 2.7* | -131 / -180 / -206* | xxxx/xxxx ; xxxx/xxxx ; xxxx/xxxx | +0.05 / +0.25 ; +0.03 / +0.18 |
| -40 | 10.15 | 5.2 / 4.7 / 3.8* | -141 / -191 / -216* | .xxx/.xxx ; .xxx/.xxx ; .xxx/.xxx | -0.03 / +0.15 ; -0.04 / +0.10 |
| -35 | 10.31 | 8.1 / 6.1 / 4.9* | -149 / -200 / -225* | .xxx/.x.x ; .xxx/.x.x ; .x.x/.xxx | -0.10 / +0.05 ; -0.11 / +0.02 |
| -30 | 10.47 | 10.8 / 7.5 / 6.1* | -155 / -208 / -231* | ...x/.... ; ...x/...x ; ...x/...x | -0.18 / -0.04 ; -0.18 / -0.06 |
| -25 | 10.63 | 13.4 / 8.8 / 7.3* | -160 / -213 / -235* | ..../...x ; ..../.... ; ..../.... | -0.26 / -0.14 ; -0.25 / -0.14 |
| -20 | 10.79 | 16.0 / 10.2 / 8.5* | -162 / -216 / -236* | ..../.... ; ..../.... ; ..../.... | -0.33 / -0.23 ; -0.32 / -0.22 |
| -15 | 10.95 | 18.5 / 11.5 / 9.8* | -162 / -216 / -234* | ..../.... ; ..../.... ; ..../.... | -0.40 / -0.32 ; -0.38 / -0.30 |
| -10 | 11.11 | 21.0 / 12.8 / 11.2* | -160 / -214 / -230* | ..../.... ; ..../.... ; ..../.... | -0.48 / -0.42 ; -0.45 / -0.37 |
| -5 | 11.27 | 23.5 / 14.2 / 12.6* | -156 / -210 / -223* | all stable | -0.55 / -0.51 ; -0.51 / -0.45 |
| 0 | 11.44 | 26.3 / 15.6 / 14.3* | -150 / -203 / -213* | all stable | -0.63 / -0.61 ; -0.58 / -0.54 |
| +10 | 11.77 | 31.6 / 18.5 / 17.8* | -133 / -182 / -186* | all stable | -0.77 / -0.80 ; -0.72 / -0.70 |
| +20 | 12.00* | 36.3 / 21.2* / 21.2* | -118 / -162* / -162* | all stable | -0.91 / -0.98 ; -0.84 / -0.84 |
| +30 | 12.00* | 41.0 / 25.0* / 25.0* | -104 / -140* / -140* | all stable | -1.00 / -1.00 ; -0.95 / -0.98 |

(+5 and +15 uA rows are in the run's table; they fall between their neighbours.)  At every target and
at R0 and R+, the first trim where a verdict holds is: the open fit at -40 uA, both fits at -30 uA, and
all four verdicts at -20 uA.
The Leq change stays <= 8 % at every target only up to -40 uA (the 39.6 nH target reaches 8.1 % at
-35 uA); the floor and +10 ohm rows hold at every trim; 80.8 nH is reached at no trim
(77.7 nH at most, at -60 uA, C1 12 pF; a known miss of this netlist).

Reading:
- The fixed-code scan confirms study E's reading.  The mode's damping rises steadily with the trim.
  At 60 nH R0 its Re p / |p| goes from +0.30 (-60 uA) to -1.0 (+30 uA), about 0.016 per uA, at
  7.6-7.8 MHz open and 9.5 MHz into 50 ohm.  The open port crosses at ~-42 uA and the port into 50 ohm at
  ~-32 uA.  The plain schematic's flat trim (the maps: -48 / -55 / -57 uA) sits 10-25 uA below these
  crossings.
- The kick and the fit disagree only where the fit puts the mode at Re p / |p| between about -0.04 and
  -0.14 (ten points at -35..-25 uA, each "fit stable, kick grows").  At 9.5 MHz a mode at -0.04 decays
  only to exp(-0.04 * 2 pi * 9.5 MHz * 133 ns) = 0.73 per third of the 400 ns run.  The kick needs its
  ratio below 0.5, so it reads such a mode as not decaying.  The kick's "x" there is a damping threshold
  (about Re p / |p| < -0.1 at 7-10 MHz), not proof of a right-half-plane pole.  These points are
  "undecided" by the brief's rule; a longer kick is in section 1b.
- Flatness: the Leq change at a fixed target grows with the trim, by ~2.6 %-points per 5 uA at 39.6 nH
  and ~1.4 at 60 nH.  At the first trim where both fits hold (-30 uA) the 39.6 nH change is already
  10.8 % (60 nH 7.5 %).  At the first trim where all four verdicts hold (-20 uA) it is 16.0 % (10.2 %).
  With the 5 uA mismatch margin on top of the fit boundary (-25 uA) it is 13.4 % (8.8 %).
  **At tt 1.8 V the plain schematic has no trim that is stable open and into 50 ohm and keeps the Leq
  change <= 8 % at 39.6 nH.**  The 8 % row holds only up to -40 uA.  At that trim the port into 50 ohm
  is unstable (fit Re p / |p| +0.10..+0.15).

### ss 1.8 V (run folder build/fb/scan_sch_ss_1p8, json scan_sch_ss_1p8.json)

C1 <= 12 pF reaches 39.6 nH at every trim from -30 uA up.  It reaches neither 60 nor 80.8 nH at any
trim (at most 49.9 nH at -30 uA, falling to 41.7 nH at +60 uA).  Below -30 uA the C1 solve lands on a
second, low-C1 branch (0.8-1.6 pF, change > 100 %): the same branch the z6d schematic maps picked at ss.

| trim uA | change % 39.6 / 60* | floor ohm 39.6 / 60* | verdicts R0/R+ 39.6 ; 60* | 60* mode open / 50 (R0 ; R+) |
|---|---|---|---|---|
| -30 | 7.8 / 6.4* | -302 / -339* | xxxx/xxxx ; xxxx/xxxx | +0.09 / +0.27 ; +0.05 / +0.19 |
| -25 | 9.3 / 7.5* | -331 / -372* | xxxx/xxxx ; xxxx/xx.x | +0.03 / +0.20 ; +0.00 / +0.14 |
| -20 | 10.7 / 8.6* | -360 / -403* | .xxx/.xxx ; .xxx/.x.x | -0.02 / +0.14 ; -0.05 / +0.09 |
| -15 | 12.2 / 9.8* | -387 / -433* | .xxx/.xxx ; .xxx/.x.x | -0.08 / +0.08 ; -0.10 / +0.03 |
| -10 | 13.6 / 11.0* | -410 / -458* | .xxx/...x ; .xxx/...x | -0.14 / +0.01 ; -0.15 / -0.02 |
| -5 | 15.1 / 12.3* | -427 / -478* | ..xx/...x ; ..x./...x | -0.20 / -0.06 ; -0.20 / -0.08 |
| 0 | 16.8 / 13.7* | -439 / -490* | ..x./...x ; ..x./...x | -0.26 / -0.13 ; -0.26 / -0.14 |
| +5 | 18.5 / 15.2* | -435 / -486* | ..x./...x ; ..../...x | -0.33 / -0.21 ; -0.32 / -0.21 |
| +10 | 20.0 / 16.5* | -422 / -472* | ..../...x ; ..../...x | -0.39 / -0.28 ; -0.37 / -0.27 |
| +15 | 21.5 / 17.9* | -406 / -452* | ..../...x ; ..../...x | -0.45 / -0.35 ; -0.43 / -0.33 |
| +20 | 22.9 / 19.3* | -387 / -429* | all stable | -0.51 / -0.42 ; -0.48 / -0.39 |
| +30 | 25.8 / 22.2* | -344 / -376* | all stable | -0.62 / -0.56 ; -0.58 / -0.50 |
| +60 | 34.2 / 32.0* | -221 / -229* | all stable | -0.93 / -0.93 ; -0.86 / -0.82 |

(80.8 nH: the same nearest line as 60 nH.)  The first trim where each verdict holds (every target, R0
and R+): the open fit at -20 uA, both fits at -5 uA, all four verdicts at +20 uA.
- The same mode at 5.7-7.2 MHz.  The crossings sit ~20 uA higher than at tt: open at ~-22 uA, into
  50 ohm at ~-8 uA.
- The R+ kick into 50 ohm grows (ratio 0.5-2.2) up to +15 uA.  At those points the fit puts every kept
  pole at Re p / |p| <= -0.2 (e.g. +15 uA, 39.6 nH R+: fit mode 6.2 MHz at -0.34, kick ratio 0.55;
  -5 uA, 39.6 nH R+: fit -0.07, kick ratio 1.86).  Those ratios are too large to come from the fitted
  mode.  The kick there sees something the fit does not, or the reverse; these points are undecided
  (section 1b).
- Flatness: 39.6 nH change 10.7 % where the open fit first holds (-20 uA), 15.1 % where both fits hold
  (-5 uA), 22.9 % where all four hold (+20 uA).  **ss 1.8 V: no stable trim with change <= 8 %.**
  The 60 / 80.8 nH targets are out of reach at every trim anyway (C1 <= 12 pF).

### tt 1.62 V (run folder build/fb/scan_sch_tt_1p62, json scan_sch_tt_1p62.json; `--allow-gmin`)

`--allow-gmin` makes the scan accept ngspice's "Dynamic gmin stepping failed" line, after which true gmin
stepping converges.  Every op's Idd is still checked against the seed's.  This is the seeding artefact of
"z6d without its parasitics", section 1.  The seed here, band 2 at -30 uA, is 3.314 mA, the same state
that note found (3.3137 mA).  The option is in fb_scan.py only; the maps are not changed.

| trim uA | C1 @60 pF | change % | floor ohm | verdicts R0/R+ 39.6 ; 60 ; 80.8 | 60 nH mode open / 50 (R0 ; R+) |
|---|---|---|---|---|---|
| -55 | 9.19 | 2.2 / 1.5 / 1.3 | -161 / -223 / -265 | xxx./xxxx ; xxxx/xxxx ; xxxx/xxxx | +0.18 / +0.43 ; +0.15 / +0.34 |
| -50 | 9.33 | 1.7 / 2.8 / 2.1 | -182 / -250 / -298 | xxxx/xxxx ; xxxx/xxxx ; xxxx/xxxx | +0.11 / +0.34 ; +0.08 / +0.26 |
| -45 | 9.47 | 3.9 / 4.0 / 2.9* | -203 / -278 / -331* | xxx./xxxx ; xxxx/xxxx ; xxxx/.xxx | +0.04 / +0.25 ; +0.01 / +0.18 |
| -40 | 9.60 | 6.5 / 5.3 / 3.8* | -222 / -304 / -363* | .xxx/.xxx ; .xxx/.xxx ; .xxx/.xxx | -0.04 / +0.16 ; -0.05 / +0.11 |
| -35 | 9.73 | 9.0 / 6.6 / 4.7* | -239 / -328 / -392* | .x.x/.x.x ; .x.x/.xxx ; .xxx/.xxx | -0.11 / +0.07 ; -0.12 / +0.03 |
| -30 | 9.86 | 11.4 / 7.8 / 5.6* | -252 / -347 / -416* | ...x/...x ; ...x/...x ; ..xx/...x | -0.18 / -0.02 ; -0.18 / -0.04 |
| -25 | 9.99 | 13.8 / 9.0 / 6.5* | -261 / -361 / -434* | ..../.... ; ...x/.... ; ..../..x. | -0.25 / -0.11 ; -0.25 / -0.12 |
| -20 | 10.12 | 16.1 / 10.2 / 7.5* | -265 / -369 / -443* | ..../.... ; ..../.... ; ..../..x. | -0.32 / -0.19 ; -0.31 / -0.19 |
| -15 | 10.24 | 18.4 / 11.4 / 8.5* | -264 / -371 / -444* | all stable | -0.39 / -0.28 ; -0.37 / -0.26 |
| 0 | 10.64 | 25.4 / 15.1 / 11.9* | -237 / -336 / -395* | all stable | -0.60 / -0.54 ; -0.56 / -0.49 |
| +30 | 11.33 | 38.4 / 22.1 / 19.4* | -149 / -209 / -228* | all stable | -0.97 / -1.00 ; -0.90 / -0.89 |

(-60 uA: the 39.6 nH solve lands on a low-C1 branch, change 83.9 %; other rows between their
neighbours.)  The first trim where each verdict holds: the open fit at -40 uA, both fits at -30 uA, all
four at -15 uA.  80.8 nH is reached only up to -50 uA (C1 <= 12 pF).  **tt 1.62 V is the same picture as
tt 1.8 V.**  The crossings are at ~-42 uA open and ~-31 uA into 50 ohm.  The 39.6 nH change is 11.4 %
where both fits first hold (-30 uA) and 18.4 % where all four hold.  No trim is stable with change
<= 8 %.

### ff 1.8 V (run folder build/fb/scan_sch_ff_1p8, json scan_sch_ff_1p8.json; `--allow-gmin`)

| trim uA | C1 @60 pF | change % | floor ohm | verdicts R0/R+ 39.6 ; 60 ; 80.8 | 60 nH mode open / 50 (R0 ; R+) |
|---|---|---|---|---|---|
| -90 | 7.34 | 42.6* / 10.7 / 4.4 | -19* / -50 / -71 | xxxx/xxxx ; xxxx/xxxx ; xxxx/xxxx | +0.51 / +0.84 ; +0.44 / +0.67 |
| -80 | 7.98 | 20.9 / 3.9 / 1.2 | -33 / -63 / -84 | xxxx/xxxxR ; xxxxR/xxxxR ; xxxxR/xxxxR | +0.26 / +0.52 ; +0.21 / +0.40 |
| -75 | 8.28 | 11.5 / 1.6 / 1.2 | -40 / -69 / -90 | xxxx/xxxxR ; xxxxR/xxxxR ; xxxxR/xxxxR | +0.14 / +0.36 ; +0.11 / +0.28 |
| -70 | 8.56 | 4.9 / 2.2 / 2.4 | -47 / -74 / -95 | xxxx/xxxx ; xxxx/xxxx ; xxxx/xxxx | +0.02 / +0.22 ; +0.00 / +0.15 |
| -65 | 8.83 | 2.6 / 4.4 / 3.9 | -52 / -79 / -99 | .x.x/.x.x ; .xxx/.xxx ; .xxx/.xxx | -0.09 / +0.07 ; -0.09 / +0.04 |
| **-60** | 9.09 | **6.8 / 6.9 / 5.4** | -56 / -82 / -103 | ..../...x ; ...x/...x ; ...x/...x | -0.19 / -0.07 ; -0.19 / -0.08 |
| -55 | 9.35 | 11.7 / 9.2 / 7.0* | -59 / -85 / -104* | all stable | -0.30 / -0.21 ; -0.28 / -0.20 |
| -50 | 9.60 | 16.2 / 11.4 / 8.7* | -61 / -86 / -104* | all stable | -0.40 / -0.34 ; -0.37 / -0.31 |
| -40 | 10.10 | 24.6 / 15.7 / 12.3* | -62 / -86 / -100* | all stable | -0.59 / -0.61 ; -0.55 / -0.53 |
| -20 | 11.08 | 40.4 / 24.1 / 21.0* | -56 / -78 / -85* | all stable | -0.95 / -1.00 ; -0.87 / -0.94 |
| 0 | 12.00* | 57.1 / 33.6* / 33.6* | -44 / -63* / -63* | all stable | -1.00 / -1.00 ; -1.00 / -1.00 |

The first trim where each verdict holds: the open fit at -65 uA, both fits at -60 uA, all four at -55 uA.
The crossings are at ~-70 uA open and ~-63 uA into 50 ohm.  The 39.6 nH flat trim (change 2.6 % at
-65 uA) sits right on them.  At -60 uA both fits hold at every target and the change is 6.8 / 6.9 / 5.4 %.
This is the one point of the four conditions where a stable (by the fit) trim keeps the 8 % row.
But the change grows ~5 %-points per 5 uA here: at -55 uA (all four verdicts stable) it is 11.7 % at
39.6 nH.  So the 5 uA mismatch margin does not fit at ff 1.8 V either.  The floor (-56 ohm at 39.6 nH,
-60 uA) holds the -20 ohm row at every trim shown.  Its value is not the issue on the plain schematic.

### Section 1 summary (plain z6d schematic, band 2, C1 <= 12 pF; the worst over 39.6 / 60 / 80.8 nH)

| condition | crossing open / into 50 ohm (fit, uA) | maps' flat trims (z6d schematic maps) | first trim: both fits / all four | Leq change there, % (39.6 / 60 nH) | change at both-fit trim + 5 uA, % (39.6 / 60) | window with change <= 8 %? |
|---|---|---|---|---|---|---|
| tt 1.8 V | ~-42 / ~-32 | -48 / -55 / -57 | -30 / -20 | 10.8 / 7.5 ; 16.0 / 10.2 | 13.4 / 8.8 | **no** |
| ss 1.8 V | ~-22 / ~-8 | (maps picked the low-C1 branch) | -5 / +20 | 15.1 / - ; 22.9 / - | 18.5 / - (60 nH out of reach) | **no** (and 60 / 80.8 nH unreached) |
| ff 1.8 V | ~-70 / ~-63 | -52 / -50 / -47 | -60 / -55 | 6.8 / 6.9 ; 11.7 / 9.2 | 11.7 / 9.2 | only at -60 uA with no mismatch margin (fit-stable; the kick into 50 ohm grows at R+) |
| tt 1.62 V | ~-42 / ~-31 | (maps: no op) | -30 / -15 | 11.4 / 7.8 ; 18.4 / 11.4 | 13.8 / 9.0 | **no** |

## 1b. The disputed points settled with a 2 us kick

Where the fit says stable and the 400 ns kick says "grows", the same points were re-run with a 2 us
kick.  The kick bench and verdict are the maps' own, with the run five times longer, so each third is
667 ns.  Command: `fb_scan.py ... --kick-tstop 2e-6 --root build/fb/long_<cond> --out
build/fb/long_<cond>.json` (trims and targets as listed).

**tt 1.8 V, trims -40 / -35 / -30 uA, all three targets** (folder build/fb/long_tt_1p8; 36 transients,
330 s):

| trim uA | fit open / 50 (every point) | 2 us kick open / 50 | kick ratio open / 50 (range over 6 points) | 60 nH R0 mode open / 50 |
|---|---|---|---|---|
| -40 | . / x (50-ohm pole Re p/\|p\| +0.09..+0.19) | . (5 of 6; 39.6 nH R0 ratio 0.58) / x at 3 of 6 | 0.27-0.58 / 0.01-38.8 | -0.027 / +0.152 |
| -35 | . / x (+0.01..+0.07) | . / x at every point | 0.03-0.04 / 1.56-14.3 | -0.104 / +0.055 |
| -30 | . / . | . / . at every point | 0.00 / 0.13-0.22 | -0.181 / -0.041 |

At -35 and -30 uA the 2 us kick agrees with the fit at every point.  At -30 uA the 400 ns kick's "grows
into 50 ohm", seen at five of six points, was the damping threshold of the short run.  The 2 us kick
decays there (ratio 0.13-0.22), and so the fit's verdict stands.  At -40 uA the 2 us kick into 50 ohm
reads "decays" at three points where the fit has a right-half-plane pole of +0.09..+0.15.  Those ratios,
0.01-0.50, are not the fitted pole's growth.  They were not examined further; the fit and the 400 ns kick
both say unstable there.  **Settled: at tt 1.8 V the port into 50 ohm turns stable between -35 and
-30 uA, by both methods (fit and 2 us kick).**  The Leq change at -30 uA is 10.8 % at 39.6 nH.

**ss 1.8 V, trims -5 / +15 uA, 39.6 and 60 nH** (folder build/fb/long_ss_1p8):

| trim uA | fit open / 50 | 2 us kick open / 50 | kick ratio open / 50 |
|---|---|---|---|
| -5 | . / . at 4 of 4 | . / . at 4 of 4 | 0.05-0.09 / 0.14-0.27 |
| +15 | . / . at 4 of 4 (50-ohm mode Re p/\|p\| -0.33..-0.36) | . / x at 3 of 4 | 0.11 / 0.57-0.75 (one 0.00) |

At -5 uA the 2 us kick agrees with the fit, so the 400 ns "grows" at R+ into 50 ohm was the short run's
threshold.  At +15 uA the 2 us "grows" comes from the verdict's noise floor, not from a mode.  Take the
39.6 nH R0 point (kl4.txt): the response peaks at 1.9 mV; the raw peak-to-peak falls from 2.5 mV
(10-100 ns) to 12 uV (last third).  After the verdict's quadratic detrend, the middle and last thirds
hold 2.16 and 1.31 uV.  The decay floor is 1e-3 of the peak, 1.93 uV.  The middle third sits just above
that floor, so the "both decayed" exemption does not apply.  The ratio 0.6 is of two residues at the
transient's noise, not a growing mode.  Settled: stable at both trims, on the fit.  The ss 1.8 V boundary
into 50 ohm stands where the fit puts it (~-8 uA), and both fits hold from -5 uA.

**ff 1.8 V, trims -65 / -60 uA, all three targets** (folder build/fb/long_ff_1p8):

| trim uA | change % 39.6 / 60 / 80.8 | fit open / 50 | 2 us kick open / 50 | 60 nH R0 mode open / 50 |
|---|---|---|---|---|
| -65 | 2.6 / 4.4 / 4.0 | . / x at every point (+0.07..+0.09) | . / x at every point | -0.088 / +0.072 |
| -60 | 6.8 / 6.9 / 5.4 | . / . at every point | . / . at every point | -0.195 / -0.068 |

At ff 1.8 V both methods agree at both trims once the kick is 2 us long.  **At -60 uA every point is
stable open and into 50 ohm, with Leq change 6.8 / 6.9 / 5.4 % and floor -56 / -82 / -103 ohm**, and
80.8 nH is reached (80.57 nH at C1 11.99 pF).  The port into 50 ohm turns stable between -65 and -60 uA.
A 5 uA mismatch margin above the boundary costs 11.7 % at 39.6 nH (-55 uA, section 1).

## 2. The stability-aware trim rule (fb copy only) and its maps

Section 1 gives a mostly negative answer: no stable window within 8 % at tt 1.8, ss 1.8 or tt 1.62 V,
and at ff 1.8 V only without the mismatch margin.  The rule was still implemented and run, to measure
what it costs on each view.  The diff against the HEAD maps is `analysis/redesign/f/fb_rule.diff`,
applied in build/study_d/fb_z6d/repo/sim/gyrator_core/maps.py.  The maps' fix of the tt 1.62 V seeding
(HEAD commit 144eef6: the fallback seed is solved in the condition's first band) landed during these
runs.  It was patched into the copy before any maps run of this section, so the diff shows only the
rule.  The copy's mapsolve.py carries MARGIN_MIN_RE_OHM = -8.0 (z6d's target), and its dut.py carries
z6d's tau / C2 patch.

The rule (Condition.step_stab / stab_eval; on unless the environment has FB_STAB=0) runs after the flat
trim and the margin rounds.  It starts from each target's margin trim m and evaluates trims
m + k * 5 uA for k = -1, 0, 1, ...  At each trim it does what the margin rounds do: step_fixed,
step_c1ref and step_inv re-solve C1 and the span, and step_wide runs the fit.  The second method is
step_kick (400 ns) on the plain schematic and the voltage-driven twin's fit on a wrapped view.
A trim counts as stable when all four verdicts hold at Rloss 0 and at +R.  The final trim is the first
k >= 0 for which k and k - 1 are both stable.  So the final trim is stable, and so is the trim 5 uA
below it: that is the mismatch margin, about 2 sigma of the trim-like offset.  If trim_max is reached
first, the highest stable trim is kept and the stab record says "failed".  Runner:
`analysis/redesign/f/fb_maps.sh TAG NETLIST VIEW COND [FB_STAB]` (outputs build/fb/maps_<TAG>_<cond>.json /
.log in the copy, runs in build/fb/maps_sp/<TAG>).  Summary: `analysis/redesign/f/fb_mapsum.py`.

### Plain schematic (tag rule_sch, netlist build/gyrator_core/gyrator_core.sch_z6d.spice, --view schematic)

**tt 1.8 V** (maps_rule_sch_tt_1p8.json; wall 529 s):

| target | margin trim uA | rule's steps: trim (R0/R+ verdicts, change %) | final trim uA | C1 pF | change % | floor ohm | verdicts |
|---|---|---|---|---|---|---|---|
| 39.6 | -48.2 | -53.2 u (3.7) ; -48.2 u (1.4) ; -43.2 u (3.4) ; -38.2 u (.xxx, 6.3) ; -33.2 u (9.2) ; -28.2 u (R+ ...x, 12.0) ; -23.2 S (14.7) | -18.2 | 7.979 | 17.31 | -162.0 | all stable |
| 60 | -54.8 | -59.8 u ... -39.8 u (.xxx, 4.8) ; -34.8 u (.x.x, 6.3) ; -29.8 u (...x, 7.7) ; -24.8 S (9.1) | -19.8 | 10.824 | 10.44 | -215.9 | all stable |
| 80.8 (miss) | -56.9 | -61.9 u ... -31.9 u (...x, 5.7) ; -26.9 u (R0 ...x, 7.0) ; -21.9 S (8.2) | -16.9 | 12.000 | 9.57 | -234.5 | all stable |

Figures: Leq 39.60 / 67.78 nH (80.8 nH missed), **change 17.31 %**, floor -162.0 ohm, high +30.0 ohm,
SRF 2.605 GHz, Idd 3.57 mA, port_stable True (fit True, kick True), cross-check ok.  The rule makes every
point stable, where z6d's schematic maps had none.  It costs the change row (17.3 % against 8 %) and
10 nH of reach (77.1 -> 67.8 nH).  The trims match section 1's scan: the first trim that is stable by
the 400 ns kick is -23 / -25 / -22 uA, and the margin step adds 5 uA.

**ff 1.8 V** (maps_rule_sch_ff_1p8.json; wall 153 s): the margin trims (-52.0 / -50.3 / -47.2 uA) are
already stable, and so is each trim 5 uA below them (k = -1 and k = 0 both stable).  The rule keeps
the margin points unchanged: Leq 39.60 / 76.07 nH (80.8 nH missed), change 14.44 %, floor -60.1 ohm,
high +38.6, SRF 2.894 GHz, Idd 3.71 mA, every point stable, cross-check ok.  These are the figures of
z6d's own schematic maps at ff 1.8 V.  At ff the Leq change is set by the -8 ohm 50-ohm margin target
(the margin trim sits 12-18 uA above the flat trim), not by stability.  At -60 uA (section 1b) every
point is stable and the change is 6.8 %, but that trim fails the -8 ohm Re Zin target (min Re Zin
-45..-65 ohm).  The rule only raises trims, so it cannot recover that point.

**tt 1.62 V** (maps_rule_sch_tt_1p62.json; wall 582 s).  With HEAD's seeding fix the plain schematic's
map at tt 1.62 V runs: op failed, then op_default in band 2, then op_mid.  No "op_mid failed".

| target | margin trim uA | rule's steps: trim (R0/R+ verdicts, change %) | final trim uA | C1 pF | change % | floor ohm |
|---|---|---|---|---|---|---|
| 39.6 | -50.8 | ... -35.8 u(.x.x, 8.8) ; -30.8 u(...x at R+, 11.3) ; -25.8 S (13.8) | -20.8 | 7.541 | 16.15 | -265.0 |
| 60 | -19.3 | -24.3 u(...x at R0, 9.3) ; -19.3 S (10.6) | -14.3 | 10.291 | 11.82 | -369.3 |
| 80.8 (miss) | -59.8 | ... -24.8 u(..x. at R+, 6.7) ; -19.8 u(..x., 7.7) ; -14.8 S (8.7) | -9.8 | 12.000 | 9.84 | -431.7 |

Figures: Leq 39.60 / 73.31 nH (80.8 nH missed), **change 16.15 %**, floor -265.0 ohm, high +27.0 ohm,
SRF 2.249 GHz, Idd 3.31 mA, port_stable True (fit True, kick True), cross-check ok.  At 60 nH the margin
rounds alone had already raised the trim to -19.3 uA, with change 10.6 %.  This map's 60 nH point
(band 2, -14.3 uA, C1 10.291 pF) is the nominal code of the Monte Carlo in section 3.

**ss 1.8 V**, first run (maps_rule_sch_ss_1p8.json, rc 1): FAILED in the rule's first kick ("skick0: an
operating point drew 1.7 mA against the seed's 3.45 mA").  An unstable point's open kick ran into the
relaxation oscillation, and the maps' second-DC-state guard turned that into a run error.  The rule's
kicks now treat such a point as unstable instead (step_kick(..., guard=False) in stab_eval; the final
points' kick in finish() keeps the guard).  The fix is in fb_rule.diff.  The tt 1.8, ff 1.8 and
tt 1.62 V runs above were made before it; none of their rule kicks reached that state, or they would
have failed the same way.  ss 1.8 V was re-run (below).

### sch_par (the copy's view re-made by today's parasitics model + RINS 500 ohm; --view pex_c as study E's runs)

Tags: base_par = the same maps with the rule off (FB_STAB=0), rule_par = with the rule.  The second
method on this wrapped view is the voltage-driven twin's fit.  The runs were sequential on cores 4,5
(folder build/fb/maps_sp/<tag>, json build/fb/maps_<tag>_<cond>.json).

| sch_par | ss 1.62 base | ss 1.62 rule | ff 1.8 base | ff 1.8 rule | (z6d, study E README section 5: ss 1.62 / ff 1.8) |
|---|---|---|---|---|---|
| Leq min / max, nH | 39.60 / 80.79 | 39.60 / 80.79 | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.79 ; 39.60 / 80.80 |
| Leq change, % | 1.03 | 3.91 | 2.24 | 2.24 | 1.02 ; 2.18 |
| floor (worst of 3 targets), ohm | -145.7 | -159.3 | **-23.0** | **-23.0** | -147.9 ; -23.5 |
| Rloss high, ohm | +17.6 | +17.6 | +39.8 | +39.8 | +17.0 ; +39.6 |
| SRF at 80.8 nH, GHz | **1.080** | **1.080** | 1.600 | 1.600 | 1.096 ; 1.628 |
| Idd, mA | 3.18 | 3.20 | 3.78 | 3.78 | 3.18 ; 3.78 |
| port_stable (fit / twin) | False (True / False) | **True (True / True)** | True | True | fit yes, twin no ; yes |
| trims 39.6 / 60 / 80.8, uA | +23.6 / +18.8 / +17.6 | **+33.6** / +18.8 / +17.6 | -32.6 / -31.5 / -29.3 | unchanged | +23.6 / +19.1 / +17.9 ; -32.6 / -31.4 / -29.2 |
| wall, s | 77 | 66 | 139 | 194 | |

- ss 1.62 V: the base run reproduces z6d's disputed point.  At 39.6 nH, +R, the twin's fit gives "x"
  at +23.6 uA, which study E settled with finer methods as the twin's noise artefact.  The rule counts
  that point as unstable (as the maps must), finds +28.6 and +33.6 uA stable, and ends at +33.6 uA.
  There the change is 3.91 % (from 1.03) and the floor -159.3 ohm.  Every point is stable by both
  methods and the cross-check passes.  The 60 and 80.8 nH points are kept (k = -1 and 0 both stable).
- ff 1.8 V: every margin trim and the trim 5 uA below it are stable.  The rule changes nothing, so the
  ff floor (-23.0 ohm, the row z6d holds with the least margin) is kept.
- The re-made view (MiM plate by the model, no hand `ccs` edit) gives an ss 1.62 V SRF of 1.080 GHz,
  against z6d's 1.096 GHz.  That is below the 1.1 GHz aim and above the 1.0 GHz row limit, a shift the
  study E README expected (~10 fF more on g3).  It comes from the view, not the rule, since base and
  rule read the same.

**ss 1.8 V, re-run with the relaxation-state fix** (maps_rule_sch_ss_1p8.json; wall 945 s): the rule
climbed from the margin trim (-48.3 uA, where the maps had picked the low-C1 branch) in 15-16 steps.
Each step's C1 solve moved back to the high-C1 branch from -28.3 uA up.  The first stable trims were
+21.7 uA (39.6 nH) and +16.7 uA (60 / 80.8 nH); the rule ended at +26.7 / +21.7 / +21.7 uA.  Figures:
Leq 39.60 / 45.28 nH (60 and 80.8 nH missed: C1 at 12 pF), **change 25.28 %**, floor -351.7 ohm, high
+18.9 ohm, SRF 2.294 GHz, Idd 3.48 mA, port_stable True (fit True, kick True), cross-check ok.  The
steps' verdicts match section 1 (the R+ kick into 50 ohm "grows" up to +11.7 uA, as in section 1b).

**tt 1.62 V without the rule** (tag base_sch, FB_STAB=0, maps_base_sch_tt_1p62.json; wall 96 s): the map
runs with HEAD's seeding fix.  Leq 39.60 / 80.80 nH, change 10.58 %, floor -177.7 ohm, high +22.1 ohm,
SRF 2.234 GHz, Idd 3.32 mA, **port_stable False** (fit False, kick False), cross-check ok.  The 39.6 nH
point (trim -50.8 uA, change 1.40 %) and the 80.8 nH point (-59.8 uA, 0.62 %) are unstable.  The
60 nH point (-19.3 uA: the margin rounds raised it from the flat trim) is stable, with change 10.58 %.

### Section 2 summary: the rule on the plain schematic (band 2, C1 <= 12 pF)

| plain schematic | tt 1.8 V | ss 1.8 V | ff 1.8 V | tt 1.62 V |
|---|---|---|---|---|
| without the rule (z6d maps; tt 1.62: base_sch) | unstable; 77.1 nH max; 1.4 % | unstable; 36.6 nH max; 130 % | stable; 76.1 nH max; 14.4 % | unstable (39.6, 80.8 nH); 80.8 nH; 10.6 % |
| with the rule: final trims 39.6 / 60 / 80.8, uA | -18.2 / -19.8 / -16.9 | +26.7 / +21.7 / +21.7 | -52.0 / -50.3 / -47.2 (unchanged) | -20.8 / -14.3 / -9.8 |
| with the rule: Leq max, nH (row >= 80.8) | 67.78 (miss) | 45.28 (miss) | 76.07 (miss) | 73.31 (miss) |
| with the rule: Leq change, % (row <= 8) | **17.31** | **25.28** | **14.44** | **16.15** |
| with the rule: floor, ohm (row <= -20) | -162.0 | -351.7 | -60.1 | -265.0 |
| with the rule: Rloss high, ohm (row >= +10) | +30.0 | +18.9 | +38.6 | +27.0 |
| with the rule: Idd, mA | 3.57 | 3.48 | 3.71 | 3.31 |
| with the rule: port_stable (fit, kick) | True | True | True | True |

The rule makes every point stable at all four conditions.  It breaks the Leq-change row at all four
(14-25 %), and the reach row fails at all four as well (it already failed at three of them without the
rule).

## 3. Monte Carlo (tt_mm 1.62 V, seeds 1..40, mc.py, one worker, cores 4,5)

**Plain schematic, the rule's tt 1.62 V map** (command: `PYTHONPATH=$PWD taskset -c 4,5 .venv/bin/python
sim/gyrator_core/mc.py --netlist build/gyrator_core/gyrator_core.sch_z6d.spice --maps
build/fb/maps_rule_sch_tt_1p62.json --view schematic --figures build/fb/fig_mc_rule_sch.json --out
$PWD/build/fb/mc_rule_sch --workers 1`; log build/fb/mc_rule_sch.log):
- Nominal code: band 2, trim -14.3 uA, C1 10.291 pF, C2 3508 fF.
- **Pass 38 of 40.**  39 seeds solved.  Seed 15 is not solved: its best point has Leq -56.5 nH, Rloss
  -75.9 ohm, at C1 22.9 pF.  Seed 28 is unstable into 50 ohm: the dense AC fit settles a pole at
  32.4 MHz, Re p / |p| +0.33.  The fit and the kick parted at 5 seeds (7, 14, 23, 28, 39), and mc.py's
  finer method settled four of them stable.  Every check passed: the re-simulation of seeds 1, 32
  and 15, the spread (Rloss std 18.7 ohm, Leq std 37.5 nH at the nominal code), and the no-mismatch
  landing (C1 0.32 %, C2 0.24 %).
- Caveat: 11 of the 38 passing seeds solve at C1 above the 12 pF code range (12.08-19.94 pF: seeds 5,
  7, 14, 20, 24, 26, 31, 32, 34, 35, 40).  mc.py solves C1 continuously and does not clip it to the code
  range.  z6d's sch_par MC has 2 seeds above 12 pF (12.71, 16.55 pF).  What these seeds would read with
  C1 clipped to 12 pF was not run.
- The Leq spread at the nominal code (std 37.5 nH; per seed from -0.7 to 120.6 nH) shows how strongly
  this trim's Leq moves with mismatch on the plain schematic.

**Plain schematic, tt 1.62 V map without the rule** (base_sch; same command with `--maps
build/fb/maps_base_sch_tt_1p62.json --out $PWD/build/fb/mc_base_sch`; log build/fb/mc_base_sch.log):
- Nominal code: band 2, trim -19.3 uA, C1 10.160 pF, C2 3543 fF.
- **Pass 38 of 40.**  Seed 15 is not solved (C1 22.6 pF, Leq -57.9 nH).  Seed 23 is unstable: fit and
  kick both say so into 50 ohm, settled "RHP".  The fit and the kick parted at 11 seeds, and the finer
  method settled them.  12 seeds solve at C1 above 12 pF (13.1-22.6 pF).
- This map's 60 nH point was already stable without the rule, because the margin rounds had raised it
  to -19.3 uA.  So at tt 1.62 V the MC cannot tell the two maps apart (38 and 38).  The MC checks only
  the 60 nH point; the rule's work at tt 1.62 V is on the 39.6 and 80.8 nH points.

**sch_par, the rule's tt 1.62 V map** (maps rule_par tt/1.62, then `mc.py --netlist
build/gyrator_core/gyrator_core.sch_par.spice --maps build/fb/maps_rule_par_tt_1p62.json --view sch_par
--figures build/fb/fig_mc_rule_par.json --out $PWD/build/fb/mc_rule_par --workers 1`; log
build/fb/mc_rule_par.log):
- Nominal code: band 2, trim +27.6 uA, C1 7.698 pF, C2 2256 fF.
- **Pass 39 of 40.**  Seed 15 is not solved.  The fit and the voltage-driven fit parted at 2 seeds
  (10, 31), and the finer method settled both stable.  2 seeds solve above 12 pF (12.69, 16.07 pF).
- The rule kept every tt 1.62 V point of the sch_par map: k = -1 and k = 0 were both stable at each
  target.  The map with the rule off (base_par tt/1.62, maps_base_par_tt_1p62.json) is identical.

**Baseline observation, not from the rule:** on the re-made view (today's MiM plate model instead of the
`ccs` hand edit) the sch_par tt 1.62 V map is no longer z6d's.  The 60 nH point's margin scan reaches
the -8 ohm target only at +27.6 uA; z6d had +13.9 uA.  Its flat trim is -0.07 uA, where min Re Zin is
-11.5 ohm.  The Leq change there is **8.16 %** (z6d 4.41 %), which breaks the <= 8 % row at tt 1.62 V.
The 39.6 nH point's margin scan never reached -8 ohm (about -15.4 ohm over its 21 steps: "margin
failed", kept at its flat trim +1.8 uA).  Leq 39.60 / 80.80 nH, floor -75.5 ohm, high +31.1, SRF
1.278 GHz, every point stable.  So z6d re-made with the model needs its margin target revisited at
tt 1.62 V.  That follows from the model change and MARGIN_MIN_RE_OHM = -8 alone (base_par has the rule
off).

### sch_par with the rule at the other three conditions (rule_par; wall 131 / 158 / 139 s)

| sch_par, with the rule | tt 1.8 | ss 1.8 | ff 1.62 | (z6d, study E README: tt 1.8 / ss 1.8 / ff 1.62) |
|---|---|---|---|---|
| Leq min / max, nH | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.80 | all 39.60 / 80.80 |
| Leq change, % | 1.96 | 1.65 | 1.05 | 1.69 / 1.11 / 1.03 |
| floor, ohm | -54.1 | -100.9 | -34.0 | -54.5 / -98.2 / -34.7 |
| Rloss high, ohm | +32.4 | +21.8 | +39.7 | +32.2 / +21.3 / +39.4 |
| SRF at 80.8 nH, GHz | 1.464 | 1.315 | 1.437 | 1.489 / 1.336 / 1.462 |
| Idd, mA | 3.59 | 3.45 | 3.52 | 3.59 / 3.45 / 3.52 |
| port_stable (fit / twin) | True | True | True | yes at all three |
| rule's action | none (k = 0) | 39.6 nH: +20.4 -> +25.4 uA (+15.4 uA had a twin "x" at R+ into 50 ohm) | none (k = 0) | |

With the rule, all six sch_par conditions are stable by both methods.  The rule moved a trim at two of
them (ss 1.62 and ss 1.8 V, the 39.6 nH point, +10 and +5 uA), at a change cost of 2.9 and 0.5
%-points.  Against z6d's figures the re-made view's SRFs are 0.02-0.03 GHz lower, which is the view's
change, not the rule's.  Rows on sch_par with the rule: Leq change <= 8 % at five of six (tt 1.62 V
8.16 %, the baseline observation above); floor <= -20 ohm at every condition (ff 1.8 V -23.0); +10 ohm
reached everywhere; SRF >= 1.1 GHz at five of six (ss 1.62 V 1.080 GHz); Idd <= 3.78 mA; every point
stable; MC 39 / 40.

## Appendix: files and runs

Scripts (this folder): fb_scan.py (the fixed-code trim scan), fb_sum.py (its tables), fb_maps.sh (the
maps in the fb copy, rule on or off), fb_mapsum.py (maps summaries with the rule's steps), fb_rule.diff
(the rule: the copy's maps.py and mapsolve.py against HEAD 144eef6).  Copy: build/study_d/fb_z6d/repo.
Every output is under its build/fb/:

| run | what | files (build/fb/) |
|---|---|---|
| test_tt | self-check: tt 1.8 V, -55 / -20 uA, 60 nH | test_tt.json, test_tt/ |
| scan_sch_{tt_1p8,ss_1p8,ff_1p8,tt_1p62} | section 1 scans (tt / ss: second run with --reuse-kick; ff / tt 1.62: --allow-gmin) | scan_sch_*.json / .log, scan_sch_*/, sum_*.txt |
| long_{tt_1p8,ss_1p8,ff_1p8} | section 1b, 2 us kicks | long_*.json / .log, long_*/ |
| rule_sch {tt/1.8, ss/1.8, ff/1.8, tt/1.62} | section 2, plain schematic with the rule (ss 1.8 V: the re-run) | maps_rule_sch_*.json / .log, fig_rule_sch_*.json, maps_sp/rule_sch/ |
| base_sch tt/1.62 | plain schematic without the rule | maps_base_sch_tt_1p62.json / .log |
| base_par, rule_par {ss/1.62, ff/1.8, tt/1.62}; rule_par {tt/1.8, ss/1.8, ff/1.62} | sch_par without / with the rule | maps_{base,rule}_par_*.json / .log, maps_sp/{base,rule}_par/ |
| mc_rule_sch, mc_base_sch, mc_rule_par | section 3 Monte Carlo | mc_*.log, mc_*/mc_dev.json, fig_mc_*.json |

All runs were pinned to cores 4,5 with one ngspice thread, and never more than two ngspice processes ran
at once.  Nothing in /work/main outside analysis/redesign/f was edited.
