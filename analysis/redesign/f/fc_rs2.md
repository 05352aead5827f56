# fc: RS2 raised together with wider C1 / C2 ranges, on the plain schematic and on sch_par (issue 12)

Status: finished 2026-12-18 08:38 UTC; every run listed below is complete, none is left going.

**Question.**  Does a larger RS2 (the series resistor of the C2 branch to v3), with the C1 / C2 code ranges
widened to keep the Leq reach, damp the ~8 MHz floating-capacitor mode on the plain schematic while keeping
the ff 1.8 V floor (<= -20 ohm) and the ss 1.62 V rows on sch_par?

## Verdict: no

No RS2 value tried (650, 700, 740, 775, 900, 1300 ohm; C1 up to 16 or 24 pF, C2 up to 12, 16 or 24 pF; margin target
-8 ohm) holds tt, ss and ff 1.8 V on the plain schematic, and from 775 ohm up the ss 1.62 V reach on sch_par is lost
as well.  So no variant qualified for step 2: the remaining sch_par conditions and the Monte Carlo were **not run**.

| RS2 ohm (copy, C1 / C2 max pF) | plain tt 1.8 | plain ss 1.8 | plain ff 1.8 | sch_par ff 1.8 floor at 39.6 nH | sch_par ss 1.62 |
|---|---|---|---|---|---|
| 650 (fc_r650w, 16 / 12) | every point unstable (fit and kick) | every point unstable; 75.0 nH max | stable; change **14.6 %** | -23 ohm | 80.8 reached, 1.1 %, SRF **1.08**, stable |
| 700 (fc_r700c24, 24 / 24) | 60 nH point unstable; change 14.4 % | 39.6 nH point unstable, kicks at 60 / 80.8 | stable; change 13.3 % | -23 | 80.8, 0.9 %, SRF 1.08, stable |
| 740 (fc_r740c24, 24 / 24) | **every point stable**; change **12.8 %** (39.6 nH) | 39.6 nH point unstable, kicks at 60 / 80.8 | stable; change 12.3 % | -24 | 80.8, 0.9 %, SRF 1.07, two R+R open kicks grow |
| 775 (fc_r775, 16 / 12) | one kick; change 11.2 % | failed (relaxation state, 1.41 mA) | stable; change 11.4 % | -25 | **69.8 nH max** (C2 end), SRF 1.08 |
| 775 (fc_r775c24, 24 / 24) | one kick; change 11.2 % | every point unstable; 80.8 missed | -- | -25 | 62.8 nH (solver artefact of the 24 pF grid end) |
| 900 (fc_r900, 16 / 12) | 66.0 nH max (C1 end); kicks | failed (relaxation state, 1.58 mA) | stable; change 7.9 % | **-29** | **31.6 nH max** |
| 900 (fc_r900c24, 24 / 16) | 80.8 at C1 19.0 pF; change 5.4 %; 3 kicks (fits stable) | no reach (flat lines' Leq -4..+2 nH) | stable; change 7.8 % | -29 | **42.5 nH max** |
| 1300 (fc_r1300, 16 / 12) | 7.6 nH max | -3 nH | 67.2 nH max | **-42** | no point |

What RS2 does, measured:
1. **On sch_par it helps the ff 1.8 V floor** (-23 / -24 / -25 / -29 / -42 ohm at 650-700 / 740 / 775 / 900 / 1300),
   unlike study E's CC6-side resistor, which spent it.
2. **It costs Leq per pF of C1 where C2 is large** (ss; tt on the plain schematic): the plain ss 1.8 V flat lines
   give 44.8 nH at 10.6 pF (650), 30.4 at 9.5 (700), 23.5 at 9.5 (740), 17.5 at 9.5 (775), ~0 (900); sch_par
   ss 1.62 V reaches 80.8 nH up to 740 ohm, not at 775 with C2 <= 12 pF, and tops out at 42.5 nH at 900.
3. **At a fixed code it barely moves the floating-capacitor mode** (zeta changes by 0.03-0.08 from 650 to 1300
   ohm; fixed-code fits, section "Fixed-code check").  The mode's damping is set by the trim (into 50 ohm:
   damped above about -33 uA at tt 1.8 V, C1 9.6 pF); RS2 helps in the maps only by moving the plain
   schematic's flat trims up (-48..-57 uA at 650 to -25..-36 uA at 900), into the range where the maps' margin
   rule raises them out of the undamped region.  Raised trims cost flatness: the Leq change at the 39.6 nH
   point at tt and ff 1.8 V is 11-15 % for RS2 700-775 (aim 8 %).
