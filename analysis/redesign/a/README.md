# Issue 6 design study, round 2, strategy A (helper i6a)

**Result: no row of the issue is met at any condition.** What this folder adds is a continuous trim solved by a
root finder inside ngspice (per condition and band), new sizes (gm split, smaller v1/v2/v3 devices), and one
regime found at tt 1.8 V where C2 tunes Rloss through 0 with Leq flat (2 %), but at 185 nH instead of 40-80 nH.
The 75-minute budget ended before the sizing for 40-80 nH was found.

## Files
| file | what |
|---|---|
| `core_a.py` | the sizes (same topology and the same renderers as `analysis/redesign/core.py`) |
| `study_a.py` | the study: trim root finder, C1 x C2 map, rows at 40/60/80 nH, SRF, AAA pole fit (open and 1/(Zin+50)), kicks |
| `quick.py` | scratch: trim x C1 x C2 at 100 MHz for one condition (exploration, about 6 s a run) |
| `explore_model.py` | scratch: the gm split in `analysis/core_model.py` with the trim solved for a mode pole |

Run: `PYTHONPATH=. taskset -c 2-7 .venv/bin/python -m analysis.redesign.a.study_a` (42 s for 6 conditions,
at most 2 ngspice processes, `num_threads=1`, folders `build/redesign_a/<cond>_{solve,rows}`, json
`build/redesign_a/study_a.json`).

## The trim root finder (done, works)
`solve` deck, per band: scan the trim from -60 to +200 uA in 10 uA steps of
g(trim) = Leq(C1 0.45 pF, C2 120 fF) - Leq(C1 0.45 pF, C2 30 fF) at 100 MHz, take the first sign change, then
12 bisection steps inside ngspice (`while`, `alter ITN/ITP dc = $&trn`; the scalars are declared in the const
plot before the first analysis so that each new ac plot does not hide them). The trim then resolves to 2.4 nA
(|g| 0.002-0.005 nH at tt 1.8 V). g = 0 is where the floating-capacitor mode's residue vanishes, so Leq does not
depend on C2. **Flaw:** the first sign change is not always the wanted root. At tt 1.62 V it took a mode-dominated
root (band 1 +113 uA; Leq on R = 0 from -124 to 1052 nH; pole fit in the RHP). At ss 1.62 V no sign change lies in
-60..+200 uA. The next step is to take the root where dg/dtrim > 0 and |Leq| is smallest, and to widen the range.

## Sizes (core_a.py) and why
The gm split follows from eq. 4/5: Rloss's C2 lever is (C1/C2) gm5 (gm3 - gm2), so gm3 < gm2 and gm5 >> gm2.
In numbers: M1 8/0.15 x2 and M2 12/0.3 x2 at 300 uA; M3 pfet_lvt 20/0.35 x4 at 150 uA; M5 20/0.15 x4;
M6 = M9 50/0.3 x10 at 700 uA (long L only where gds matters, kept matched); MP2 40/0.35 x4. The port now carries
M4 = M7 = M4B = M7B 50/0.15 x10, MPI = MPIB 90/0.35 x9 and MPSW 60/0.35 (pfet_lvt has no L 0.15 bin), with CC3
at 1 pF. Bias: I1 300 uA, I6 700 uA, IMP2 450 uA.

## What was tried (tt 1.8 V unless named)
1. `analysis/core_model.py` with the new split (explore_model.py; the trim put the mode pole at -3 MHz). At C1 1 pF,
   R crosses 0 near C2 110 fF, and R +-10 ohm needs C2 69-135 fF with Leq 351-377 nH (7 %). Z_lf is -413 ohm,
   so the 50-ohm case is at risk.
2. Numeric checks in the model: the ideal network plus one node capacitance (150 fF) halves the C2 lever at v1/v3
   and does not remove it. With gds only (no caps), the C2 lever survives only near A0 = 0.95-0.98. Between A0 0.977
   and 1.006 (about 20 uA of trim) the mode dominates. **gds, not the caps, is what makes the trim need a
   resolution better than 1 uA** (A0 moves 0.0015 per uA).
3. ngspice, M4/M7 30 um: a flat-Leq regime exists. Band 2, trim +30 uA, C1 0.5 pF: R -7 / +13 ohm at C2 70 / 100 fF
   with Leq 187 / 184 nH. Band 2, trim +70..+80 uA, C1 0.3 pF: R -14 / +9 ohm at C2 20 / 40 fF, Leq 109-112 nH.
   The static (C1-independent) part of Leq is about 70 nH, so 40 nH cannot be reached.
4. M1/M2 at 450 uA and M3 at 225 uA (to lower Leq): the flat regime moved to a larger trim (+70..+100 uA) and
   Leq was still 110-150 nH. Reverted.
5. M4/M7 50 um and MPI 90 um (the sizes now): Leq on the R = 0 contour fell to 110-309 nH (band 2) at tt 1.8 and
   86-205 nH at ff 1.8 V. Idd reaches 3.71 mA (ff 1.8, band 2), close to the 4 mA limit, so more gm7 from current
   alone is not available.

## Table reached (study_a.py, current sizes)
| cond | band: trim uA (root found), Idd mA | Leq on R=0, band 1 / band 2 nH | C1 @40 / 80 nH | +-10 ohm at 40/60/80 nH | SRF @80 nH | kick open/50 | pole fit max Re open/50 MHz |
|---|---|---|---|---|---|---|---|
| tt 1.8 | 1: +34.196, 2.76; 2: +31.320, 3.50 | 190..550 / 110..309 | miss / miss | miss | - | - | - |
| tt 1.62 | 1: +112.9 (wrong root), 2.61; 2: -53.6, 3.06 | -124..1052 / - | (0.596 / 0.591 pF, mode-dominated) | miss (Leq moves > 100x) | 0.10 GHz | 0.99 / 0.12 | +462 / +19 (unstable) |
| ss 1.8 | 1: -23.2, 2.58; 2: -55.5, 3.27 | - / - | miss | miss | - | - | - |
| ss 1.62 | no root in -60..+200, 2.14 / 2.56 | - / - | miss | miss | - | - | - |
| ff 1.8 | 1: -22.9, 2.86; 2: -26.2, 3.71 | 146..356 / 86..205 | miss | miss | - | - | - |
| ff 1.62 | 1: -7.0, 2.59; 2: -10.1, 3.30 | 222..2642 / 125..2509 | miss | miss | - | - | - |

The solved trim moves by about 60 uA over the corners. SRF, stability and kicks are computed only at an 80 nH
R = 0 point, and only tt 1.62 had one (on the wrong root, and unstable). **SRF and stability at the wanted points are
not covered.**

## Why it misses, and what to do next
- The static part of Leq is 70-110 nH. Zin scales as 1/gm7, and gm7 is bounded by Idd (band 2 is already at
  3.5-3.7 mA). Lowering Leq needs a better gm per current: gm2/gm3 up at a fixed gm3/gm2 ratio, or M7 at a higher gm/ID.
  Take the needed Leq/R0 ratio from eq. 4/5 first.
- The root criterion (Leq flat between two C2 values at one C1) should pick the root with dg/dtrim > 0 and be
  re-solved near the R = 0 C2 of each target C1. The trim at the flat point depends on C1 (+30 uA at 0.5 pF,
  +70..80 at 0.3 pF in attempt 3).
- `aaa_poles` (AAA fit, poles within 2x the top frequency) and the kicks are wired but ran at one point only.
- Not done: mismatch, well caps, the port SRF budget with the larger M4/MPI (expect it to be worse than round 1).
