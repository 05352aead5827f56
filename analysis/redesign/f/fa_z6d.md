# Study F, part fa (issue 12): z6d re-made on today's tree, the plain schematic's tt 1.62 V map, the ss 1.62 V SRF

Status: finished 2026-12-18 08:35 UTC; no run of this part is left going.  Every simulation pinned to cores 2,3, at most two
ngspice processes at a time, 27 C.  Run folders are under /work/main/build/study_d/fa_*/repo/build/ (not
committed); logs of the wrapper commands under /work/main/build/fa_runs/.  Tree: HEAD 8fe07d7 (the
parasitics model re-makes a resized MiM's plate terms itself, so no `ccs` hand edit is applied).
References: "Study E (issue 12): the SRF, the stability verdicts and the Monte Carlo on sch_par" (cited as
study E's note) and "z6d without its parasitics: what it relies on, and what a schematic must draw (study E)".

**Verdict.**
1. **z6d on today's tree (fa_z6d) no longer holds every re-centre row on sch_par.**  With the MiM plate
   model in the view, the tt 1.62 V Leq change is 8.16 % (aim 8; z6d 4.41) and the ss 1.62 V SRF at
   80.8 nH is 1.080 GHz (aim 1.1; z6d 1.096).  Every other row holds at all six conditions (ff 1.8 V floor
   -23.0 ohm), with ss 1.62 V's stability as for z6d: one kick grows in the maps (so the maps' rule says
   "not stable"), and the finer methods at that code find it stable.  The Monte Carlo on sch_par is **39 of 40** (seed 15 not solved, as in z6d).
2. **The plain schematic's tt 1.62 V "op_mid failed" is fixed** by solving the fallback seed in the
   condition's first band (analysis/redesign/f/fa_seed.diff: Condition.first_seed, one line of code plus
   a unit test; the warning filter is unchanged).  The map then completes and fails on its merits: the
   39.6 and 80.8 nH points are unstable (fit RHP, kick grows) and the 60 nH point is 10.6 % flat.  The
   Monte Carlo on those maps (`--view schematic`) is **38 of 40** (seed 15 not solved; seed 23 unstable
   into 50 ohm at 10.8 MHz).  The tt 1.8 V maps json is identical before and after the change.
3. **None of four single changes brings the ss 1.62 V SRF to 1.1 GHz.**  Best: the CC3-series resistor
   at 600 ohm, 1.085 GHz with the ff 1.8 V floor at -24.4 ohm; one ff 1.8 V kick grows there (the maps
   count it "not stable"), stable by study E's finer methods.  750 ohm and CC3 0.8 pF fail other rows (750 ohm: unstable at ss 1.62 V; 0.8 pF: 80.8 nH
   missed at ss 1.62 V).  A narrower MPI lowers the SRF (1.057 GHz) and loses the ff floor (-19.6 ohm).

Files: this note; analysis/redesign/f/fa_seed.diff (the maps.py change and its test, against HEAD
8fe07d7; `git apply --check` passes); analysis/redesign/f/fa_one.sh (the part-3 runs);
analysis/redesign/f/fa_fine.sh (the finer stability checks of section 4).

## 1. z6d re-made on today's tree (fa_z6d)

Command (from /work/main, 07:59-08:05 UTC):

    analysis/redesign/e/mc_variant.sh fa_z6d "--set M6.nf=24 --set codes.c1_max=12e-12 --set codes.bands=[2] \
      --tau 1.2e-9 --set M3.model=pfet_01v8 --set M3.l=0.18 --set M3.w=72 --set M3.nf=18 --set CC3.value=1e-12 \
      --set RS2.ohm=650 --set codes.c2_max=8e-12 --bias vg3.value=0.14" "rins:XCC3_1:in__cc3_top:500" -8 2,3 \
      "tt/1.8,tt/1.62,ss/1.8 ss/1.62,ff/1.8,ff/1.62"

(argument order NAME, variant.py arguments, view edits, margin target, cores, conditions; the two
space-separated groups run as two streams of one maps process each, so two ngspice processes at a time;
then mc.py with two workers at tt 1.62 V.)  The copy's design and spec yaml, dut.py (tau patch) and
maps.py are identical to z6d's copy; the view differs by the MiM plate model (CC3 at 1 pF: XCC3_1
l = w = 22.21 um, plate terms from pgflow/parasitics.py) and mapsolve.MARGIN_MIN_RE_OHM = -8.
Run folder build/study_d/fa_z6d/repo/build/ (maps_<cond>.{json,log}, fig_<cond>.json, mc/, mc.log);
table by analysis/redesign/e/srf_summary.py fa_z6d z6d and the fig json files.

