# Study F, part fd (issue 12): a two-state damping element between CC6's bottom plate and v1

Status: finished 2026-12-18 10:12 UTC; no run of this part is left going.  Summary in "Verdict" at the end;
the per-condition tables in section 4.

Every simulation pinned to cores 2,3 (`taskset -c 2,3`), one thread per ngspice run, at most two ngspice
processes at a time, 27 C, continuous codes.  Trees: the copies fd_r450, fd_r250 and fd_c14 were made from
HEAD 144eef6 (maps.py carries the fallback-seed fix: Condition.first_seed solves the fallback seed in the
condition's first band); fd_r350 and fd_r0 from the working tree after 84b23af, whose mc.py counts a seed
only when its solved C1 / C2 lie inside the maps' code ranges (maps.json meta.codes).  The Monte Carlo
runs of sections 1b, 2, 2h, 3 and 3b used 144eef6's mc.py, which counted seeds solved outside the code
ranges; **every one of them was re-run with 84b23af's mc.py (section 3c), and those counts are the ones
the verdict uses.**  Run folders under
/work/main/build/study_d/fd_*/repo/build/ (not committed); wrapper logs under /work/main/build/fd_runs/.
References: "Study F, part fa: z6d re-made on today's tree ..." (cited as part fa), "fb: the trim-stability
window of z6d's plain schematic ..." (part fb), "z6d without its parasitics: what it relies on, and what a
schematic must draw (study E)" (study E's schematic note), "Study E (issue 12): the SRF, the stability
verdicts and the Monte Carlo on sch_par" (study E's note).

Idea tested: a two-state damping element, chosen per condition like the band code: **R_low** = 0 ohm
drawn (bypass switch on; the view as it is) and **R_high** = a drawn resistor between CC6's bottom plate
and v1 (switch off).  R_low figures are part fa's (sch_par: fa_z6d, part fa section 1; plain schematic:
part fa section 2 and study E's schematic note), re-made on this tree in sections 1d (sch_par) and 2c
(plain schematic) with identical figures; R_high figures are this part's runs.

## 1. sch_par with R_high = 450 ohm drawn (copy fd_r450)

Command (from /work/main, 08:43:40-08:46:58 UTC; log build/fd_runs/fd_r450.log):

    analysis/redesign/f/fd_one.sh fd_r450 "rins:XCC6_1:v1__cc6_bottom:450" "ss/1.62,ss/1.8,ff/1.8 tt/1.62,tt/1.8,ff/1.62"

which is variant.py fd_r450 with z6d's arguments (`--set M6.nf=24 --set codes.c1_max=12e-12 --set
codes.bands=[2] --tau 1.2e-9 --set M3.model=pfet_01v8 --set M3.l=0.18 --set M3.w=72 --set M3.nf=18 --set
CC3.value=1e-12 --set RS2.ohm=650 --set codes.c2_max=8e-12 --bias vg3.value=0.14`), the view edits
`rins:XCC3_1:in__cc3_top:500&rins:XCC6_1:v1__cc6_bottom:450` (study E's srf_attr.py apply), the maps'
margin target MARGIN_MIN_RE_OHM = -8 in the copy, then study E's srf_maps_more.sh (two streams, one maps
process each).  So the view is fa_z6d's plus one element: in the view CC6 is `XCC6_1 g6__cc6_top
v1__cc6_bottom` and the wiring resistor RP_v1_32 (50.4 ohm) joins v1__cc6_bottom to the hub v1; the edit
moves the MiM's bottom terminal to a new node v1__cc6_bottom_rs and adds `RINS_XCC6_1 v1__cc6_bottom
v1__cc6_bottom_rs 450` (so ~500 ohm in all from the plate to v1; the net's parasitic C stays on the
wiring side).  Run folder build/study_d/fd_r450/repo/build/ (maps_<cond>.{json,log}, fig_<cond>.json);
table from analysis/redesign/e/srf_summary.py fd_r450 and the maps logs.

| sch_par, fd_r450 (R_high 450 ohm); fa_z6d (R_low) in brackets | tt 1.8 | tt 1.62 | ss 1.8 | ss 1.62 | ff 1.8 | ff 1.62 |
|---|---|---|---|---|---|---|
| SRF at 80.8 nH, GHz (aim >= 1.1) | 1.65 (1.464) | 1.53 (1.278) | 1.54 (1.315) | **1.39** (1.080) | 1.76 (1.600) | 1.64 (1.437) |
| floor 39.6 / 60 / 80.8 nH, ohm (aim <= -20) | **-19.2** / -41.6 / -59.8 (-54.1) | -26.9 / -59.7 / -88.0 (-75.5) | -39.1 / -75.7 / -105.9 (-97.2) | -49.4 / -109.1 / -167.2 (-145.7) | **39.6 nH missed** (-19.6 at the nearest, 61.7 nH) / -18.7 / -30.7 (-23.0) | **-8.8** / -28.3 / -44.5 (-34.0) |
| Rloss high, ohm (>= +10) | +43.1 (+32.4) | +43.8 (+31.1) | +36.6 (+21.8) | +37.8 (+17.6) | +47.8 (+39.8) | +48.0 (+39.7) |
| Leq change, % (aim <= 8) | 0.79 (1.96) | 0.45 (**8.16**) | 1.38 (1.11) | 1.59 (1.03) | 4.26 (2.24) | 1.30 (1.05) |
| Leq min / max, nH | 39.59 / 80.79 | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.80 | **61.72** / 80.80 | 39.46 / 80.80 |
| Idd, mA (<= 4) | 3.61 | 3.36 | 3.49 | 3.24 | 3.78 | 3.52 |
| stable (fit / kick) | yes / **no** (39.6 nH, +R, open: kick grows) | yes / yes | yes / yes | yes / yes (fa_z6d: no) | yes / yes | yes / yes |
| trims 39.6 / 60 / 80.8, uA | +4.5 / +8.8 / +18.5 | +9.4 / +16.1 / +27.8 | +34.4 / +45.0 / +59.2 | +41.4 / +52.8 / +70.9 | -24.9 (nearest) / -24.9 / -5.7 | -27.5 / -24.4 / -16.0 |
| C1 at 39.6 / 60 / 80.8, pF | 4.692 / 7.279 / 9.833 | 3.973 / 6.336 / 8.561 | 4.486 / 7.152 / 9.582 | 3.589 / 5.949 / 8.031 | 8.252 (nearest) / 8.038 / 11.358 | 4.290 / 6.709 / 9.145 |
| every re-centre row (maps' rule) | **no** (floor, kick) | **yes** | **yes** | **yes** | **no** (39.6 nH, floor) | **no** (floor) |

- R_high clears both of fa_z6d's failures: the tt 1.62 V Leq change 8.16 -> 0.45 % (the 60 nH point's trim
  +16.1 uA with the -8 ohm margin met, where fa_z6d's margin scan ran to +27.6 uA) and the ss 1.62 V SRF
  1.080 -> 1.39 GHz; ss 1.62 V is stable at every point by both methods (fa_z6d's growing kick gone).
- It spends the floor at 39.6 nH everywhere (25-96 ohm shallower where reached), and so fails the -20 ohm row at tt 1.8 V
  (-19.2 ohm, 0.8 ohm short), ff 1.62 V (-8.8) and ff 1.8 V, where the 39.6 nH target is not reached at
  all: the map's nearest line sits at 61.7 nH (C1 8.25 pF, trim -24.9 uA).  Why the 39.6 nH solve at ff
  1.8 V found no line was not examined.
- tt 1.8 V: the one growing kick (39.6 nH, +R end, open port) has a stable fit at that code; it was not
  settled by the finer methods, since the floor fails the condition anyway.

## 1b. sch_par with R_high = 250 ohm drawn (copy fd_r250), and its Monte Carlo

Added after part 1 (R_high's value is free; 450 ohm spent the tt 1.8 V floor).  Command (09:14:09-09:17:54
UTC; log build/fd_runs/fd_r250.log):

    analysis/redesign/f/fd_one.sh fd_r250 "rins:XCC6_1:v1__cc6_bottom:250" "ss/1.62,ss/1.8,ff/1.8 tt/1.62,tt/1.8,ff/1.62"

(the same as fd_r450 with 250 ohm: `RINS_XCC6_1 v1__cc6_bottom v1__cc6_bottom_rs 250`, ~300 ohm in all
from the plate to v1 with the wiring's 50.4 ohm.)  Run folder build/study_d/fd_r250/repo/build/.

| sch_par, fd_r250 (R_high 250 ohm) | tt 1.8 | tt 1.62 | ss 1.8 | ss 1.62 | ff 1.8 | ff 1.62 |
|---|---|---|---|---|---|---|
| SRF at 80.8 nH, GHz (>= 1.1) | 1.67 | 1.53 | 1.55 | 1.37 | 1.78 | 1.66 |
| floor 39.6 / 60 / 80.8 nH, ohm (<= -20) | -29.5 / -58.6 / -83.1 | -41.8 / -84.0 / -122.0 | -57.5 / -104.0 / -144.7 | -76.9 / -166.8 / -242.7 | **-9.9** / -28.0 / -42.6 | **-16.6** / -41.8 / -63.0 |
| Rloss high, ohm (>= +10) | +39.3 | +38.8 | +30.9 | +30.8 | +43.3 | +45.3 |
| Leq change, % (<= 8) | 0.86 | 0.61 | 1.36 | 2.61 | 1.13 | 0.98 |
| Leq min / max, nH | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.80 | 39.38 / 80.80 | 39.60 / 80.80 |
| Idd, mA | 3.61 | 3.35 | 3.48 | 3.22 | 3.78 | 3.52 |
| stable (fit / kick) | yes / yes | yes / yes | yes / yes | yes / yes | yes / yes | yes / yes |
| trims 39.6 / 60 / 80.8, uA | +3.6 / +6.7 / +14.3 | +8.2 / +11.6 / +18.9 | +32.0 / +37.4 / +47.1 | +37.7 / +58.4 / +49.6 | -30.8 / -28.8 / -22.8 | -27.6 / -25.1 / -19.7 |
| every re-centre row | **yes** | **yes** | **yes** | **yes** | **no** (floor) | **no** (floor) |

(ff 1.8 V, 39.6 nH: the -R end sits at C2's 40 fF code minimum, Leq 39.38 nH at Rloss 0.)

**Monte Carlo, sch_par, tt 1.62 V, R_high 250 ohm** (09:18:13-09:19:06 UTC):

    cd build/study_d/fd_r250/repo && cp build/fig_tt_1p62.json build/fig_mc.json && \
    PYTHONPATH=$PWD taskset -c 2,3 .venv/bin/python sim/gyrator_core/mc.py --netlist build/gyrator_core/gyrator_core.sch_par.spice \
      --maps build/maps_tt_1p62.json --view sch_par --figures build/fig_mc.json --out $PWD/build/mc

(log build/mc.log.)  Nominal code band 2, trim +11.6 uA, C1 6.510 pF, C2 1614 fF.  **38 of 40 pass** (39
solved) with 144eef6's mc.py; **37 counted inside the code ranges** (section 3c: seed 24 at C2 10.17 pF).  Seed 15: not solved (last iterate C1 0.178 pF, C2 44.1 fF, Leq 27.9 nH).  Seed 23: solved (C1
4.309 pF, C2 252.6 fF) and unstable into 50 ohm by both methods (fit and voltage-driven fit RHP; min Re Z
-94 ohm at 14.7 MHz) -- the floating-capacitor mode, the seed that fails the plain R_low schematic's MC
(part fa).  Seed 18: the two fits parted into 50 ohm, settled stable by the dense AC fit.  Spread: Rloss
std 21.93 ohm, Leq std 17.76 nH; self-check passes (C1 0.003 %, C2 0.002 %).

## 1c. sch_par with R_high = 350 ohm (copy fd_r350): the MC's sensitivity to the value

    analysis/redesign/f/fd_one.sh fd_r350 "rins:XCC6_1:v1__cc6_bottom:350" "ss/1.62,ss/1.8,ff/1.8 tt/1.62,tt/1.8,ff/1.62"    (09:42:22-09:45:57 UTC)
    cd build/study_d/fd_r350/repo && cp build/fig_tt_1p62.json build/fig_mc.json && PYTHONPATH=$PWD taskset -c 2,3 .venv/bin/python \
      sim/gyrator_core/mc.py --netlist build/gyrator_core/gyrator_core.sch_par.spice --maps build/maps_tt_1p62.json --view sch_par \
      --figures build/fig_mc.json --out $PWD/build/mc                                                                       (09:46:00-09:46:50 UTC)

(logs build/fd_runs/fd_r350.log, build/study_d/fd_r350/repo/build/mc.log.)

| sch_par, fd_r350 | tt 1.8 | tt 1.62 | ss 1.8 | ss 1.62 | ff 1.8 | ff 1.62 |
|---|---|---|---|---|---|---|
| SRF at 80.8 nH, GHz | 1.67 | 1.53 | 1.55 | 1.39 | 1.77 | 1.65 |
| floor 39.6 / 60 / 80.8, ohm | -23.4 / -49.1 / -70.3 | -33.5 / -70.5 / -102.9 | -47.3 / -88.3 / -123.1 | -61.4 / -130.5 / -199.0 | **39.6 nH missed** (-10.9 at the nearest, 44.3 nH) / -22.7 / -36.2 | **-12.6** / -34.4 / -52.9 |
| Rloss high, ohm | +41.5 | +41.4 | +33.9 | +34.5 | +44.4 | +46.9 |
| Leq change, % | 0.9 | 0.4 | 1.4 | 1.6 | 2.5 | 0.9 |
| Idd, mA | 3.61 | 3.36 | 3.49 | 3.22 | 3.78 | 3.52 |
| stable (fit / kick) | yes / yes | yes / yes | yes / yes | yes / yes | yes / yes | yes / yes |
| every row | yes | yes | yes | yes | no | no |

**MC, sch_par, tt 1.62 V: 37 of 40** (nominal code band 2, +14.6 uA, C1 6.414 pF, C2 1435 fF).  Seed 15
not solved (the solve stays at the nominal code, 7.4 nH); seeds 24 and 36 "outside the code range"
(solutions at C2 8011.6 fF > the 8 pF maximum and 39.2 fF < the 40 fF minimum).  Seeds 2 and 3: the
two fits parted into 50 ohm, settled stable by the dense AC fit.  Rloss / Leq std 22.19 ohm / 15.27 nH.

So the sch_par MC with R_high first read 38 (250 ohm), 37 (350 ohm), 38 (450 ohm) of 40 (counted inside
the code ranges, section 3c: 37 / 37 / 37): every failure is seed 15
or a seed whose Rloss-0 solution needs C2 beyond an end of the C2 code range (350 ohm: seed 24 at
8.01 pF, seed 36 at 39.2 fF) or was not found (450 ohm: seed 36, last iterate C2 77.8 fF, Rloss +5.0 ohm),
except one seed unstable into 50 ohm at 250 ohm (23).  The count sits on the >= 38 limit and moves by one with the value.

## 1d. R_low on sch_par re-made on the same tree (copy fd_r0)

    analysis/redesign/f/fd_one.sh fd_r0 "" "ss/1.62,ss/1.8,ff/1.8 tt/1.62,tt/1.8,ff/1.62"    (09:51:35-09:54:23 UTC; log build/fd_runs/fd_r0.log)

(z6d's arguments and the CC3 edit only: the R_low state on HEAD 144eef6.)  The view is identical to
fa_z6d's (diff empty) and every fig_<cond>.json equals fa_z6d's outside "meta": the R_low figures of part
fa section 1 hold on this tree unchanged (SRF 1.46 / 1.28 / 1.32 / 1.08 / 1.60 / 1.44 GHz; tt 1.62 V change
8.16 %; ss 1.62 V one growing kick; ff 1.8 V floor -23.0 ohm).

## 2. The plain schematic with R_high = 500 ohm drawn (netlist sch_fd500 in the copy fd_r450)

Netlist: z6d's plain schematic (build/study_d/z6d/repo/build/gyrator_core/gyrator_core.sch_z6d.spice:
RINS 500 ohm on CC3's port side, the tau / C2 branch written in; no wiring R) with study E's sch_add.py
edit `rs:XCC6:2:500`, i.e. `XCC6 g6 xcc6_n2 ...` and `RADD_XCC6_2 xcc6_n2 v1 500` (500 ohm between
CC6's bottom plate and v1; no node capacitors added):

    .venv/bin/python analysis/redesign/e/sch_add.py build/study_d/z6d/repo/build/gyrator_core/gyrator_core.sch_z6d.spice \
      build/study_d/fd_r450/repo/build/gyrator_core/gyrator_core.sch_fd500.spice "rs:XCC6:2:500"

Maps in the copy fd_r450 (made from HEAD 144eef6, so its maps.py carries the fallback-seed fix;
MARGIN_MIN_RE_OHM = -8; z6d's design yaml and tau-patched dut.py), by

    analysis/redesign/f/fd_sch.sh fd_r450 sch500 <that netlist> COND[,COND..]

(= maps.py --view schematic --only COND --run-root build/maps_sp/sch500_<cond> --figures
build/fig_sch500_<cond>.json --out build/maps_sch500_<cond>.json, cores 2,3).  Two streams 08:48-08:51
UTC: "tt/1.62" and "tt/1.8,ss/1.62" (logs build/fd_runs/sch500_{a,b}.log; maps logs
build/study_d/fd_r450/repo/build/maps_sch500_<cond>.log; per-target figures by
analysis/redesign/f/fd_sum.py).  R_low = the plain z6d schematic without the resistor (part fa section 2
for tt 1.62 V with the seed fix; study E's schematic note, section 2 / appendix, for tt 1.8 V and
ss 1.62 V).

| plain schematic, 500 ohm CC6-v1 (R_high) | tt 1.62 | tt 1.8 | ss 1.62 |
|---|---|---|---|
| Leq min / max, nH | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.80 |
| floor 39.6 / 60 / 80.8 nH, ohm (<= -20) | -81.0 / -119.2 / -153.0 | -56.0 / -81.0 / -100.0 | -233.9 / -322.2 / -403.0 |
| Rloss high, ohm (>= +10) | +40.9 | +40.6 | +17.3 |
| Leq change, % (<= 8) | 1.05 | 1.62 | 1.66 |
| SRF at 80.8 nH, GHz (schematic, no wiring C) | 3.29 | 3.55 | 3.00 |
| Idd, mA | 3.31 | 3.57 | 3.22 |
| stable (fit / kick) | yes / yes, every point | yes / yes, every point | yes / **no**: 60 nH, +R end, into 50 ohm, kick grows (fit stable) |
| trims 39.6 / 60 / 80.8, uA | -13.3 / -10.4 / -0.9 | -15.2 / -11.6 / -4.7 | +12.2 / +13.7 / +23.0 |
| C1 at 39.6 / 60 / 80.8, pF | 5.714 / 8.164 / 10.595 | 6.355 / 9.170 / 11.965 | 7.101 / 9.632 / 11.947 |
| R_low (plain z6d, no drawn R) | part fa: 39.6 and 80.8 nH unstable, 60 nH 10.6 % | study E: 80.8 nH missed (77.1), every point unstable | study E: relaxation state (1.35 mA) at the kick; not a map |

- tt 1.62 V with R_high: every row holds, every point stable by both methods; the flat trims moved from
  -50.8 / -19.3 / -59.8 uA (R_low, part fa) to -13.3 / -10.4 / -0.9 uA, above the ~-31 uA boundary into
  50 ohm that part fb measured on the plain schematic without the resistor.
- tt 1.8 V with R_high: every row holds, every point stable (study E's K11, 500 ohm with node capacitors,
  gave -32.7 ohm floor and 1.28 %; here without the capacitors -56.0 ohm and 1.62 %).
- ss 1.62 V with R_high: every row holds but the maps' stability row: one kick (60 nH, +R end, into
  50 ohm) grows while both fits are stable there -- "not stable" by the maps' rule, settled stable by
  the finer methods in section 2b.  80.8 nH needs C1 11.947 pF of the 12 pF range.

### Monte Carlo on the plain schematic, tt 1.62 V, R_high (08:52:55-08:54:54 UTC)

    cd build/study_d/fd_r450/repo && cp build/fig_sch500_tt_1p62.json build/fig_sch500mc.json && \
    PYTHONPATH=$PWD taskset -c 2,3 .venv/bin/python sim/gyrator_core/mc.py \
      --netlist $PWD/build/gyrator_core/gyrator_core.sch_fd500.spice --maps $PWD/build/maps_sch500_tt_1p62.json \
      --view schematic --figures $PWD/build/fig_sch500mc.json --out $PWD/build/mc_sch500

(log build/mc_sch500.log, details build/mc_sch500/mc_dev.json.)  Nominal code = the map's 60 nH point
(band 2, trim -10.4 uA, C1 8.164 pF, C2 2128 fF; seed op Idd 3.312 mA).  **39 of 40 pass** (39 solved, 0
undecided) with 144eef6's mc.py; **37 of 40 counted inside the code ranges** (section 3c: seeds 24 and 32
solve at C1 12.69 / 13.11 pF, above the 12 pF range).  The one failure is seed 15, "not solved" (last iterate C1 35.5 pF, C2 77.9 pF, Leq 77.6 nH; at
the nominal code -9.52 nH, -62.9 ohm) -- the seed that fails on every view so far (part fa: sch_par and the
plain R_low schematic).  Seed 23, unstable into 50 ohm on the R_low plain schematic (part fa), passes here
(min Re Z -45 ohm at 13.6 MHz, both methods stable).  Fit and kick parted at one seed (24: kick into
50 ohm grows, settled stable by the dense AC fit, least-damped pole 6.16 MHz at Re p / |p| -0.235).
Spread at the nominal code: Rloss std 22.64 ohm, Leq std 19.61 nH; the no-mismatch self-check passes
(C1 0.002 %, C2 0.009 %).

### 2b. The plain schematic with R_high at ss 1.8, ff 1.8, ff 1.62 V, and the ss 1.62 V kick settled

Maps (09:02-09:05 UTC, streams "ff/1.8,ss/1.8" and "ff/1.62"; logs build/fd_runs/sch500_{c,d}.log):
`analysis/redesign/f/fd_sch.sh fd_r450 sch500 <sch_fd500 netlist> COND`, as above.

| plain schematic, 500 ohm CC6-v1 (R_high) | ss 1.8 | ff 1.8 | ff 1.62 |
|---|---|---|---|
| Leq min / max, nH | 39.60 / **69.51** (80.8 missed at C1 12 pF) | 39.60 / **67.80** (80.8 missed at C1 12 pF) | 39.60 / 80.80 |
| floor 39.6 / 60 / 80.8 nH, ohm (<= -20) | -135.7 / -183.2 / (miss) -201.5 | **-17.3** / -31.0 / (miss) -36.8 | -26.7 / -45.6 / -62.2 |
| Rloss high, ohm (>= +10) | +26.4 | +45.1 | +47.0 |
| Leq change, % (<= 8) | 0.88 | **10.82** (the 80.8 nH line at C1 12 pF) | 3.94 |
| SRF, GHz (schematic) | 3.33 | 3.76 | 3.54 |
| Idd, mA | 3.48 | 3.71 | 3.45 |
| stable (fit / kick) | yes / yes | yes / yes | yes / yes |
| trims 39.6 / 60 / 80.8, uA | +10.5 / +18.3 / +23.0 (nearest) | -48.0 / -39.6 / -18.1 (nearest) | -47.0 / -42.9 / -27.4 |
| C1 at 39.6 / 60 / 80.8, pF | 7.661 / 10.686 / 12.000 | 6.377 / 9.734 / 12.000 | 5.396 / 8.006 / 11.018 |
| every re-centre row | **no** (80.8 nH) | **no** (80.8 nH, floor, change) | **yes** |

**ss 1.62 V, the growing kick** (60 nH, +R end, into 50 ohm; band 2, trim +13.704 uA, C1 9.632 pF, C2
5.604 pF), settled with study E's finer methods (fine.py ac and tran on Sparse, 1 us kick; ana.py),
through analysis/redesign/f/fd_fine.py (fine.py with the saved internal nodes renamed to the plain
schematic's; the plain schematic has no pw2dn junctions, so the junction edit of the tran bench changes
nothing there), 09:06-09:08 UTC:

    analysis/redesign/f/fd_fine.sh sch500_ss162_60hi fd_r450 /work/main/build/study_d/fd_r450/repo/build/gyrator_core/gyrator_core.sch_fd500.spice \
      ss/1.62 2 1.37042060618e-05 9.63208609025e-12 5.60397922303e-12

(folders build/fd_runs/fine/sch500_ss162_60hi_{ac,tran}, readings *.ana.)  The current- and
voltage-driven benches agree (median 2.6e-10, worst 2.7e-8); every fit (open and into 50 ohm, both
drives, tol 1e-10 and 1e-9) is stable, least-damped kept pole open 5.57 MHz at Re p / |p| -0.41, into
50 ohm 6.16 MHz at -0.27.  The 1 us kick decays open (5.57 MHz, -0.413; peak-to-peak per 121 ns window
3.7e-7 -> 4.5e-11 V) and into 50 ohm (6.16 MHz, -0.270; 2.3e-7 -> 7.9e-10 V, envelope -6.6 /us).  The
pencil also returns slow components with a positive sign (open 0.45 MHz +0.51 at 2.3e-8 V; 50 ohm
0.20 MHz +0.07 at 5.3e-8 V) while the envelope falls; 1 us holds less than one period of them, so they
are read as the pencil's tail (as in part fa section 4), not tested further.  **Settled stable by the
finer methods**; the maps' rule still counts ss 1.62 V "not stable" (one kick grows), so by that rule the
condition does not hold every row.

### 2c. R_low on the plain schematic, re-run in the same copy (09:08:45-09:12:51 UTC)

So that both states of the plain schematic come from the same tree and the same maps.py (with the seed
fix), z6d's plain netlist was copied unchanged into the copy (build/gyrator_core/gyrator_core.sch_z6d.spice)
and mapped at the six conditions: `analysis/redesign/f/fd_sch.sh fd_r450 sch0 <that netlist> COND`,
streams "ss/1.62,ff/1.8,ff/1.62" and "tt/1.8,ss/1.8,tt/1.62" (logs build/fd_runs/sch0_{a,b}.log, maps
logs build/study_d/fd_r450/repo/build/maps_sch0_<cond>.log).  The "figures" block of every condition's
maps json equals the earlier run's (z6d's maps_sch_<cond>.json of study E; fa_seed's maps_fix_tt_1p62.json
of part fa for tt 1.62 V; ss 1.62 V fails with the same error):

| plain schematic, no drawn R (R_low) | tt 1.8 | tt 1.62 | ss 1.8 | ss 1.62 | ff 1.8 | ff 1.62 |
|---|---|---|---|---|---|---|
| Leq min / max, nH | 39.59 / **77.05** | 39.60 / 80.80 | 37.97 / **36.55** (low-C1 branch) | **run failed** | 39.60 / **76.07** | 39.60 / 80.80 |
| floor 39.6 / 60 / 80.8 nH, ohm | -123.8 / -154.1 / (miss) -176.3 | -177.7 / -370.5 / -234.2 | **-11.1** / **-2.7** / (miss) -12.3 | -- | -60.1 / -86.1 / (miss) -103.0 | -89.1 / -127.1 / -160.0 |
| Rloss high, ohm | +27.5 | +22.1 | +46.6 | -- | +38.6 | +40.5 |
| Leq change, % | 1.40 | **10.58** | **129.8** | -- | **14.44** | **13.95** |
| stable (fit / kick) | **no / no** (every point) | **no / no** (39.6, 80.8 nH) | **no / no** | -- | yes / yes | yes / yes |
| trims 39.6 / 60 / 80.8, uA | -48.2 / -54.8 / -56.9 | -50.8 / -19.3 / -59.8 | -48.3 (all three) | -- | -52.0 / -50.3 / -47.2 | -50.5 / -49.4 / -47.3 |
| every re-centre row | no | no | no | no | no | no |

ss 1.62 V: "kick: an operating point drew 1.35 mA against the seed's 3.19 mA" (the relaxation oscillation
of study E's schematic note, section 1), as before; the seed fix does not touch it.  ss 1.8 V: the kick's
Idd 1.99 against 3.45 mA (the same).

### 2d. Other resistor values on the plain schematic at ss 1.8 and ff 1.8 V (the two conditions no state holds)

Netlists by `sch_add.py <z6d plain> build/study_d/fd_r450/repo/build/gyrator_core/gyrator_core.sch_fd<R>.spice
"rs:XCC6:2:<R>"`; maps by `analysis/redesign/f/fd_sch.sh fd_r450 sch<R> <netlist> COND` (09:20:18-09:23:11
UTC, streams "ss 1.8 @ 1000 then 750" and "ff 1.8 @ 175 then 250"; logs build/fd_runs/schx_{a,b}.log).
C1 <= 12 pF (z6d's range) throughout.

| plain schematic | Leq max, nH (80.8 reached?) | floor 39.6 / 60 / 80.8, ohm | Leq change, % | stable | trims, uA |
|---|---|---|---|---|---|
| ss 1.8, 0 ohm (R_low, 2c) | 36.55 (no; low-C1 branch) | -11.1 / -2.7 / -12.3 | 129.8 | no | -48.3 |
| ss 1.8, 500 ohm (2b) | 69.51 (no) | -135.7 / -183.2 / -201.5 | 0.88 | yes | +10.5 / +18.3 / +23.0 |
| ss 1.8, 750 ohm | 74.48 (no) | -91.5 / -129.1 / -149.3 | 0.70 | yes (every point) | +23.7 / +39.7 / +51.7 |
| ss 1.8, 1000 ohm | 77.76 (no) | -64.4 / -93.8 / -111.8 | 1.03 | **no**: fit open RHP and kick grows at every point; a kick's op drew 9.51 against 3.54 mA | +31.3 / +53.7 / +73.2 |
| ff 1.8, 0 ohm (R_low, 2c) | 76.07 (no) | -60.1 / -86.1 / -103.0 | 14.44 | yes | -52.0 / -50.3 / -47.2 |
| ff 1.8, 175 ohm | 76.87 (no) | -38.7 / -59.0 / -72.6 | 8.59 | yes | -50.6 / -47.8 / -42.4 |
| ff 1.8, 250 ohm | 76.13 (no) | -32.2 / -50.5 / -62.4 | 7.03 | yes | -49.8 / -46.4 / -39.1 |
| ff 1.8, 500 ohm (2b) | 67.80 (no) | -17.3 / -31.0 / -36.8 | 10.82 | yes | -48.0 / -39.6 / -18.1 |

No value tried reaches 80.8 nH at ss 1.8 V or ff 1.8 V with C1 <= 12 pF on the plain schematic (no node
capacitors).  At ff 1.8 V the floor and the flatness hold at 250 ohm (-32.2 ohm, 7.03 %) and only the
reach fails; at ss 1.8 V the reach rises with the resistor (69.5 -> 74.5 -> 77.8 nH) until the mode
turns unstable (1000 ohm).

### 2e. The plain schematic with C1 up to 14 pF (copy fd_c14): is the reach the only gap at ss / ff 1.8 V?

A second copy differing only by the C1 code range (a design change beyond z6d, tried to see what the
plain schematic lacks at ss / ff 1.8 V):

    PYTHONPATH=. taskset -c 2,3 .venv/bin/python analysis/redesign/d/variant.py fd_c14 <z6d's arguments> --set codes.c1_max=14e-12
    sed -i "s/^MARGIN_MIN_RE_OHM = .*/MARGIN_MIN_RE_OHM = -8/" build/study_d/fd_c14/repo/sim/gyrator_core/mapsolve.py

(09:24:47; the later `--set` wins: codes.c1_max 14e-12 in the copy's design yaml.)  Plain netlists as in
2d, copied / made in the copy's build/gyrator_core/; maps by `analysis/redesign/f/fd_sch.sh fd_c14
sch<R> <netlist> COND` (09:25:07-09:28:06 UTC; logs build/fd_runs/c14_{a,b}.log).

| plain schematic, C1 <= 14 pF | Leq max, nH | C1 at 80.8 nH, pF | floor 39.6 / 60 / 80.8, ohm | change, % | stable | every row |
|---|---|---|---|---|---|---|
| ss 1.8, 500 ohm | 80.80 | 13.558 | -135.8 / -183.8 / -223.3 | 0.93 | yes (every point) | **yes** (high +25.5, Idd 3.49) |
| ss 1.8, 250 ohm | 74.21 (miss) | (14.0) | -228.5 / -292.0 / -321.7 | 7.88 | **no**: 4 kicks grow (fits stable) | no |
| ff 1.8, 250 ohm | 80.80 | 12.740 | -32.2 / -50.5 / -65.1 | 6.97 | yes (every point) | **yes** (high +41.9, Idd 3.71) |
| ff 1.8, 500 ohm | 78.93 (miss) | (14.0) | **-17.5** / -30.9 / -40.6 | 9.14 | yes | no |

So with C1 to 14 pF the plain schematic holds ss 1.8 V at 500 ohm and ff 1.8 V at 250 ohm, but neither
value holds both.

### 2f. One value for both: 350 and 400 ohm, C1 <= 14 pF (copy fd_c14)

Same copy and scripts as 2e (`fd_sch.sh fd_c14 sch<R> ...`, netlists sch_fd350 / sch_fd400 made by
sch_add.py `rs:XCC6:2:<R>`; 09:29:04-09:31:45 UTC; logs build/fd_runs/c14_{c,d}.log).

| plain schematic, C1 <= 14 pF | Leq max, nH | C1 at 80.8 nH, pF | floor 39.6 / 60 / 80.8, ohm | high, ohm | change, % | stable (maps' rule) | every row |
|---|---|---|---|---|---|---|---|
| ss 1.8, 350 ohm | 79.39 (miss) | (14.0) | -183.2 / -236.2 / -271.8 | +18.6 | 4.61 | no: 80.8 nH +R kick into 50 ohm grows (fit stable) | no |
| ss 1.8, 400 ohm | 80.80 | **13.955** | -165.1 / -214.0 / -257.0 | +20.9 | 3.12 | no: 80.8 nH +R kick into 50 ohm grows (growth 0.500; fit stable) | all but the maps' stability rule |
| ff 1.8, 350 ohm | 80.80 | 13.266 | -25.2 / -41.3 / -54.5 | +43.2 | 7.40 | yes | **yes** |
| ff 1.8, 400 ohm | 80.80 | 13.592 | **-22.4** / -37.4 / -49.8 | +43.8 | **7.92** | yes | **yes** (floor and change near their limits) |

The ss 1.8 V kick at 400 ohm (band 2, trim +19.348 uA, C1 13.955 pF, C2 6.081 pF), settled by the finer
methods (09:32:13-09:32:55 UTC):

    analysis/redesign/f/fd_fine.sh sch400c14_ss18_80p8hi fd_c14 /work/main/build/study_d/fd_c14/repo/build/gyrator_core/gyrator_core.sch_fd400.spice \
      ss/1.8 2 1.93483401949e-05 1.39554941571e-11 6.08118309344e-12

Benches agree (median 1.3e-10, worst 3.3e-9); all ten fits stable; the 1 us kick decays open (5.34 MHz,
Re p / |p| -0.459; peak-to-peak 2.5e-7 -> 3.2e-11 V) and into 50 ohm (6.14 MHz, -0.373; 1.6e-7 -> 9.7e-10 V,
envelope -5.2 /us).  **Stable by the finer methods**; "not stable" by the maps' rule (the kick's growth
0.500 sits on the verdict's 0.5 threshold).

### 2g. 400 ohm, C1 <= 14 pF, at the other four conditions (plain schematic)

`fd_sch.sh fd_c14 sch400 <sch_fd400> COND`, streams "tt/1.62,ss/1.62" and "tt/1.8,ff/1.62" (09:33:00-09:35:40
UTC; logs build/fd_runs/c14_{e,f}.log).

| plain schematic, 400 ohm, C1 <= 14 pF | tt 1.8 | tt 1.62 | ss 1.62 | ff 1.62 |
|---|---|---|---|---|
| Leq min / max, nH | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / **79.57** | 39.60 / 80.80 |
| floor 39.6 / 60 / 80.8, ohm | -67.9 / -96.0 / -117.7 | -99.7 / -142.7 / -176.9 | -310.8 / -402.7 / -428.2 | -33.6 / -55.0 / -72.1 |
| Rloss high, ohm | +39.1 | +37.9 | +10.7 | +45.9 |
| Leq change, % | 3.22 | 2.81 | 5.87 | 3.08 |
| stable (maps' rule) | yes | yes | **no**: kicks into 50 ohm grow at 60 nH (+R) and 80.8 nH (R0), fits stable | yes |
| trims 39.6 / 60 / 80.8, uA | -15.7 / -13.3 / -7.9 | -14.1 / -13.0 / -9.6 | +13.6 / +9.4 / +9.4 | -47.5 / -44.3 / -37.0 |
| every row | yes | yes | **no** | yes |

(ss 1.62 V: the map's 80.8 nH point was solved at C1 12.397 pF, trim +9.42 uA, but the condition's Leq at
Rloss 0 there reads 79.6 nH, so its Leq max figure is 79.57 nH; not examined further.)  So 400 ohm with
C1 <= 14 pF holds five of six conditions on the plain schematic by the maps' figures (ss 1.8 V only after
the finer methods), and fails ss 1.62 V, which 500 ohm holds (with C1 <= 12 pF, one kick settled stable).

### 2h. The plain schematic with the SAME drawn values as sch_par (450 and 250 ohm), tt 1.62 V, and their Monte Carlo

The drawn element is one part; the plain schematic carries only the drawn value (sch_par adds its ~50 ohm
wiring).  So the plain schematic was also mapped with 450 ohm and 250 ohm drawn (`sch_add.py ...
"rs:XCC6:2:450"` / `":250"`, netlists sch_fd450 / sch_fd250 in fd_r450's build/gyrator_core/; C1 <= 12 pF)
at tt 1.62 V: `fd_sch.sh fd_r450 sch450|sch250 <netlist> tt/1.62` (09:36:05-09:37:13 UTC; logs
build/fd_runs/sch{450,250}_a.log), then the MC on each (09:37:29-09:41:49 UTC):

    cd build/study_d/fd_r450/repo && cp build/fig_sch<R>_tt_1p62.json build/fig_sch<R>mc.json && \
    PYTHONPATH=$PWD taskset -c 2,3 .venv/bin/python sim/gyrator_core/mc.py --netlist $PWD/build/gyrator_core/gyrator_core.sch_fd<R>.spice \
      --maps $PWD/build/maps_sch<R>_tt_1p62.json --view schematic --figures $PWD/build/fig_sch<R>mc.json --out $PWD/build/mc_sch<R>

(logs build/mc_sch450.log, build/mc_sch250.log.)

| plain schematic, tt 1.62 V, C1 <= 12 pF | 450 ohm | 250 ohm | 500 ohm (section 2) |
|---|---|---|---|
| Leq min / max, nH | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.80 |
| floor 39.6 / 60 / 80.8, ohm | -89.7 / -129.7 / -164.8 | -139.6 / -195.3 / -240.3 | -81.0 / -119.2 / -153.0 |
| Rloss high, ohm | +39.5 | +33.5 | +40.9 |
| Leq change, % | 1.73 | **7.24** | 1.05 |
| stable (fit / kick) | yes / yes | yes / yes | yes / yes |
| trims 39.6 / 60 / 80.8, uA | -13.7 / -12.3 / -4.7 | -15.4 / -15.2 / -13.8 | -13.3 / -10.4 / -0.9 |
| MC nominal code (60 nH): trim, C1, C2 | -12.3 uA, 8.264 pF, 2239 fF | -15.2 uA, 8.943 pF, 2752 fF | -10.4 uA, 8.164 pF, 2128 fF |
| **MC pass of 40** (144eef6's mc.py) | 39 | 38 | 39 |
| **MC pass of 40 inside the code ranges** (section 3c) | **37** | **30** | **37** |
| failing seeds | 15 (not solved) | 15 (not solved); 20 (into 50 ohm: kick grows, the dense AC fit finds an RHP pole at 14.1 MHz, Re p / \|p\| +0.40) | 15 (not solved) |
| fit / kick parted (settled by the dense AC fit) | 24 (stable) | 20 (unstable), 23, 25, 32, 39, 40 (stable; seed 23 at Re p / \|p\| -0.0099) | 24 (stable) |
| Rloss / Leq std at the nominal code | 22.51 ohm / 21.07 nH | 21.48 ohm / 28.08 nH | 22.64 ohm / 19.61 nH |

At 250 ohm the plain map is 7.24 % flat (near the 8 % aim) and its MC sits on the limit with six
fit / kick disagreements; 450 ohm behaves like 500.

## 3. Monte Carlo on sch_par, tt 1.62 V, R_high 450 ohm (fd_r450; 08:57:43-08:58:28 UTC)

Part 1's tt 1.62 V map holds every re-centre row, so the MC was run there:

    cd build/study_d/fd_r450/repo && cp build/fig_tt_1p62.json build/fig_mc.json && \
    PYTHONPATH=$PWD taskset -c 2,3 .venv/bin/python sim/gyrator_core/mc.py --netlist build/gyrator_core/gyrator_core.sch_par.spice \
      --maps build/maps_tt_1p62.json --view sch_par --figures build/fig_mc.json --out $PWD/build/mc

(the same call as study E's mc_variant.sh; log build/mc.log, details build/mc/mc_dev.json.)  Nominal code
= the map's 60 nH point (band 2, trim +16.1 uA, C1 6.336 pF, C2 1279 fF; seed op Idd 3.348 mA); second
method the voltage-driven bench's AAA fit (the wrapped view's rule).  **38 of 40 pass** with 144eef6's
mc.py -- **37 of 40 counted inside the code ranges** (section 3c: seed 16 solves at C2 34.9 fF, below the
40 fF minimum).  The first count's two failures are "not solved":
- seed 15: the solve never left the nominal code (C1 6.336 pF, C2 1279 fF: Leq 16.0 nH, Rloss -75.8 ohm;
  min Re Z -106 ohm) -- the same seed that fails on every view of z6d;
- seed 36: last iterate C1 6.008 pF, C2 77.8 fF (inside the 40 fF .. 8 pF range), Leq 61.9 nH, Rloss
  +4.97 ohm; at the nominal code +35.0 ohm, 78.2 nH.  Rloss 0 at 60 nH was not found for this seed (it
  passes in fa_z6d's MC); whether its floor at 60 nH lies above 0 ohm was not examined.
Every solved seed is stable open and into 50 ohm by both methods (no disagreement).  Spread at the
nominal code: Rloss std 22.34 ohm, Leq std 12.98 nH (fa_z6d: 19.88 / 28.34); the no-mismatch self-check
passes (C1 0.002 %, C2 0.018 %).

## 3b. The extra draw (seeds 20261217..20261296, mc.py --extra) at 450 ohm, both views

    cd build/study_d/fd_r450/repo && cp build/fig_tt_1p62.json build/fig_mcx.json && PYTHONPATH=$PWD taskset -c 2,3 .venv/bin/python \
      sim/gyrator_core/mc.py --extra --netlist build/gyrator_core/gyrator_core.sch_par.spice --maps build/maps_tt_1p62.json \
      --view sch_par --figures build/fig_mcx.json --out $PWD/build/mcx                                              (09:47:06-09:47:56 UTC)
    cp build/fig_sch450_tt_1p62.json build/fig_sch450mcx.json && PYTHONPATH=$PWD taskset -c 2,3 .venv/bin/python sim/gyrator_core/mc.py --extra \
      --netlist $PWD/build/gyrator_core/gyrator_core.sch_fd450.spice --maps $PWD/build/maps_sch450_tt_1p62.json --view schematic \
      --figures $PWD/build/fig_sch450mcx.json --out $PWD/build/mcx_sch450                                           (09:48:01-09:51:19 UTC)

(logs build/mcx.log, build/mcx_sch450.log in the copy.)  Same nominal codes as the 40-seed runs.
(Both re-run with 84b23af's mc.py in section 3c: sch_par 78 of 80 unchanged; plain schematic 76 of 80.)
- sch_par, 450 ohm: **78 of 80 pass**, 1 undecided, 1 fail.  Seed 20261246: unstable into 50 ohm by both
  fits (min Re Z -119 ohm at 13.6 MHz).  Seed 20261226: into 50 ohm the fit is stable and the
  voltage-driven fit is not; the dense AC fit gives no verdict (AAA stopped at its 80-point cap short
  of its tolerance) -> undecided.  Every seed solved (no code-range failure in this draw).
- plain schematic, 450 ohm: **80 of 80 pass** (144eef6's mc.py); fit and kick parted at 4 seeds, each settled stable by
  the dense AC fit.

## 3c. Every Monte Carlo re-run with 84b23af's mc.py (seeds counted only inside the code ranges)

84b23af (committed 09:41 UTC during this part) makes mc.py count a seed only when its solved C1 / C2 lie
inside the code ranges its maps searched (here C1 0.6-12 pF, C2 40 fF-8 pF).  The copies fd_r450 and
fd_r250 carried 144eef6's mc.py; it was replaced by HEAD's (the old file kept as mc.py.old_144eef6 in each
copy) and every MC re-run, one after another, by

    analysis/redesign/f/fd_mc2.sh        (09:56:14-10:08:20 UTC; log build/fd_runs/fd_mc2.log)

(the same mc.py calls as sections 1b, 2, 2h, 3, 3b with `--out build/<tag>_v2` and figures
build/fig_<tag>_v2.json; logs build/<tag>_v2.log in the copies.)  Same nominal codes as before.

| run | view | first count (144eef6's mc.py) | **inside the ranges (84b23af)** | failing seeds now |
|---|---|---|---|---|
| fd_r450, 450 ohm, seeds 1..40 | sch_par | 38 | **37** | 15 (not solved), 16 (C2 34.9 fF < 40 fF), 36 (not solved) |
| fd_r250, 250 ohm, seeds 1..40 | sch_par | 38 | **37** | 15 (not solved), 23 (unstable into 50 ohm), 24 (C2 10.17 pF > 8 pF) |
| plain, 500 ohm, seeds 1..40 | schematic | 39 | **37** | 15 (not solved), 24 (C1 12.69 pF), 32 (C1 13.11 pF) |
| plain, 450 ohm, seeds 1..40 | schematic | 39 | **37** | 15 (not solved), 24 (C1 13.16 pF), 32 (C1 13.60 pF) |
| plain, 250 ohm, seeds 1..40 | schematic | 38 | **30** | 15; 5, 7, 14, 20, 24, 26, 31, 32, 40 (C1 12.07-15.99 pF) |
| fd_r450, 450 ohm, extra draw (80 seeds) | sch_par | 78 (1 undecided, 1 fail) | **78** (1 undecided, 1 fail; no seed outside the ranges) | 20261246 (unstable into 50 ohm), 20261226 (undecided) |
| plain, 450 ohm, extra draw (80 seeds) | schematic | 80 | **76** | 20261232, 20261241, 20261256, 20261268 (C1 13.1-16.7 pF) |

(fd_r350's MC of section 1c already ran with 84b23af's mc.py: 37.)  Compared seed by seed (mc_dev.json /
mc_extra_dev.json of each pair): every solved C1 / C2 is the same as in the first runs, the seeds outside
the ranges now fail without a stability verdict, and every other seed's verdict and status is unchanged
(plain 250 ohm: seed 20, unstable into 50 ohm in the first run, now fails as outside the range).  Only
the count changes: on the plain schematic the
seeds whose Rloss-0 solution at the 60 nH nominal needs C1 above 12 pF, on sch_par seed 16 at C2 below
40 fF (and seed 24 at 250 ohm, C2 above 8 pF).  **Counted inside the code ranges, no R_high value tried
reaches 38 of 40 on either view** (sch_par 37 / 37 / 37 at 450 / 350 / 250 ohm; plain schematic 37 / 37 /
30 at 500 / 450 / 250 ohm).

## 4. Per condition and view: which state holds every row

"yes" = every re-centre row by the maps' figures and rule; "yes*" = every row but one growing kick whose
code the finer methods (fine.py / ana.py) settle stable (the maps' rule still says "not stable");
figures in brackets name the failing row.

**sch_par** (R_low: fd_r0 = fa_z6d; R_high: fd_r450 / fd_r350 / fd_r250, sections 1, 1b, 1c):

| condition | R_low (0 ohm drawn) | R_high 450 | R_high 350 | R_high 250 | state chosen |
|---|---|---|---|---|---|
| tt 1.8 | yes | no (floor -19.2; one open kick grows) | yes (floor -23.4) | yes | R_low (or R_high <= 350) |
| tt 1.62 | no (change 8.16 %) | yes | yes | yes | **R_high** |
| ss 1.8 | yes | yes | yes | yes | either |
| ss 1.62 | no (SRF 1.080 GHz; yes* on stability, part fa section 4) | yes (SRF 1.39) | yes (1.39) | yes (1.37) | **R_high** |
| ff 1.8 | yes (floor -23.0) | no (39.6 nH missed) | no (39.6 nH missed) | no (floor -9.9) | **R_low** |
| ff 1.62 | yes (floor -34.0) | no (-8.8) | no (-12.6) | no (-16.6) | **R_low** |
| MC tt_mm 1.62 V, seeds 1..40, inside the code ranges (section 3c; first count in brackets) | 37, re-counted without simulation in Study F's note, section 5 (39); its map fails the 8 % row | **37** (38); extra draw 78 / 80, 1 undecided | **37** | **37** (38) | R_high: 37 / 37 / 37 -- **below 38** |

**Plain schematic** (R_low: z6d's plain netlist, section 2c; R_high: the drawn resistor, sections 2, 2b, 2h;
C1 <= 12 pF):

| condition | R_low (0 ohm) | R_high 500 | R_high 450 | R_high 250 |
|---|---|---|---|---|
| tt 1.8 | no (80.8 nH missed; unstable) | yes | not run | not run |
| tt 1.62 | no (unstable; change 10.6 %) | yes (1.05 %) | yes (1.73 %) | yes (7.24 %) |
| ss 1.8 | no (low-C1 branch; unstable) | no (80.8 nH missed, 69.5 nH) | not run | not run |
| ss 1.62 | no (relaxation state at the kick) | yes* (60 nH +R kick into 50 ohm; section 2b) | not run | not run |
| ff 1.8 | no (76.1 nH; change 14.4 %) | no (67.8 nH; floor -17.3; 10.8 %) | not run | not run (250 ohm: 76.1 nH missed, section 2d) |
| ff 1.62 | no (change 13.95 %) | yes | not run | not run |
| MC tt_mm 1.62 V, seeds 1..40, inside the code ranges (section 3c; first count in brackets) | 27, re-counted without simulation in Study F's note, section 5 (38, part fa) | **37** (39) | **37** (39); extra draw 76 / 80 (80) | **30** (38) |

(With C1 up to 14 pF, sections 2e-2g: ss 1.8 V holds at 500 ohm and, yes*, at 400 ohm; ff 1.8 V holds at
250, 350 and 400 ohm; 400 ohm fails ss 1.62 V.  These change z6d's code range and were not run on sch_par.)

## Verdict

1. **sch_par maps: yes, with the state chosen per condition every re-centre row holds at all six
   conditions.**  R_high (450, 350 or 250 ohm drawn between CC6's bottom plate and v1) clears R_low's two
   failures (tt 1.62 V Leq change 8.16 -> 0.4-0.6 %; ss 1.62 V SRF 1.080 -> 1.37-1.39 GHz, with every point
   stable by both methods, so no condition needs the finer methods); R_low keeps the ff floors (-23.0 /
   -34.0 ohm), which every R_high value tried spends (-8.8 .. -16.6 ohm, or the 39.6 nH target lost).
   The split is R_high at tt 1.62 and ss 1.62 V, R_low at ff 1.8 and ff 1.62 V, either at ss 1.8 V, and at
   tt 1.8 V R_low (or R_high <= 350 ohm).
2. **Plain schematic, tt 1.62 V map: yes.**  With 500 ohm (or 450) drawn the map is stable at every point
   (both methods) and 1.05 % (1.73 %) flat.  At the other conditions (the rows ask only the plain
   schematic's MC) the plain schematic holds tt 1.8 and ff 1.62 V with R_high, ss 1.62 V only after the
   finer methods, and neither state holds ss 1.8 or ff 1.8 V with C1 <= 12 pF (80.8 nH not reached; at
   ff 1.8 V also the floor / flatness); R_low holds no condition.
3. **Monte Carlo: no.**  Counted as HEAD's mc.py counts (a seed only inside the code ranges, 84b23af;
   section 3c), the R_high state at tt 1.62 V passes **37 of 40 on sch_par** (450, 350 and 250 ohm alike)
   and **37 of 40 on the plain schematic** (500 and 450 ohm; 30 at 250 ohm) -- one short of 38 on both
   views.  (With 144eef6's mc.py, which counted seeds solved outside the ranges, the same runs read
   38 / 38 on sch_par and 39 / 39 / 38 on the plain schematic.)  The failures are seed 15 (not solved on
   every view of z6d), on the plain schematic seeds 24 and 32 whose Rloss-0 solution at the 60 nH nominal
   needs C1 12.7-13.6 pF of a 12 pF range, and on sch_par seed 16 (C2 34.9 fF below the 40 fF minimum)
   and seed 36 (not solved) at 450 ohm (at 250 ohm: seed 23 unstable into 50 ohm, seed 24 at C2 10.17 pF
   above 8 pF).  Every solved seed inside the ranges is stable open and into
   50 ohm at 450 / 500 ohm.  The extra 80-seed draw at 450 ohm: sch_par 78 (1 undecided, 1 unstable),
   plain schematic 76 (4 seeds at C1 13.1-16.7 pF, outside the range).
4. **So the two-state idea does not meet issue 12's rows**: the maps' rows hold on sch_par at all six
   conditions with the state chosen per condition, and the plain schematic's tt 1.62 V map is stable and
   flat, but the Monte Carlo is 37 of 40 on both views, and the seeds it loses at 450 / 500 ohm are the
   code ranges (C1 above 12 pF at the nominal on the plain schematic, C2 below 40 fF on sch_par) and the
   two unsolved seeds (15, and 36 on sch_par), not the damping: every solved seed inside the ranges is
   stable there.  Also not
   yet measured or modelled:
   - the switch is ideal: R_low is 0 ohm drawn (only sch_par's 50.4 ohm wiring) and R_high the bare
     resistor; the bypass switch's on-resistance, its capacitance at the plate-side node and its control
     were not modelled.  Study E's 100 ohm drawn on sch_par took the ff 1.8 V floor to -12.8 ohm, and
     R_low's floor there is -23.0 against the -20 aim, so the switch's on-resistance must stay well below
     100 ohm (how far was not measured);
   - the state is chosen per condition (corner and supply) like the maps' band code; how the part would
     select it in use is outside this study;
   - the two views do not choose the same state at every condition (ff 1.62 V: sch_par R_low, plain
     schematic R_high; ff 1.8 V holds in neither state on the plain schematic), so the schematic does
     not predict the layout's choice;
   - the sch_par elements are view edits (srf_attr.py rins), as z6d's CC3 resistor.