4. How the maps land on unstable codes on the plain schematic: at tt 1.8 V the margin scan passes the flat trim
   itself, which lies below the undamped region (RS2 650, 60 nH point: min Re(Zin + 50) -0.7 ohm at -54.6 uA,
   where the fit into 50 ohm has zeta +0.45 and the open port is unstable, so the Re Zin margin says nothing
   there; z6d's own schematic maps: -1.1 / +1.2 / -7.2 ohm at its flat trims, all kept, all unstable).  At ss
   1.8 V the scan never reaches -8 ohm within the trim range (RS2 650: -24.6 .. -9.4 ohm; RS2 740, 39.6 nH point:
   -25.6 .. -8.1 ohm) and the rule keeps the flat trim, unstable.  A margin rule that also requires a stable
   open-port fit (or starts its scan above the undamped region) is the lever this points to; not run here.

Other rows: the ss 1.62 V SRF on sch_par is 1.07-1.09 GHz at every RS2 (aim 1.1; row limit 1.0
in study E's README, section 5) -- including RS2 650 on today's tree (1.08 GHz: today's parasitics model puts ~10 fF
more on g3 than z6d's hand-edited view, which read 1.096).  Idd: 3.57 / 3.45 / 3.71 mA (plain tt / ss / ff 1.8 V),
3.19 / 3.78-3.81 mA (sch_par ss 1.62 / ff 1.8 V), within 4 mA everywhere.

## Method

Variants of z6d (study E README, section 5) made by study D's variant tool on today's tree, with
z6d's arguments except RS2, codes.c1_max and codes.c2_max:

    analysis/redesign/f/fc_setup.sh NAME OHM C1MAX C2MAX        (margin target -8 ohm, the default)
    = PYTHONPATH=. taskset -c 6,7 .venv/bin/python analysis/redesign/d/variant.py NAME \
        --set M6.nf=24 --set codes.c1_max=C1MAX --set codes.bands=[2] --tau 1.2e-9 --set M3.model=pfet_01v8 \
        --set M3.l=0.18 --set M3.w=72 --set M3.nf=18 --set CC3.value=1e-12 --set RS2.ohm=OHM \
        --set codes.c2_max=C2MAX --bias vg3.value=0.14
      then, in the copy build/study_d/NAME/repo:
      - sch_par (build/gyrator_core/gyrator_core.sch_par.spice): the one hand edit
        "rins:XCC3_1:in__cc3_top:500" (study E's srf_attr.py apply); no `ccs` edit, since
        pgflow/parasitics.py now re-makes the resized MiM's plate terms itself (for CC3 1 pF this leaves
        ~10 fF more on g3 than z6d's hand-edited view: CP113 g3-vss 24.6 -> 35.0 fF, CP103 g3-in
        43.1 -> 44.9 fF, CP158 in-vss 24.1 -> 19.8 fF; the other lines differ from z6d's view only in
        RS2's length);
      - sim/gyrator_core/mapsolve.py: MARGIN_MIN_RE_OHM = -8;
      - plain schematic build/gyrator_core/gyrator_core.sch_fc.spice = fc_sch.py on the copy's
        gyrator_core.sch.spice: XC2 -> XC2 + RC2T (the tau / C2 branch, `* C2TAU 1.2e-09` marker read by
        the tau-patched dut.py) and RINS 500 ohm between `in` and CC3's top plate (net cc3t).
        fc_sch.py applied to z6d's own gyrator_core.sch.spice reproduces z6d's gyrator_core.sch_z6d.spice
        byte for byte.

Maps: `analysis/redesign/f/fc_maps.sh NAME sch|par COND` = sim/gyrator_core/maps.py --only COND --workers 1
on the copy's sch_fc.spice (--view schematic) or sch_par.spice (--view pex_c), pinned to cores 6,7, two
streams at most (fc_queue.sh); outputs build/study_d/NAME/repo/build/fc_<sch|par>_<cond>.{log,json},
fcfig_<sch|par>_<cond>.json, run folders build/fc_sp/<sch|par>_<cond>/.  Tables: fc_sum.py NAME.  27 C,
continuous codes, band 2 only.

Stability strings per target point: R0 (Rloss 0 code) and R+R (+R end): fit open, fit 50 ohm, kick open,
kick 50 ohm; "." ok, "x" RHP pole / kick grows, "?" no verdict.  "floor" = Rloss at the smallest C2 at
that target (the maps' Rloss range low end); "high" = the largest Rloss at the largest C2 (summary row).

## Results

(filled in per run below)

### Round 1: RS2 900 and 1300 ohm, C1 <= 16 pF, C2 <= 12 pF (08:00-08:06 UTC)

Copies build/study_d/fc_r900/repo and build/study_d/fc_r1300/repo (`fc_setup.sh fc_r900 900 16e-12 12e-12`,
`fc_setup.sh fc_r1300 1300 16e-12 12e-12`); maps by `fc_queue.sh` (two streams):
`fc_r900:sch:tt/1.8 fc_r900:sch:ss/1.8 fc_r900:sch:ff/1.8 fc_r900:par:ff/1.8 fc_r900:par:ss/1.62` and the same for
fc_r1300.  Logs: build/study_d/<copy>/repo/build/fc_<sch|par>_<cond>.log.

| fc_r900 (RS2 900) | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, kick) |
|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 39.60 / 66.00 (80.8 missed, C1 at its 16 pF end) | 5.25 | -215 / -275 / (miss) -289 | 23.25 | 2.60 | 3.57 | no (fit yes, kick no) |
| schematic ss 1.8 | failed: "kick: an operating point drew 1.58 mA against the seed's 3.45 mA" | | | | | | |
| schematic ff 1.8 | 39.60 / 80.80 | 7.87 | -67 / -95 / -117 | 38.57 | 2.89 | 3.71 | yes (yes, yes) |
| sch_par ss 1.62 | 39.60 / 31.60 (60 and 80.8 missed) | 1.41 | -452 / (miss) -287 / (miss) -287 | 14.24 | 1.11 | 3.20 | no (fit yes, kick no) |
| sch_par ff 1.8 | 39.60 / 80.80 | 0.57 | **-29** / -58 / -83 | 37.78 | 1.60 | 3.78 | yes (yes, yes) |

| fc_r900 | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 39.6 | -22.7 | 10.757 | 2803 / 3611 / 4922 | 38.7 / 39.6 / 40.8 | 5.3 | -215 .. 28 | .... | ..x. | 2.60 / 2.60 |
| schematic tt 1.8 | 60 | -23.4 | 14.822 | 3901 / 4959 / 6653 | 59.8 / 60.0 / 60.5 | 1.2 | -275 .. 24 | ..x. | ...x | 2.60 / 2.60 |
| schematic tt 1.8 | 80.8 (miss) | -23.1 | 16.000 | 4175 / 5282 / 7042 | 66.0 / 66.0 / 66.3 | 0.5 | -289 .. 23 | ..x. | ...x | 2.60 / 2.60 |
| schematic ff 1.8 | 39.6 | -51.8 | 7.376 | 796 / 1123 / 1635 | 38.3 / 39.6 / 41.4 | 7.9 | -67 .. 39 | .... | .... | 2.88 / 2.89 |
| schematic ff 1.8 | 60 | -49.9 | 10.785 | 1177 / 1564 / 2148 | 58.5 / 60.0 / 61.9 | 5.6 | -95 .. 40 | .... | .... | 2.89 / 2.89 |
| schematic ff 1.8 | 80.8 | -46.0 | 14.395 | 1433 / 1833 / 2408 | 79.2 / 80.8 / 82.6 | 4.2 | -117 .. 44 | .... | .... | 2.89 / 2.90 |
| sch_par ss 1.62 | 39.6 | +40.3 | 9.017 | 5326 / 6967 / 9913 | 39.9 / 39.6 / 39.4 | 1.2 | -452 .. 14 | .... | .... | 1.10 / 1.10 |
| sch_par ss 1.62 | 60 (miss) | +40.3 | 7.041 | 3350 / 4281 / 5793 | 31.9 / 31.6 / 31.4 | 1.4 | -287 .. 26 | .... | ..x. | 1.11 / 1.11 |
| sch_par ss 1.62 | 80.8 (miss) | +40.3 | 7.041 | (same point) | | | | | | |
| sch_par ff 1.8 | 39.6 | -27.2 | 5.531 | 366 / 655 / 1110 | 39.8 / 39.6 / 39.6 | 0.6 | -29 .. 39 | .... | .... | 1.59 / 1.60 |
| sch_par ff 1.8 | 60 | -22.5 | 8.805 | 886 / 1286 / 1911 | 60.0 / 60.0 / 60.1 | 0.1 | -58 .. 38 | .... | .... | 1.60 / 1.60 |
| sch_par ff 1.8 | 80.8 | -15.6 | 11.973 | 1279 / 1740 / 2443 | 80.8 / 80.8 / 80.8 | 0.0 | -83 .. 38 | .... | .... | 1.60 / 1.61 |

| fc_r1300 (RS2 1300) | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, kick) |
|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 7.61 / 7.61 (no target reached; nearest at C1 10.6 pF, trim -2.9 uA) | 0.86 | (miss) -195 | 15.31 | 2.59 | 3.57 | yes (yes, yes) |
| schematic ss 1.8 | -3.05 / -3.05 (no target reached; nearest at C1 0.90 pF, trim +19.6 uA) | -98.3 | (miss) -18 | 42.63 | 2.49 | 3.47 | yes (yes, yes) |
| schematic ff 1.8 | 39.60 / 67.16 (80.8 missed at C1 16 pF) | 0.24 | -84 / -113 / (miss) -120 | 30.92 | 2.89 | 3.71 | yes (yes, yes) |
| sch_par ss 1.62 | no point at any target (no flat line on the map grid) | | | | | | |
| sch_par ff 1.8 | 39.60 / 80.80 | 1.49 | **-42** / -71 / -90 | 27.27 | 1.62 | 3.81 | no (fit yes, kick no: 39.6 nH R+R open kick) |

fc_r1300 per point: schematic ff 1.8 39.6 / 60 / 80.8(miss) at trim -45.2 / -35.6 / -32.2 uA, C1 9.583 / 14.334 /
16.000 pF, every fit and kick ok; sch_par ff 1.8 at trim -9.4 / +9.3 / +26.3 uA, C1 7.310 / 11.777 / 15.746 pF,
every point ok but the 39.6 nH R+R open kick.

Reading of round 1 (from the maps' flat lines, fc_flat.py on the maps json):
- **RS2 costs Leq per pF of C1, most where C2 is largest (ss, and tt on the plain schematic).**  Plain
  schematic tt 1.8 V, flat lines: z6d (RS2 650, maps_sch_tt_1p8.json) 77.2 nH at C1 12 pF (trim -56.9 uA);
  fc_r900 66.2 nH at 16 pF (trim -25.2 uA), 40.7 nH at 10.6 pF.  sch_par ss 1.62 V: z6d 70.5 nH at 8.25 pF
  (trim +17.9 uA); fc_r900 31.5 nH at 7.04 pF and no flat line at 10.6 / 16 pF (trim ~+40 uA on every line);
  fc_r1300 no flat line at all.  At 1300 ohm the plain schematic's flat-line Leq at Rloss 0 is 7.6 nH (tt) and
  negative (ss): RS2 1300 is closed.
- **RS2 raises the flat trim on the plain schematic** (tt 1.8 V: -57 -> -25 uA at the 80.8 nH line) and the
  maps' 50-ohm margin scan there reaches the -8 ohm target (trims -22.7 / -23.4 / -23.1 uA); every fit at
  tt 1.8 V is stable (z6d's schematic: RHP at every point), but 5 of the 12 kicks still grow (growth 0.73 / 0.76 open / 50 ohm at
  the 60 nH point; the fits' pole there is stable).  ss 1.8 V on the plain schematic still lands in the
  relaxation state (the map's points at C1 0.67-1.36 pF, trim ~-30 uA).
- **On sch_par RS2 helps the ff 1.8 V floor**: -29 ohm (900) and -42 ohm (1300) at 39.6 nH against z6d's
  -23.5, i.e. the opposite of the CC6-side resistor of study E (which spent it).

### Round 2: RS2 775 ohm (C1 <= 16 pF, C2 <= 12 pF) and RS2 900 ohm with C1 <= 24 pF, C2 <= 16 pF (08:07-08:14 UTC)

fc_r900 hit the C1 end at tt 1.8 V on the plain schematic (66 nH at 16 pF), so RS2 900 was re-run with wider
ranges (copy build/study_d/fc_r900c24/repo, `fc_setup.sh fc_r900c24 900 24e-12 16e-12`); RS2 775 ohm (a value
between z6d's 650 and 900; `fc_setup.sh fc_r775 775 16e-12 12e-12`, copy build/study_d/fc_r775/repo).  Maps
`fc_queue.sh fc_r775:sch:tt/1.8 fc_r775:par:ss/1.62 fc_r775:par:ff/1.8 fc_r775:sch:ss/1.8 fc_r775:sch:ff/1.8 ...`
and `fc_queue.sh fc_r900c24:sch:tt/1.8 fc_r900c24:par:ss/1.62 fc_r900c24:sch:ss/1.8 fc_r900c24:par:ff/1.8
fc_r900c24:sch:ff/1.8 ...`.

| fc_r775 (RS2 775) | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, kick) |
|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 39.60 / 80.80 | **11.18** (39.6 nH point) | -185 / -243 / -291 | 31.43 | 2.60 | 3.57 | no (fit yes, kick no: 60 nH R+R open kick) |
| schematic ss 1.8 | failed: "kick: an operating point drew 1.41 mA against the seed's 3.45 mA" (points at C1 1.08 / 1.36 pF, trim -43.4 uA) | | | | | | |
| schematic ff 1.8 | 39.60 / 80.80 | **11.36** | -64 / -90 / -112 | 40.15 | 2.89 | 3.71 | yes (yes, yes) |
| sch_par ss 1.62 | 39.60 / **69.79** (80.8 missed) | 0.87 | -230 / -468 / (miss) -596 | 13.47 | **1.08** | 3.19 | yes (yes, yes) |
| sch_par ff 1.8 | 39.60 / 80.80 | 1.07 | **-25** / -52 / -75 | 40.74 | 1.60 | 3.78 | yes (yes, yes) |

| fc_r775 | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 39.6 | -21.2 | 9.073 | 2126 / 2712 / 3616 | 37.6 / 39.6 / 42.0 | 11.2 | -185 .. 34 | .... | .... | 2.60 / 2.60 |
| schematic tt 1.8 | 60 | -21.1 | 12.471 | 2917 / 3648 / 4757 | 58.3 / 60.0 / 62.0 | 6.2 | -243 .. 32 | .... | ..x. | 2.60 / 2.60 |
| schematic tt 1.8 | 80.8 | -19.0 | 15.905 | 3535 / 4343 / 5537 | 79.5 / 80.8 / 82.4 | 3.6 | -291 .. 31 | .... | .... | 2.60 / 2.60 |
| schematic ff 1.8 | 39.6 | -51.7 | 7.000 | 727 / 1027 / 1490 | 37.7 / 39.6 / 42.2 | 11.4 | -64 .. 40 | .... | .... | 2.88 / 2.89 |
| schematic ff 1.8 | 60 | -49.8 | 10.166 | 1074 / 1427 / 1951 | 57.7 / 60.0 / 62.8 | 8.6 | -90 .. 42 | .... | .... | 2.89 / 2.90 |
| schematic ff 1.8 | 80.8 | -46.7 | 13.478 | 1319 / 1686 / 2205 | 78.3 / 80.8 / 83.7 | 6.6 | -112 .. 46 | .... | .... | 2.89 / 2.90 |
| sch_par ss 1.62 | 39.6 | +29.9 | 6.084 | 2507 / 3118 / 4020 | 39.9 / 39.6 / 39.5 | 0.9 | -230 .. 36 | .... | .... | 1.12 / 1.12 |
| sch_par ss 1.62 | 60 | +30.1 | 9.271 | 4905 / 6136 / 8101 | 60.2 / 60.0 / 60.0 | 0.3 | -468 .. 21 | .... | .... | 1.09 / 1.09 |
| sch_par ss 1.62 | 80.8 (miss) | +30.9 | 10.614 | 6203 / 7845 / 10576 | 70.0 / 69.8 / 69.8 | 0.3 | -596 .. 13 | .... | .... | 1.08 / 1.08 |
| sch_par ff 1.8 | 39.6 | -30.9 | 5.151 | 305 / 572 / 984 | 40.0 / 39.6 / 39.7 | 1.1 | -25 .. 41 | .... | .... | 1.59 / 1.60 |
| sch_par ff 1.8 | 60 | -30.3 | 8.091 | 778 / 1138 / 1684 | 60.2 / 60.0 / 60.2 | 0.4 | -52 .. 41 | .... | .... | 1.60 / 1.60 |
| sch_par ff 1.8 | 80.8 | -27.2 | 10.953 | 1150 / 1563 / 2174 | 81.0 / 80.8 / 80.9 | 0.2 | -75 .. 42 | .... | .... | 1.60 / 1.60 |

fc_r775 sch_par ss 1.62 V: the flat lines (fc_flat.py) end at C1 10.6 pF (69.7 nH, C2 +R end 10.8 pF); the
next grid C1 (16 pF) has no flat line, its +R crossing lying beyond the 12 pF C2 end -- a range end, re-run
with C2 <= 24 pF in round 3.

| fc_r900c24 (RS2 900, C1 <= 24 pF, C2 <= 16 pF) | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, kick) |
|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 39.60 / 80.80 | 5.38 | -215 / -275 / -327 | 28.62 | 2.60 | 3.57 | no (fit yes, kick no) |
| schematic ss 1.8 | 24.06 / 24.06 (no target reached: nearest at C1 0.95 pF; flat lines at 3.8 / 6.0 / 9.5 pF give Leq -0.8 / -3.6 / -1.1 nH) | 98.1 | (miss) -23 | 47.81 | 2.49 | 3.45 | no (fit no, kick no) |
| schematic ff 1.8 | 39.60 / 80.80 | 7.77 | -67 / -95 / -117 | 40.08 | 2.89 | 3.71 | yes (yes, yes) |
| sch_par ss 1.62 | 39.60 / **42.54** (60 / 80.8 nH points land at 42.2 / 42.5 nH) | 2.36 | -451 / -515 / -524 | 14.05 | 1.09 | 3.20 | yes (yes, yes) |
| sch_par ff 1.8 | 39.60 / 80.80 | 0.59 | -29 / -58 / -83 | 39.63 | 1.60 | 3.78 | yes (yes, yes) |

| fc_r900c24 | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 39.6 | -22.3 | 10.765 | 2799 / 3606 / 4914 | 38.7 / 39.6 / 40.8 | 5.4 | -215 .. 32 | .... | ..x. | 2.60 / 2.60 |
| schematic tt 1.8 | 60 | -23.4 | 14.822 | 3901 / 4959 / 6652 | 59.8 / 60.0 / 60.5 | 1.2 | -275 .. 29 | ..x. | ...x | 2.60 / 2.60 |
| schematic tt 1.8 | 80.8 | -15.4 | 18.967 | 4559 / 5696 / 7458 | 80.8 / 80.8 / 81.0 | 0.2 | -327 .. 29 | .... | .... | 2.60 / 2.60 |
| schematic ss 1.8 | (nearest) | -25.2 | 0.951 | 251 / 450 / 726 | 37.8 / 24.1 / 14.2 | 98.1 | -23 .. 48 | xxx. | xxx. | 2.49 / 2.51 |
| schematic ff 1.8 | 39.6 | -51.9 | 7.369 | 796 / 1122 / 1635 | 38.3 / 39.6 / 41.4 | 7.8 | -67 .. 40 | .... | .... | 2.88 / 2.89 |
| schematic ff 1.8 | 60 | -50.0 | 10.779 | 1177 / 1564 / 2149 | 58.5 / 60.0 / 61.9 | 5.6 | -95 .. 43 | .... | .... | 2.89 / 2.89 |
| schematic ff 1.8 | 80.8 | -46.1 | 14.391 | 1433 / 1834 / 2409 | 79.3 / 80.8 / 82.6 | 4.1 | -117 .. 47 | .... | .... | 2.89 / 2.90 |
| sch_par ss 1.62 | 39.6 | +41.2 | 9.011 | 5289 / 6916 / 9821 | 39.8 / 39.6 / 39.5 | 0.9 | -451 .. 20 | .... | .... | 1.10 / 1.10 |
| sch_par ss 1.62 | 60 (Leq 42.2) | +38.3 | 9.638 | 6215 / 8242 / 12050 | 42.6 / 42.2 / 41.9 | 1.6 | -515 .. 15 | .... | .... | 1.09 / 1.09 |
| sch_par ss 1.62 | 80.8 (Leq 42.5) | +34.8 | 9.759 | 6556 / 8754 / 12960 | 43.1 / 42.5 / 42.1 | 2.4 | -524 .. 14 | .... | .... | 1.09 / 1.09 |
| sch_par ff 1.8 | 39.6 | -27.2 | 5.529 | 366 / 655 / 1110 | 39.8 / 39.6 / 39.6 | 0.6 | -29 .. 40 | .... | .... | 1.59 / 1.60 |
| sch_par ff 1.8 | 60 | -22.5 | 8.807 | 886 / 1286 / 1911 | 60.0 / 60.0 / 60.1 | 0.1 | -58 .. 40 | .... | .... | 1.60 / 1.60 |
| sch_par ff 1.8 | 80.8 | -15.2 | 11.989 | 1279 / 1740 / 2442 | 80.8 / 80.8 / 80.8 | 0.1 | -83 .. 41 | .... | .... | 1.60 / 1.61 |

fc_r900c24 sch_par ss 1.62 V flat lines: 27.6 nH at C1 6.0 pF, 42.1 nH at 9.5 pF (C2 +R end 11.6 pF, trim
+41.4 uA); at the 24 pF grid C1 the only "flat line" sits at trim -105.9 uA with 895 nH (not a usable
point).  RS2 900 reaches 80.8 nH at tt 1.8 V on the plain schematic with C1 19.0 pF, but not at ss on either
view within C1 24 / C2 16 pF.

Reading of round 2: the plain schematic's **ss 1.8 V is not held at any RS2 tried** -- the flat lines' Leq
per pF of C1 falls with RS2 (z6d RS2 650: 77 nH at 12 pF at tt; at ss z6d's schematic map topped at 36.6 nH;
RS2 775: 20.3 nH at 10.6 pF (fc_mapflat.py, below); RS2 900: ~0 nH at 3.8-9.5 pF) and the maps fall back
on the low-C1 branch, where the kick lands in the relaxation state (775, 900) or the fits are unstable
(900 with C1 24).  On sch_par, ss 1.62 V loses the 80.8 nH reach already at 775 ohm within C2 <= 12 pF.

### Control: RS2 650 ohm (z6d's) with the wider ranges C1 <= 16 pF, C2 <= 12 pF (08:14-08:18 UTC)

Copy build/study_d/fc_r650w/repo (`fc_setup.sh fc_r650w 650 16e-12 12e-12`): z6d re-made on today's tree
(the model's CC3 plate, no `ccs` edit) with only the ranges widened.  Maps `fc_r650w:sch:tt/1.8 fc_r650w:sch:ss/1.8`
(stream A) and `fc_r650w:par:ff/1.8 fc_r650w:par:ss/1.62 fc_r650w:sch:ff/1.8` (stream B).

| fc_r650w (RS2 650) | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, kick) |
|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 39.60 / 80.80 | 1.42 | -124 / -154 / -187 | 35.96 | 2.59 | 3.57 | **no (fit no, kick no: every point)** |
| schematic ss 1.8 | 39.60 / 74.99 (80.8 missed at C1 16 pF) | 1.65 | -195 / -235 / (miss) -263 | 10.31 | 2.26 | 3.46 | **no (every point)** |
| schematic ff 1.8 | 39.60 / 80.80 | **14.64** | -60 / -86 / -107 | 41.37 | 2.89 | 3.71 | yes (yes, yes) |
| sch_par ss 1.62 | 39.60 / 80.80 | 1.14 | -145 / -279 / -426 | 29.10 | **1.08** | 3.18 | yes (yes, yes) |
| sch_par ff 1.8 | 39.60 / 80.80 | 2.23 | **-23** / -49 / -71 | 43.24 | 1.60 | 3.78 | yes (yes, yes) |

| fc_r650w | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 39.6 | -48.2 | 6.746 | 1675 / 2133 / 2820 | 40.1 / 39.6 / 40.2 | 1.4 | -124 .. 39 | xxxx | xxxx | 2.59 / 2.60 |
| schematic tt 1.8 | 60 | -54.6 | 9.630 | 2433 / 3025 / 3897 | 60.4 / 60.0 / 60.6 | 1.0 | -154 .. 37 | xxxx | xxxx | 2.59 / 2.60 |
| schematic tt 1.8 | 80.8 | -55.1 | 12.585 | 3042 / 3714 / 4680 | 81.0 / 80.8 / 81.4 | 0.8 | -187 .. 36 | xxxx | xxxx | 2.59 / 2.59 |
| schematic ss 1.8 | 39.6 | -52.3 | 9.770 | 4659 / 5663 / 7157 | 39.8 / 39.6 / 40.2 | 1.6 | -195 .. 26 | xxxx | xxxx | 2.27 / 2.27 |
| schematic ss 1.8 | 60 | -56.3 | 13.450 | 6611 / 8012 / 10111 | 60.0 / 60.0 / 60.6 | 1.2 | -235 .. 16 | xxxx | xxxx | 2.26 / 2.27 |
| schematic ss 1.8 | 80.8 (miss) | -56.3 | 16.000 | 7836 / 9468 / 11906 | 75.1 / 75.0 / 75.5 | 0.7 | -263 .. 10 | xxxx | xxxx | 2.26 / 2.26 |
| schematic ff 1.8 | 39.6 | -51.7 | 6.667 | 668 / 947 / 1373 | 37.1 / 39.6 / 42.9 | 14.6 | -60 .. 41 | .... | .... | 2.88 / 2.89 |
| schematic ff 1.8 | 60 | -49.9 | 9.615 | 989 / 1315 / 1794 | 56.9 / 60.0 / 63.8 | 11.5 | -86 .. 44 | .... | .... | 2.89 / 2.90 |
| schematic ff 1.8 | 80.8 | -47.5 | 12.655 | 1222 / 1563 / 2042 | 77.4 / 80.8 / 84.7 | 9.0 | -107 .. 48 | .... | .... | 2.89 / 2.90 |
| sch_par ss 1.62 | 39.6 | +23.3 | 4.495 | 1540 / 1913 / 2435 | 40.0 / 39.6 / 39.6 | 1.1 | -145 .. 48 | .... | .... | 1.14 / 1.14 |
| sch_par ss 1.62 | 60 | +17.5 | 6.981 | 2915 / 3534 / 4416 | 60.3 / 60.0 / 60.1 | 0.5 | -279 .. 38 | .... | .... | 1.11 / 1.10 |
| sch_par ss 1.62 | 80.8 | +19.0 | 9.244 | 4304 / 5197 / 6501 | 80.9 / 80.8 / 81.0 | 0.2 | -426 .. 29 | .... | .... | 1.08 / 1.08 |
| sch_par ff 1.8 | 39.6 | -32.6 | 4.926 | 266 / 518 / 900 | 39.9 / 39.6 / 40.1 | 1.2 | -23 .. 43 | .... | .... | 1.59 / 1.60 |
| sch_par ff 1.8 | 60 | -31.5 | 7.731 | 707 / 1036 / 1524 | 59.6 / 60.0 / 61.0 | 2.2 | -49 .. 43 | .... | .... | 1.60 / 1.60 |
| sch_par ff 1.8 | 80.8 | -29.5 | 10.378 | 1043 / 1415 / 1952 | 80.3 / 80.8 / 81.8 | 1.9 | -71 .. 45 | .... | .... | 1.60 / 1.60 |

So widening the ranges alone does not damp the mode on the plain schematic (every tt / ss 1.8 V point
unstable, fit and kick), and on sch_par today's tree (the model's CC3 plate, ~10 fF more on g3 than z6d's
hand-edited view) puts the ss 1.62 V SRF at **1.08 GHz** (z6d: 1.096) and the ff 1.8 V floor at -23 ohm
(z6d -23.5), both with C1 <= 16 pF.

**Why the maps' 50-ohm margin does not catch the plain schematic's mode at RS2 650** (fc_flat.py on
fc_r650w's fc_sch_tt_1p8.json, margin scans): at the 80.8 nH point the scan from the flat trim up reads
min Re(Zin + 50) = -1.4 / -5.8 / -14.9 / -50.6 / -197.7 ohm at -55.1 / -52.1 / -49.1 / -46.1 / -43.1 uA and
turns positive only near +2 uA; the flat trim itself (-55.1 uA) already passes the -8 ohm target, so the
maps keep it, and there both fits put a right-half-plane pole and both kicks grow.  The flat trim lies
below the trims where the mode is undamped into 50 ohm, where Re Zin reads near zero while the open port is
itself unstable.  With RS2 775 (fc_r775, same scan) the flat trims move to -46..-39 uA, inside the
undamped region (min Re -95..-187 ohm), and the margin rule raises them to -21..-19 uA, where every fit is
stable; RS2 900: to -23 uA.  RS2 therefore helps on the plain schematic by moving the flat trim into the
range where the margin rule works, not by damping the mode at a fixed trim (not checked at a fixed code).

### Round 3: RS2 775 and 700 ohm with C1 <= 24 pF, C2 <= 24 pF; the plain ss 1.8 V map step at 775 / 900 (08:16-08:24 UTC)

Copies build/study_d/fc_r775c24/repo (`fc_setup.sh fc_r775c24 775 24e-12 24e-12`) and build/study_d/fc_r700c24/repo
(`fc_setup.sh fc_r700c24 700 24e-12 24e-12`).  Jobs (fc_queue2.sh, two streams):
`fc_r775c24:flat:sch:ss/1.8 fc_r775c24:par:ss/1.62 fc_r775c24:sch:tt/1.8 fc_r775:flat:sch:ss/1.8`,
`fc_r775c24:sch:ss/1.8 fc_r775c24:par:ff/1.8 fc_r900:flat:sch:ss/1.8`, then `fc_r700c24:sch:ss/1.8 fc_r700c24:sch:tt/1.8
fc_r700c24:par:ss/1.62` and `fc_r700c24:par:ff/1.8 fc_r700c24:sch:ff/1.8`.  "flat" jobs = fc_mapflat.py (the maps'
first step only; output build/fc_flat_sch_ss_1p8.txt in the copy).

**The plain schematic's ss 1.8 V flat lines (map step), Leq at Rloss 0 per grid C1:**

| RS2, ranges (run) | C1 2.1-2.4 | 3.1-3.8 | 4.7-6.0 | 7.0-9.5 | 10.6-15.1 | 16-24 pF |
|---|---|---|---|---|---|---|
| 650, C1 <= 16 / C2 <= 12 (fc_r650w maps json) | 6.9 nH (2.06 pF) | 9.2 (3.10) | 14.8 (4.67) | 25.9 (7.04) | 44.8 (10.6) | no line (16); maps' point at 16 pF: 75.0 nH |
| 700, C1 <= 24 / C2 <= 24 (fc_r700c24 maps json) | -0.3 (2.39) | 8.1 (3.80) | 16.0 (6.02) | 30.4 (9.54) | 56.2 (15.1) | 104.9 (24.0, trim -25.1 uA) |
| 775, C1 <= 16 / C2 <= 12 (fc_r775 flat) | 2.5 (2.06) | -- | 5.3 (4.67) | -1.7 (7.04, trim +75 uA) | 20.3 (10.6) | no line |
| 775, C1 <= 24 / C2 <= 24 (fc_r775c24 flat) | -3.9 (2.39) | -4.1 (3.80) | 8.4 (6.02) | 17.5 (9.54) | 35.5 (15.1) | no line |
| 900, C1 <= 16 / C2 <= 12 (fc_r900 flat) | -4.7 (2.06) | (3.10: trim -113 uA, not a usable line) | -1.1 (4.67) | -3.4 (7.04) | 2.1 (10.6) | no line |

| fc_r775c24 (RS2 775, C1 / C2 <= 24 pF) | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, kick) |
|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 39.60 / 80.80 | **11.15** | -185 / -243 / -291 | 40.16 | 2.60 | 3.57 | no (fit yes, kick no: 60 nH R+R open kick) |
| schematic ss 1.8 | 36.46 / 35.34 (39.6 point at C1 1.11 pF, 60 at 21.4 pF with C2 15.4-24 pF, 80.8 missed) | 136.3 | -11 / -364 / (miss) -305 | 5.05 | 2.27 | 3.45 | **no (every point)** |
| sch_par ss 1.62 | 39.60 / 62.80 (80.8 point lands at 62.8 nH, see below) | 0.96 | -230 / -466 / -501 | 30.26 | 1.09 | 3.19 | no (fit yes, kick no: 39.6 nH R+R open kick) |
| sch_par ff 1.8 | 39.60 / 80.80 | 0.98 | **-25** / -52 / -76 | 43.97 | 1.60 | 3.78 | yes (yes, yes) |

fc_r775c24 per point: schematic tt 1.8 trims -21.2 / -20.7 / -18.9 uA, C1 9.072 / 12.483 / 15.906 pF;
sch_par ss 1.62 trims +29.6 / +29.4 / +29.5 uA, C1 6.078 / 9.266 / 9.660 pF; sch_par ff 1.8 trims -30.8 / -30.3 /
-26.6 uA, C1 5.159 / 8.093 / 10.979 pF.  The sch_par ss 1.62 V 80.8 nH point: the flat lines give 61.9 nH at
9.54 pF, none at 15.1 pF, and at the 24 pF grid end a spurious line (trim +55.4 uA, 4372 nH, C2 0.48 pF); the
target solver interpolated towards it and landed at 9.66 pF / 62.8 nH -- a solver artefact of the widened grid,
not a measured ceiling.  (Same artefact in fc_r900c24 and fc_r700c24: spurious lines at 24 pF with 895 /
1644 nH.)

| fc_r700c24 (RS2 700, C1 / C2 <= 24 pF) | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, kick) |
|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 39.60 / 80.80 | **14.44** | -170 / -174 / -273 | 42.06 | 2.60 | 3.57 | **no (fit no, kick no: the 60 nH point, trim -50.7 uA)** |
| schematic ss 1.8 | 39.60 / 80.80 (C1 19.7 pF at 80.8) | 6.77 | -227 / -574 / -659 | 27.16 | 2.28 | 3.46 | **no (39.6 nH point at trim -52.0 uA: every verdict; 60 / 80.8: kicks)** |
| schematic ff 1.8 | 39.60 / 80.80 | **13.25** | -61 / -88 / -109 | 43.83 | 2.89 | 3.71 | yes (yes, yes) |
| sch_par ss 1.62 | 39.60 / 80.80 | 0.86 | -172 / -337 / -516 | 34.18 | **1.08** | 3.19 | yes (yes, yes) |
| sch_par ff 1.8 | 39.60 / 80.80 | 1.18 | **-23** / -50 / -72 | 45.16 | 1.60 | 3.78 | yes (yes, yes) |

| fc_r700c24 | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 39.6 | -20.3 | 8.335 | 1861 / 2368 / 3137 | 36.9 / 39.6 / 42.6 | 14.4 | -170 .. 43 | .... | .... | 2.60 / 2.61 |
| schematic tt 1.8 | 60 | -50.7 | 10.424 | 2681 / 3338 / 4317 | 60.3 / 60.0 / 60.6 | 1.0 | -174 .. 42 | xxxx | xxxx | 2.59 / 2.60 |
| schematic tt 1.8 | 80.8 | -18.4 | 14.544 | 3087 / 3775 / 4771 | 78.6 / 80.8 / 83.3 | 5.8 | -273 .. 45 | .... | ..x. | 2.60 / 2.61 |
| schematic ss 1.8 | 39.6 | -52.0 | 11.741 | 6179 / 7600 / 9801 | 39.8 / 39.6 / 40.1 | 1.4 | -227 .. 31 | xxxx | xxxx | 2.27 / 2.27 |
| schematic ss 1.8 | 60 | -9.7 | 15.917 | 6783 / 8307 / 10644 | 58.1 / 60.0 / 62.2 | 6.8 | -574 .. 30 | ...x | ..xx | 2.28 / 2.28 |
| schematic ss 1.8 | 80.8 | -8.4 | 19.666 | 8355 / 10181 / 12969 | 79.4 / 80.8 / 82.5 | 3.9 | -659 .. 27 | ..x. | ..xx | 2.28 / 2.28 |
| schematic ff 1.8 | 39.6 | -51.8 | 6.788 | 690 / 977 / 1416 | 37.3 / 39.6 / 42.6 | 13.3 | -61 .. 44 | .... | .... | 2.88 / 2.89 |
| schematic ff 1.8 | 60 | -50.1 | 9.814 | 1021 / 1357 / 1852 | 57.2 / 60.0 / 63.4 | 10.3 | -88 .. 47 | .... | .... | 2.89 / 2.90 |
| schematic ff 1.8 | 80.8 | -46.9 | 12.985 | 1259 / 1609 / 2103 | 77.7 / 80.8 / 84.3 | 8.1 | -109 .. 52 | .... | .... | 2.89 / 2.90 |
| sch_par ss 1.62 | 39.6 | +25.9 | 5.039 | 1840 / 2281 / 2907 | 39.9 / 39.6 / 39.6 | 0.9 | -172 .. 50 | .... | .... | 1.13 / 1.13 |
| sch_par ss 1.62 | 60 | +22.6 | 7.777 | 3499 / 4276 / 5417 | 60.2 / 60.0 / 60.1 | 0.3 | -337 .. 42 | .... | .... | 1.10 / 1.10 |
| sch_par ss 1.62 | 80.8 | +23.4 | 10.202 | 5276 / 6470 / 8298 | 81.0 / 80.8 / 80.9 | 0.3 | -516 .. 34 | .... | .... | 1.08 / 1.08 |
| sch_par ff 1.8 | 39.6 | -32.5 | 4.975 | 275 / 533 / 924 | 40.1 / 39.6 / 39.8 | 1.2 | -23 .. 45 | .... | .... | 1.59 / 1.60 |
| sch_par ff 1.8 | 60 | -31.6 | 7.844 | 731 / 1072 / 1581 | 59.9 / 60.0 / 60.6 | 1.2 | -50 .. 46 | .... | .... | 1.60 / 1.60 |
| sch_par ff 1.8 | 80.8 | -29.5 | 10.562 | 1082 / 1469 / 2032 | 80.7 / 80.8 / 81.4 | 0.9 | -72 .. 49 | .... | .... | 1.60 / 1.60 |

At RS2 700 the plain schematic's flat trims straddle the undamped region: at tt 1.8 V the 60 nH flat trim
(-50.7 uA) reads min Re(Zin + 50) -3.2 ohm (passes the -8 target, kept) and is unstable, while the 39.6 / 80.8 nH
flat trims (-45.6 / -48.7 uA) read -13.3 / -24.1 ohm and are raised to -20.3 / -18.4 uA, stable but with the
Leq change at 39.6 nH 14.4 %.  At ss 1.8 V the 39.6 nH point's scan never reaches -8 ohm (-24.6 .. -10.2 ohm over
-52 .. +8 uA) and it stays unstable.

### Round 4: RS2 740 ohm, C1 / C2 <= 24 pF (08:24-08:28 UTC)

Copy build/study_d/fc_r740c24/repo (`fc_setup.sh fc_r740c24 740 24e-12 24e-12`); jobs `fc_queue2.sh
fc_r740c24:sch:ss/1.8 fc_r740c24:sch:tt/1.8 fc_r740c24:par:ss/1.62` and `fc_queue2.sh fc_r740c24:sch:ff/1.8
fc_r740c24:par:ff/1.8`.

| fc_r740c24 (RS2 740) | Leq min / max nH | change % | floor 39.6 / 60 / 80.8 ohm | Rloss high | SRF GHz | Idd mA | stable (fit, kick) |
|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 39.60 / 80.80 | **12.80** (39.6 nH point; 60: 7.6) | -178 / -235 / -283 | 41.43 | 2.60 | 3.57 | **yes (every point, fit and kick)** |
| schematic ss 1.8 | 39.60 / 80.80 (C1 22.0 pF at 80.8) | 6.18 | -269 / -675 / -757 | 21.10 | 2.28 | 3.45 | **no (39.6 nH point: every verdict; 60 / 80.8: kicks)** |
| schematic ff 1.8 | 39.60 / 80.80 | **12.25** | -63 / -89 / -111 | 43.47 | 2.89 | 3.71 | yes (yes, yes) |
| sch_par ss 1.62 | 39.60 / 80.80 | 0.92 | -199 / -397 / -640 | 27.96 | **1.07** | 3.19 | no (fit yes, kick no: R+R open kicks at 39.6 / 60 nH) |
| sch_par ff 1.8 | 39.60 / 80.80 | 1.09 | **-24** / -51 / -74 | 44.55 | 1.60 | 3.78 | yes (yes, yes) |

| fc_r740c24 | target nH | trim uA | C1 pF | C2 -R / 0 / +R fF | Leq -R / 0 / +R nH | change % | Rloss range ohm | stab R0 | stab R+R | SRF GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| schematic tt 1.8 | 39.6 | -20.6 | 8.712 | 1992 / 2536 / 3372 | 37.2 / 39.6 / 42.3 | 12.8 | -178 .. 41 | .... | .... | 2.60 / 2.61 |
| schematic tt 1.8 | 60 | -20.2 | 11.963 | 2724 / 3398 / 4411 | 57.9 / 60.0 / 62.4 | 7.6 | -235 .. 42 | .... | .... | 2.60 / 2.60 |
| schematic tt 1.8 | 80.8 | -18.8 | 15.228 | 3310 / 4055 / 5147 | 79.1 / 80.8 / 82.8 | 4.7 | -283 .. 43 | .... | .... | 2.60 / 2.60 |
| schematic ss 1.8 | 39.6 | -48.9 | 13.878 | 8039 / 10066 / 13374 | 39.8 / 39.6 / 40.0 | 1.2 | -269 .. 24 | xxxx | xxxx | 2.27 / 2.27 |
| schematic ss 1.8 | 60 | -2.4 | 17.836 | 7928 / 9837 / 12879 | 58.3 / 60.0 / 62.0 | 6.2 | -675 .. 25 | .... | ...x | 2.28 / 2.28 |
| schematic ss 1.8 | 80.8 | -2.4 | 21.951 | 9905 / 12257 / 16004 | 79.7 / 80.8 / 82.1 | 2.9 | -757 .. 21 | ..xx | ..x. | 2.28 / 2.28 |
| schematic ff 1.8 | 39.6 | -51.8 | 6.898 | 709 / 1002 / 1454 | 37.5 / 39.6 / 42.4 | 12.3 | -63 .. 43 | .... | .... | 2.88 / 2.89 |
| schematic ff 1.8 | 60 | -50.2 | 9.987 | 1049 / 1393 / 1903 | 57.5 / 60.0 / 63.1 | 9.3 | -89 .. 47 | .... | .... | 2.89 / 2.90 |
| schematic ff 1.8 | 80.8 | -46.7 | 13.248 | 1290 / 1648 / 2155 | 78.0 / 80.8 / 84.0 | 7.4 | -111 .. 52 | .... | .... | 2.89 / 2.90 |
| sch_par ss 1.62 | 39.6 | +27.6 | 5.541 | 2149 / 2665 / 3411 | 39.9 / 39.6 / 39.5 | 0.9 | -199 .. 47 | .... | ..x. | 1.13 / 1.12 |
| sch_par ss 1.62 | 60 | +26.2 | 8.511 | 4138 / 5108 / 6585 | 60.2 / 60.0 / 60.1 | 0.3 | -397 .. 37 | .... | ..x. | 1.09 / 1.09 |
| sch_par ss 1.62 | 80.8 | +30.2 | 11.117 | 6319 / 7898 / 10458 | 80.9 / 80.8 / 80.9 | 0.1 | -640 .. 28 | .... | .... | 1.08 / 1.07 |
| sch_par ff 1.8 | 39.6 | -31.7 | 5.069 | 291 / 554 / 955 | 40.0 / 39.6 / 39.8 | 1.1 | -24 .. 45 | .... | .... | 1.59 / 1.60 |
| sch_par ff 1.8 | 60 | -31.7 | 7.936 | 752 / 1103 / 1630 | 60.2 / 60.0 / 60.3 | 0.5 | -51 .. 45 | .... | .... | 1.60 / 1.60 |
| sch_par ff 1.8 | 80.8 | -29.5 | 10.716 | 1115 / 1516 / 2104 | 81.0 / 80.8 / 81.0 | 0.3 | -74 .. 48 | .... | .... | 1.60 / 1.60 |

Plain ss 1.8 V at RS2 740: the 39.6 nH point sits on the 13.9 pF line at the flat trim -48.9 uA, where the margin
scan reads -25.6 ohm and climbs only to -8.1 ohm at +11.1 uA (never reaching the -8 target, so the flat trim is
kept, unstable); the 60 / 80.8 nH points are raised to -2.4 uA (C1 17.8 / 22.0 pF, C2 up to 16.0 pF) where the
fits are stable and 1-2 kicks of 4 grow.  On sch_par at ss 1.62 V (all RS2 tried) the scan never reaches -8 ohm
either (-41..-30 ohm over +26..+79 uA), as in z6d (-35..-26 ohm): there the flat trim is kept and is stable.

### Fixed-code check on the plain schematic: does RS2 damp the mode at a given code? (08:28-08:31 UTC)

The plain schematic's port at three fixed codes (tt 1.8 V, band 2), on the plain netlists of six copies (RS2
650 / 700 / 740 / 775 / 900 / 1300), study E's ac bench with the plain schematic's node names
(`fc_fixed.sh NAME TAG TRIM C1 C2` = fc_fine.py `--bench ac --solver sparse --view <copy>/build/gyrator_core/gyrator_core.sch_fc.spice`,
then study E's ana.py `--dense`; jobs fc_fixed_jobs1.sh; folders build/study_d/fc_fixed/<copy>_<A|B|C>/; table fc_fixsum.py).
AAA fits at tol 1e-9 of the current-driven open Z and of 1/(Z + 50); the least damped kept pole between 1 and
100 MHz, zeta = Re p / |p| (> 0: right half-plane).  The current- and voltage-driven data agree to 6e-11 median.

- code A = fc_r650w's 60 nH point (its flat trim): trim -54.63 uA, C1 9.630 pF, C2 3.025 pF
- code B = fc_r740c24's 60 nH point (margin-raised trim): trim -20.22 uA, C1 11.963 pF, C2 3.398 pF
- code C = fc_r900's 60 nH point (fits stable, maps' open kick grew 0.73): trim -23.35 uA, C1 14.822 pF, C2 4.959 pF

| plain schematic, RS2 | code A open | code A into 50 ohm | code B open | code B into 50 ohm | code C open | code C into 50 ohm |
|---|---|---|---|---|---|---|
| 650 (fc_r650w) | **7.77 MHz +0.215** | **9.61 MHz +0.454** | 7.11 MHz -0.313 | 8.76 MHz -0.217 | 6.02 MHz -0.254 | 7.11 MHz -0.163 |
| 700 (fc_r700c24) | **7.79 MHz +0.213** | **9.68 MHz +0.451** | 7.10 MHz -0.316 | 8.75 MHz -0.224 | 6.01 MHz -0.258 | 7.10 MHz -0.171 |
| 740 (fc_r740c24) | **7.80 MHz +0.211** | **9.73 MHz +0.449** | 7.09 MHz -0.319 | 8.74 MHz -0.229 | 6.01 MHz -0.261 | 7.10 MHz -0.177 |
| 775 (fc_r775) | **7.81 MHz +0.209** | **9.78 MHz +0.446** | 7.09 MHz -0.321 | 8.73 MHz -0.234 | 6.00 MHz -0.264 | 7.10 MHz -0.183 |
| 900 (fc_r900) | **7.86 MHz +0.202** | **9.97 MHz +0.439** | 7.07 MHz -0.328 | 8.69 MHz -0.250 | 5.99 MHz -0.274 | 7.08 MHz -0.202 |
| 1300 (fc_r1300) | **7.99 MHz +0.182** | **10.65 MHz +0.410** | 7.00 MHz -0.352 | 8.56 MHz -0.301 | 5.94 MHz -0.306 | 7.01 MHz -0.263 |

**At a fixed code RS2 barely moves the floating-capacitor mode**: 650 -> 1300 ohm changes its zeta by 0.03
(open) / 0.04 (50 ohm) at code A (unstable at every RS2) and by 0.04 / 0.08 at codes B and C (stable at every
RS2).  What decides the verdict is the trim (A at -54.6 uA unstable, B / C at -20..-23 uA stable with every RS2).
So the larger RS2 "damps" the plain schematic's mode in the maps only by moving the flat trim (and with it the
margin rule's choice), confirming on the plain schematic the reading of study E's SCHEMATIC note, section 3, for the CC6-side
resistor.  At code C the fits of RS2 900 are stable with zeta -0.274 open / -0.202 into 50 ohm, where the maps'
400 ns open kick read growth 0.73: that kick flag is not a right-half-plane pole on this bench (no long
transient was run to settle it).

**Trim scan at code A's C1 / C2 (9.630 pF / 3.025 pF), tt 1.8 V, plain schematic** (fc_fixed_jobs2.sh, folders
build/study_d/fc_fixed/<copy>_T<|trim| uA>/): least damped kept pole (1-100 MHz), zeta, open / into 50 ohm.

