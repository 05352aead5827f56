# Issue 6 redesign, strategy B: C1/C2 large against the node parasitics (design study, not the schematic)

**Result.** On the schematic-level study core (sky130 models, 27 C, ideal C1/C2, ideal AC couplings and bias
references, a continuous trim current at v3 root-found per point, two bands), **60 and 80 nH are reached at
Rloss 0 at all six conditions with the C2 range for -10..+10 ohm and Leq moving 2.5-9.1 %, stable open and into
50 ohm (pole fit and kick agree), Idd <= 3.83 mA.  40 nH is reached at tt 1.8 V (9.0 %), not with <= 10 % at
ss 1.8 V (10.2 %), ff 1.8 V (13.3 %), ff 1.62 V (12.2 %), and not at all at tt 1.62 V (nearest 46.1 nH) and ss 1.62 V
(nearest 52.0 nH).  SRF at 80 nH is 0.97-1.09 GHz: below 1 GHz only at ff 1.8 V with Rloss +10 ohm (0.97 GHz).**

## Files
| file | what |
|---|---|
| `core_b.py` | sizes (one tuple per FET, the `analysis/redesign/core.py` format), ideal passives, bench bias; `render_subckt()` (reuses `core.fet_line`), `render_bias()` (reuses `core.render_bias`) |
| `core_b.spice` | the study subckt `gyrator_core_b in vdd vss vbn1 vbn6 vb2 vbp vg3 vtn vtp bandn c1= c2=` (written by the study) |
| `sim_b.py` | decks: the bench header (bias emulation, bias-line bypass caps, band pin), `run_points` (Zin at 100 MHz for a list of (trim, C1, C2) in one process, `alter`, Idd per trim) |
| `polefit.py` | vector fitting (Gustavsen) of a sampled response; poles not flipped, so RHP poles stay visible |
| `study_b.py` | the flow and the table below |

Run: `PYTHONPATH=. taskset -c 2-7 .venv/bin/python -m analysis.redesign.b.study_b` (8 min for the six conditions on the shared
machine, 2 ngspice processes, `set num_threads=1` through `pgflow.ngspice.run`, one folder per run under
`build/redesign_b/`, results in `build/redesign_b/study_b.json`); `--only tt/1.8` for one condition (about 75 s).

