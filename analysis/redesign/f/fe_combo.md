# fe: RS2 raised together with a resistor R6 on CC6's v1 side (issue 12)

Status: finished 2026-12-18 09:29 UTC; every run listed below is complete, none is left going.

**Question.**  Does a combination of the two opposite levers -- RS2 (the C2 branch's series resistor to v3)
raised, which deepens the ff 1.8 V floor on sch_par and costs Leq per pF where C2 is large, and a resistor R6 in
series with CC6's bottom plate on its v1 side, which raises ss (reach, damping, SRF) and spends the ff 1.8 V
floor -- hold the ff 1.8 V floor and the ss 1.62 V reach / SRF together on sch_par, and tt / ss / ff 1.8 V on
the plain schematic?

## Verdict: no (the combination holds sch_par, not the plain schematic)

- **On sch_par the combination works, in a narrow window.**  RS2 775 ohm with R6 50 ohm (copy fe_r775k50c13, C1 <= 13
  pF, C2 <= 16 pF, margin -8) holds both conditions in tension -- ff 1.8 V floor -21.62 ohm at 39.6 nH, ss 1.62 V
  80.8 nH reached with SRF 1.19 GHz, every point stable, change 1.15 % -- and, run outside the brief's gate, the
  other four sch_par conditions too (every re-centre map row at all six conditions, round 6) and the sch_par Monte
  Carlo, **38 of 40** (two seeds not solved, none unstable; round 7).  R6 70 also passes the gate (floor -20.32 ohm,
  0.3 ohm margin).  At RS2 775 the floor allows R6 <= ~75 ohm; every brief grid point (R6 100-250) spent it
  (-18.5 .. -14.0 ohm), and RS2 840-1100 does not buy it back fast enough (840 / R6 100: -19.71; 1100 / R6 250:
  -16.80) while losing the ss reach.
- **The ss 1.62 V reach at R6 50-70 depends on the maps' C1 grid**: with C1 <= 16 pF the C1 grid's top two lines are
  10.6 and 16 pF, and the 16 pF line has no flat trim within C2 <= 16 pF, so 80.8 nH is missed (73.5 / 74.9 nH); C1 <= 13 pF puts
  a line at 13 pF and 80.8 nH is reached at 11.3-11.5 pF (round 3).
- **The plain schematic fails ss 1.8 V at every R6 that keeps the sch_par floor.**  With R6 alone (the brief's
  edit) plain ss 1.8 V reaches 35-46 nH at R6 50-70 (unstable), 50.4 at 100, 58.6 at 200 (C1 <= 16 pF); with study
  E's node capacitors added it reaches 59.8 (R6 70), 71.0 (150), 80.2 nH (250, at the 16 pF end).  Plain tt / ff
  1.8 V at R6 70 reach 80.8 nH with C1 <= 16 pF, every point stable, but the Leq change is 8.41 / 8.52 % (aim 8)
  without the node capacitors and 4.0 / 3.8 % with them.  Raising RS2 lowers the plain ss Leq per pF, so it works
  against R6 there: the sch_par ff floor wants R6 <= ~75 ohm at RS2 775, the plain ss 1.8 V wants >= ~250 ohm.
- Step 2 was not due by the brief's rule (no variant held the three plain conditions); the plain schematic's
  tt 1.62 V map and its Monte Carlo were not run.

| variant (RS2, R6, C1 max) | sch_par ff 1.8 floor 39.6 nH | sch_par ss 1.62: Leq max / SRF / stable | plain tt 1.8 | plain ss 1.8 | plain ff 1.8 |
|---|---|---|---|---|---|
| 775, 100, 16 (grid) | -18.47 | 80.79 / 1.27 / one vdrive verdict | -- | 50.4 nH max, one kick | -- |
| 900, 150, 16 (grid) | -17.72 | 59.97 / 1.32 / yes | -- | -- | -- |
| 775, 200, 16 (grid) | -14.00 (one vdrive verdict) | 80.80 / 1.36 / yes | -- | 58.6 nH max, stable | -- |
| 900, 250, 16 (grid) | -13.99 (one vdrive verdict) | 67.75 / 1.37 / yes | -- | -- | -- |
| 775, 0, 16 | -25.20 | 69.79 / 1.08 / yes | -- | -- | -- |
| 775, 50, 16 | -21.65 | 73.47 / 1.19 / yes | -- | 35 nH (low-C1 branch), unstable | -- |
| 775, 70, 16 | -20.34 | 74.85 / 1.23 / yes | 80.8, 8.41 %, stable | 46.0 nH max, unstable | 80.8, 8.52 %, stable |
| 840, 100, 16 | -19.71 | 65.78 / 1.27 / yes | -- | -- | -- |
| **775, 50, 13** | **-21.62** | **80.80 / 1.19 / yes** | 65.6 (C1 end), 9.04 %, one kick | 39.6 only, on the low-C1 branch (C1 0.8 pF), unstable | 78.8 (C1 end), 9.40 %, stable |
| **775, 70, 13** | **-20.32** | **80.80 / 1.22 / yes** | 66.5 (C1 end), 8.23 %, one kick | 35.1 nH, no target | 79.1 (C1 end), 8.60 %, stable |
| 775, 70, 16, + K9 node C (plain only) | (as 775, 70, 16) | | 80.8, 4.03 %, stable | 59.8 nH, high +9.3, unstable | 80.8, 3.80 %, stable |
| 775, 150 / 250, 16, + K9 C | (-14.0 at R6 200) | | -- | 71.0 / 80.2 nH (miss), stable | -- |
| 1100, 250, 16, + K9 C | -16.80 | 28.09 / 1.36 / yes | -- | 12.3 nH | -- |

## Method

Base copies: z6d re-made on today's tree (HEAD 144eef6, whose maps.py carries the band-2 seed fix) by the
RS2 study's setup script, with RS2 775 or 900 ohm, C1 <= 16 pF, C2 <= 16 pF, maps' margin target -8 ohm:

    analysis/redesign/f/fe_setup.sh fe_b775 775    (= fc_setup.sh fe_b775 775 16e-12 16e-12 -8)
    analysis/redesign/f/fe_setup.sh fe_b900 900    (= fc_setup.sh fe_b900 900 16e-12 16e-12 -8)

i.e. variant.py with z6d's arguments (M6 24 fingers, band 2 only, tau 1.2 ns, M3 svt 72 / 0.18 um x 18,
CC3 1 pF, vg3 0.14 V) and RS2 / C1 max / C2 max as above; the sch_par hand edit "rins:XCC3_1:in__cc3_top:500";
the plain netlist gyrator_core.sch_fc.spice (tau / C2 branch + 500 ohm on CC3's port side).

Variants (`fe_setup.sh NAME BASE R6`, a `cp -a` of the base copy, build/study_d/NAME/repo), R6 drawn:
- on sch_par: srf_attr.py apply "rins:XCC6_1:v1__cc6_bottom:R6" -- XCC6_1's bottom-plate terminal moved to a
  new node, R6 from it to v1__cc6_bottom (the view's CC6-plate node, which reaches the v1 hub through the
  extracted 50.4 ohm); the net-level parasitic C stay on v1.  This is the placement of study E's PK runs
  (SCHEMATIC note, sections 5-7).
- on the plain schematic: sch_add.py "rs:XCC6:2:R6" on sch_fc.spice -> gyrator_core.sch_fe.spice
  (`XCC6 g6 xcc6_n2 ...`, `RADD_XCC6_2 xcc6_n2 v1 R6`).  Only the resistor: none of study E's node
  capacitors (K6 / K9 sets) are added.

Maps: `analysis/redesign/f/fe_maps.sh NAME par|sch COND` = sim/gyrator_core/maps.py --only COND --workers 1 on
the copy's sch_par.spice (--view pex_c) or sch_fe.spice (--view schematic), pinned `taskset -c 6,7`, two streams
at most (fe_queue.sh); outputs build/study_d/NAME/repo/build/fe_<par|sch>_<cond>.{log,json},
fefig_<par|sch>_<cond>.json, run folders build/fe_sp/<par|sch>_<cond>/.  Tables: `fe_sum.py NAME` (the RS2
study's table script on the fe_ logs).  27 C, continuous codes, band 2 only.

Stability strings per target point: R0 (Rloss 0 code) and R+R (+R end): fit open, fit 50 ohm, kick open, kick
50 ohm ("." ok, "x" RHP pole / kick grows, "?" no verdict).  On sch_par (a wrapped view) the maps' second method
is the voltage-driven fit in the kick's slots.  "floor" = Rloss at the smallest C2 at that target; "high" =
the largest Rloss at the largest C2.

Gate for a variant (step 1): sch_par ff 1.8 V floor <= -20 ohm at 39.6 nH, sch_par ss 1.62 V 80.8 nH reached with
SRF >= 1.1 GHz, stable, change <= 8 %; only then the plain schematic at tt / ss / ff 1.8 V.

## Results

(filled in per run below)

### Grid point 1: RS2 775 ohm, R6 100 ohm (copy fe_r775k100; 08:43-08:45 UTC)

`fe_setup.sh fe_r775k100 fe_b775 100`; maps `fe_queue.sh fe_r775k100:par:ff/1.8` and `fe_queue.sh
fe_r775k100:par:ss/1.62` (two streams); logs build/study_d/fe_r775k100/repo/build/fe_par_{ff_1p8,ss_1p62}.log.

| fe_r775k100 | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, 2nd method) |
|---|---|---|---|---|---|---|---|
| sch_par ff 1.8 | 39.60 / 80.80 | 0.96 | **-18.5** / -42 / -61 | 43.70 | 1.75 | 3.78 | yes (yes, yes) |
| sch_par ss 1.62 | 39.60 / 80.79 | 1.15 | -165 / -330 / -532 | 22.95 | **1.27** | 3.22 | **no** (fit yes, vdrive fit no: 60 nH R0 into 50 ohm) |

| fe_r775k100 | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz R0 / R+R |
|---|---|---|---|---|---|---|---|---|---|---|
| sch_par ff 1.8 | 39.6 | -29.5 | 5.098 | 198 / 455 / 848 | 40.0 / 39.6 / 39.7 | 1.0 | -18 .. 44 | .... | .... | 1.72 / 1.73 |
| sch_par ff 1.8 | 60 | -26.8 | 8.040 | 630 / 966 / 1469 | 60.2 / 60.0 / 60.2 | 0.3 | -42 .. 44 | .... | .... | 1.74 / 1.75 |
| sch_par ff 1.8 | 80.8 | -21.8 | 10.902 | 952 / 1327 / 1870 | 80.9 / 80.8 / 80.9 | 0.2 | -61 .. 47 | .... | .... | 1.75 / 1.75 |
| sch_par ss 1.62 | 39.6 | +40.5 | 5.533 | 1950 / 2450 / 3177 | 39.9 / 39.6 / 39.4 | 1.2 | -165 .. 44 | .... | .... | 1.28 / 1.28 |
| sch_par ss 1.62 | 60 | +46.4 | 8.525 | 3756 / 4669 / 6066 | 60.2 / 60.0 / 59.9 | 0.6 | -330 .. 33 | ...x | .... | 1.27 / 1.27 |
| sch_par ss 1.62 | 80.8 | +52.8 | 11.060 | 5674 / 7121 / 9458 | 81.2 / 80.8 / 80.5 | 0.8 | -532 .. 23 | .... | .... | 1.27 / 1.27 |

Reading: R6 100 ohm gives back the ss 1.62 V reach that RS2 775 alone lost (RS2 study, fc_r775: 69.8 nH max with
C2 <= 12 pF; here 80.8 nH at C1 11.06 pF, C2 up to 9.46 pF) and lifts the ss 1.62 V SRF to 1.27 GHz (fc_r775: 1.08),
but the ff 1.8 V floor is -18.5 ohm (fc_r775 alone: -25; fc_r650w: -23): R6 100 spends ~6.5 ohm of floor, RS2
650 -> 775 bought ~2.  One second-method verdict at ss 1.62 V (60 nH, R0, vdrive fit into 50 ohm) is unstable
by the maps' rule (not settled by a finer method here).  Gate: **fails** (ff floor).

### Grid points 2-4: (RS2 900, R6 150), (775, 200), (900, 250) (08:45-08:49 UTC)

Copies `fe_setup.sh fe_r900k150 fe_b900 150`, `fe_setup.sh fe_r775k200 fe_b775 200`, `fe_setup.sh fe_r900k250
fe_b900 250`; maps `fe_queue.sh fe_r900k150:par:ff/1.8` + `fe_queue.sh fe_r900k150:par:ss/1.62` (08:45-08:46), then
`fe_queue.sh fe_r775k200:par:ff/1.8 fe_r775k200:par:ss/1.62` + `fe_queue.sh fe_r900k250:par:ff/1.8
fe_r900k250:par:ss/1.62` (08:47-08:49).  Logs build/study_d/<copy>/repo/build/fe_par_<cond>.log.

| copy (RS2, R6) | cond | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, 2nd method) |
|---|---|---|---|---|---|---|---|---|
| fe_r900k150 (900, 150) | sch_par ff 1.8 | 39.59 / 80.80 | 0.50 | **-18** / -41 / -60 | 42.06 | 1.78 | 3.78 | yes (yes, yes) |
| fe_r900k150 (900, 150) | sch_par ss 1.62 | 39.60 / **59.97** (60 and 80.8 missed) | 3.90 | -216 / (miss) -440 / (miss) -440 | 15.84 | 1.32 | 3.23 | yes (yes, yes) |
| fe_r775k200 (775, 200) | sch_par ff 1.8 | 39.60 / 80.80 | 1.16 | **-14** / -34 / -50 | 44.74 | 1.78 | 3.78 | no (fit yes; vdrive fit 39.6 nH R+R into 50 ohm) |
| fe_r775k200 (775, 200) | sch_par ss 1.62 | 39.60 / 80.80 | 1.64 | -122 / -244 / -376 | 30.39 | 1.36 | 3.24 | yes (yes, yes) |
| fe_r900k250 (900, 250) | sch_par ff 1.8 | 39.60 / 80.80 | 2.88 | **-14** / -33 / -48 | 43.12 | 1.79 | 3.78 | no (fit yes; vdrive fit 39.6 nH R+R into 50 ohm) |
| fe_r900k250 (900, 250) | sch_par ss 1.62 | 39.60 / **67.75** (80.8 missed) | 4.19 | -153 / -295 / (miss) -355 | 20.54 | 1.37 | 3.25 | yes (yes, yes) |

