# Study E: vT2's stability (the pole fit against the twin), settled by a finer method

Status: **done** (2026-12-18, about 1 h 50 min of wall time on cores 6, 7).

**Verdict: vT2 is stable** -- open and into 50 ohm, at every checked code (Rloss 0, +10 ohm and C2 max of the
three targets) of all six conditions.  The current-driven pole fit was right; study D's twin was wrong: its
voltage-driven data were solved with KLU on a netlist whose wells' pw2dn junctions carry a 9e-10 ohm series
resistance (1e-7..2e-5 relative noise in the port current), and the fit's fixed spurious-pole floor (relative
residue 1e-8) let Froissart doublets through as right-half-plane poles.  Today's tree (twin on Sparse, fit at
1e-9; commits 538db19, dd71672, merged in 7df2900 after study D) already agrees with the fit at the same codes.
Settled by a time-domain method that shares nothing with the fit (a 1-20 us kick with the junctions' series
resistance removed, modes by a matrix pencil: they match the fit's poles to 3-4 digits and all decay).  The
least damped mode is the floating-capacitor mode into 50 ohm, 12-17 MHz, Re p / abs p = -0.09..-0.13 (least
-0.092, ss 1.8 V, 39.6 nH); it is damped by RS2 (210 -> 600 ohm: -0.09 -> -0.25), while tau sets the floor.
Sections 4-5: what remains fragile in stability.fit_verdict (both fits sit at their data's noise) and the test
that shows it.  Section 7: the family.

Variant vT2 (study D): `--set M6.nf=24 --set RS2.ohm=210 --set codes.c1_max=10e-12 --set codes.c2_max=4e-12
--tau 1.2e-9`, sch_par view (strapped model fitted on build/gyrator_core_active).  Every run below used cores 6, 7
(`taskset -c 6,7`), one ngspice thread; folders are under the working tree's build/ (not committed).

Tools (new, exploration only, nothing in the product changed):
- `analysis/redesign/e/fine.py`: benches at one code point of a variant copy: Zin current-driven (port open
  and with 50 ohm through 1 uF), voltage-driven (the maps' twin bench), maps grid (30 points/decade
  10 kHz-10 GHz) and a dense grid, 15 digits, KLU or Sparse; a long transient kick with the wells' pw2dn
  junctions given the same diode model without its 9e-10 ohm series resistance (a `pz` bench is written in it
  but was not needed and not run).
- `analysis/redesign/e/ana.py`: reads them: data noise between the benches, AAA fits (stability.py's own
  fit_verdict) at both tolerances with every pole and its relative residue; `--what tran` the kick's modes
  (matrix pencil).
- `batch.py` (fine.py over a points list, 2 at a time), `points.py` (the maps' check points + C2 max),
  `summary.py` (one row per point), `zeta.sh` (all of it for one variant), `rows.py` / `modes.py` (the family
  tables), `rhpcount.py`, `refit_vdrive.py` (the maps' own tables refitted), `noise_test.py` / `cap_check.py`
  (fit_verdict on noisy copies of a clean Z).

## 1. Reproduction

**Finding 1: on today's main the two methods agree: vT2 is stable at every checked point at tt 1.8 V and
ss 1.62 V; the disagreement of study D's table is reproduced only with the twin settings of the tree study D
ran on (before commits 538db19 and dd71672).**  Study D (commit 13dfc96) branched off before the twin bench
was moved to ngspice Sparse (538db19: "KLU's port current carries 1e-8..5e-7 relative noise with the pw2dn
junctions") and before its fit was stopped at TWIN_AAA_TOL 1e-9 (dd71672); both landed with the merge 7df2900.

| run | folder | tt 1.8 V port_stable (fit / twin) | ss 1.62 V port_stable (fit / twin) |
|---|---|---|---|
| vT2 on today's tree (twin: Sparse, AAA at 1e-9) | build/study_d/stab_vT2/repo/build/maps_tt_1p8.json, maps_ss_1p62_e.json | **True** (True / True) | **True** (True / True) |
| vT2 with study D's twin (KLU, AAA at 1e-10; the copy's maps.py TWIN_SOLVER and twin tol set back) | build/study_d/stab_vT2old/repo/build/maps_tt_1p8.json, maps_ss_1p62.json | False (True / **False**) | False (True / **False**) |

Both runs land on the same codes and figures (same view, same solver for every other step).  The rows
(today's tree): tt 1.8 V Leq 39.60 / 80.79 nH, Rloss -28.63 / +39.90 ohm, Leq change 2.64 %, SRF 0.85 GHz,
Idd 3.64 mA; ss 1.62 V 39.60 / 80.80 nH, -46.83 / +49.65 ohm, 3.14 %, SRF 0.74 GHz, Idd 3.21 mA.

The checked codes (Rloss 0 and +10 ohm of each target; C2 branch R = 1.2 ns / C2) and the right-half-plane
poles the study-D twin reports there (frequency MHz, Re p / |p|); the current-driven fit (KLU, 1e-10) finds
none at any of them, nor does today's twin:

| cond | target nH | R | band | trim uA | C1 pF | C2 fF | study-D twin, open | study-D twin, 50 ohm |
|---|---|---|---|---|---|---|---|---|
| tt 1.8 | 39.6 | 0 | 2 | -4.626 | 3.4095 | 568.1 | 2033 MHz +0.611 | 1942 +0.636 |
| tt 1.8 | 39.6 | +10 | 2 | -4.626 | 3.4095 | 890.6 | 913 +0.424 | - |
| tt 1.8 | 60 | 0 | 1 | -2.010 | 3.4647 | 558.3 | 2033 +0.608 | 2056 +0.618, 21.3 +0.271, 9.8 +0.467, 6.5 +0.530 |
| tt 1.8 | 60 | +10 | 1 | -2.010 | 3.4647 | 748.3 | - | 323 +0.632 |
| tt 1.8 | 80.8 | 0 | 1 | -5.004 | 4.7753 | 903.5 | - | - |
| tt 1.8 | 80.8 | +10 | 1 | -5.004 | 4.7753 | 1125.1 | 519 +0.338, 38.8 +1.000 | 31.5 +1.000 |
| ss 1.62 | 39.6 | 0 | 2 | +24.487 | 2.3333 | 646.9 | - | - |
| ss 1.62 | 39.6 | +10 | 2 | +24.487 | 2.3333 | 889.2 | 838 +0.606 | 838 +0.606 |
| ss 1.62 | 60 | 0 | 1 | +26.221 | 2.1644 | 547.9 | - | - |
| ss 1.62 | 60 | +10 | 1 | +26.221 | 2.1644 | 678.6 | 1577 +0.484 | - |
| ss 1.62 | 80.8 | 0 | 1 | +25.697 | 3.4381 | 1040.1 | 682 +0.684, 15.9 +0.555 | 52.6 +0.921 |
| ss 1.62 | 80.8 | +10 | 1 | +25.697 | 3.4381 | 1204.4 | 1135 +0.318, 96.7 +0.737 | - |

Already the pattern speaks against a circuit mode: the poles wander from 6 MHz to 2 GHz from one code to
the next, sit deep in the right half-plane (Re p / |p| 0.27..1.0, i.e. e-fold growth in 0.1..25 ns) and
come and go between Rloss 0 and +10 ohm of the same C1 and trim.  A mode that fast would leave no
operating point to linearise about.  Settled below.

## 2. The finer methods at the twelve codes: the study-D twin was wrong, the fit right (a data artefact)

Runs: `analysis/redesign/e/batch.py` (fine.py per point; folders
`build/study_e_stab/vT2/<cond>_<target>_<0|hi>/{ac_klu,ac_sparse,tran_klu}`), table by
`analysis/redesign/e/summary.py build/study_e_stab/vT2 --tran` (summary.json there); the maps' own tables refitted by
`analysis/redesign/e/refit_vdrive.py build/study_d/stab_vT2old/repo/build/maps_sp/tt_1p8/tt_1p8`.
Every operating point is the maps' (Idd equal to 5 digits; .nodeset from the maps' op_seed).

Three independent readings at every point:
1. **Data agreement of the two benches.**  The current-driven and the voltage-driven Z of the same netlist and
   code must be the same function.  Under KLU they differ by up to 7e-8..4.3e-7 (this bench) and 6e-7..2.1e-5 (the
   maps' own study-D vdrive tables against their wide0 tables; the worst decade 1-100 MHz, where |Z| is only
   10-24 ohm, so this is not a small-current effect); under Sparse by 5.6e-10..9.7e-10 everywhere.  With
   the wells' pw2dn junctions given the same model without its 9e-10 ohm series resistance, KLU agrees to
   6.2e-10 as well and its AAA fit needs 35 support points instead of 62-80
   (`tt_1p8_39.6_0/ac_klu_nors`): the noise is KLU's solve of the near-zero series resistance of the
   junction model (the project's find `ngspice_pw2dn_transient`), not the circuit.
2. **The fit of the clean data.**  AAA on the Sparse data (current- or voltage-driven, 1e-10 or 1e-9) and on
   KLU's current-driven data finds the same poles, none in the right half-plane, at every point; the same
   fit of Z with a physical 50 ohm in the bench (not 1/(Z + 50) computed) gives the 50-ohm mode to 4 digits.
3. **A long transient kick** (1 fC into the port, 1 us, step <= 20 ps, open and into 50 ohm through 1 uF; the
   junctions without the series resistance, which is what stopped the maps' kick at its edge -- here it runs
   in 53-198 s), its tail (30 ns..1 us, 0.2 ns samples) decomposed by a matrix pencil (order 24).  Every
   response decays to the transient's own noise floor (~1e-8 V); the dominant mode matches the fit's pole.

| point | KLU: max abs(zv/zo-1) | Sparse: same | study-D-like twin (KLU zv, AAA 1e-10): RHP open; 50 ohm | Sparse fit: least damped oscillating open pole (MHz / Re p/abs p) | into 50 ohm: fit of 1/(Z+50) | into 50 ohm: Z with 50 ohm in the bench | kick open: envelope slope /us; main mode | kick 50 ohm |
|---|---|---|---|---|---|---|---|---|
| ss_1p62_39.6_0 | 2.7e-07 | 8.0e-10 | none; 6.2 MHz +0.855 | 1006.28 / -0.254 | 15.17 / -0.157 | 15.17 / -0.157 | -4.4; 11.78 MHz -0.463 | -9.0; 15.17 MHz -0.157 |
| ss_1p62_39.6_hi | 1.0e-07 | 7.6e-10 | none; none | 1003.23 / -0.271 | 13.03 / -0.149 | 13.03 / -0.149 | -4.7; 10.86 MHz -0.436 | -9.7; 13.02 MHz -0.149 |
| ss_1p62_60_0 | 2.5e-07 | 9.7e-10 | none; none | 835.41 / -0.250 | 17.18 / -0.119 | 17.18 / -0.119 | -3.5; 12.23 MHz -0.539 | -8.4; 17.17 MHz -0.119 |
| ss_1p62_60_hi | 4.3e-07 | 9.4e-10 | 613.59 MHz +0.620; none | 833.62 / -0.259 | 15.30 / -0.118 | 15.30 / -0.118 | -3.3; 11.63 MHz -0.520 | -8.2; 15.30 MHz -0.119 |
| ss_1p62_80.8_0 | 1.8e-07 | 7.6e-10 | none; none | 664.38 / -0.424 | 14.66 / -0.097 | 14.66 / -0.097 | -3.2; 10.53 MHz -0.467 | -8.5; 14.65 MHz -0.097 |
| ss_1p62_80.8_hi | 9.6e-08 | 7.4e-10 | none; 20.25 MHz +0.610 | 655.86 / -0.435 | 13.18 / -0.098 | 13.18 / -0.098 | -3.7; 10.05 MHz -0.451 | -7.8; 13.17 MHz -0.099 |
| tt_1p8_39.6_0 | 3.5e-07 | 6.2e-10 | none; none | 1148.30 / -0.309 | 15.31 / -0.194 | 15.31 / -0.194 | -3.6; 11.94 MHz -0.399 | -7.1; 15.31 MHz -0.195 |
| tt_1p8_39.6_hi | 1.1e-07 | 5.8e-10 | none; none | 1052.22 / -0.280 | 12.77 / -0.180 | 12.77 / -0.180 | -4.3; 10.75 MHz -0.371 | -7.0; 12.77 MHz -0.180 |
| tt_1p8_60_0 | 2.4e-07 | 7.0e-10 | none; none | 909.66 / -0.339 | 16.82 / -0.233 | 16.82 / -0.233 | -3.2; 12.07 MHz -0.487 | -6.7; 16.81 MHz -0.233 |
| tt_1p8_60_hi | 1.7e-07 | 6.7e-10 | none; 83.72 MHz +0.762, 99.77 MHz +0.902, 1611.08 MHz +0.798 | 1101.58 / -0.320 | 14.59 / -0.218 | 14.59 / -0.218 | -3.5; 11.29 MHz -0.463 | -6.9; 14.58 MHz -0.218 |
| tt_1p8_80.8_0 | 8.0e-08 | 5.8e-10 | none; none | 1193.53 / -0.312 | 15.06 / -0.113 | 15.07 / -0.113 | -4.3; 10.77 MHz -0.373 | -7.8; 15.06 MHz -0.113 |
| tt_1p8_80.8_hi | 6.8e-08 | 5.6e-10 | none; none | 10.12 / -0.357 | 13.20 / -0.114 | 13.20 / -0.114 | -4.6; 10.12 MHz -0.358 | -7.8; 13.20 MHz -0.115 |

(The envelope slope is limited by the run's noise floor and says only "decays"; the matrix-pencil mode is the
measurement.  The open port's ~10-12 MHz mode is the fit's as well, e.g. tt_1p8_39.6_0: fit 11.93 MHz -0.400,
kick 11.94 MHz -0.399; the fit lists the SRF resonance, 0.66-1.19 GHz at -0.25..-0.44, as its least damped
oscillating pole, which the kick's 30 ns..1 us window cannot see.)

The right-half-plane poles of the study-D twin, refitted from the maps' own KLU vdrive tables: relative
residues 1e-8..1.5e-6 (the fit's spurious-pole floor RESIDUE_FLOOR is 1e-8), AAA at its 73-80 support-point cap
against 17-19 on the current-driven tables of the same run, and a different set at each tolerance (e.g. tt 1.8 V,
60 nH, Rloss 0, 50 ohm: at 1e-10 6.5 / 9.8 / 21.3 / 2056 MHz, at 1e-9 33.3 MHz only) -- Froissart doublets
fitted into 1e-7..1e-5 noise.  The bench's own re-run under KLU draws a different noise and puts its spurious
poles elsewhere (column 4 against the table of section 1).

**Verdict on vT2 (tt 1.8 V, ss 1.62 V): stable, open and into 50 ohm, at every checked code.**  The pole fit of
the current-driven bench was right; study D's twin was wrong: an artefact of its data (KLU's port current with
the pw2dn junctions' 9e-10 ohm series resistance, 1e-7..2e-5 relative noise) read by a fit whose spurious-pole
guard is a fixed residue floor (1e-8), so that noise 10-1000x above that floor is fitted with right-half-plane
Froissart doublets.  No mode of the circuit is involved: the kick, a time-domain method that shares nothing with
the fit, sees every mode decaying, and the least damped one is where the fit puts it.  The least margin is the
floating-capacitor mode into 50 ohm at 80.8 nH, ss 1.62 V: 14.7 MHz, Re p / abs p = -0.097 (e-fold decay in
112 ns).

## 3. vT2 at all six conditions on today's tree: port_stable True everywhere (fit and twin agree)

`build/study_d/stab_vT2/repo/build/maps_<cond>.json` (ss 1.62 V: maps_ss_1p62_e.json), logs
`build/study_e_stab/stab_vT2_*.log`.  Figures as maps.py writes them (the twin's value in brackets in the logs);
floor = Rloss at C2 min at each target's final code (inv r_min), top = at C2 max.

| condition | Leq min / max nH | Rloss low / high ohm | floor 39.6 / 60 / 80.8 nH ohm | Leq change % | SRF GHz | Idd mA | port_stable (fit / twin) |
|---|---|---|---|---|---|---|---|
| tt 1.8 V | 39.60 / 80.79 | -28.63 / +39.90 | -28.6 / -45.1 / -78.3 | 2.64 | 0.85 | 3.64 | True (True / True) |
| tt 1.62 V | 39.60 / 80.79 | -35.17 / +45.26 | -35.2 / -55.5 / -96.6 | 2.07 | 0.80 | 3.38 | True (True / True) |
| ss 1.8 V | 39.60 / 80.79 | -43.10 / +40.96 | -43.1 / -66.4 / -115.1 | 2.96 | 0.80 | 3.47 | True (True / True) |
| ss 1.62 V | 39.60 / 80.80 | -46.83 / +49.65 | -46.8 / -64.6 / -142.6 | 3.14 | 0.74 | 3.21 | True (True / True) |
| ff 1.8 V | 39.59 / 80.80 | -18.17 / +39.46 | **-18.2** / -28.8 / -51.2 | 2.14 | 0.89 | 3.86 | True (True / True) |
| ff 1.62 V | 39.60 / 80.79 | -20.92 / +43.80 | -20.9 / -35.5 / -63.9 | 3.87 | 0.84 | 3.59 | True (True / True) |

So vT2's only failing spec row on sch_par is the SRF (0.74-0.89 GHz against 1.0; SRF.md's study).
Against issue 12's aim (floor <= -20 ohm at every target) the maps' own 39.6 nH code at ff 1.8 V has -18.2 ohm
(study D's reach.py found a line with -20.6 there: the maps choose the flat-trim code, not the deepest one).

## 4. What in the stability code misjudged it, and the test that would show it

Not the circuit, and not (any more) the product code's settings: the two changes that landed with the merge
7df2900 (twin bench on Sparse, 538db19; twin fit stopped at TWIN_AAA_TOL 1e-9, dd71672) are what turns the
study-D "twin no" into "yes" at the same codes (section 1).  What remains fragile in `stability.fit_verdict`:

1. **A fixed spurious-pole floor.**  A pole is dropped only if its relative residue is below RESIDUE_FLOOR
   (1e-8), whatever the data's noise.  Noise above ~1e-8 is fitted with Froissart doublets whose residues are of
   the noise's size, so they pass the floor, and those that land in the right half-plane are verdicts.
2. **The support-point cap gives a verdict.**  When AAA runs to AAA_MMAX (80) without reaching its tolerance --
   the sign that it is fitting noise -- the fit still returns a verdict (only a residual > 1e-4 fails closed).
3. **The twin's noise margin is small.**  Sparse's port current on the vT2 points carries 5.6e-10..9.7e-10
   relative noise (section 2), just below TWIN_AAA_TOL = 1e-9.

The test that shows it (`analysis/redesign/e/noise_test.py build/study_e_stab/vT2/ss_1p62_80.8_0/ac_sparse`: the
clean Sparse Z of a stable vT2 point, with relative complex Gaussian noise, 20 seeds per level, through the
product's fit_verdict):

| relative noise | tol | open: RHP verdicts / no verdict (of 20) | 50 ohm: RHP / no verdict | AAA support points (median) |
|---|---|---|---|---|
| 0 | 1e-10 | 0 / 0 of 1 | 0 / 0 of 1 | 34 |
| 0 | 1e-09 | 0 / 0 of 1 | 0 / 0 of 1 | 19 |
| 1e-09 | 1e-10 | 0 / 0 | 2 / 0 | 80 |
| 1e-09 | 1e-09 | 0 / 0 | 0 / 0 | 34 |
| 1e-08 | 1e-10 | 9 / 0 | 7 / 0 | 80 |
| 1e-08 | 1e-09 | 9 / 0 | 7 / 0 | 80 |
| 1e-07 | both | 13 / 0 | 11 / 0 | 80 |
| 1e-06 | both | 20 / 0 | 20 / 0 | 80 |
| 1e-05 | both | 20 / 0 | 20 / 0 | 80 |

A stable port read "unstable" in 35-100 % of draws at the noise KLU gave (1e-7..2e-5), and never "no verdict".
The existing known-answer test (tests/test_stability_twin.py) draws noise at 1e-9 only, which is why it passes.
Proposed (described, not done: product code untouched):
- a known-answer test of fit_verdict on a stable stand-in (tests/cases/stab_tank.py) at 1e-8..1e-5 relative
  noise that requires "stable or StabilityError, never a right-half-plane pole";
- fit_verdict fails closed (StabilityError -> the maps' / MC's "undecided", then the finer method) when AAA stops
  at AAA_MMAX without reaching its tolerance (measured with analysis/redesign/e/cap_check.py on the same draws:
  of the 240 wrong right-half-plane verdicts at noise 1e-9..1e-5, 239 came from fits at the 80-point cap, 1
  from a fit below it -- noise 1e-8 at tol 1e-9, 79 points), or when a right-half-plane pole's residue is within a factor (say
  100) of the fit's achieved residual rather than of a fixed 1e-8;
- a data check before any twin verdict: the voltage-driven and current-driven Z of the same code must agree to
  about the fit's tolerance (maps already runs both benches at the same check points: max |zv/zc - 1| of
  2.1e-5 on the study-D run would have flagged the data, not the circuit);
- for wrapped views, the kick is possible again with the pw2dn junction given its own model minus the
  ~1e-9 ohm series resistance (fine.py nors_view; DC and capacitance identical): 1 us runs in 1-3 min per
  point, and a 1 us kick resolves the 10-17 MHz mode's damping to 3 digits via a matrix pencil (section 2),
  where the maps' 400 ns p2p ratio only says "decays"; the same substitution also removes KLU's AC noise
  (6.2e-10 instead of 3.5e-7).

## 5. The margin at every condition and along the C2 line; one more fit artefact (on clean data)

`sh analysis/redesign/e/zeta.sh stab_vT2` (Sparse ac bench at the maps' Rloss 0 / +10 points and at each target's
C2-max code, the top of the Rloss >= 0 range; 54 points; `build/study_e_stab/zeta/stab_vT2/summary.md`).  No
right-half-plane pole of the clean data's fit at AAA 1e-9 anywhere; the least damped mode into 50 ohm per
condition (the floating-capacitor mode; Re p / abs p):

| condition | 39.6 nH: R0 / +10 / C2 max | 60 nH | 80.8 nH | least |
|---|---|---|---|---|
| tt 1.8 V | 15.3 MHz -0.194 / 12.8 -0.180 / 6.4 -0.146 | 16.8 -0.233 / 14.6 -0.218 / 6.4 -0.158 | 15.1 -0.113 / 13.2 -0.114 / 6.6 -0.114 | -0.113 |
| tt 1.62 V | 15.5 -0.249 / 13.1 -0.227 / 6.4 -0.168 | 17.1 -0.299 / 15.0 -0.277 / 6.3 -0.180 | 15.3 -0.111 / 13.6 -0.113 / 6.5 -0.113 | -0.111 |
| ss 1.8 V | 14.3 **-0.092** / 12.1 -0.093 / 6.4 -0.101 | 15.8 -0.117 / 13.9 -0.116 / 6.3 -0.112 | 14.1 -0.104 / 12.5 -0.106 / 6.6 -0.109 | **-0.092** |
| ss 1.62 V | 15.2 -0.157 / 13.0 -0.149 / 6.2 -0.129 | 17.2 -0.119 / 15.3 -0.118 / 6.1 -0.113 | 14.7 -0.097 / 13.2 -0.098 / 6.4 -0.105 | -0.097 |
| ff 1.8 V | 16.3 -0.329 / 13.4 -0.291 / 6.4 -0.199 | 17.9 -0.341 / 15.2 -0.311 / 6.4 -0.197 | 16.1 -0.117 / 14.0 -0.120 / 6.6 -0.118 | -0.117 |
| ff 1.62 V | 16.5 -0.286 / 13.8 -0.258 / 6.4 -0.180 | 18.0 -0.371 / 15.6 -0.338 / 6.3 -0.206 | 16.2 -0.134 / 14.2 -0.134 / 6.5 -0.124 | -0.124 |

The open port's least damped oscillating modes are the ~10-13 MHz mode at -0.36..-0.54 and the SRF resonance at
0.66-1.82 GHz, -0.25..-0.44.  **vT2 is stable, open and into 50 ohm, at every checked code of the six
conditions; its smallest margin is -0.092 (ss 1.8 V, 39.6 nH, 14.3 MHz: e-fold decay in 121 ns).**

One more artefact, this time of the current-driven fit itself on clean (Sparse, 5.8e-10) data: ff 1.62 V,
39.6 nH, Rloss 0 (band 2, trim -33.04 uA, C1 3.0909 pF, C2 407.4 fF): fit_verdict at AAA_TOL 1e-10 keeps a real
pole at 1678 MHz with Re p / abs p = **+0.999** (relative residue 2.2e-7) next to a mirror real pole at 1936 MHz,
-1.000: a pair straddling the axis that fits the smooth high-frequency tail below the data's noise.  At 1e-9
the pair is one real pole at 1933 MHz, -1.000.  The 1 us kick at that code (`.../ff_1p62_39.6_0/tran_klu`)
decays: open 12.72 MHz -0.503 (the fit's 12.68 MHz -0.500), 50 ohm 16.53 MHz -0.287 (fit 16.52 -0.286); a pole
at +0.999 x 2 pi x 1.68 GHz (e-fold in 0.1 ns) would have run the port away within the first nanosecond.
The maps' own fit at that point (KLU data) happened to say stable.  So the current-driven fit at AAA_TOL
stands as close to its data's noise as the twin did: the same fail-closed rule (section 4) is needed for it.

Over the sweep's variants (section 6) the same: the clean Sparse data's fit at AAA_TOL 1e-10 reports a
near-real "right-half-plane" pole (Re p / abs p +0.75..+0.999, 0.39-2.8 GHz) at 1 of 54 vT2 points, 1 of 18
(stab_t15), 1 of 18 (stab_r400), 4 of 18 (stab_t09); at 1e-9 at none (`analysis/redesign/e/rhpcount.py`).
The kick at stab_t09 ss 1.62 V 80.8 nH Rloss 0 (the fit's "501 MHz +0.966"; folder
`build/study_e_stab/zeta/stab_t09/ss_1p62_80.8_0/tran_klu`) decays like every other (open 11.56 MHz -0.520).
(The matrix pencil also returns a 0.12-0.29 MHz component with a small positive real part at every point: the
port's slow DC loop, 0.07-0.2 MHz, whose 5-14 us period a 1 us window cannot resolve; the AC fits put it at
0.195 MHz, -0.71 and a real pole at 0.073 MHz.  A 20 us kick at vT2 ss 1.62 V, 80.8 nH, Rloss 0 (step <= 1 ns,
`build/study_e_stab/vT2/ss_1p62_80.8_0/tran_long`, tail 0.3-20 us at 5 ns) resolves it: open 0.198 MHz -0.722,
50 ohm 0.211 MHz -0.905, and the 50-ohm mode again at 14.646 MHz -0.097 (fit 14.66 MHz -0.097); the response
falls to 3e-10 V (open) / 6e-11 V (50 ohm) from a 4.5e-4 / 4.5e-5 V peak.)

## 6. The family (sch_par, M6 24 fingers, C1 <= 10 pF, C2 <= 4 pF; the C2 branch's tau and RS2 swept)

Since vT2's instability was an artefact, the sweep's question is no longer "where is it stable" -- every run
below is port_stable True by both methods of today's tree and by the clean-data fit at 1e-9 -- but where the
rows hold and how much damping the floating-capacitor mode keeps.  Variants by `analysis/redesign/d/variant.py
NAME <args> --maps ss/1.62,ff/1.8` (the two conditions that bind: ss 1.62 V has the least damping, ff 1.8 V the
weakest floor), folders `build/study_d/<NAME>/repo/build/maps_<cond>.json`; modes by `analysis/redesign/e/zeta.sh
NAME` (`build/study_e_stab/zeta/<NAME>/`), table by `analysis/redesign/e/rows.py`.  "rows": floor <= -20 ohm at
all three targets at the maps' final codes, Rloss +10 reached, Leq change <= 8 %, Idd <= 4 mA, Leq 40 / 80 nH
reached.  SRF shown for SRF.md's study; it fails (< 1.0 GHz) everywhere here.

Variants (all: M6 24 fingers, C1 <= 10 pF, C2 <= 4 pF, the C2 branch with R = tau / C2; stab_vT2 = study D's vT2):

| name | tau ns | RS2 ohm (model) | other | conditions run |
|---|---|---|---|---|
| stab_vT2 | 1.2 | 210 (2p85) | | six |
| stab_t03 / t06 / t09 / t15 | 0.3 / 0.6 / 0.9 / 1.5 | 210 | | ss 1.62, ff 1.8 (t15: six) |
| stab_r120 | 1.2 | 120 (res_high_po_5p73; 100 ohm is below that model's lmin) | | ss 1.62, ff 1.8 |
| stab_r400 / r600 | 1.2 | 400 / 600 (2p85) | | six |
| stab_m12 | 1.2 | 210 | M6 12 fingers | ss 1.62, ff 1.8 |

Rows (maps on sch_par; "least damped 50-ohm mode": over the Rloss 0, +10 ohm and C2-max codes of the three targets, Sparse data, AAA 1e-10, kept poles; (*) see below):

| variant | condition | Leq min / max nH | floor 39.6 / 60 / 80.8 ohm | top (min over targets) ohm | Leq change % | SRF GHz | Idd mA | port_stable fit / twin | least damped 50-ohm mode MHz / Re p/abs p | rows (floor <= -20, +10, change <= 8 %, Idd <= 4) |
|---|---|---|---|---|---|---|---|---|---|---|
| stab_vT2 | ff 1.62 V | 39.60 / 80.79 | -20.9 / -35.5 / -63.9 | +43.8 | 3.87 | 0.84 | 3.59 | True / True | 6.5 / -0.124 | yes |
| stab_vT2 | ff 1.8 V | 39.59 / 80.80 | -18.2 / -28.8 / -51.2 | +39.5 | 2.14 | 0.89 | 3.86 | True / True | 16.1 / -0.117 | no |
| stab_vT2 | ss 1.62 V | 39.60 / 80.80 | -46.8 / -64.6 / -142.6 | +49.6 | 3.14 | 0.74 | 3.21 | True / True | 14.7 / -0.097 | yes |
| stab_vT2 | ss 1.8 V | 39.60 / 80.79 | -43.1 / -66.4 / -115.1 | +41.0 | 2.96 | 0.80 | 3.47 | True / True | 14.3 / -0.092 | yes |
| stab_vT2 | tt 1.62 V | 39.60 / 80.79 | -35.2 / -55.5 / -96.6 | +45.3 | 2.07 | 0.80 | 3.38 | True / True | 15.3 / -0.111 | yes |
| stab_vT2 | tt 1.8 V | 39.60 / 80.79 | -28.6 / -45.1 / -78.3 | +39.9 | 2.64 | 0.85 | 3.64 | True / True | 15.1 / -0.113 | yes |
| stab_t03 | ff 1.8 V | 39.50 / 80.82 | -3.5 / -23.6 / -42.1 | +38.2 | 7.60 | 0.92 | 3.86 | True / True | 13.7 / -0.103 | no |
| stab_t03 | ss 1.62 V | 51.87 / 80.80 | -25.3 / -41.6 / -84.3 | +48.1 | 3.40 | 0.85 | 3.22 | True / True | 17.0 / -0.102 | no |
| stab_t06 | ff 1.8 V | 39.42 / 80.80 | -5.2 / -28.9 / -34.9 | +39.1 | 4.31 | 0.91 | 3.86 | True / True | 6.4 / -0.106 | no |
| stab_t06 | ss 1.62 V | 46.14 / 80.80 | -25.5 / -60.9 / -67.9 | +49.8 | 1.22 | 0.85 | 3.21 | True / True | 15.6 / -0.098 | no |
| stab_t09 | ff 1.8 V | 39.60 / 80.80 | -11.0 / -34.7 / -43.0 | +38.1 | 2.95 | 0.90 | 3.86 | True / True | 15.1 / -0.108 | no |
| stab_t09 | ss 1.62 V | 39.60 / 80.79 | -26.9 / -36.2 / -102.3 | +53.4 | 3.44 | 0.79 | 3.22 | True / True | 16.6 / -0.109 | yes |
| stab_t15 | ff 1.62 V | 39.60 / 80.79 | -30.8 / -47.5 / -75.9 | +41.7 | 1.91 | 0.82 | 3.59 | True / True | 14.9 / -0.115 | yes |
| stab_t15 | ff 1.8 V | 39.59 / 80.80 | -24.0 / -37.8 / -59.5 | +38.1 | 2.22 | 0.87 | 3.86 | True / True | 6.6 / -0.118 | yes |
| stab_t15 | ss 1.62 V | 39.60 / 80.79 | -67.9 / -102.7 / -185.8 | +45.6 | 3.30 | 0.70 | 3.21 | True / True | 13.4 / -0.086 | yes |
| stab_t15 | ss 1.8 V | 39.60 / 80.79 | -56.8 / -87.7 / -138.1 | +37.8 | 4.10 | 0.78 | 3.47 | True / True | 12.9 / -0.084 | yes |
| stab_t15 | tt 1.62 V | 39.60 / 80.79 | -46.9 / -73.9 / -119.0 | +42.6 | 1.88 | 0.77 | 3.38 | True / True | 13.8 / -0.101 | yes |
| stab_t15 | tt 1.8 V | 39.60 / 80.80 | -36.8 / -57.6 / -92.0 | +37.9 | 2.42 | 0.83 | 3.64 | True / True | 13.8 / -0.103 | yes |
| stab_r120 | ff 1.8 V | 39.60 / 80.80 | -16.8 / -26.7 / -49.7 | +40.2 | 2.51 | 0.89 | 3.86 | True / True | 6.5 / -0.113 | no |
| stab_r120 | ss 1.62 V | 39.05 / 80.79 | -39.2 / -58.2 / -130.9 | +51.9 | 3.37 | 0.76 | 3.21 | True / True | 6.3 / -0.103 | yes |
| stab_r400 | ff 1.62 V | 39.60 / 80.80 | -27.7 / -42.8 / -76.0 | +40.7 | 1.32 | 0.82 | 3.59 | True / True | 6.5 / -0.204 | yes |
| stab_r400 | ff 1.8 V | 39.60 / 80.80 | -21.3 / -33.8 / -59.3 | +37.3 | 1.57 | 0.87 | 3.85 | True / True | 6.6 / -0.197 | yes |
| stab_r400 | ss 1.62 V | 39.60 / 80.79 | -64.9 / -99.9 / -178.5 | +43.8 | 2.18 | 0.71 | 3.22 | True / True | 13.2 / -0.102 | yes |
| stab_r400 | ss 1.8 V | 39.60 / 80.80 | -54.0 / -81.6 / -134.4 | +36.3 | 1.75 | 0.78 | 3.48 | True / True | 12.9 / -0.093 (*) | yes |
| stab_r400 | tt 1.62 V | 39.60 / 80.79 | -45.3 / -68.2 / -118.8 | +41.0 | 1.28 | 0.77 | 3.39 | True / True | 6.5 / -0.185 | yes |
| stab_r400 | tt 1.8 V | 39.60 / 80.80 | -35.6 / -56.4 / -90.3 | +36.6 | 1.60 | 0.83 | 3.64 | True / True | 6.6 / -0.163 | yes |
| stab_r600 | ff 1.62 V | 39.60 / 80.80 | -35.2 / -54.3 / -94.2 | +36.5 | 0.50 | 0.78 | 3.59 | True / True | 6.4 / -0.336 | yes |
| stab_r600 | ff 1.8 V | 39.60 / 80.80 | -25.9 / -40.7 / -70.3 | +34.2 | 0.87 | 0.85 | 3.85 | True / True | 6.6 / -0.315 | yes |
| stab_r600 | ss 1.62 V | 39.60 / 80.80 | -100.5 / -154.8 / -270.2 | +33.7 | 1.71 | 0.64 | 3.22 | True / True | 6.7 / -0.253 | yes |
| stab_r600 | ss 1.8 V | 39.60 / 80.80 | -73.9 / -112.6 / -179.0 | +28.7 | 1.56 | 0.73 | 3.48 | True / True | 6.5 / -0.247 | yes |
| stab_r600 | tt 1.62 V | 39.60 / 80.80 | -60.6 / -93.0 / -155.7 | +34.6 | 0.89 | 0.72 | 3.39 | True / True | 6.4 / -0.305 | yes |
| stab_r600 | tt 1.8 V | 39.60 / 80.80 | -45.4 / -69.2 / -113.6 | +31.8 | 0.90 | 0.79 | 3.65 | True / True | 6.4 / -0.300 | yes |
| stab_m12 | ff 1.8 V | 39.60 / 80.80 | -17.2 / -40.2 / -63.8 | +39.6 | 12.60 | 0.84 | 3.88 | True / True | 6.5 / -0.211 | no |
| stab_m12 | ss 1.62 V | 39.60 / 80.79 | -43.6 / -66.4 / -136.6 | +49.9 | 3.39 | 0.75 | 3.25 | True / True | 14.9 / -0.101 | yes |

The 50-ohm mode per target and code (MHz, Re p / abs p), `analysis/redesign/e/modes.py`:

| variant | condition | 39.6 nH: R0 / +10 / C2 max | 60 nH | 80.8 nH | least | 
|---|---|---|---|---|---|
| stab_vT2 | ff_1p62 | 16.5 -0.286 / 13.8 -0.258 / 6.4 -0.180 | 18.0 -0.371 / 15.6 -0.338 / 6.3 -0.206 | 16.2 -0.134 / 14.2 -0.134 / 6.5 -0.124 | -0.124 |
| stab_vT2 | ff_1p8 | 16.3 -0.329 / 13.4 -0.291 / 6.4 -0.199 | 17.9 -0.341 / 15.2 -0.311 / 6.4 -0.197 | 16.1 -0.117 / 14.0 -0.120 / 6.6 -0.118 | -0.117 |
| stab_vT2 | ss_1p62 | 15.2 -0.157 / 13.0 -0.149 / 6.2 -0.129 | 17.2 -0.119 / 15.3 -0.118 / 6.1 -0.113 | 14.7 -0.097 / 13.2 -0.098 / 6.4 -0.105 | -0.097 |
| stab_vT2 | ss_1p8 | 14.3 -0.092 / 12.1 -0.093 / 6.4 -0.101 | 15.8 -0.117 / 13.9 -0.116 / 6.3 -0.112 | 14.1 -0.104 / 12.5 -0.106 / 6.5 -0.109 | -0.092 |
| stab_vT2 | tt_1p62 | 15.5 -0.249 / 13.1 -0.227 / 6.3 -0.168 | 17.1 -0.299 / 15.0 -0.277 / 6.3 -0.180 | 15.3 -0.111 / 13.6 -0.113 / 6.5 -0.113 | -0.111 |
| stab_vT2 | tt_1p8 | 15.3 -0.194 / 12.8 -0.180 / 6.4 -0.146 | 16.8 -0.233 / 14.6 -0.218 / 6.4 -0.158 | 15.1 -0.113 / 13.2 -0.114 / 6.6 -0.114 | -0.113 |
| stab_t03 | ff_1p8 | 19.0 -0.132 / 15.8 -0.122 / 6.4 -0.107 | 16.5 -0.104 / 13.7 -0.103 / 6.5 -0.104 | 15.3 -0.117 / 12.7 -0.118 / 6.6 -0.116 | -0.103 |
| stab_t03 | ss_1p62 | 18.1 -0.105 / 15.5 -0.103 / 6.1 -0.104 | 17.0 -0.102 / 14.6 -0.102 / 6.2 -0.105 | 15.1 -0.104 / 13.0 -0.107 / 6.4 -0.112 | -0.102 |
| stab_t06 | ff_1p8 | 18.7 -0.114 / 15.4 -0.111 / 6.4 -0.106 | 15.9 -0.107 / 13.2 -0.107 / 6.5 -0.108 | 18.2 -0.124 / 15.7 -0.127 / 6.5 -0.118 | -0.106 |
| stab_t06 | ss_1p62 | 17.8 -0.105 / 15.2 -0.104 / 6.1 -0.105 | 15.6 -0.098 / 13.4 -0.100 / 6.3 -0.105 | 18.6 -0.115 / 16.5 -0.118 / 6.1 -0.114 | -0.098 |
| stab_t09 | ff_1p8 | 17.6 -0.213 / 14.5 -0.194 / 6.4 -0.146 | 15.1 -0.108 / 12.6 -0.109 / 6.6 -0.110 | 17.3 -0.125 / 14.9 -0.127 / 6.5 -0.120 | -0.108 |
| stab_t09 | ss_1p62 | 17.3 -0.211 / 14.7 -0.195 / 6.1 -0.145 | 19.6 -0.166 / 17.4 -0.162 / 6.0 -0.127 | 16.6 -0.109 / 14.8 -0.111 / 6.2 -0.112 | -0.109 |
| stab_t15 | ff_1p62 | 15.0 -0.353 / 12.5 -0.314 / 6.4 -0.218 | 16.4 -0.370 / 14.3 -0.338 / 6.4 -0.215 | 14.9 -0.115 / 13.1 -0.116 / 6.5 -0.115 | -0.115 |
| stab_t15 | ff_1p8 | 15.1 -0.362 / 12.5 -0.320 / 6.5 -0.222 | 16.4 -0.384 / 14.1 -0.348 / 6.5 -0.223 | 15.0 -0.118 / 13.1 -0.120 / 6.6 -0.118 | -0.118 |
| stab_t15 | ss_1p62 | 13.4 -0.086 / 11.6 -0.087 / 6.3 -0.098 | 14.8 -0.097 / 13.3 -0.098 / 6.2 -0.103 | 13.0 -0.089 / 11.8 -0.090 / 6.5 -0.099 | -0.086 |
| stab_t15 | ss_1p8 | 12.9 -0.084 / 11.0 -0.086 / 6.5 -0.096 | 14.1 -0.096 / 12.6 -0.097 / 6.4 -0.103 | 12.7 -0.087 / 11.4 -0.090 / 6.7 -0.099 | -0.084 |
| stab_t15 | tt_1p62 | 14.0 -0.198 / 12.0 -0.184 / 6.4 -0.151 | 15.4 -0.240 / 13.6 -0.225 / 6.4 -0.164 | 13.8 -0.101 / 12.4 -0.103 / 6.6 -0.107 | -0.101 |
| stab_t15 | tt_1p8 | 14.0 -0.179 / 11.8 -0.167 / 6.5 -0.143 | 15.3 -0.211 / 13.4 -0.199 / 6.5 -0.154 | 13.8 -0.103 / 12.2 -0.104 / 6.6 -0.108 | -0.103 |
| stab_r120 | ff_1p8 | 16.5 -0.294 / 13.6 -0.262 / 6.4 -0.178 | 18.1 -0.300 / 15.5 -0.276 / 6.4 -0.175 | 16.4 -0.120 / 14.2 -0.122 / 6.5 -0.113 | -0.113 |
| stab_r120 | ss_1p62 | 15.8 -0.145 / 13.5 -0.138 / 6.2 -0.117 | 17.6 -0.123 / 15.7 -0.122 / 6.1 -0.108 | 15.2 -0.104 / 13.7 -0.104 / 6.3 -0.103 | -0.103 |
| stab_r400 | ff_1p62 | 15.7 -0.432 / 13.0 -0.379 / 6.4 -0.257 | 17.3 -0.460 / 14.9 -0.415 / 6.3 -0.256 | 15.4 -0.290 / 13.4 -0.271 / 6.5 -0.204 | -0.204 |
| stab_r400 | ff_1p8 | 15.8 -0.411 / 12.9 -0.358 / 6.4 -0.249 | 17.3 -0.439 / 14.7 -0.395 / 6.4 -0.250 | 15.6 -0.272 / 13.4 -0.255 / 6.6 -0.197 | -0.197 |
| stab_r400 | ss_1p62 | 13.8 -0.225 / 11.8 -0.209 / 6.3 -0.174 | 15.4 -0.232 / 13.7 -0.220 / 6.2 -0.171 | 13.2 -0.102 / 11.9 -0.104 / 6.5 -0.118 | -0.102 |
| stab_r400 | ss_1p8 | 13.3 -0.166 / 11.2 -0.158 / 6.4 -0.149 | 14.7 -0.172 / 12.9 -0.166 (*) / 6.4 -0.149 | 12.9 -0.093 / 11.4 -0.097 / 6.6 -0.114 | -0.093 |
| stab_r400 | tt_1p62 | 14.4 -0.341 / 12.2 -0.305 / 6.4 -0.224 | 16.0 -0.354 / 14.1 -0.325 / 6.3 -0.219 | 14.1 -0.241 / 12.5 -0.228 / 6.5 -0.185 | -0.185 |
| stab_r400 | tt_1p8 | 14.5 -0.312 / 12.0 -0.279 / 6.5 -0.214 | 15.8 -0.378 / 13.7 -0.344 / 6.4 -0.233 | 14.2 -0.190 / 12.4 -0.184 / 6.6 -0.163 | -0.163 |
| stab_r600 | ff_1p62 | 14.7 -0.560 / 12.1 -0.485 / 6.4 -0.336 | 16.2 -0.613 / 13.9 -0.546 / 6.3 -0.339 | 14.1 -0.540 / 12.2 -0.487 / 6.5 -0.340 | -0.336 |
| stab_r600 | ff_1p8 | 15.1 -0.528 / 12.2 -0.454 / 6.4 -0.318 | 16.5 -0.574 / 13.9 -0.507 / 6.4 -0.322 | 14.7 -0.494 / 12.5 -0.444 / 6.6 -0.315 | -0.315 |
| stab_r600 | ss_1p62 | 11.7 -0.335 / 10.0 -0.306 / 6.4 -0.255 | 13.0 -0.362 / 11.6 -0.337 / 6.3 -0.256 | 10.8 -0.310 / 9.7 -0.293 / 6.7 -0.253 | -0.253 |
| stab_r600 | ss_1p8 | 11.6 -0.314 / 9.7 -0.285 / 6.5 -0.247 | 12.9 -0.347 / 11.3 -0.321 / 6.5 -0.253 | 11.0 -0.307 / 9.7 -0.288 / 6.8 -0.252 | -0.247 |
| stab_r600 | tt_1p62 | 13.0 -0.453 / 10.9 -0.401 / 6.4 -0.305 | 14.3 -0.511 / 12.6 -0.464 / 6.4 -0.315 | 12.3 -0.463 / 10.8 -0.425 / 6.6 -0.325 | -0.305 |
| stab_r600 | tt_1p8 | 13.2 -0.448 / 10.9 -0.392 / 6.5 -0.301 | 14.6 -0.477 / 12.5 -0.430 / 6.4 -0.300 | 12.7 -0.450 / 11.0 -0.410 / 6.7 -0.316 | -0.300 |
| stab_m12 | ff_1p8 | 16.5 -0.362 / 13.6 -0.318 / 6.5 -0.211 | the ~15 MHz mode overdamped at R0 / +10 (least damped oscillating poles 125.9 -0.855 / 769.8 -0.589) / 6.5 -0.457 | (112.2 -0.960 / 350.8 -0.639) / 6.7 -0.486 | -0.211 |
| stab_m12 | ss_1p62 | 15.4 -0.172 / 13.2 -0.163 / 6.2 -0.135 | 17.2 -0.166 / 15.3 -0.160 / 6.1 -0.130 | 14.9 -0.101 / 13.4 -0.103 / 6.4 -0.108 | -0.101 |

(*) stab_r400 ss 1.8 V 60 nH +10 ohm: the 1e-10 fit of 1/(Z+50) keeps an artefact at 170 MHz, +0.996 (gone at 1e-9); the kick there (`build/study_e_stab/zeta/stab_r400/ss_1p8_60_hi/tran_klu`) decays, 50 ohm 12.944 MHz -0.1663 against the fit's 12.948 MHz -0.1663.  All clean-data RHP readings at 1e-10 over the sweep (rhpcount.py): stab_t15 3 of 54, stab_r400 2 of 54, stab_r600 4 of 54, stab_m12 2 of 18, stab_t09 4 of 18, stab_t03 / t06 / r120 0 of 18; at 1e-9: none anywhere.


## 7. The family: conclusions

- **Every variant run is stable** (port_stable True by the maps' fit and today's twin; no right-half-plane pole
  of the clean data at 1e-9; the kicks decay).  So the family has no unstable corner in tau 0.3-1.5 ns, RS2
  120-600 ohm, M6 12 / 24 fingers at the codes the maps choose: the instability that study D reported was the
  twin's artefact throughout.
- **The stability margin** is the 50-ohm floating-capacitor mode.  With RS2 <= 210 ohm its damping sits at
  Re p / abs p = -0.09..-0.12 at the 80.8 nH target and at ss: that is where the maps' margin rule
  (trim raised until min Re Z >= -40 ohm, mapsolve.MARGIN_MIN_RE_OHM) binds, so the margin is the rule's,
  whatever tau is (tau 0.3-1.5 ns: -0.084..-0.109 at ss 1.62 V).  RS2 is the element that damps it: 400 ohm gives
  -0.16..-0.20 at tt / ff (ss still -0.09..-0.10 at 80.8 nH), 600 ohm -0.25..-0.34 at every condition and code.
- **The rows** (floor <= -20 ohm at 40 / 60 / 80 nH on the maps' codes, +10 ohm, change <= 8 %, Idd <= 4 mA) at
  all six conditions: stab_t15, stab_r400, stab_r600.  vT2 misses one cell (ff 1.8 V, 39.6 nH floor -18.2 ohm on
  the maps' code); tau <= 0.9 ns and RS2 120 ohm miss the ff 1.8 V 39.6 nH floor (-3.5..-16.8 ohm), tau <= 0.6 ns
  also the 39.6 nH target at ss 1.62 V (46-52 nH); M6 12 fingers misses ff 1.8 V (floor -17.2, change 12.6 %).
- The ranges the codes use: C1 up to 5.2 (vT2) .. 6.3 pF (stab_r600, ff 1.8 V, 80.8 nH), C2 at +10 ohm up to
  1.34 .. 2.31 pF; C2 up to the 4 pF range end is stable (Rloss up to +29..+83 ohm, mode at 6.1-6.8 MHz,
  -0.10..-0.34).
- **Best stable variant (most margin with every row): stab_r600** = `--set M6.nf=24 --set RS2.ohm=600
  --set codes.c1_max=10e-12 --set codes.c2_max=4e-12 --tau 1.2e-9`: least 50-ohm damping -0.247 (ss 1.8 V;
  -0.25..-0.34 elsewhere), floor 39.6 nH -25.9 (ff 1.8 V) .. -100.5 ohm, top >= +28.7 ohm, Leq change <= 1.71 %,
  Idd <= 3.85 mA, Leq 39.60 / 80.80 nH at all six; its cost is the SRF, 0.64 (ss 1.62 V) .. 0.85 GHz, the
  lowest of the family (vT2 0.74-0.89).  If the SRF weighs more: stab_r400 (RS2 400 ohm) holds the rows at all
  six with least damping -0.093 and SRF 0.71-0.87 GHz; stab_t15 (tau 1.5 ns) -0.084, SRF 0.70-0.87.  None
  reaches SRF >= 1.0 GHz (not this study's row).