| sch_par, fa_z6d (z6d of study E's note, section 5, in brackets) | tt 1.8 | tt 1.62 | ss 1.8 | ss 1.62 | ff 1.8 | ff 1.62 |
|---|---|---|---|---|---|---|
| SRF at 80.8 nH, GHz (aim >= 1.1) | 1.464 (1.489) | 1.278 (1.299) | 1.315 (1.336) | **1.080** (1.096) | 1.600 (1.628) | 1.437 (1.462) |
| floor 39.6 / 60 / 80.8 nH, ohm (aim <= -20) | -54.1 / -94.8 / -130.7 | -75.5 / -143.8 / -198.4 | -97.2 / -163.9 / -232.0 | -145.7 / -281.9 / -418.3 | **-23.0** / -49.2 / -71.1 (-23.5) | -34.0 / -70.2 / -101.5 |
| Rloss high, ohm (>= +10) | +32.4 | +31.1 | +21.8 | +17.6 | +39.8 | +39.7 |
| Leq change, % (aim <= 8) | 1.96 (1.69) | **8.16** (4.41) | 1.11 | 1.03 | 2.24 | 1.05 |
| Leq min / max, nH | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.79 | 39.60 / 80.80 | 39.60 / 80.80 |
| Idd, mA (<= 4) | 3.59 | 3.36 | 3.45 | 3.18 | 3.78 | 3.52 |
| stable (fit / kick) | yes / yes | yes / yes | yes / yes | yes / **no** (as z6d) | yes / yes | yes / yes |
| trims 39.6 / 60 / 80.8, uA | +1.3 / +0.4 / +0.8 | +1.8 / **+27.6** / +1.5 | +20.4 / +17.9 / +26.6 | +23.6 / +18.8 / +17.6 | -32.6 / -31.5 / -29.3 | -30.5 / -30.3 / -29.0 |
| Monte Carlo, tt_mm 1.62 V, seeds 1..40 | | **39 of 40** (z6d 39) | | | | |

- Against z6d: floors 0.4-2.3 ohm shallower, Rloss high up to 0.6 ohm higher, every SRF 0.016-0.028 GHz
  lower, Leq changes within 0.3 points -- except the tt 1.62 V Leq change: 4.41 -> **8.16 %**, above the
  8 % aim.  It is the 60 nH point: its trim is +27.6 uA (z6d +13.9 uA) and its Leq over the
  C2 span reads 57.5 / 60.1 / 62.4 nH; the 39.6 and 80.8 nH points keep 0.6 / 0.3 %.
- Why the 60 nH trim moved (maps_tt_1p62.json, "rounds", no new run): the maps' margin scan at that point
  (worst min Re(Zin + 50) against trim, 3 uA steps) starts at -11.45 ohm at the flat trim and rises only
  ~0.05 ohm per uA; it crosses the -8 ohm target at +27.6 uA.  In z6d the same scan started at -10.83 and
  crossed at +13.9 uA.  A shift of that curve by ~0.5-0.65 ohm (the view's only change is the MiM plate model) moved the
  crossing by 14 uA and the Leq change with it: on sch_par at tt 1.62 V the -8 ohm target sits where the
  curve is nearly flat, so the trim it picks is sensitive to small changes of the view.  (The 39.6 nH
  scan never reaches -8 ohm: -15.3 .. -15.2 ohm over +1.8..+61.8 uA, z6d -14.6 .. -14.1; that point keeps
  its flat trim in both.)
- The ss 1.62 V SRF at 80.8 nH falls 1.096 -> **1.080 GHz** (aim 1.1, row limit 1.0): the ~10 fF more on g3
  that the plate model leaves (study E's note, section 3) cost ~16 MHz; every SRF is 0.02-0.03 GHz lower.
- The ff 1.8 V floor: -23.0 ohm (z6d -23.5), still on the -20 aim side.
- ss 1.62 V stability: the fit is stable at every point; the maps' kick grows at the 39.6 nH point, +R
  end, open port (band 2, trim +23.58 uA, C1 4.504 pF, C2 2.438 pF; the kick's fit puts a pole at 1.50 GHz
  with Re p / |p| +0.66) -- the same point and the same column as z6d's disputed one, so the maps' rule
  counts the condition "not stable" (undecided).  Settled here with study E's finer methods at that code
  (section 4): every fit (open and into 50 ohm, current- and voltage-driven, tol 1e-10 and 1e-9) is
  stable, and the 1 us kick decays open (7.78 MHz, Re p / |p| -0.346) and into 50 ohm (8.81 MHz, -0.138)
  -- the same figures as z6d's (7.71 MHz -0.345, 8.71 MHz -0.140).
- The Monte Carlo (mc.log; nominal code band 2, trim +27.6 uA, C1 7.698 pF, C2 2256 fF): 39 of 40 pass;
  seed 15 fails "not solved" (the solve's last iterate C1 0.210 pF, C2 61.7 fF, Leq 16.2 nH; at the
  nominal code that seed reads -36.2 nH, -61.6 ohm) -- the same seed and reason as z6d's one failure
  (z6d: C1 0.203 pF, 25.3 nH).  Spread at the nominal code:
  Rloss std 19.88 ohm, Leq std 28.34 nH; the no-mismatch self-check passes (C1 0.157 %, C2 0.023 %).

Verdict for part 1: on today's tree z6d no longer holds every row on sch_par: the tt 1.62 V Leq change
(8.16 %) fails its aim, and the ss 1.62 V SRF (1.080 GHz) sits further below its aim (row limit 1.0 still
met); the ss 1.62 V stability row is "not stable" by the maps' rule and stable by the finer methods, as
for z6d; the MC holds (39 of 40).

## 2. The plain schematic at tt 1.62 V: the first seed's fallback in the condition's first band

Copy build/study_d/fa_seed/repo: a copy of fa_z6d's sources (z6d's design / spec yaml, tau-patched
dut.py, MARGIN_MIN_RE_OHM = -8), build/ holding only z6d's plain netlist
build/study_d/z6d/repo/build/gyrator_core/gyrator_core.sch_z6d.spice (copied unchanged: RINS 500 ohm on
CC3's port side, the tau / C2 branch written in).  Every maps run:

    cd build/study_d/fa_seed/repo && PYTHONPATH=$PWD taskset -c 2,3 .venv/bin/python sim/gyrator_core/maps.py \
      --netlist $PWD/build/gyrator_core/gyrator_core.sch_z6d.spice --view schematic --only COND \
      --run-root $PWD/build/maps_sp/TAG_<cond> --figures $PWD/build/fig_TAG_<cond>.json --out $PWD/build/maps_TAG_<cond>.json

with TAG base (maps.py as in the tree) or fix (maps.py with the change below).

**The failure, reproduced on today's tree** (maps_base_tt_1p62.log, run folder
build/maps_sp/base_tt_1p62/tt_1p62): the fresh seed at band 2, trim -30 uA (`op`) reports "singular matrix:
check node xdut.g9" and "Dynamic gmin stepping failed" (true gmin stepping completes; the second warning is
not in the schematic's ALLOW list); the fallback `op_default` (the header's code: band 1, trim 0) converges
by dynamic gmin; `op_mid` (band 2, -30 uA seeded from the band-1 op) fails the same way -> "no operating point".

**The change** (analysis/redesign/f/fa_seed.diff, Condition.first_seed only; the warning filter is not
touched): the fallback seed `op_default` is solved at the header's default trim **in the condition's first
band** (`prepare(band=codes["bands"][0], tag="op_default")`) instead of the header's default code, then
`op_mid` from it as before.  For a code plan with band 1 first (the committed [1, 2]) the fallback deck only
gains `alter e.xbias.eband gain = 0`, the header's own default (band2_at: vdd), so its state is unchanged;
a first solve that works never reaches the fallback.  The diff adds a unit test
(test_the_fallback_seed_is_solved_in_the_first_band, bands [1, 2] and [2], no ngspice); run in the copy
with two neighbouring seed tests: 5 passed (build/fa_runs/pytest_seed.log).

**With the change** (maps_fix_tt_1p62.log, run folder build/maps_sp/fix_tt_1p62/tt_1p62): `op` fails as
before; `op_default` (band 2, trim 0) converges by dynamic gmin, Idd 3.3106 mA, vbpb 0.864 V; `op_mid`
(band 2, -30 uA) converges with an empty stderr, Idd 3.3137 mA (the state that "z6d without its parasitics",
section 1, found by true gmin stepping).  The map then completes:

| plain schematic, tt 1.62 V (fix) | 39.6 nH | 60 nH | 80.8 nH |
|---|---|---|---|
| band / trim uA / C1 pF | 2 / -50.8 / 6.473 | 2 / -19.3 / 10.160 | 2 / -59.8 / 11.670 |
| Leq at -R / 0 / +R, nH | 39.9 / 39.6 / 40.1 | 56.9 / 60.0 / 63.3 | 81.0 / 80.8 / 81.3 |
| Leq change, % | 1.4 | **10.6** | 0.6 |
| Rloss range, ohm | -178 .. +35 | -371 .. +29 | -234 .. +22 |
| stability R0 (fit open/50, kick open/50) | **RHP/RHP, GROWS/ok** | ok/ok, ok/ok | **RHP/RHP, GROWS/GROWS** |
| stability R+R | **RHP/RHP, GROWS/GROWS** | ok/ok, ok/ok | **RHP/RHP, GROWS/GROWS** |
| SRF, GHz | 2.26 | 2.25 | 2.23 |

Condition figures: Leq 39.60 / 80.80 nH, Rloss low -177.7 / high +22.1 ohm, Leq change 10.58 %, SRF
2.23 GHz, Idd 3.32 mA, port_stable False (fit False, kick False).  So the seeding artefact is gone, and the
condition fails on its merits: the 39.6 and 80.8 nH points sit at the flat trims (-51 / -60 uA) where the
floating-capacitor mode is in the right half-plane (as at tt 1.8 V: "z6d without its parasitics", section 3); the 60 nH
point, moved to -19.3 uA by the margin rounds, is stable but 10.6 % flat.

**Monte Carlo on those maps** (mc_fix.log, folder build/mc_fix, figures build/fig_fixmc.json):

    PYTHONPATH=$PWD taskset -c 2,3 .venv/bin/python sim/gyrator_core/mc.py --netlist $PWD/build/gyrator_core/gyrator_core.sch_z6d.spice \
      --maps $PWD/build/maps_fix_tt_1p62.json --view schematic --figures $PWD/build/fig_fixmc.json --out $PWD/build/mc_fix

Nominal code = the map's 60 nH point (band 2, -19.3 uA, C1 10.160 pF, C2 3543 fF; seed op Idd 3.313 mA), the
only stable point of the map.  **38 of 40 pass** (39 solved).  Failing seeds:
- seed 15: not solved (last iterate C1 22.6 pF, C2 7885 fF, Leq -57.9 nH; at the nominal code -58.4 nH,
  -44.5 ohm) -- the same seed that fails on sch_par;
- seed 23: solved (C1 6.505 pF, C2 1790 fF), fit open ok, into 50 ohm fit RHP and kick GROWS -> unstable into
  50 ohm (min Re Z -117 ohm at 10.8 MHz): the floating-capacitor mode.
The fit and the kick parted at 11 seeds (4, 7, 14, 24, 25, 26, 28, 31, 33, 35, 39), each settled by the finer
method (dense AC fit) as passing.  Spread at the nominal code: Rloss std 18.90 ohm, Leq std 37.21 nH; the
no-mismatch self-check passes (C1 0.255 %, C2 0.174 %).  This count is at a nominal code whose own map row
fails (10.6 % Leq change) and whose neighbours are unstable: it is not a schematic-level pass of z6d.

**No change where the first seed already worked** (tt 1.8 V, plain schematic; maps_base_tt_1p8.json
before the change, maps_fix_tt_1p8.json after, same copy): the first fresh seed converges there, so the
fallback is never run; the two maps json files are identical in every field of "conditions" but the run
times (stats), and the figures json files are identical outside "meta"; both are also identical (outside
the run times) to z6d's maps_sch_tt_1p8.json of study E.  tt 1.8 V itself stays what study E reported:
Leq max 77.05 nH (80.8 missed at C1 12 pF), change 1.40 %, every point RHP / GROWS.

Process note: a pytest selection by `-k seed` in the copy also collected a test that asks for the session
`flow` fixture; the copy's own flow (coreflow.run, pinned to cores 2,3 by inheritance, maps and MC with 2
workers) then ran in build/study_d/fa_seed/repo/build/ from 08:18:36 to about 08:23:35 UTC (files'
times; its pytest was stopped by `timeout`, its child processes ran to their end).  No other run of this
part was going then (the Monte Carlo above ended 08:12:26, the next run started 08:24:06), and none of its
outputs is used here.  The unit tests were then run by exact name only.