| copy | cond | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz R0 / R+R |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fe_r900k150 | ff 1.8 | 39.6 | -25.8 | 5.354 | 188 / 454 / 867 | 39.7 / 39.6 / 39.5 | 0.5 | -18 .. 42 | .... | .... | 1.75 / 1.76 |
| fe_r900k150 | ff 1.8 | 60 | -18.2 | 8.589 | 633 / 984 / 1519 | 60.0 / 60.0 / 60.0 | 0.0 | -41 .. 43 | .... | .... | 1.77 / 1.77 |
| fe_r900k150 | ff 1.8 | 80.8 | -9.2 | 11.696 | 941 / 1328 / 1897 | 80.8 / 80.8 / 80.7 | 0.1 | -60 .. 45 | .... | .... | 1.78 / 1.78 |
| fe_r900k150 | ss 1.62 | 39.6 | +61.0 | 7.144 | 2856 / 3657 / 4925 | 40.0 / 39.6 / 39.2 | 2.0 | -216 .. 33 | .... | .... | 1.32 / 1.32 |
| fe_r900k150 | ss 1.62 | 60 (miss) | +61.0 | 10.614 | 6165 / 8175 / 11887 | 61.2 / 60.0 / 58.8 | 3.9 | -440 .. 16 | .... | .... | 1.32 / 1.32 |
| fe_r900k150 | ss 1.62 | 80.8 (miss) | +61.0 | 10.614 | (same point) | | | | | | |
| fe_r775k200 | ff 1.8 | 39.6 | -27.1 | 5.188 | 119 / 371 / 752 | 39.5 / 39.6 / 40.0 | 1.2 | -14 .. 45 | .... | ...x | 1.75 / 1.77 |
| fe_r775k200 | ff 1.8 | 60 | -25.1 | 8.010 | 499 / 817 / 1285 | 60.2 / 60.0 / 60.1 | 0.3 | -34 .. 46 | .... | .... | 1.77 / 1.78 |
| fe_r775k200 | ff 1.8 | 80.8 | -18.7 | 10.886 | 779 / 1125 / 1616 | 80.9 / 80.8 / 80.9 | 0.2 | -50 .. 50 | .... | .... | 1.78 / 1.79 |
| fe_r775k200 | ss 1.62 | 39.6 | +46.9 | 5.080 | 1550 / 1979 / 2595 | 40.0 / 39.6 / 39.3 | 1.6 | -122 .. 46 | .... | .... | 1.35 / 1.35 |
| fe_r775k200 | ss 1.62 | 60 | +59.9 | 7.994 | 3017 / 3753 / 4846 | 60.2 / 60.0 / 59.8 | 0.6 | -244 .. 37 | .... | .... | 1.35 / 1.35 |
| fe_r775k200 | ss 1.62 | 80.8 | +78.1 | 10.442 | 4329 / 5371 / 6970 | 80.8 / 80.8 / 80.8 | 0.0 | -376 .. 30 | .... | .... | 1.36 / 1.36 |
| fe_r900k250 | ff 1.8 | 39.6 | -21.7 | 5.538 | 120 / 380 / 780 | 39.0 / 39.6 / 40.1 | 2.9 | -14 .. 43 | .... | ...x | 1.76 / 1.77 |
| fe_r900k250 | ff 1.8 | 60 | -17.3 | 8.504 | 493 / 821 / 1313 | 60.0 / 60.0 / 60.0 | 0.1 | -33 .. 44 | .... | .... | 1.78 / 1.78 |
| fe_r900k250 | ff 1.8 | 80.8 | -7.1 | 11.613 | 759 / 1111 / 1618 | 80.8 / 80.8 / 80.7 | 0.2 | -48 .. 48 | .... | .... | 1.79 / 1.79 |
| fe_r900k250 | ss 1.62 | 39.6 | +74.1 | 6.489 | 2130 / 2742 / 3677 | 39.6 / 39.6 / 39.4 | 0.6 | -153 .. 38 | .... | .... | 1.37 / 1.37 |
| fe_r900k250 | ss 1.62 | 60 | +79.2 | 9.574 | 4227 / 5458 / 7511 | 61.0 / 60.0 / 58.9 | 3.5 | -295 .. 25 | .... | .... | 1.37 / 1.37 |
| fe_r900k250 | ss 1.62 | 80.8 (miss) | +79.2 | 10.614 | 5194 / 6772 / 9515 | 69.2 / 67.7 / 66.3 | 4.2 | -355 .. 21 | .... | .... | 1.37 / 1.37 |