## Topology (as `analysis/redesign/core.py`, changes in bold)
Stacked input stage (M4 drain = port, gate v2, source e; M7 drain e, gate v4), bodies tied to sources (M2, M4, M5,
M9; M3 n-well on v2), M1/M6/M3 gates AC-coupled (ideal CC, 200 k to the bias), M9's gate AC-coupled from v2 with its DC
from the port divider (the slow port DC loop), trim MTN/MTP at v3, fixed gate reference vg3 for M3.
- **C1 0.75-4.0 pF, C2 0.06-1.08 pF** (the brief's 1-3 / 0.2-1 pF, stretched at ff/ss).
- **gm scaled up**: gm2 ~7.2 mS (M1 64/0.15, M2 120/0.25), gm3 ~3.6 mS (M3 pfet_lvt 120/0.35), gm5/gm6/gm9 ~9-10 mS
  (M5 40/0.15, M6 = M9 120/0.25), gm7 ~30 mS (M7 320/0.15 at gm/ID ~20, 1.46 mA; M4 64/0.15 is only its cascode).
  Eq. 4 gives ~26 nH/pF; eq. 5's Rloss = 0 at C1/C2 = gm2 (gm2+gm3)/(gm5 (gm2-gm3)) ~ 2.6 (ideal).
- **Bias-line bypass (CBYP2 20 pF on vb2, CBYPP 20 pF on vbp, bench side, ideal).**  Without them the first sizing
  oscillated (pole fit: a right-half-plane pair at +100 +- j190 MHz, open port): M2's Cgs (0.14 pF) drives the
  one-finger replica node vb2 (~3 kohm), so the cascode gate is not an AC ground and M2's gm gets a quadrature error.
  A committed schematic needs these decouplings (MiM/MOS caps on vb2 and vbp) or a low-impedance bias.
- **Band 2 = more port current, not a second M4/M7 section**: MPIB (pfet 80/0.35 behind the switch MPSW, control pin
  bandn) adds ~0.5 mA into the port; the port DC loop makes M7 sink it, so gm7 rises ~25 % and all of Zin falls.
  Nothing is added to the signal path of v4 or e, and the port carries no extra nfet section.
- **Trim** as a continuous DC current (MTN 10/0.5 nf 10 sinks, MTP 20/0.5 nf 10 feeds; one-finger replicas, 1:10).
- Idd = I(VDD) + I(VDDB): every core branch, the trim device, and every bias replica.

## How each point is found (all measured by `study_b.py`)
1. **map** per band: trim -140..+80 uA (10 uA) x C1 0.6-5 pF (11) x C2 30 fF-2.2 pF (17), Zin at 100 MHz.
2. **flat trim**: per C1, the Rloss = -10/0/+10 ohm crossings along C2 and the signed Leq slope over them; the
   trim where that slope is 0 (linear root between grid trims) and the Leq at Rloss 0 there; C1 for the target by
   linear interpolation along C1.  Band 1 first for 60/80 nH, band 2 first for 40 nH.
3. **50-ohm margin**: at the flat trim the floating-capacitor mode is a lightly damped pair near 16-20 MHz and
   Re Zin dips to -97 ohm there (tt 1.8, 60 nH): stable open, **unstable into 50 ohm** (pole fit: +4.5 +- j21.6 MHz).
   So the trim is raised (k lowered) in 3 uA steps until Re Zin >= -40 ohm at every frequency 0.1-500 MHz at the
   Rloss 0 and +10 ohm C2 (Zin + 50 positive real: sufficient for 50-ohm stability with a stable open port), linear
   root between steps; then a C1 x C2 map at that trim re-finds C1 for the target.  This is the trade the issue
   names: the trim that makes Leq flat over C2 (tt 1.8: -21.8 uA at 60 nH, 0.4 % change) is 8.7 uA below the one
   that is stable into 50 ohm (-13.1 uA, 6.3 % change).
4. **refine**: at the exact (band, trim, C1), 41 C2 points around the span; crossings and Leq change re-measured.
5. **check**: at Rloss 0 and +10 ohm of each target: Zin 10 kHz-5 GHz (40/dec); SRF (highest downward zero of Im Z);
   vector fit (20 poles, max relative error 2.8e-5, 1.5e-2 at one ff 1.8 point) of Zin and of 1/(Zin + 50), RHP poles
   inside 5 GHz with a non-negligible residue reported; a 1 uA x 1 ns kick, port open and into 50 ohm (50 ohm to the
   port's own DC level, from an operating point), 1 us, peak |v - v_end| in the second half over the first half.

## Table reached (printed by `study_b.py`; trim > 0 draws current out of v3)
"stability": pole fit open/50 ohm (ok = no RHP pole), then the kick ratio open/50 ohm (< 1 decays; all <= 0.001).

| condition | target nH | band | trim uA | C1 pF | C2 @ -10 / 0 / +10 ohm fF | Leq @ -10 / 0 / +10 nH | Leq change % | Idd mA | stability R0 (open/50) | stability R+10 (open/50) | SRF GHz (R0 / R+10) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.8 V | 40 | 2 | -15.0 | 1.555 | 137 / 249 / 408 | 37.7 / 40.0 / 41.3 | 9.0 | 3.60 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.63 / 1.55 |
| tt 1.8 V | 60 | 1 | -13.1 | 2.251 | 326 / 445 / 604 | 57.8 / 60.0 / 61.5 | 6.3 | 3.13 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.24 / 1.21 |
| tt 1.8 V | 80 | 1 | -12.0 | 3.262 | 569 / 719 / 920 | 78.3 / 80.0 / 81.2 | 3.6 | 3.13 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.03 / 1.00 |
| tt 1.62 V | 40 | miss: nearest 46.1 nH at C1 1.00 (band 2) | | | | | | | | | |
| tt 1.62 V | 60 | 1 | -9.9 | 1.585 | 250 / 336 / 447 | 57.7 / 60.0 / 61.4 | 6.2 | 2.86 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.30 / 1.27 |
| tt 1.62 V | 80 | 1 | -8.7 | 2.416 | 484 / 595 / 737 | 78.6 / 80.0 / 80.8 | 2.7 | 2.86 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.06 / 1.04 |
| ss 1.8 V | 40 | 2 | +19.6 | 1.047 | 148 / 243 / 372 | 37.4 / 40.0 / 41.5 | 10.2 | 3.43 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.76 / 1.70 |
| ss 1.8 V | 60 | 1 | +21.6 | 1.715 | 374 / 479 / 614 | 57.6 / 59.9 / 61.4 | 6.3 | 3.01 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.30 / 1.27 |
| ss 1.8 V | 80 | 1 | +22.7 | 2.622 | 657 / 793 / 968 | 78.6 / 80.1 / 81.0 | 3.0 | 3.01 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.06 / 1.04 |
| ss 1.62 V | 40 | miss: nearest 52.0 nH at C1 0.60 (band 2) | | | | | | | | | |
| ss 1.62 V | 60 | 2 | +26.4 | 1.371 | 326 / 413 / 525 | 58.8 / 60.1 / 60.4 | 2.7 | 3.07 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.32 / 1.30 |
| ss 1.62 V | 80 | 1 | +28.4 | 1.699 | 464 / 549 / 652 | 78.7 / 80.1 / 80.7 | 2.5 | 2.73 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.09 / 1.08 |
| ff 1.8 V | 40 | 2 | -56.5 | 2.181 | 85 / 211 / 398 | 36.9 / 40.0 / 42.2 | 13.3 | 3.83 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.54 / 1.43 |
| ff 1.8 V | 60 | 1 | -55.1 | 2.895 | 233 / 361 / 537 | 57.0 / 60.0 / 62.4 | 9.1 | 3.31 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.21 / 1.15 |
| ff 1.8 V | 80 | 1 | -53.9 | 4.039 | 429 / 587 / 802 | 77.1 / 80.0 / 82.3 | 6.5 | 3.31 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.01 / 0.97 |
| ff 1.62 V | 40 | 2 | -54.0 | 1.601 | 60 / 160 / 301 | 37.0 / 40.0 / 41.9 | 12.2 | 3.49 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.61 / 1.52 |
| ff 1.62 V | 60 | 2 | -53.5 | 2.789 | 304 / 443 / 639 | 58.0 / 60.0 / 61.3 | 5.5 | 3.49 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.19 / 1.14 |
| ff 1.62 V | 80 | 1 | -51.9 | 3.152 | 403 / 530 / 697 | 77.8 / 80.0 / 81.6 | 4.7 | 3.04 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.03 / 1.00 |

Rows against the issue (continuous codes; banks not built):

| row | limit | status |
|---|---|---|
| 40 nH at Rloss 0 | every condition | **4 of 6** reach it (tt 1.8, ss 1.8, ff 1.8, ff 1.62); tt 1.62 nearest 46.1 nH, ss 1.62 nearest 52.0 nH (band 2, C1 at the 0.6 pF grid edge) |
| 80 nH at Rloss 0 | every condition | **met** (C1 1.70-4.04 pF, band 1) |
| -10..+10 ohm at 40 / 60 / 80 nH, Leq <= 10 % | every condition | 60 and 80 nH **met** (2.5-9.1 %); 40 nH met at tt 1.8 (9.0 %) only, 10.2 / 13.3 / 12.2 % at ss 1.8 / ff 1.8 / ff 1.62 |
| SRF at 80 nH | >= 1 GHz | 1.00-1.09 GHz at Rloss 0; **0.97 GHz at ff 1.8 V, Rloss +10** |
| Idd | <= 4 mA | **met**: <= 3.83 mA at the points (band 2, ff 1.8 V); <= 3.91 mA over the whole map |
| stability at Rloss >= 0 | no RHP pole, open and 50 ohm | **met** at every checked point (R 0 and +10 ohm of each target), pole fit and kick agree |

## What was tried (tt 1.8 V unless named)
1. First scaling (M4 = M7 100/0.15, MP2/MPI 200/0.5, M5 64/0.15): Leq -48 nH at C1 2 pF: the open port oscillated
   (RHP pair +100 +- j190 MHz, scales with C1/C2).  Cause: vb2 not AC-grounded (above).  Bypass on vb2/vbp fixed it.
2. With the bypass: DC loop gain (loop broken at M1's gate, 1-30 MHz) 0.82 at trim 0, 0.93 at -100 uA; the flat
   trim -140 uA; along it Leq ~ 37 nH + 33 nH/pF x C1, Rloss 0 only at C1/C2 ~ 7.8 (eq. 5's K ~ 0.34 against the
   ideal 2.6): no 40 nH.
3. gm7 x1.6 (M4/M7 160/0.15, 1.46 mA), MP2 160/0.5: flat line 68-99 nH for C1 1.5-3 pF.
4. M4 64 um (less gate on v2), MP2 100/0.35, vg3 0.5 V: intercept 37 -> 31 nH.
5. M5 40 um (k up: the flat trim moves from -140 to -20 uA, saving Idd), M7 320/0.15 (gm/ID ~20): 51-78 nH for C1
   1.5-3 pF at the flat trim.  Then band 2 by a switched port current (MPIB): 41-63 nH.  This is the committed sizing.
6. MPIB 130 um + half-finger bias replicas: ff 1.8 V band 2 at 4.05 mA and 40 nH lost; the narrower replicas shift Vth
   (narrow-width effect) and move every trim by ~+15 uA, and ss 1.62 V fell into the mode-dominated region. Reverted.
7. Trim chosen at the flat point only (Leq change 0.2-0.4 %): unstable into 50 ohm everywhere (kick growth ~6-7,
   the pole fit agreed).  Replaced by step 3 above.

## Why 40 nH misses at the low supply / slow corner, and what next
- Leq at Rloss 0 is L0 + slope x C1 along the usable trim, with L0 ~ 25-35 nH in band 1 (node capacitances on
  v1/v2 -- M2's Cgs, M6's gate through CC6, MP2's drain, M3, M4's gate -- act as ~0.8 pF of extra C1, plus the mode's
  share).  At ss/1.62 V gm is lower and L0 higher: band 2 would need ~30 % more gm7, but ff 1.8 V band 2 is already
  at 3.83 mA (Idd <= 4 mA).  Next: a band-2 current that is set per corner (the band current as a code), or cut L0
  (cascode MP2 off v2, DC-couple M6 with a level shift).
- The 40 nH points that reach it have small C2 at Rloss -10 (60-150 fF) and the larger Leq change (9-13 %): the
  mode's share changes faster with C2 there.  The 50-ohm margin (Re Zin >= -40 ohm) costs 3-9 % of Leq flatness;
  a smaller margin or a damped mode (a zero from a small resistor in series with C2) is the next lever.
- The SRF at 80 nH sits at 1.0 GHz: the port carries MPI (190/0.35) + MPIB (80/0.35) drains, M4's Cgd/Cdb and
  CC3 into M3's gate; a cascoded (smaller) MPI is the first cut.
- Not done: per-C1 K fit for this sizing, mismatch seeds, well (DNW) and MiM bottom-plate caps, the AC couplings
  sized as MiM (they are 5 pF ideal here: each divides against the gate behind it by 1-3 %), one trim for all corners
  (the trim runs from -57 uA at ff to +28 uA at ss).