| trim uA | -54.6 (A) | -50 | -46 | -42 | -38 | -34 | -30 | -26 |
|---|---|---|---|---|---|---|---|---|
| RS2 650 open | +0.215 | +0.136 | +0.069 | +0.004 | -0.060 | -0.123 | -0.184 | -0.243 |
| RS2 650 into 50 ohm | +0.454 | +0.352 | +0.267 | +0.185 | +0.105 | +0.028 | -0.048 | -0.121 |
| RS2 900 open | +0.202 | +0.122 | +0.054 | -0.012 (1) | -0.076 | -0.138 | -0.199 | -0.258 |
| RS2 900 into 50 ohm | +0.439 | +0.331 | +0.242 | +0.157 | +0.076 | -0.003 | -0.078 | -0.151 |

(1) the open fit at tol 1e-9 reports "not stable" here for a 2.14 GHz pole with relative residue 1.6e-6 (the
voltage-driven fit at 1e-10 is stable); the 7.69 MHz mode itself has zeta -0.012.

The mode (7.5-7.9 MHz open, 9.0-10.0 MHz into 50 ohm) is damped into 50 ohm above about -33 uA (RS2 650) /
-34 uA (RS2 900) and open above about -42 / -41 uA: RS2 650 -> 900 moves the boundary by ~1.5 uA.  The plain
schematic's flat trims at tt 1.8 V lie at -48..-57 uA (RS2 650), -45..-51 (700), -40..-48 (740), -39..-46 (775),
-25..-36 (900) (flat lines on the 6-16 pF grid C1s, fc_flat.py); the maps' margin scan at RS2 650 reads min
Re(Zin + 50) = -1.4 ohm at -55.1 uA, a trim where the fit into 50 ohm has zeta +0.45: the min-Re-Zin margin is not
a 50-ohm stability measure where the open port is itself unstable (the Nyquist condition needs a stable open
port).