Reading of the four grid points: **none passes the gate**.  The ff 1.8 V floor at 39.6 nH is -18.5 / -18 / -14 / -14
ohm at (775, 100) / (900, 150) / (775, 200) / (900, 250): R6 spends the floor faster than RS2 deepens it
(RS2 alone, RS2 study: -25 at 775, -29 at 900; so R6 100 costs ~6.5 ohm at 775, R6 150 ~11 ohm at 900).  The
ss 1.62 V reach is held at RS2 775 (R6 100 and 200) and lost at RS2 900 (60.0 nH max with R6 150, 67.7 with R6
250): R6 250 does not give back what RS2 900 takes.  The ss 1.62 V SRF is 1.27-1.37 GHz at every point
(R6 >= 100).  Since every grid point spent the floor, the next points take less R6 (RS2 775: R6 50 / 70) and
an intermediate RS2 (840 ohm, R6 100), plus the R6 0 reference at RS2 775 with C2 <= 16 pF.

### Round 2: less R6 at RS2 775, RS2 840 with R6 100, and the R6 0 reference (08:50-08:55 UTC)

Copies `fe_setup.sh fe_b840 840` (base), `fe_setup.sh fe_r775k50 fe_b775 50`, `fe_setup.sh fe_r775k70 fe_b775 70`,
`fe_setup.sh fe_r840k100 fe_b840 100`; the base copy fe_b775 itself (R6 0; RS2 775, C1 / C2 <= 16 pF) as the
reference.  Maps `fe_queue.sh fe_r775k50:par:ff/1.8 fe_r775k50:par:ss/1.62 fe_b775:par:ss/1.62 fe_r775k70:par:ss/1.62`
and `fe_queue.sh fe_r840k100:par:ff/1.8 fe_r840k100:par:ss/1.62 fe_r775k70:par:ff/1.8 fe_b775:par:ff/1.8`.

Summary of every sch_par run so far (two-decimal floors from the maps' summary rows; C1 / C2 <= 16 pF):

| RS2, R6 ohm (copy) | ff 1.8 floor at 39.6 nH, ohm | ff 1.8 stable | ss 1.62 Leq max nH | ss 1.62 SRF GHz | ss 1.62 change % | ss 1.62 stable | gate |
|---|---|---|---|---|---|---|---|
| 775, 0 (fe_b775) | **-25.20** | yes | 69.79 (80.8 missed) | 1.08 | 0.86 | yes | no (reach, SRF) |
| 775, 50 (fe_r775k50) | **-21.65** | yes | 73.47 (80.8 missed) | 1.19 | 1.02 | yes | no (reach) |
| 775, 70 (fe_r775k70) | **-20.34** | yes | 74.85 (80.8 missed) | 1.23 | 1.07 | yes | no (reach) |
| 775, 100 (fe_r775k100) | -18.47 | yes | **80.79** | 1.27 | 1.15 | no (one 2nd-method verdict) | no (floor) |
| 775, 200 (fe_r775k200) | -14.00 | no (one 2nd-method verdict) | **80.80** | 1.36 | 1.64 | yes | no (floor) |
| 840, 100 (fe_r840k100) | -19.71 | yes | 65.78 (80.8 missed) | 1.27 | 1.41 | yes | no (floor, reach) |
| 900, 150 (fe_r900k150) | -17.72 | yes | 59.97 | 1.32 | 3.90 | yes | no |
| 900, 250 (fe_r900k250) | -13.99 | no (one 2nd-method verdict) | 67.75 | 1.37 | 4.19 | yes | no |

Idd: 3.78 mA at ff 1.8 V and 3.19-3.25 mA at ss 1.62 V in every run (<= 4 mA).

| copy | cond | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz R0 / R+R |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fe_b775 | ff 1.8 | 39.6 | -30.8 | 5.158 | 306 / 573 / 985 | 40.0 / 39.6 / 39.7 | 1.0 | -25 .. 43 | .... | .... | 1.59 / 1.60 |
| fe_b775 | ff 1.8 | 60 | -30.0 | 8.104 | 779 / 1139 / 1685 | 60.2 / 60.0 / 60.2 | 0.4 | -52 .. 43 | .... | .... | 1.60 / 1.60 |
| fe_b775 | ff 1.8 | 80.8 | -26.6 | 10.978 | 1151 / 1564 / 2174 | 80.9 / 80.8 / 81.0 | 0.2 | -76 .. 44 | .... | .... | 1.60 / 1.60 |
| fe_b775 | ss 1.62 | 39.6 | +29.9 | 6.086 | 2509 / 3117 / 4020 | 39.9 / 39.6 / 39.5 | 0.9 | -230 .. 40 | .... | .... | 1.12 / 1.12 |
| fe_b775 | ss 1.62 | 60 | +29.9 | 9.269 | 4911 / 6143 / 8110 | 60.2 / 60.0 / 60.0 | 0.3 | -467 .. 26 | .... | .... | 1.09 / 1.09 |
| fe_b775 | ss 1.62 | 80.8 (miss) | +30.5 | 10.614 | 6223 / 7869 / 10607 | 70.0 / 69.8 / 69.8 | 0.3 | -594 .. 20 | .... | .... | 1.08 / 1.08 |
| fe_r775k50 | ff 1.8 | 39.6 | -30.0 | 5.127 | 250 / 512 / 914 | 40.0 / 39.6 / 39.7 | 1.0 | -22 .. 43 | .... | .... | 1.68 / 1.68 |
| fe_r775k50 | ff 1.8 | 60 | -28.3 | 8.066 | 702 / 1050 / 1573 | 60.2 / 60.0 / 60.2 | 0.3 | -47 .. 44 | .... | .... | 1.69 / 1.69 |
| fe_r775k50 | ff 1.8 | 80.8 | -24.0 | 10.931 | 1047 / 1440 / 2015 | 80.9 / 80.8 / 81.0 | 0.2 | -68 .. 45 | .... | .... | 1.70 / 1.70 |
| fe_r775k50 | ss 1.62 | 39.6 | +35.7 | 5.791 | 2202 / 2750 / 3552 | 39.9 / 39.6 / 39.5 | 1.0 | -194 .. 42 | .... | .... | 1.21 / 1.21 |
| fe_r775k50 | ss 1.62 | 60 | +38.9 | 8.866 | 4256 / 5302 / 6931 | 60.2 / 60.0 / 60.0 | 0.4 | -392 .. 30 | .... | .... | 1.20 / 1.19 |
| fe_r775k50 | ss 1.62 | 80.8 (miss) | +42.0 | 10.614 | 5710 / 7184 / 9581 | 73.7 / 73.5 / 73.4 | 0.5 | -547 .. 22 | .... | .... | 1.19 / 1.19 |
| fe_r775k70 | ff 1.8 | 39.6 | -29.7 | 5.115 | 229 / 489 / 887 | 40.0 / 39.6 / 39.7 | 1.0 | -20 .. 43 | .... | .... | 1.70 / 1.71 |
| fe_r775k70 | ff 1.8 | 60 | -27.7 | 8.053 | 672 / 1015 / 1530 | 60.2 / 60.0 / 60.2 | 0.3 | -45 .. 44 | .... | .... | 1.71 / 1.72 |
| fe_r775k70 | ff 1.8 | 80.8 | -23.2 | 10.914 | 1008 / 1394 / 1955 | 80.9 / 80.8 / 80.9 | 0.2 | -65 .. 46 | .... | .... | 1.72 / 1.73 |
| fe_r775k70 | ss 1.62 | 39.6 | +37.8 | 5.684 | 2096 / 2623 / 3394 | 39.9 / 39.6 / 39.5 | 1.1 | -181 .. 43 | .... | .... | 1.24 / 1.24 |
| fe_r775k70 | ss 1.62 | 60 | +42.1 | 8.724 | 4040 / 5028 / 6554 | 60.2 / 60.0 / 59.9 | 0.5 | -365 .. 31 | .... | .... | 1.23 / 1.23 |
| fe_r775k70 | ss 1.62 | 80.8 (miss) | +46.4 | 10.614 | 5532 / 6943 / 9218 | 75.1 / 74.9 / 74.7 | 0.5 | -525 .. 23 | .... | .... | 1.23 / 1.23 |
| fe_r840k100 | ff 1.8 | 39.6 | -27.7 | 5.252 | 221 / 486 / 895 | 39.8 / 39.6 / 39.6 | 0.7 | -20 .. 43 | .... | .... | 1.72 / 1.73 |
| fe_r840k100 | ff 1.8 | 60 | -22.9 | 8.351 | 672 / 1023 / 1554 | 60.1 / 60.0 / 60.1 | 0.2 | -44 .. 43 | .... | .... | 1.74 / 1.75 |
| fe_r840k100 | ff 1.8 | 80.8 | -16.2 | 11.344 | 1000 / 1392 / 1967 | 80.9 / 80.8 / 80.8 | 0.1 | -64 .. 45 | .... | .... | 1.75 / 1.76 |
| fe_r840k100 | ss 1.62 | 39.6 | +47.4 | 6.498 | 2546 / 3215 / 4231 | 39.9 / 39.6 / 39.3 | 1.4 | -209 .. 37 | .... | .... | 1.27 / 1.27 |
| fe_r840k100 | ss 1.62 | 60 | +57.3 | 9.804 | 4947 / 6313 / 8585 | 60.3 / 60.0 / 59.8 | 0.8 | -421 .. 24 | .... | .... | 1.27 / 1.27 |
| fe_r840k100 | ss 1.62 | 80.8 (miss) | +60.2 | 10.614 | 5670 / 7292 / 10053 | 66.1 / 65.8 / 65.5 | 0.8 | -490 .. 20 | .... | .... | 1.27 / 1.27 |

**How the ss 1.62 V misses arise (fc_flat.py on the maps json, `fc_flat.py build/fe_par_ss_1p62.json` in each
copy):** the maps' flat lines sit on the C1 grid 2.055 / 3.098 / 4.671 / 7.041 / 10.614 / 16.0 pF (geometric
over 0.6-16 pF); every run here has a flat line at 10.614 pF and **none at 16 pF**, so 80.8 nH is reached only
when the C1 refinement around the 10.614 pF line gets there: R6 100 (76.6 nH on the 10.614 pF line, 80.8 at
11.06 pF) and R6 200 do, R6 0 / 50 / 70 (69.8 / 73.4 / 74.7 nH on that line) do not.  The 10.614 pF line's Leq
at RS2 775 rises with R6 (69.8 / 73.4 / 74.7 / 76.6 nH at 0 / 50 / 70 / 100 ohm; trims +30.5 / +42.0 / +46.4 /
+52.8 uA); at these Leq per pF, 80.8 nH needs C1 ~11.5-12.3 pF, inside the 16 pF range.  So at R6 50-70 the
ss 1.62 V miss is the maps' C1 grid (the 16 pF line has no flat trim; its +R end would need C2 ~20 pF > 16 pF),
not the range.  This is tested next with C1 <= 13 pF, which puts a grid line at 13 pF.