## 3. The ss 1.62 V SRF at 80.8 nH against the ff 1.8 V floor: single changes of fa_z6d

Each change is its own copy fa_<tag> made from scratch by (from /work/main)

    analysis/redesign/f/fa_one.sh TAG "EXTRA variant.py ARGS" "VIEW EDITS"

which is `analysis/redesign/e/mc_variant.sh fa_TAG "<z6d's arguments of section 1> EXTRA" "EDITS" -8 2,3
"ss/1.62 ff/1.8"` (maps at ss 1.62 V and ff 1.8 V in two streams, one ngspice each; no MC).  Reference:
fa_z6d of section 1 (today's tree).  Figures from fig_<cond>.json / maps_<cond>.log of
build/study_d/fa_<tag>/repo/build/.  Stability per point: fit open / 50, kick open / 50 at R0 and R+R.

| copy | change | ss 1.62 SRF at 80.8 nH, GHz | ss 1.62 floors 39.6/60/80.8, ohm | ss 1.62 change %, high ohm | ss 1.62 stable (fit / kick) | ff 1.8 floor 39.6 / 60 / 80.8, ohm | ff 1.8 change %, high ohm | ff 1.8 stable (fit / kick) |
|---|---|---|---|---|---|---|---|---|
| fa_z6d | none (CC3 series R 500 ohm) | 1.080 | -145.7 / -281.9 / -418.3 | 1.03, +17.6 | yes / no (39.6 nH, +R, open) | -23.0 / -49.2 / -71.1 | 2.24, +39.8 | yes / yes |
| fa_r600 | CC3 series R 600 ohm (`rins:XCC3_1:in__cc3_top:600`) | 1.085 | -148.3 / -283.0 / -412.5 | 0.95, +17.0 | yes / yes | -24.4 / -50.5 / -72.6 | 2.87, +39.8 | yes / **no** (80.8 nH, +R, open: kick GROWS) |
| fa_r750 | CC3 series R 750 ohm (`rins:XCC3_1:in__cc3_top:750`) | 1.079 | -152.3 / -283.9 / -402.0 | 0.83, +16.2 | **no / no** (60 nH, R0, into 50 ohm: fit RHP, kick GROWS) | -26.4 / -52.7 / -75.0 | 3.93, +39.8 | yes / yes |
| fa_cc08 | CC3 0.8 pF (`--set CC3.value=0.8e-12`; XCC3_1 l = w = 19.85 um, plate terms by the model; series R 500 ohm) | not measured: **80.8 nH missed** (nearest 70.7 nH at C1 8.252 pF, trim +18.1 uA; SRF there 1.088) | -157.5 / -304.4 / (miss) -380.2 | 0.97, +22.0 | yes / no (60 nH, +R, open: kick GROWS) | -25.7 / -53.6 / -76.8 | 1.90, +39.7 | yes / yes (SRF 1.609) |
| fa_mpi21 | MPI 130 -> 105 um, 26 -> 21 fingers (`--set MPI.w=105 --set MPI.nf=21`; 5 um fingers kept, so ~0.8x its current) | **1.057** | -132.1 / -259.9 / -383.8 | 1.27, +22.7 | yes / yes | **-19.6** / -47.4 / -70.3 | 2.49, +43.7 | yes / yes |

Other figures: Idd ss 1.62 / ff 1.8 V = 3.18 / 3.78 mA for the three R / CC3 changes, 3.02 / 3.55 mA for
fa_mpi21; Leq min / max 39.60 / 80.8 nH everywhere except fa_cc08 at ss 1.62 V (70.68 nH max).  ff 1.8 V SRF
at 80.8 nH: fa_z6d 1.600, fa_r600 1.574, fa_r750 1.530, fa_cc08 1.609, fa_mpi21 1.543 GHz.
Runs 08:24-08:30 UTC; logs build/fa_runs/fa_<tag>.log (srf_summary.py's table).

Reading of the four:
- The CC3-series resistor has its SRF maximum near 600 ohm: 500 -> 600 ohm +4.5 MHz (1.080 -> 1.085),
  750 ohm 1.079; each step deepens the ff 1.8 V floor (-23.0 -> -24.4 -> -26.4 ohm) and raises the ff
  Leq change (2.2 -> 2.9 -> 3.9 %).  Neither value reaches 1.1 GHz, and each adds a stability finding (600:
  an ff 1.8 V kick grows with its fit stable, stable by the finer methods of section 4; 750: ss 1.62 V unstable into 50 ohm by both methods at 60 nH).
- CC3 0.8 pF deepens the ff 1.8 V floor by 2.7 ohm at +9 MHz ff SRF, but at ss 1.62 V the map no longer
  reaches 80.8 nH (70.7 nH at C1 8.25 pF, below the 12 pF code limit; why the search stops there was not
  examined), so the row asked for is not measured.
- MPI narrower lowers the ss 1.62 V SRF (1.080 -> 1.057 GHz) and spends the ff 1.8 V floor (-19.6 ohm):
  the opposite of the aim on both rows (study E's halved MPI was measured with M7's current given back
  through MPIB; this change does not give it back).

Verdict for part 3: none of the four single changes brings the ss 1.62 V SRF at 80.8 nH to 1.1 GHz on
today's tree; the best is the 600 ohm CC3-series resistor (1.085 GHz, ff 1.8 V floor -24.4 ohm), which
also makes every ss 1.62 V point stable by both methods; its one growing ff 1.8 V kick (80.8 nH, +R, open)
is stable by the finer methods (section 4), but the maps' rule still counts that condition "not stable".

## 4. The two growing kicks settled by study E's finer methods

    analysis/redesign/f/fa_fine.sh TAG VARIANT COND BAND TRIM C1 C2

runs analysis/redesign/e/fine.py at one code of the copy's view, `--bench ac` and `--bench tran`
(`--solver sparse --tstop 1e-6`: Zin current- and voltage-driven, open and into 50 ohm; a 1 fC kick over
1 us with the wells' pw2dn junctions without their series resistance), one ngspice each, cores 2,3; then
analysis/redesign/e/ana.py on each folder (AAA fits by stability.py's fit_verdict at 1e-10 and 1e-9; the
kick's tail by a matrix pencil).  Folders build/fa_runs/fine/<TAG>_{ac,tran}, readings <TAG>_{ac,tran}.ana.

| point (maps' code) | benches agree (median / worst) | fits (10 of 10) | kick open: main mode, envelope | kick 50 ohm: main mode, envelope |
|---|---|---|---|---|
| fa_z6d ss 1.62 V, 39.6 nH +R (band 2, +23.58 uA, C1 4.504 pF, C2 2.438 pF), TAG z6d_ss162_39p6hi | 5.9e-10 / 2.4e-8 | all stable | 7.78 MHz, Re p / \|p\| -0.346; -3.98 /us | 8.81 MHz, -0.138; -6.98 /us |
| fa_r600 ff 1.8 V, 80.8 nH +R (band 2, -29.47 uA, C1 10.503 pF, C2 1.978 pF), TAG r600_ff18_80p8hi | 2.7e-8 / 1.8e-6 | all stable | 8.29 MHz, -0.412; -3.36 /us | 10.18 MHz, -0.342; -6.13 /us |

Both kicks decay over 1 us (peak-to-peak per 121 ns window falling by 1.6-2.6 decades).  The pencil also
returns a 0.4-0.5 MHz component with positive damping sign at amplitudes ~1e-8 V (17-39x below the main
mode's; z6d's settled run has the same, 0.48 MHz +0.48 at 2.2e-8 V) while the envelope falls: read as the
slow tail of the pencil fit, not as a growing mode (a reading, not tested further here).  So the maps' two "kick grows" verdicts (1.50 / 2.17 GHz poles of the kick's own fit) are not
confirmed by the finer methods at either code; the maps' rule still counts both conditions "not stable".
Runs 08:31-08:35 UTC (the first r600 attempt failed at argument parsing, a negative trim read as an
option; re-run with `--trim=`).