**Long kick at code C, RS2 900** (fc_fine.py `--bench tran --tstop 2e-6` on fc_r900's plain netlist, then ana.py
`--what tran`; folder build/study_d/fc_fixed/fc_r900_C_tran/): open 5.985 MHz zeta -0.274, into 50 ohm 7.086 MHz
zeta -0.202 (envelope slopes -1.72 / -2.77 per us), matching the ac fits' 5.99 MHz -0.274 / 7.08 MHz -0.202; the
maps' 400 ns open kick flag (growth 0.73) at that point is not an instability.

## Files and runs

Scripts (this folder): fc_sch.py (the plain-schematic netlist), fc_setup.sh (a variant copy with its view edit,
margin target and plain netlist), fc_maps.sh (maps at one condition and view), fc_queue.sh / fc_queue2.sh (job
streams; fc_queue2.sh also runs "flat" jobs), fc_mapflat.py (the maps' map step only), fc_sum.py (the per-variant
tables from the maps logs), fc_flat.py (flat lines, margin scans and chosen points of a maps json), fc_fine.py
(study E's fine.py with the plain schematic's node names), fc_fixed.sh (fixed-code ac bench + study E's ana.py),
fc_fixed_jobs1.sh / fc_fixed_jobs2.sh (the fixed-code and trim-scan jobs), fc_fixsum.py (their table).

Copies (build/study_d/<copy>/repo; outputs under its build/: fc_<sch|par>_<cond>.{log,json}, fcfig_*.json,
fc_flat_*.txt, run folders fc_sp/): fc_r900, fc_r1300, fc_r775, fc_r900c24, fc_r650w, fc_r775c24, fc_r700c24,
fc_r740c24.  Fixed-code runs: build/study_d/fc_fixed/.  Queue logs: build/study_d/fc_logs/.  Every run pinned to
cores 6,7 with `taskset -c 6,7`, one ngspice thread each, two streams at most, with one exception: one hand-run
fc_mapflat.py (fc_r775, ss 1.8 V, ~08:15 UTC, run folder fc_sp/flat_sch_ss_1p8_manual) overlapped the two maps
streams for ~15 s (three ngspice processes on cores 6,7); its figures were re-made in a queue (fc_queue2.sh job
fc_r775:flat:sch:ss/1.8, identical numbers) and those are the ones cited.  27 C throughout.