At RS2 775 the floor passes -20 ohm only for R6 <= ~75 ohm (-21.65 at 50, -20.34 at 70, -18.47 at 100); RS2
840 with R6 100 gives -19.71, and loses the ss reach on the grid (65.8 nH on the 10.614 pF line).

### Round 3: RS2 775 with R6 50 / 70 and C1 <= 13 pF (09:00-09:03 UTC) -- both pass the sch_par gate

Base copy `fc_setup.sh fe_b775c13 775 13e-12 16e-12 -8` (the RS2 study's setup with C1 <= 13 pF, C2 <= 16 pF,
margin -8), variants `fe_setup.sh fe_r775k70c13 fe_b775c13 70` and `fe_setup.sh fe_r775k50c13 fe_b775c13 50`;
maps `fe_queue.sh fe_r775k70c13:par:ss/1.62 fe_r775k70c13:par:ff/1.8` and `fe_queue.sh fe_r775k50c13:par:ss/1.62
fe_r775k50c13:par:ff/1.8`.  (This departs from the brief's C1 <= 16 pF: C1 <= 13 pF moves the maps' C1 grid to
1.901 / 2.793 / 4.102 / 6.026 / 8.851 / 13.0 pF.)

| copy (RS2, R6, C1 max) | cond | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, 2nd method) |
|---|---|---|---|---|---|---|---|---|
| fe_r775k50c13 (775, 50, 13 pF) | sch_par ff 1.8 | 39.60 / 80.80 | 1.00 | **-21.62** / -47 / -68 | 43.17 | 1.70 | 3.78 | yes (yes, yes) |
| fe_r775k50c13 | sch_par ss 1.62 | 39.60 / **80.80** | 1.15 | -193 / -391 / -650 | 19.03 | **1.19** | 3.21 | yes (yes, yes) |
| fe_r775k70c13 (775, 70, 13 pF) | sch_par ff 1.8 | 39.60 / 80.80 | 0.98 | **-20.32** / -45 / -65 | 43.38 | 1.72 | 3.78 | yes (yes, yes) |
| fe_r775k70c13 | sch_par ss 1.62 | 39.60 / **80.80** | 1.19 | -181 / -365 / -601 | 20.83 | **1.22** | 3.21 | yes (yes, yes) |

| copy | cond | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz R0 / R+R |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fe_r775k50c13 | ff 1.8 | 39.6 | -30.0 | 5.123 | 250 / 512 / 914 | 40.0 / 39.6 / 39.7 | 1.0 | -22 .. 43 | .... | .... | 1.68 / 1.68 |
| fe_r775k50c13 | ff 1.8 | 60 | -28.7 | 8.045 | 700 / 1048 / 1571 | 60.2 / 60.0 / 60.2 | 0.4 | -47 .. 44 | .... | .... | 1.69 / 1.69 |
| fe_r775k50c13 | ff 1.8 | 80.8 | -23.8 | 10.939 | 1048 / 1440 / 2015 | 80.9 / 80.8 / 81.0 | 0.2 | -68 .. 45 | .... | .... | 1.70 / 1.70 |
| fe_r775k50c13 | ss 1.62 | 39.6 | +35.4 | 5.782 | 2201 / 2748 / 3550 | 39.9 / 39.6 / 39.5 | 1.1 | -193 .. 42 | .... | .... | 1.21 / 1.21 |
| fe_r775k50c13 | ss 1.62 | 60 | +38.3 | 8.861 | 4265 / 5313 / 6947 | 60.2 / 60.0 / 59.9 | 0.5 | -391 .. 30 | .... | .... | 1.20 / 1.19 |
| fe_r775k50c13 | ss 1.62 | 80.8 | +46.1 | 11.507 | 6477 / 8199 / 11069 | 81.0 / 80.8 / 80.7 | 0.3 | -650 .. 19 | .... | .... | 1.19 / 1.19 |
| fe_r775k70c13 | ff 1.8 | 39.6 | -29.8 | 5.113 | 229 / 489 / 887 | 40.0 / 39.6 / 39.7 | 1.0 | -20 .. 43 | .... | .... | 1.70 / 1.71 |
| fe_r775k70c13 | ff 1.8 | 60 | -28.1 | 8.033 | 671 / 1014 / 1528 | 60.2 / 60.0 / 60.1 | 0.4 | -45 .. 44 | .... | .... | 1.71 / 1.72 |
| fe_r775k70c13 | ff 1.8 | 80.8 | -22.9 | 10.924 | 1009 / 1394 / 1955 | 80.9 / 80.8 / 81.0 | 0.2 | -65 .. 46 | .... | .... | 1.72 / 1.73 |
| fe_r775k70c13 | ss 1.62 | 39.6 | +37.4 | 5.675 | 2095 / 2621 / 3391 | 39.9 / 39.6 / 39.4 | 1.2 | -181 .. 43 | .... | .... | 1.24 / 1.24 |
| fe_r775k70c13 | ss 1.62 | 60 | +41.4 | 8.717 | 4048 / 5039 / 6569 | 60.3 / 60.0 / 59.9 | 0.6 | -365 .. 31 | .... | .... | 1.23 / 1.23 |
| fe_r775k70c13 | ss 1.62 | 80.8 | +50.2 | 11.325 | 6097 / 7685 / 10292 | 81.0 / 80.8 / 80.7 | 0.3 | -601 .. 21 | .... | .... | 1.23 / 1.22 |

