# mc_yield (>= 38 of 40 seeds): the four unstable seeds of the landed flow, and the fix

Row: `mc_yield`, >= 38 of 40 seeds (1..40) reach |Rloss| <= 2 ohm and Leq 60 nH +- 5 % at tt_mm,
1.62 V, with a stable port (open and into 50 ohm); the criterion is read from the spec, never retyped.
All runs below: schematic netlist of main at e03e349, its maps.json (60 nH code at tt 1.62 V: band 2,
trim -9.748 uA, C1 3.066 pF, C2 806 fF), 2 cores (`taskset -c 4,5`, `--workers 2`), ngspice one thread.
A pole p is given by its frequency |p| / 2 pi and zeta = Re p / abs(p) (> 0: right half-plane; the
fit counts a pole unstable above stability.RHP_MARGIN = 1e-4).

| | landed flow (main e03e349) | this branch |
|---|---|---|
| 40 seeds 1..40 | 36 (27, 28, 36, 39 unstable) | **39 pass, 0 undecided, 1 fail (seed 28)** |
| 80 seeds 20261217..20261296 (issue 12's draw) | 75 (20261220, 21, 25, 41, 47 unstable) | **80 pass, 0 undecided, 0 fail** |

## 1. Cause of the landed verdicts: the pole fit read 7-digit data

mc.py wrote each seed's 10 kHz-10 GHz sweep with `wrdata` at ngspice's default 7 digits, where the
maps' fit reads 15 (stability.py: "AAA fits 7-digit data down to its rounding noise and then places
spurious pole/zero pairs").  On 7-digit data AAA runs to its cap of 80 support points and puts
right-half-plane poles at 0.03-3000 MHz into nearly every seed; the landed MC kept only the poles
that the fits on the even and odd halves found again, which still left chance poles (seed 27: "open
RHP 24.1 MHz" at zeta 0.80, a mode that would grow e-fold in 8 ns; seed 36: 12.1 MHz at 0.99).
The same sweeps rounded to 7 digits and fitted again (`analysis/attempts/mc_yield/digits.py
build/runs/mc40/mc_dev.json build/runs/extra80/mc_extra_dev.json`, the 120 seeds of this branch's
runs):

| sweep digits | AAA support points | seeds with a right-half-plane pole (plain fit, open or 50 ohm) |
|---|---|---|
| 7 (the landed flow's) | 80 (its cap) at every seed | 115 of 120 |
| 15 (this branch) | 15-18 | 1 of 120 (seed 28) |

With 15 digits the fit gives the circuit's own handful of poles, and the verdicts no longer move
with the trim: a +-0.05 % trim shift (the landed notes: "flipped 3 seeds' verdicts") moves the
50-ohm mode of seed 28 from zeta +0.0033 to +0.0031 / +0.0035, of seed 39 from -0.0337 to
-0.0339 / -0.0336, of seed 40 from -0.0421 to -0.0422 / -0.0419 (cause.py, below).  The issue's five
unstable extra seeds read min Re Z -14, -27, -14, -24, -17 ohm and are stable by both methods; the
seed with "fit unstable / kick stable" (20261241) is stable by both.

## 2. The one seed that is unstable: seed 28, the floating-capacitor mode into 50 ohm

Run: `PYTHONPATH=. .venv/bin/python analysis/attempts/mc_yield/cause.py --mc build/runs/mc40/mc_dev.json
--out build/runs/cause --seeds 28,39,40` (52 s).  The kit's mismatch (tt_mm) is one threshold shift
per device instance, the BSIM4 instance parameter `delvto` (`setseed` + `mc_source` redraws it; read
back by `print @m.<instance>[delvto]`), so a draw can be switched off device by device with
`alter ... [delvto] = 0`; C1 / C2 are re-solved each time exactly as mc.py does.

**Which mode.**  The port into 50 ohm has one lightly damped pole pair at 15-20 MHz (the
floating-capacitor mode; the open port's counterpart at 12-14 MHz is damped at zeta -0.4..-0.6
at every seed).  Without mismatch it sits at 17.3 MHz, zeta -0.295, min Re Z -20 ohm at
17.1 MHz.  Over the seeds its damping follows min Re Z (correlation -0.97, 40 seeds) and the
nominal-code Leq (+0.72: a draw that raises the loop gain makes the solve take C1 down):

| seed | nominal-code Leq nH, Rloss ohm | solved C1 pF, C2 fF | 50-ohm mode MHz, zeta | min Re Z ohm (MHz) | verdict |
|---|---|---|---|---|---|
| none (no mismatch) | 60.10, +0.02 | 3.058, 803 | 17.3, -0.295 | -20.0 (17.1) | stable |
| 28 | 68.78, -12.53 | 2.491, 836 | 17.0, **+0.0033** | -54.7 (14.7) | unstable (fit and kick) |
| 39 | 67.49, -1.20 | 2.534, 669 | 18.3, -0.034 | -49.8 (15.8) | stable (settled by the finer method) |
| 40 | 67.46, -17.94 | 2.629, 967 | 16.3, -0.042 | -47.7 (14.7) | stable (settled by the finer method) |
| 32 | 68.07, -25.19 | 2.558, 1030 | 15.4, -0.085 | -42.4 (13.6) | stable |
| 20261251 | 69.61, -9.01 | 2.415, 758 | 17.6, -0.051 | -46.8 (15.8) | stable (settled by the finer method) |

Over the 40 seeds the mode's zeta has mean -0.271, std 0.117; over the 80 extra seeds -0.323,
std 0.117.  Seed 28 is the 2.3-sigma tail of that spread; three more of the 120 (39, 40, 20261251)
sit within 0.055 of the axis.

**Against which pairs** (seed 28: zeta of the 50-ohm mode with one group's mismatch removed /
with only that group's mismatch; each with C1, C2 re-solved):

| group (delvto of seed 28, mV) | without it | only it |
|---|---|---|
| all (drawn) | +0.0033 | |
| M6 (-2.50) + its mirror reference vbn6 (+1.02) | **-0.113** | -0.190 |
| M1 (-0.42) + its reference vbn1 (+3.88) | -0.095 | -0.274 |
| trim: MTN (-1.94), MTP (+1.54) + references vtn (+4.96), **vtp (-22.70)** | -0.089 | -0.197 |
| MP2, MPI + their reference vbp (+9.06) | -0.044 | -0.259 |
| M2 + its reference vb2 (+7.51) | -0.020 | -0.315 |
| band (MPIB, MRB, MSWB, ibb mirror), M3/M4/M5/M7/M9, MOS caps | +0.002 .. +0.008 | -0.29 .. -0.30 |

At seeds 39 and 40 one pair carries it: without M6 + vbn6 the mode is at -0.260 / -0.244, and the
vbn6 reference alone (+5.76 / +4.77 mV, 2.4 / 2.0 sigma of its 20 x 0.25 um replica) takes it from
-0.295 to -0.079 / -0.120.  So the mode's damping hangs on **the M6 current against its mirror
reference** (as the mismatch study of issue 6 found), and at seed 28 on the sum of four moderate
draws of which the largest single one is the **trim current's reference** (the vtp replica is a
2 x 0.5 um pfet, sigma ~10.9 mV: -22.7 mV is 2.1 sigma), then M1's and the vbp reference.  The core
devices themselves (M2, M3, M4, M5, M7, M9) and the band branch do not matter.

**Why the nominal trim leaves them there.**  At the 60 nH code the maps' margin rule (trim raised
until min Re Z >= -40 ohm at Rloss 0 and +10 ohm) does not bind on the nominal die (-20 ohm), so the
trim is the flat trim and the nominal die keeps 30 ohm of min Re Z (zeta -0.30) to the 50-ohm
edge.  The MC holds that trim on every die; a draw that raises the loop gain (nominal-code Leq
+12..+16 % at seeds 28, 39, 40, 32) has C1 solved 15-19 % down, and the mode comes to the axis with
nothing to take it back.  One maps margin step (+3 uA) at seed 28 gives zeta -0.109 and min Re Z
-39.0 ohm (C1 2.637 pF, C2 890 fF: solved), i.e. the maps' own rule applied to that die would have
raised its trim one step; +6 uA gives -0.224 / -27.7 ohm.

**How marginal.**  Seed 28: zeta +0.0033 at 17.0 MHz (e-fold growth in 2.8 us), min Re Z
-54.7 ohm (4.7 ohm past the load); both methods say unstable.  Seeds 39, 40: -0.034, -0.042 (min
Re Z -49.8, -47.7 ohm), stable.

## 3. Both methods at every passing seed, and the finer method

Every solved seed is now kicked (the maps' kick bench, `tests/cases/map_kick.spice`, maps.KICK,
maps.evaluate_kick; per worker one process, `setseed` + `mc_source` per seed), besides the pole fit.
Per termination: where the two agree, theirs is the verdict; where they part, or one gives none, the
termination is **undecided** and the seed is never a pass until the finer method settles it.

Candidates for the finer method, measured on known-answer tanks (`tests/cases/stab_tank.py`: a mode
at zeta zeta behind an RC ladder and a port capacitance, exact poles from the stand-in's nodal
matrices; each run through mc.py's own path as a one-seed MC; `analysis/attempts/mc_yield/tanks.py
--out build/runs/tanks` and `--freq 3e5 --zetas 0.01,-0.01,0.003,-0.003`, tables by `tables.py tanks`):

| mode | zeta | pole fit (15 digits) | kick, 400 ns | dense AC fit | kick, 4 us |
|---|---|---|---|---|---|
| into 50 ohm, 19.7 MHz | +0.03 / +0.003 / +0.0003 | right | right | right | right |
| into 50 ohm, 19.7 MHz | -0.03 | right | **wrong** (growth 0.66) | right | right |
| into 50 ohm, 19.7 MHz | -0.003 / -0.0003 | right | **wrong** (0.96, 1.00) | right | **wrong** (0.62, 0.98) |
| open, 17.0 MHz | +0.03 / +0.003 / +0.0003 | right | right | right | right |
| open, 17.0 MHz | -0.03 / -0.003 / -0.0003 | right | **wrong** (0.70, 1.01, 1.04) | right | **wrong** at -0.003, -0.0003 |
| the open tank at +0.03, into 50 ohm (its mode there at -0.034) | | right | **wrong** (0.65) | right | right |
| open / into 50 ohm, 0.3 MHz | +0.01 / +0.003 | right | **wrong** (reads stable) | right | **wrong** (reads stable) |
| open / into 50 ohm, 0.3 MHz | -0.01 / -0.003 | right | right | right | right |
| **wrong of 40 verdicts** | | 0 | 11 | 0 | 8 |
| cost per tank (incl. a kit load) | | 6 s | 7 s | 6 s | 15 s |

The kick reads any mode whose response keeps more than half of itself per third of its run as "not
decaying": at 17-20 MHz every mode between zeta -0.055 and 0 (seeds 39, 40, 20261251 of the core,
whose kick growths 0.53, 0.53, 0.52 are what their settled poles predict: 0.60, 0.56, 0.47); and a
slow growing mode has no time to show (0.3 MHz: 0.3 % of a period per third).  A longer kick moves
that band but never closes it (4 us: 10 x the cost, still wrong at |zeta| <= 0.003).  The dense AC fit
(a 201-point linear sweep over f (1 -+ 0.25) around each suspect -- the fit's RHP poles or its least
damped pole, and the kick's ringing frequency -- fitted together with the wide sweep by the same
fit_verdict) is right on every tank at 1/2 of the long kick's cost, so it is the finer method
(stability.FINE, stability.fine_verdict, mc.run_fine).  mc.json records per seed and termination the
fit's, the kick's and the settled verdict, and how it was settled.

## 4. The fix, and what was not done

The fix is the measurement: the sweep at 15 digits, and the two-method rule with the finer method.
It brings the row to 39 of 40 on the schematic with the design and its nominal code untouched; the
one failing seed (28) is a real mode, found by both methods.

Not done: a per-seed trim.  The trim is a per-die code, and the maps' own rule applied per die (one
+3 uA step at seed 28) would pass seed 28 too; but the count is met without it, the MC then measures
the core at the code a user would program without a per-die calibration, and a per-die trim needs a
test procedure the product does not define yet (an impedance sweep of the port over 1-100 MHz at two
C2 codes per die).  Measured above for the lead, should the product adopt it.

Design changes that would widen the mode's margin (for the re-sizing; evidence in section 2):
1. **The vbn6 reference** (M6's mirror reference, a 20 x 0.25 um finger, sigma 2.4 mV): 2.4 sigma on
   it alone takes the mode from -0.30 to -0.08.  Two fingers (40 x 0.25 um, sigma 1.7 mV; +87 uA) or a
   longer L for M6 and its reference.
2. **The trim references** (vtp: 2 x 0.5 um pfet, sigma ~10.9 mV; vtn: 1 x 0.5 um nfet): the trim
   current's error acts as a trim offset; a reference of 10-20 um^2 (sigma 2.5-3.5 mV) in the bias block.
3. The vbn1 (4 x 0.15 um, sigma 7 mV) and vbp (5 x 0.35 um pfet, sigma 8 mV) references: larger.
4. Or more nominal margin at 60 nH: +3 uA of trim moves the mode by about -0.11 in zeta (the
   maps' margin rule made binding at 60 nH), at the Leq-flatness cost the issue-6 study measured.

## 5. The reported second draw, times

`make mc-extra` (`mc.py --extra`, flow step `mc_extra`): the spec row `mc_extra_seeds` (reported,
gates nothing; `draw: {first: 20261217, seeds: 80}`) gets `mc_extra_seeds_pass / _undecided / _fail`
in figures.json, printed at the end of THE ONE LIST.  Run `build/runs/extra80` (`--out`): **80 pass,
0 undecided, 0 fail**; fit and kick parted at 20261251 only (50 ohm: fit stable, kick growth 0.524),
settled stable by the dense fit (17.6 MHz, zeta -0.051).

Wall times on 2 cores (one ngspice thread each; two runs each, the slower one with other jobs on the
machine): the 40-seed MC 2 min 50 s - 3 min 30 s (seeds 13-15 s, kicks 128-158 s, finer method
7-10 s, checks 18 s; the landed one 72 s); the 80-seed draw 5 min 17 s - 7 min 46 s (seeds 22-32 s,
kicks 263-393 s, finer 7-12 s, checks 19-23 s).  Together +7 to +10 min on `make test`.

The per-seed table of the 40-seed run (`tables.py seeds build/gyrator_core/mc.json`, this branch's
`sim/gyrator_core/mc.py`):

| seed | C1 pF | C2 fF | Leq nH | Rloss ohm | open: fit / kick -> settled | 50 ohm: fit / kick -> settled | how (where not by agreement) | 50-ohm mode MHz, Re p/abs(p) | min Re Z ohm (MHz) | status |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.926 | 396 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 20.9, -0.3195 | -15.4 (21.5) | pass |
| 2 | 2.763 | 502 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 19.6, -0.3136 | -17.0 (20.0) | pass |
| 3 | 2.773 | 453 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 20.3, -0.1919 | -27.0 (20.0) | pass |
| 4 | 2.943 | 766 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 17.5, -0.2429 | -24.2 (17.1) | pass |
| 5 | 3.691 | 1041 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 15.4, -0.4219 | -12.9 (17.1) | pass |
| 6 | 3.488 | 621 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 18.8, -0.4571 | -8.4 (21.5) | pass |
| 7 | 3.326 | 1052 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 15.9, -0.2970 | -21.2 (15.8) | pass |
| 8 | 3.326 | 869 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 16.9, -0.3463 | -16.2 (17.1) | pass |
| 9 | 3.225 | 499 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 20.0, -0.2496 | -20.9 (20.0) | pass |
| 10 | 2.934 | 616 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 18.4, -0.2900 | -19.3 (18.5) | pass |
| 11 | 3.154 | 624 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 18.7, -0.3948 | -11.9 (20.0) | pass |
| 12 | 2.997 | 574 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 19.2, -0.2901 | -18.5 (20.0) | pass |
| 13 | 2.953 | 578 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 18.9, -0.2676 | -20.5 (18.5) | pass |
| 14 | 2.987 | 1021 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 15.8, -0.2314 | -26.9 (14.7) | pass |
| 15 | 3.700 | 1571 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 13.4, -0.1739 | -34.6 (12.6) | pass |
| 16 | 3.101 | 372 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 21.3, -0.4105 | -9.7 (25.1) | pass |
| 17 | 3.160 | 685 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 18.0, -0.3379 | -15.7 (18.5) | pass |
| 18 | 3.243 | 782 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 17.5, -0.3636 | -14.7 (18.5) | pass |
| 19 | 2.970 | 824 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 17.0, -0.2020 | -28.2 (15.8) | pass |
| 20 | 2.832 | 996 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 16.0, -0.1837 | -31.9 (14.7) | pass |
| 21 | 2.994 | 569 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 19.3, -0.2261 | -23.9 (18.5) | pass |
| 22 | 2.749 | 853 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 16.7, -0.2303 | -26.6 (15.8) | pass |
| 23 | 2.788 | 494 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 20.2, -0.1636 | -30.6 (18.5) | pass |
| 24 | 3.060 | 1108 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 15.7, -0.1128 | -38.9 (14.7) | pass |
| 25 | 2.703 | 806 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 17.3, -0.1798 | -30.8 (15.8) | pass |
| 26 | 3.091 | 1018 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 15.6, -0.4031 | -15.8 (15.8) | pass |
| 27 | 2.946 | 884 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 17.0, -0.3655 | -16.2 (17.1) | pass |
| 28 | 2.491 | 836 | 60.00 | -0.00 | stable / stable -> stable | UNSTABLE / UNSTABLE -> UNSTABLE | - | 17.0, +0.0033 | -54.7 (14.7) | fail |
| 29 | 3.337 | 771 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 17.4, -0.3850 | -13.2 (18.5) | pass |
| 30 | 3.307 | 592 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 18.9, -0.4764 | -7.7 (23.3) | pass |
| 31 | 3.466 | 1128 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 15.2, -0.3706 | -16.8 (15.8) | pass |
| 32 | 2.558 | 1030 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 15.4, -0.0848 | -42.4 (13.6) | pass |
| 33 | 3.067 | 700 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 18.1, -0.2140 | -26.0 (17.1) | pass |
| 34 | 3.400 | 1019 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 15.8, -0.4190 | -13.3 (17.1) | pass |
| 35 | 3.161 | 935 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 16.6, -0.2537 | -23.8 (15.8) | pass |
| 36 | 3.199 | 382 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 21.5, -0.3820 | -11.0 (23.3) | pass |
| 37 | 2.847 | 799 | 60.00 | +0.00 | stable / stable -> stable | stable / stable -> stable | - | 17.4, -0.2436 | -24.6 (17.1) | pass |
| 38 | 2.834 | 787 | 60.00 | -0.00 | stable / stable -> stable | stable / stable -> stable | - | 17.3, -0.2854 | -21.3 (17.1) | pass |
| 39 | 2.534 | 669 | 60.00 | -0.00 | stable / stable -> stable | stable / UNSTABLE -> stable | 50ohm: dense AC fit (201 points around 18.3 MHz with the wide sweep): least damped pole there 18.3 MHz, Re p/\|p\| -3.37e-02 (fit stable / kick unstable) | 18.3, -0.0337 | -49.8 (15.8) | pass |
| 40 | 2.629 | 967 | 60.00 | -0.00 | stable / stable -> stable | stable / UNSTABLE -> stable | 50ohm: dense AC fit (201 points around 16.3 MHz with the wide sweep): least damped pole there 16.3 MHz, Re p/\|p\| -4.21e-02 (fit stable / kick unstable) | 16.3, -0.0421 | -47.7 (14.7) | pass |

39 pass, 0 undecided, 1 fail of 40; wall 13 s seeds + 128 s kicks + 7 s finer + 18 s checks on 2 workers

## Issue 12: the Monte Carlo on sch_par (27 of 40) -- the margin trim against the Leq flatness

Runs: the flow's `make schpar-mc` in clean clones of main at 9c661ed and 8495b41 (the two CI runs of 2026-12-18,
2 cores; identical figures):
sch_par of the committed design, tt_mm 1.62 V, seeds 1..40, nominal code of its maps (60 nH: band 2, trim
+1.184 uA, C1 2.611 pF, C2 379 fF): **27 pass, 0 undecided, 13 fail** (seeds 9, 15, 20, 21, 23, 24, 25, 31, 32,
33, 37, 39, 40).  Every failing seed is stable open and unstable into 50 ohm (fit and twin agree): the
floating-capacitor mode, RHP poles at 15.7-19.7 MHz.  Per seed the most negative Re Zin (0.1-500 MHz):

| view (run) | nominal min Re Zin | over 40 seeds: mean / std / lowest | pass |
|---|---|---|---|
| schematic (same CI run, `make mc`) | -20.0 ohm at 17.1 MHz | -23.3 / 11.2 / -54.7 ohm | 39 |
| sch_par (same CI run, `make schpar-mc`) | -39.6 ohm at 15.8 MHz | -51.6 / 33.3 / -163.8 ohm | 27 |
| sch_par, margin target -25 ohm (below) | -25.6 ohm at 15.8 MHz | -33.4 / 20.7 / -95.3 ohm | 35 |

**Why sch_par spreads three times wider.**  The mismatch acts on this mode much as a trim offset does.  The
maps' margin scan (maps_sch_par.json / maps.json of the same run, tt 1.62 V, 60 nH, worst min Re Zin at Rloss 0
and +10 ohm against the trim, 3 uA steps) shows where each view's nominal trim sits:

| trim from the flat one | 0 | +3 uA | +6 uA | +9 uA |
|---|---|---|---|---|
| schematic (flat trim -9.75 uA) | -19.9 | -13.4 | -8.5 | -4.7 |
| sch_par (flat trim -10.6 uA) | -282.7 | -147.7 | -93.5 | -58.9 (then -38.4 at +12 uA, -25.2 at +15 uA) |

On the schematic the flat trim (the one that keeps Leq put over the C2 span) already has 30 ohm of the
50-ohm margin; on sch_par the flat trim is deep inside the unstable region and the maps raise the trim
(mapsolve.margin_trim) just until min Re Zin reaches MARGIN_MIN_RE_OHM (-40 ohm), where the curve still falls
~7 ohm per uA (schematic ~2 ohm per uA there).  The parasitics move the flat trim towards the mode's edge: the
Leq flatness and the 50-ohm margin want different trims.  The hand estimate: seed 28 of the schematic MC (the
one failure, 2.3 sigma) and the spread above put the mismatch's trim-equivalent at sigma ~2.5 uA; the -50 ohm
crossing on sch_par is at ~-0.3 uA, 1.5 uA (0.6 sigma) below the nominal, i.e. ~73 % of seeds pass (27 of 40 =
68 % measured).  38 of 40 needs ~2 sigma, ~5 uA above the crossing.

**The trade measured** (exploration in a copy, build/study_d/mg25/repo: `analysis/redesign/d/variant.py mg25`,
then in the copy only MARGIN_MIN_RE_OHM = -50 + 25 in sim/gyrator_core/mapsolve.py; maps at tt 1.62 V and the MC
on that view): the maps raise the 60 nH trim from +1.18 to +4.50 uA; **MC 35 of 40** (seeds 15, 23, 24, 39, 40
unstable into 50 ohm); the rows at tt 1.62 V move: Leq change over the span 7.58 -> **10.66 %** (row limit 10 %,
issue 12's re-centre aim 8 %), Leq min 54.07 -> 52.13 nH, Rloss low -17.66 -> -17.74 ohm, SRF 0.88 GHz, Idd 3.46
mA.  So on the committed sizes the margin buys yield with flatness, and neither reaches its aim: the re-centre
has to move the mode's edge away from the flat trim (more damping of the floating-capacitor mode), not the
trim.  The committed maps keep MARGIN_MIN_RE_OHM at -40 ohm.

**The vT2 variant of study D** (analysis/redesign/d/README.md: M6 24 fingers, RS2 210 ohm, C1 <= 10 pF, C2 <= 4 pF,
the C2 branch with a series tau / C2, tau 1.2 ns; build/study_d/mc_vT2/repo: maps at tt 1.62 V on its sch_par,
then `mc.py --view sch_par` there): its maps meet the tt 1.62 V rows except the SRF (Leq 39.60 / 80.79 nH,
Rloss -35.17 / +45.26 ohm, Leq change 2.07 %, SRF 0.80 GHz, Idd 3.38 mA, stable), but the MC reads **26 of 40**:
the mismatch spreads Rloss at the nominal code by 25.2 ohm (committed sch_par: 15.5 ohm), 11 seeds find no code
with |Rloss| <= 2 ohm at 60 nH +- 5 % (the re-solve stops at Rloss +3..+25 ohm with C2 at 15-170 fF: the branch's
R = tau / C2 takes C2's lever away at small C2, so the floor moves up with the seed), and 3 solved seeds are
unstable into 50 ohm.  The deeper floor of vT2 at its nominal code is not a floor under mismatch.

**Study E's candidates on sch_par** (analysis/redesign/e/README.md, section 4-5): srf_z5 24 of 40 at the maps'
margin target (-40 ohm), 31 / 31 / 33 / 36 / 37 at -25 / -20 / -15 / -10 / -8 ohm; z6d (RS2 650 ohm, C1 to
12 pF, C2 to 8 pF, target -8 ohm) **39 of 40**.

- Study F (analysis/redesign/f/README.md, sections 3 and 5), and a product change: mc.py now counts a seed
  only when its solved C1 / C2 lie inside the code ranges its maps searched (84b23af; before, a seed could
  pass at a C1 or C2 no bank makes).  Re-judged runs: the committed schematic 39 of 40 (unchanged), the
  committed sch_par 27 -> 25 (two seeds at C2 ~10 fF, under the 40 fF residual), z6d 39 -> 37 (seeds 5 / 24
  need C1 12.7 / 16.1 pF of 12); z6d + 15 ohm at CC6 36; + 250 ohm 37 (C1 <= 12 pF) and 38 (C1, C2 <= 16 pF);
  RS2 775 + 50 ohm (C1 <= 13, C2 <= 16 pF) 31; the plain schematic with 500 ohm at CC6 37 (C1 <= 12 pF) and 38
  (C1, C2 <= 16 pF); z6d + 15 ohm with C1 / C2 to 18 / 20 pF 34 / 38 (nominal trim +4.4 / +12.6 uA: the count follows
  the trim the maps choose).  Seed 15 is "not solved" in every run (Leq at the nominal code -9..-89 nH).