ss 1.62 V flat lines (fc_flat.py): R6 70: 60.8 nH at 8.851 pF (trim +41.6 uA), 95.8 nH at 13.0 pF (+56.7 uA,
C2 +R end 13.75 pF); R6 50: 59.7 at 8.851, 94.0 at 13.0 (+51.1 uA, C2 +R 14.4 pF).  With a flat line at 13 pF
the maps reach 80.8 nH at C1 11.3-11.5 pF, as the Leq per pF of round 2 predicted.  The ff 1.8 V figures are
the C1 <= 16 pF runs' to 0.05 ohm (the ff points sit at C1 5-11 pF either way).

Both variants pass the step-1 gate on sch_par (ff floor -21.62 / -20.32 ohm at 39.6 nH; ss 1.62 V 80.8 nH reached,
SRF 1.19 / 1.22 GHz, every point stable, change 1.2 %); R6 70's floor margin is 0.32 ohm.  Next: the plain
schematic (R6 drawn by sch_add.py, no node capacitors) at tt / ss / ff 1.8 V for both.

### Round 4: the plain schematic at tt / ss / ff 1.8 V for the two gate-passing variants (09:03-09:08 UTC)

Maps `fe_queue.sh fe_r775k50c13:sch:tt/1.8 fe_r775k50c13:sch:ss/1.8 fe_r775k50c13:sch:ff/1.8` and `fe_queue.sh
fe_r775k70c13:sch:tt/1.8 fe_r775k70c13:sch:ss/1.8 fe_r775k70c13:sch:ff/1.8` on each copy's
gyrator_core.sch_fe.spice; logs build/study_d/<copy>/repo/build/fe_sch_<cond>.log.

| copy (RS2, R6) | cond | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, kick) |
|---|---|---|---|---|---|---|---|---|
| fe_r775k50c13 (775, 50) | schematic tt 1.8 | 39.60 / **65.64** (80.8 missed at the 13 pF C1 end) | **9.04** | -163 / -215 / (miss) -227 | 37.23 | 2.90 | 3.57 | no (fits yes; 80.8 nH-miss point R+R open kick grows) |
| fe_r775k50c13 | schematic ss 1.8 | 38.22 / 35.00 (only the low-C1 branch: C1 0.80-0.88 pF) | 111.4 | -10 / (miss) -13 / (miss) -13 | 49.64 | 2.65 | 3.45 | **no** (fits and kicks: xxx. at every point) |
| fe_r775k50c13 | schematic ff 1.8 | 39.60 / **78.76** (80.8 missed at 13 pF) | **9.40** | -56 / -81 / (miss) -99 | 42.27 | 3.21 | 3.71 | yes (yes, yes) |
| fe_r775k70c13 (775, 70) | schematic tt 1.8 | 39.60 / **66.53** (80.8 missed at 13 pF) | **8.23** | -155 / -205 / (miss) -219 | 37.69 | 3.01 | 3.57 | no (fits yes; 80.8 nH-miss point R+R open kick grows) |
| fe_r775k70c13 | schematic ss 1.8 | 35.07 / 35.07 (no target reached; C1 13 pF, trim +20.5 uA) | 14.95 | (miss) -434 | 26.33 | 2.68 | 3.48 | yes (yes, yes) |
| fe_r775k70c13 | schematic ff 1.8 | 39.60 / **79.05** (80.8 missed at 13 pF) | **8.60** | -53 / -77 / (miss) -95 | 42.53 | 3.32 | 3.71 | yes (yes, yes) |

| copy | cond | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz R0 / R+R |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fe_r775k50c13 | tt 1.8 | 39.6 | -20.3 | 8.753 | 1986 / 2545 / 3403 | 38.0 / 39.6 / 41.6 | 9.0 | -163 .. 38 | .... | .... | 2.90 / 2.90 |
| fe_r775k50c13 | tt 1.8 | 60 | -19.8 | 12.097 | 2742 / 3436 / 4480 | 58.7 / 60.0 / 61.6 | 4.9 | -215 .. 37 | .... | .... | 2.90 / 2.91 |
| fe_r775k50c13 | tt 1.8 | 80.8 (miss) | -19.5 | 13.000 | 2921 / 3640 / 4714 | 64.5 / 65.6 / 67.2 | 4.1 | -227 .. 37 | .... | ..x. | 2.90 / 2.91 |
| fe_r775k50c13 | ss 1.8 | 39.6 | -32.2 | 0.800 | 40 / 279 / 558 | 65.5 / 38.2 / 22.9 | 111.4 | -10 .. 50 | xxx. | xxx. | 2.67 / 2.69 |
| fe_r775k50c13 | ss 1.8 | 60 / 80.8 (miss) | -32.2 | 0.881 | 103 / 335 / 618 | 58.1 / 35.0 / 21.1 | 105.5 | -13 .. 50 | xxx. | xxx. | 2.65 / 2.67 |
| fe_r775k50c13 | ff 1.8 | 39.6 | -51.3 | 6.863 | 659 / 950 / 1398 | 38.1 / 39.6 / 41.8 | 9.4 | -56 .. 42 | .... | .... | 3.19 / 3.20 |
| fe_r775k50c13 | ff 1.8 | 60 | -49.2 | 10.023 | 995 / 1334 / 1835 | 58.1 / 60.0 / 62.5 | 7.4 | -81 .. 45 | .... | .... | 3.20 / 3.21 |
| fe_r775k50c13 | ff 1.8 | 80.8 (miss) | -45.8 | 13.000 | 1206 / 1555 / 2049 | 76.6 / 78.8 / 81.3 | 5.9 | -99 .. 50 | .... | .... | 3.21 / 3.22 |
| fe_r775k70c13 | tt 1.8 | 39.6 | -19.9 | 8.633 | 1932 / 2481 / 3322 | 38.2 / 39.6 / 41.4 | 8.2 | -155 .. 38 | .... | .... | 3.00 / 3.01 |
| fe_r775k70c13 | tt 1.8 | 60 | -19.1 | 11.959 | 2673 / 3353 / 4373 | 58.9 / 60.0 / 61.5 | 4.4 | -205 .. 38 | .... | .... | 3.01 / 3.01 |
| fe_r775k70c13 | tt 1.8 | 80.8 (miss) | -18.6 | 13.000 | 2873 / 3578 / 4631 | 65.5 / 66.5 / 67.9 | 3.6 | -219 .. 38 | .... | ..x. | 3.01 / 3.02 |
| fe_r775k70c13 | ss 1.8 | 39.6 / 60 / 80.8 (miss) | +20.5 | 13.000 | 4930 / 6170 / 8131 | 32.5 / 35.1 / 37.7 | 14.9 | -434 .. 26 | .... | .... | 2.68 / 2.68 |
| fe_r775k70c13 | ff 1.8 | 39.6 | -51.2 | 6.808 | 632 / 921 / 1362 | 38.3 / 39.6 / 41.7 | 8.6 | -53 .. 43 | .... | .... | 3.29 / 3.31 |
| fe_r775k70c13 | ff 1.8 | 60 | -49.1 | 9.965 | 964 / 1299 / 1790 | 58.2 / 60.0 / 62.4 | 6.9 | -77 .. 46 | .... | .... | 3.31 / 3.32 |
| fe_r775k70c13 | ff 1.8 | 80.8 (miss) | -45.3 | 13.000 | 1172 / 1515 / 2049 | 77.1 / 79.1 / 81.5 | 5.6 | -95 .. 51 | .... | .... | 3.32 / 3.33 |

Plain ss 1.8 V flat lines (fc_flat.py `build/fe_sch_ss_1p8.json`): R6 70: 4.3 / 6.4 / 10.6 / 19.0 / 33.9 nH at C1
2.79 / 4.10 / 6.03 / 8.85 / 13.0 pF (trims -5 .. -27 uA); R6 50: 4.5 / 5.9 / -0.7 / 17.9 / 32.2 nH.  The plain
schematic's Leq per pF at ss 1.8 V is ~2.6 nH/pF at 13 pF (sch_par ss 1.62 V: ~7.4), so 80.8 nH is out of reach
at any C1 up to 16 pF by extrapolation of these lines (~42 nH at 16 pF); the margin scan at R6 50 never reaches
-8 ohm (-112 .. -8.4 ohm over -32 .. +28 uA) and the maps keep the low-C1 branch (C1 0.8 pF), unstable.

**Result: both gate-passing variants fail the plain schematic** -- ss 1.8 V reaches no target (R6 70) or only
an unstable low-C1 point (R6 50); tt and ff 1.8 V miss 80.8 nH at the 13 pF C1 end (65.6-66.5 / 78.8-79.1 nH)
and their Leq change at 39.6 nH is 8.2-9.4 % (aim 8); tt 1.8 V has one growing kick (the 80.8 nH-miss point,
R+R, open).  Step 2 (the other sch_par conditions, the Monte Carlo) is therefore not due by the brief's rule.

### Round 5: the plain schematic with C1 <= 16 pF, and plain ss 1.8 V against R6 (09:10-09:14 UTC)

To separate the C1 range from the rest, the plain schematic of the C1 <= 16 pF copies: `fe_queue.sh
fe_r775k70:sch:ss/1.8 fe_r775k70:sch:tt/1.8 fe_r775k70:sch:ff/1.8` and `fe_queue.sh fe_r775k200:sch:ss/1.8
fe_r775k50:sch:ss/1.8 fe_r775k100:sch:ss/1.8`; logs build/study_d/<copy>/repo/build/fe_sch_<cond>.log.

| copy (RS2, R6; C1 <= 16 pF) | cond | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, kick) |
|---|---|---|---|---|---|---|---|---|
| fe_r775k70 (775, 70) | schematic tt 1.8 | 39.60 / 80.80 | **8.41** (39.6 nH point) | -156 / -205 / -245 | 37.69 | 3.01 | 3.57 | **yes (every point)** |
| fe_r775k70 | schematic ss 1.8 | 39.60 / **45.98** (60 / 80.8 missed at 16 pF) | 1.26 | -323 / (miss) -337 / (miss) -337 | 10.60 | 2.67 | 3.45 | **no** (fits into 50 ohm and kicks into 50 ohm at every point) |
| fe_r775k70 | schematic ff 1.8 | 39.60 / 80.80 | **8.52** | -53 / -77 / -97 | 42.52 | 3.32 | 3.71 | yes (yes, yes) |
| fe_r775k50 (775, 50) | schematic ss 1.8 | 38.11 / 35.34 (low-C1 branch, C1 0.84-0.90 pF) | 115.5 | -10 / (miss) -13 / (miss) -13 | 49.58 | 2.64 | 3.45 | **no** (xxx. at every point) |
| fe_r775k100 (775, 100) | schematic ss 1.8 | 39.60 / **50.42** | 9.09 | -442 / (miss) -483 / (miss) -483 | 17.87 | 2.82 | 3.47 | no (fits yes; 60 / 80.8-miss point R+R kick into 50 ohm grows) |
| fe_r775k200 (775, 200) | schematic ss 1.8 | 39.60 / **58.59** | 4.11 | -334 / (miss) -399 / (miss) -399 | 20.98 | 3.14 | 3.47 | yes (yes, yes) |

| copy | cond | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz R0 / R+R |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fe_r775k70 | tt 1.8 | 39.6 | -19.6 | 8.646 | 1931 / 2480 / 3320 | 38.1 / 39.6 / 41.5 | 8.4 | -156 .. 38 | .... | .... | 3.00 / 3.01 |
| fe_r775k70 | tt 1.8 | 60 | -19.1 | 11.961 | 2673 / 3352 / 4372 | 58.9 / 60.0 / 61.5 | 4.4 | -205 .. 38 | .... | .... | 3.01 / 3.01 |
| fe_r775k70 | tt 1.8 | 80.8 | -17.3 | 15.249 | 3242 / 3988 / 5075 | 80.1 / 80.8 / 81.8 | 2.1 | -245 .. 38 | .... | .... | 3.01 / 3.02 |
| fe_r775k70 | ss 1.8 | 39.6 | -28.8 | 14.467 | 7958 / 10079 / 13605 | 39.9 / 39.6 / 39.7 | 0.9 | -323 .. 14 | .x.x | .x.x | 2.67 / 2.67 |
| fe_r775k70 | ss 1.8 | 60 / 80.8 (miss) | -28.8 | 16.000 | 9053 / 11515 / 15663 | 46.5 / 46.0 / 45.9 | 1.3 | -337 .. 11 | .x.x | ...x | 2.67 / 2.67 |
| fe_r775k70 | ff 1.8 | 39.6 | -51.3 | 6.802 | 632 / 920 / 1362 | 38.3 / 39.6 / 41.7 | 8.5 | -53 .. 43 | .... | .... | 3.29 / 3.31 |
| fe_r775k70 | ff 1.8 | 60 | -49.0 | 9.968 | 964 / 1299 / 1790 | 58.2 / 60.0 / 62.4 | 6.9 | -77 .. 46 | .... | .... | 3.31 / 3.32 |
| fe_r775k70 | ff 1.8 | 80.8 | -44.7 | 13.291 | 1186 / 1529 / 2009 | 78.8 / 80.8 / 83.2 | 5.5 | -97 .. 51 | .... | .... | 3.32 / 3.33 |
| fe_r775k50 | ss 1.8 | 39.6 | -33.4 | 0.835 | 44 / 297 / 584 | 66.7 / 38.1 / 22.7 | 115.5 | -10 .. 50 | xxx. | xxx. | 2.66 / 2.68 |
| fe_r775k50 | ss 1.8 | 60 / 80.8 (miss) | -33.4 | 0.904 | 105 / 346 / 636 | 59.3 / 35.3 / 21.2 | 107.7 | -13 .. 50 | xxx. | xxx. | 2.64 / 2.66 |
| fe_r775k100 | ss 1.8 | 39.6 | +13.8 | 13.584 | 5437 / 6803 / 8970 | 37.9 / 39.6 / 41.5 | 9.1 | -442 .. 24 | .... | .... | 2.82 / 2.82 |
| fe_r775k100 | ss 1.8 | 60 / 80.8 (miss) | +2.0 | 16.000 | 7215 / 9040 / 11994 | 49.7 / 50.4 / 51.4 | 3.2 | -483 .. 18 | .... | ...x | 2.82 / 2.82 |
| fe_r775k200 | ss 1.8 | 39.6 | +12.4 | 12.338 | 4799 / 6006 / 7888 | 38.9 / 39.6 / 40.5 | 4.1 | -334 .. 27 | .... | .... | 3.14 / 3.14 |
| fe_r775k200 | ss 1.8 | 60 / 80.8 (miss) | +11.4 | 16.000 | 6583 / 8210 / 10760 | 58.7 / 58.6 / 58.7 | 0.3 | -399 .. 21 | .... | .... | 3.14 / 3.14 |

With C1 up to 16 pF the plain schematic at RS2 775 / R6 70 holds tt 1.8 V (80.8 nH at C1 15.25 pF, every point
stable) and ff 1.8 V (80.8 at 13.29 pF, stable) except for flatness (8.41 / 8.52 % at 39.6 nH, aim 8); the C1 <= 13
pF misses of round 4 were the C1 end.  Plain ss 1.8 V at RS2 775 is held by no R6 tried: the Leq at the C1 16 pF
end is 35 (R6 50, low-C1 branch), 46.0 (70), 50.4 (100), 58.6 nH (200), and it is unstable at R6 50-100;
R6 200 is stable but reaches only 58.6 nH, and on sch_par R6 200 spends the ff 1.8 V floor to -14.0 ohm.
So the plain schematic's ss 1.8 V reach and the sch_par ff 1.8 V floor still pull R6 in opposite directions
with RS2 775; no (RS2, R6) pair tried holds both.

### Round 6 (outside the brief's gate, for information): the other four sch_par conditions of fe_r775k50c13 (09:15-09:17 UTC)

fe_r775k50c13 (RS2 775, R6 50, C1 <= 13 pF, C2 <= 16 pF) fails the plain schematic (rounds 4-5), so step 2 is not
due; its remaining sch_par conditions were mapped anyway, since they are cheap (~1 min each) and say whether the
combination holds on sch_par alone: `fe_queue.sh fe_r775k50c13:par:tt/1.8 fe_r775k50c13:par:ss/1.8` and
`fe_queue.sh fe_r775k50c13:par:tt/1.62 fe_r775k50c13:par:ff/1.62`.

| sch_par, fe_r775k50c13 | tt 1.8 | tt 1.62 | ss 1.8 | ss 1.62 | ff 1.8 | ff 1.62 |
|---|---|---|---|---|---|---|
| Leq min / max, nH | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.80 |
| Leq change, % (<= 8) | 0.63 | 0.83 | 1.10 | 1.15 | 1.00 | 0.58 |
| floor 39.6 / 60 / 80.8, ohm (<= -20) | -54.69 / -97 / -134 | -83.00 / -152 / -215 | -112.96 / -189 / -258 | -193.20 / -391 / -650 | **-21.62** / -47 / -68 | -34.54 / -71 / -103 |
| Rloss high, ohm (>= +10) | 38.07 | 36.27 | 27.20 | 19.03 | 43.17 | 44.82 |
| SRF at 80.8 nH, GHz (>= 1.1) | 1.57 | 1.38 | 1.42 | **1.19** | 1.70 | 1.54 |
| Idd, mA (<= 4) | 3.61 | 3.36 | 3.49 | 3.21 | 3.78 | 3.52 |
| stable (fit / 2nd method, every point, open and 50 ohm) | yes / yes | yes / yes | yes / yes | yes / yes | yes / yes | yes / yes |
| trims 39.6 / 60 / 80.8, uA | +5.2 / +9.1 / +17.6 | +10.0 / +18.6 / +23.7 | +34.0 / +41.8 / +54.2 | +35.4 / +38.3 / +46.1 | -30.0 / -28.7 / -23.8 | -25.5 / -22.3 / -16.0 |
| C1 39.6 / 60 / 80.8, pF | 5.496 / 8.542 / 11.445 | 5.170 / 8.123 / 10.647 | 6.300 / 9.596 / 12.576 | 5.782 / 8.861 / 11.507 | 5.123 / 8.045 / 10.939 | 4.692 / 7.459 / 10.086 |

| fe_r775k50c13 | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz R0 / R+R |
|---|---|---|---|---|---|---|---|---|---|---|
| sch_par tt 1.8 | 39.6 | +5.2 | 5.496 | 808 / 1176 / 1738 | 39.8 / 39.6 / 39.6 | 0.6 | -55 .. 42 | .... | .... | 1.55 / 1.56 |
| sch_par tt 1.8 | 60 | +9.1 | 8.542 | 1561 / 2088 / 2896 | 60.2 / 60.0 / 60.1 | 0.3 | -97 .. 39 | .... | .... | 1.56 / 1.56 |
| sch_par tt 1.8 | 80.8 | +17.6 | 11.445 | 2164 / 2803 / 3770 | 80.9 / 80.8 / 80.9 | 0.1 | -134 .. 38 | .... | .... | 1.57 / 1.57 |
| sch_par tt 1.62 | 39.6 | +10.0 | 5.170 | 1101 / 1477 / 2029 | 39.7 / 39.6 / 39.6 | 0.2 | -83 .. 45 | .... | .... | 1.39 / 1.39 |
| sch_par tt 1.62 | 60 | +18.6 | 8.123 | 2076 / 2652 / 3515 | 59.8 / 60.0 / 60.3 | 0.8 | -152 .. 40 | .... | .... | 1.38 / 1.38 |
| sch_par tt 1.62 | 80.8 | +23.7 | 10.647 | 2931 / 3685 / 4818 | 80.9 / 80.8 / 80.7 | 0.2 | -215 .. 36 | .... | .... | 1.38 / 1.38 |
| sch_par ss 1.8 | 39.6 | +34.0 | 6.300 | 1728 / 2279 / 3125 | 39.9 / 39.6 / 39.5 | 1.1 | -113 .. 39 | .... | .... | 1.41 / 1.42 |
| sch_par ss 1.8 | 60 | +41.8 | 9.596 | 3057 / 3939 / 5332 | 60.2 / 60.0 / 59.9 | 0.5 | -189 .. 32 | .... | .... | 1.42 / 1.42 |
| sch_par ss 1.8 | 80.8 | +54.2 | 12.576 | 4195 / 5366 / 7245 | 81.0 / 80.8 / 80.7 | 0.4 | -258 .. 27 | .... | .... | 1.42 / 1.42 |
| sch_par ff 1.62 | 39.6 | -25.5 | 4.692 | 434 / 702 / 1100 | 39.8 / 39.6 / 39.6 | 0.6 | -35 .. 46 | .... | .... | 1.53 / 1.54 |
| sch_par ff 1.62 | 60 | -22.3 | 7.459 | 1011 / 1386 / 1941 | 60.1 / 60.0 / 60.1 | 0.2 | -71 .. 45 | .... | .... | 1.54 / 1.54 |
| sch_par ff 1.62 | 80.8 | -16.0 | 10.086 | 1474 / 1922 / 2573 | 80.8 / 80.8 / 80.9 | 0.1 | -103 .. 45 | .... | .... | 1.54 / 1.54 |

(ss 1.62 V and ff 1.8 V per point: round 3.)  **On sch_par, fe_r775k50c13 holds every re-centre map row at all six
conditions**, with the least margin on the ff 1.8 V floor (-21.62 ohm, 1.6 ohm) and the ss 1.62 V SRF (1.19 GHz);
ss 1.8 V uses C1 up to 12.58 pF of the 13 pF range.  Against z6d on sch_par (study E README, section 5) it trades
the ff 1.8 V floor (-23.5 -> -21.6) for the ss 1.62 V SRF (1.096 -> 1.19 GHz) and removes z6d's undecided ss 1.62 V
verdict.

### Round 7 (outside the brief's gate): the Monte Carlo of fe_r775k50c13 on sch_par (09:20 UTC)

`analysis/redesign/f/fe_mc.sh fe_r775k50c13 par 1` = sim/gyrator_core/mc.py --netlist
build/gyrator_core/gyrator_core.sch_par.spice --maps build/fe_par_tt_1p62.json --view sch_par --figures
build/fefig_mc_par.json --out build/fe_mc_par --workers 1 (in the copy, `taskset -c 6,7`); log
build/study_d/fe_r775k50c13/repo/build/fe_mc_par.log.  Seeds 1..40, tt_mm, 1.62 V, nominal code of the tt 1.62 V
maps' 60 nH point: band 2, trim +18.6 uA, C1 8.123 pF, C2 2653 fF.

| fe_r775k50c13, sch_par | pass of 40 | failures | spread at the nominal code (std) |
|---|---|---|---|
| mc.py tt_mm 1.62 V | **38** (row: >= 38) | seed 15 not solved (C1 0.222 pF, Leq 22.3 nH, Rloss -9.5 ohm); seed 24 not solved (stayed at the nominal code: 9.40 nH, -49.5 ohm) | Rloss 21.87 ohm, Leq 31.06 nH |

Every solved seed is stable by both methods (fit and vdrive fit, open and 50 ohm; no seed where they part).  The
two failures are solves that did not converge, not instabilities.  (z6d on sch_par: 39 of 40, its seed 15 not
solved the same way, 25.3 nH / -12.6 ohm; its seed 24 was solved at C1 16.6 pF.)  The plain schematic's MC was
not run: its tt 1.62 V map was not made (the plain schematic fails ss 1.8 V at every R6 tried, rounds 4-5).

### Round 8 (exploration): the plain schematic with study E's node capacitors (K9 set) + R6 (09:17-09:21 UTC)

Whether the plain schematic's ss 1.8 V shortfall is the missing node capacitance (study E's SCHEMATIC note,
sections 4 and 6: the MiM bottom plates and the wiring C give the reach): copy `fe_setup.sh fe_r775k70K fe_b775 70
"c:xcc6_n2:vss:57f&c:v1:vss:20f&c:v3:vss:57f&c:v2:vss:66f&c:e:vss:90f&c:g9:vss:54f"` (RS2 775, C1 / C2 <= 16 pF,
R6 70 and K9's capacitors: 57 fF on CC6's bottom plate, 20 fF v1, 57 fF v3, 66 fF v2, 90 fF e, 54 fF g9); maps
`fe_queue.sh fe_r775k70K:sch:ss/1.8 fe_r775k70K:sch:ff/1.8` and `fe_queue.sh fe_r775k70K:sch:tt/1.8`.

| fe_r775k70K (plain + K9 C, R6 70) | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, kick) |
|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 39.60 / 80.80 | 4.03 | -116 / -165 / -205 | 35.53 | 2.75 | 3.57 | yes (every point) |
| schematic ss 1.8 | 39.59 / 59.8 (80.8 missed; the 60 nH point at the C2 16 pF end) | 0.97 | -314 / -372 / (miss) -294 | **9.33** | 2.44 | 3.45 | **no** (39.6 nH R0 50-ohm kick; 80.8-miss point fits and kicks) |
| schematic ff 1.8 | 39.60 / 80.80 | 3.80 | **-35** / -59 / -78 | 41.58 | 3.03 | 3.71 | yes (every point) |

| fe_r775k70K | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz R0 / R+R |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.8 | 39.6 | -18.7 | 7.245 | 1555 / 2052 / 2827 | 39.0 / 39.6 / 40.6 | 4.0 | -116 .. 38 | .... | .... | 2.73 / 2.74 |
| tt 1.8 | 60 | -19.5 | 10.315 | 2353 / 3017 / 4043 | 59.7 / 60.0 / 60.8 | 1.9 | -165 .. 36 | .... | .... | 2.75 / 2.75 |
| tt 1.8 | 80.8 | -18.0 | 13.292 | 3009 / 3786 / 4960 | 80.7 / 80.8 / 81.3 | 0.7 | -205 .. 36 | .... | .... | 2.75 / 2.76 |
| ss 1.8 | 39.6 | -13.9 | 11.578 | 5829 / 7444 / 10144 | 39.8 / 39.6 / 39.9 | 0.7 | -314 .. 20 | ...x | .... | 2.44 / 2.44 |
| ss 1.8 | 60 | -13.9 | 15.728 | 9005 / 11687 / 16000 | 60.3 / 59.8 / 59.7 | 1.0 | -372 .. 9 | .... | .... | 2.44 / 2.44 |
| ss 1.8 | 80.8 (miss) | -13.9 | 10.614 | 5178 / 6589 / 8919 | 35.5 / 35.3 / 35.6 | 0.9 | -294 .. 23 | .xx. | ...x | 2.44 / 2.44 |
| ff 1.8 | 39.6 | -50.9 | 5.745 | 419 / 683 / 1093 | 39.5 / 39.6 / 40.6 | 2.9 | -35 .. 42 | .... | .... | 2.99 / 3.00 |
| ff 1.8 | 60 | -48.9 | 8.682 | 776 / 1101 / 1590 | 59.2 / 60.0 / 61.5 | 3.8 | -59 .. 44 | .... | .... | 3.02 / 3.02 |
| ff 1.8 | 80.8 | -45.8 | 11.588 | 1032 / 1380 / 1883 | 79.7 / 80.8 / 82.4 | 3.3 | -78 .. 47 | .... | .... | 3.03 / 3.03 |

With the node capacitors the plain schematic at R6 70 holds tt and ff 1.8 V (every point stable, change 4.0 / 3.8 %,
80.8 nH at C1 13.3 / 11.6 pF) but ss 1.8 V still reaches only 60 nH (at the C2 16 pF end, Rloss high +9.3 < +10) and
is not stable at two points.  Plain ss 1.8 V with the node capacitors and more R6 is run next (R6 150 / 250).

Plain ss 1.8 V with the K9 capacitors and more R6 (copies `fe_setup.sh fe_r775k150K fe_b775 150 "<K9 set>"` and
`fe_setup.sh fe_r775k250K fe_b775 250 "<K9 set>"`, the same capacitor string as above; maps `fe_queue.sh
fe_r775k250K:sch:ss/1.8` and `fe_queue.sh fe_r775k150K:sch:ss/1.8`, 09:22-09:24 UTC):

| plain + K9 C, RS2 775 | ss 1.8 Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable | C1 at 39.6 / 60 / 80.8 pF | trims uA |
|---|---|---|---|---|---|---|---|---|---|
| R6 70 (fe_r775k70K) | 39.59 / 59.8 (80.8 missed) | 0.97 | -314 / -372 / (miss) -294 | 9.33 | 2.44 | 3.45 | no | 11.58 / 15.73 / (10.61) | -13.9 (all) |
| R6 150 (fe_r775k150K) | 39.60 / 70.98 (80.8 missed at 16 pF) | **13.05** | -252 / -380 / (miss) -412 | 17.30 | 2.79 | 3.51 | yes | 10.87 / 14.19 / (16.0) | +50.4 / +23.7 / +19.3 |
| R6 250 (fe_r775k250K) | 39.60 / **80.19** (80.8 missed at 16 pF) | 0.49 | -203 / -280 / (miss) -342 | 24.30 | 2.97 | 3.51 | yes | 9.38 / 12.93 / (16.0) | +19.8 / +33.3 / +48.8 |

So even with the node capacitors, the plain schematic's ss 1.8 V wants R6 >= ~250 ohm at RS2 775 (80.2 nH at the
16 pF end at 250; study E at RS2 650 with the same capacitors: K9, R6 250, 80.8 nH at 12.93 pF), while the sch_par
ff 1.8 V floor at RS2 775 allows R6 <= ~75 ohm.  Raising RS2 makes the plain ss reach worse (RS2 650 -> 775 at R6
250: C1 at 80.8 nH from 12.93 pF to beyond 16 pF), so the two levers do not close this gap on the plain schematic.
A last check of the high-RS2 branch (RS2 1100 with R6 250, whose floor might hold at ff) is run next.

### Round 9: the high-RS2 branch, RS2 1100 with R6 250 (09:25-09:28 UTC)

Copies `fe_setup.sh fe_b1100 1100` (base) and `fe_setup.sh fe_r1100k250K fe_b1100 250 "<K9 set>"` (R6 250 on both
views; the K9 capacitors on the plain netlist only); maps `fe_queue.sh fe_r1100k250K:par:ff/1.8
fe_r1100k250K:sch:ss/1.8` and `fe_queue.sh fe_r1100k250K:par:ss/1.62`.

| fe_r1100k250K | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable |
|---|---|---|---|---|---|---|---|
| sch_par ff 1.8 | 39.60 / 80.80 | 2.88 | **-16.80** / -37 / -52 | 39.26 | 1.79 | 3.79 | no (60 nH R+R open vdrive fit) |
| sch_par ss 1.62 | **28.09** (no target reached; C1 7.04 pF, trim +48.2 uA) | 26.5 | (miss) -187 | 20.16 | 1.36 | 3.21 | yes |
| schematic + K9 C, ss 1.8 | **12.27** (no target reached; C1 10.6 pF, trim +69.4 uA) | 6.3 | (miss) -196 | 16.37 | 2.95 | 3.53 | yes |

RS2 1100 does not buy back what R6 250 spends (floor -16.8 ohm) and closes the ss reach on both views.

## Files and runs

Scripts (this folder): fe_setup.sh (base copy via the RS2 study's fc_setup.sh with C1 / C2 <= 16 pF, or a variant
copy with R6 on both views and optional extra plain-schematic edits), fe_maps.sh (maps at one condition and view),
fe_queue.sh (job streams), fe_sum.py (the per-variant tables from the fe_ maps logs; the RS2 study's fc_sum.py on
the fe_ file names), fe_mc.sh (mc.py on one view of a copy).  The RS2 study's fc_setup.sh, fc_sch.py and fc_flat.py
were used unmodified.

Copies (build/study_d/<copy>/repo; outputs in its build/: fe_<par|sch>_<cond>.{log,json}, fefig_*.json, run
folders fe_sp/; the pre-R6 sch_par kept as gyrator_core.sch_par.spice.pre_fe): bases fe_b775, fe_b840, fe_b900,
fe_b1100 (C1 / C2 <= 16 pF) and fe_b775c13 (C1 <= 13 pF); variants fe_r775k100, fe_r900k150, fe_r775k200,
fe_r900k250, fe_r775k50, fe_r775k70, fe_r840k100, fe_r775k50c13, fe_r775k70c13, fe_r775k70K, fe_r775k150K,
fe_r775k250K, fe_r1100k250K.  Monte Carlo: build/study_d/fe_r775k50c13/repo/build/fe_mc_par.log and fe_mc_par/.
Setup and queue logs: build/study_d/fe_logs/.  Every simulation pinned to cores 6,7 with `taskset -c 6,7`, one
ngspice thread per run, two streams at most (the Monte Carlo with one worker beside one maps stream).  27 C.
