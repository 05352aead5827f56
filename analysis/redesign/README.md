# Issue 6 redesign: transistor-level design study (not the committed schematic)

**Result: the goal is not reached.** With the sizes below, no condition reaches the issue's rows:
Rloss = 0 exists at tt and ss but only where the floating-capacitor mode dominates Zin, so Leq is
still set by C2 more than by C1. The +-10 ohm span at 40/60/80 nH with Leq within 10 % is missed
everywhere; the one partial hit moves Leq by 80 %. At ff Rloss never reaches 0. SRF is 0.53-0.85 GHz
at the point nearest 80 nH. Idd (<= 1.79 mA) and the kick checks pass. This README records what
was tried, the figures, and why it misses, for the committed schematic to build on.

## Files
| file | what |
|---|---|
| `core.py` | the sizes (one dict per FET: model, d, g, s, b, W total, L, nf), the ideal passives of the study, the bench bias references; `render_subckt()`, `render_bias()` |
| `core_study.spice` | the study subckt `gyrator_core_study in vdd vss vbn1 vbn6 vb2 vbp vg3 vtn vtp band bandn c1= c2=`, written by `study.py --netlist` |
| `study.py` | the sweep and report (below) |

Run: `PYTHONPATH=. taskset -c 2-7 .venv/bin/python -m analysis.redesign.study` (about 52 s for the 6 conditions, 2 ngspice
processes at most, `set num_threads=1` through `pgflow.ngspice.run`, one run folder each in `build/redesign/<corner>_<vdd>_{map,check}`;
the results go to `build/redesign/study.json`). The `map` run loops over band {1,2} x trim {-40,-20,0,+20,+40} uA x
C1 {0.2..1.2} pF x C2 {40..300} fF inside one ngspice process (`alter`, 420 AC points at 100 MHz, plus one operating point
per band/trim for Idd = I(VDD) + I(VDDB)). The `check` run works at the map point nearest 80 nH with the smallest |Rloss|
(Rloss >= 0 preferred). It runs a 10 kHz-5 GHz AC sweep (SRF, Re Z at 1 MHz) and two 3 us transient kicks of 20 nA x 1 ns,
one with the port open and one into 50 ohm. Every limit is a count.

## Topology studied (issue points 1-5)
- **Body ties:** M2 (body v1), M5 (v3), M9 (v4), M4 (e), M4B (eb) have body = source. M3, a pfet_01v8_lvt follower, has its
  n-well on v2. No well-to-DNW junction caps are in the study (the dnw note gives 8-12 fF per small well; to be added).
- **Input stage:** M4 (drain = port, gate v2, source e) and M7 (drain e, gate v4, source vss). M8 is removed; M4 cascodes M7.
  This keeps I4 = I7 and I1 = I2 by KCL; the operating point confirms it to 1e-6.
- **Long L (0.4 um) on M2 and M6.** M9 must match M6: with M9 at L 0.15 (gm9 = 4.7 mS against gm6 = 3.2 mS),
  v4 = v2 - 0.69 v1 and Rloss sat at +300-400 ohm whatever C2 was. M1 and M5 are short (0.15), so the loop gain
  gm1 gm6 / (gm2 gm5) is a ratio of short-L to long-L gm/ID on both sides and tracks the corner to first order.
- **Trim:** MTN (nfet, W/L 2/1) sinks a current out of v3 and MTP (pfet) feeds one in. Their gates are ideal currents into
  one-finger replicas in the bench.
- **Band:** M4B/M7B is a second matched section. The nfet switch MSW (60/0.15) sits under M7B, and MPIB behind the pfet
  switch MPSW supplies the section's port current.
- **Headroom inside 1.62 V:** all lvt devices. M3's gate is AC-coupled from the port (CC3) and biased from a fixed reference
  vg3 = 0.40 V, so V2 = vg3 + VSG3 (about 1.0 V). M9's gate is AC-coupled from v2 (CC9); its DC comes from the divider
  RT9/RU9 between port and vdd. That divider is the slow port DC loop: port up, g9 up, v4 up, I7 up, port down.
  The first attempt (M9 gate = v2 directly) put V2 at VGS7 + VGS9 = 1.34-1.40 V, and MP2 went into triode at ss 1.62 V.
  With CC9 every device is saturated at tt 1.8, ss 1.62 and ff 1.8 V. Worst margin: M9 VDS 0.22 V against VDSAT 0.11 V
  at ss 1.62 V.
- **Ideal parts (study only):** C1, C2, the coupling caps CC1/CC6/CC3/CC9 (2 pF each) and the resistors RB1/RB6/RB3
  (200 k) and RT9/RU9 (300 k/200 k).

Sizes now in `core.py` (W total / L um, nf): M1 24/0.15 x4, M2 24/0.4 x4, M3 pfet_lvt 60/0.35 x12, M5 30/0.15 x6,
M6 30/0.4 x6, M9 30/0.4 x6, M4 = M7 = M4B = M7B 20/0.15 x4, MSW 60/0.15, MP2 pfet_lvt 200/0.5 x20, MPI = MPIB 60/0.5 x6,
MPSW 80/0.35. Bench references: I1 600 uA nominal on the M1 replica (about 70 % of that reaches M1, since its VDS
is 0.34 V against the diode's), I6 300 uA, IMP2 560 uA, v1 level 0.30 V, vg3 0.40 V.

## Figures reached (printed by `study.py`, this commit's sizes)
| condition | Leq @R=0 min / max nH | Rloss span on grid ohm | +-10 ohm @40 / 60 / 80 nH: Leq shift % | Idd max mA | check point (band, trim uA, C1 pF, C2 fF): Leq nH, R ohm | SRF GHz | kick growth open / 50 ohm |
|---|---|---|---|---|---|---|---|
| tt 1.8 V | 14.6 / 405.4 | -331.6 .. 478.7 | miss / miss / miss | 1.74 | 1, -20, 1.2, 200: 55.5, 6.2 | 0.59 | 0.52 / 0.17 |
| tt 1.62 V | 37.0 / 493.7 | -566.9 .. 567.5 | miss / miss / miss | 1.65 | 1, -20, 1.0, 200: 88.2, 6.6 | 0.53 | 0.02 / 0.10 |
| ss 1.8 V | 51.8 / 488.5 | -963.1 .. 546.7 | miss / 80.4 / miss | 1.69 | 2, +0, 1.2, 300: 96.6, 7.9 | 0.71 | 0.52 / 0.15 |
| ss 1.62 V | 76.0 / 887.6 | -1744.9 .. 747.4 | miss / miss / miss | 1.60 | 2, +20, 1.2, 300: 91.9, 18.9 | 0.53 | 0.05 / 0.16 |
| ff 1.8 V | - / - | 35.6 .. 427.3 | miss / miss / miss | 1.79 | 2, -40, 1.2, 200: 71.8, 56.1 | 0.85 | 0.61 / 0.08 |
| ff 1.62 V | - / - | 5.0 .. 479.3 | miss / miss / miss | 1.71 | 2, -40, 1.2, 200: 78.7, 30.6 | 0.77 | 0.58 / 0.11 |

How to read the table:
- **Leq @R=0:** the smallest and largest Leq on the Rloss = 0 contour of the grid. The wide spans come from the
  mode-dominated corner of the grid (small C2, Rloss down to -1745 ohm) and are not a usable tuning range.
- **Kick growth:** the peak |v(in) - v_end| in the last third of 3 us over the peak in the middle third. Below 1 means
  decaying, and no check point grew. This was checked at one point per condition only, with Rloss > 0 there.
  No pole fit was done, so the stability row is not covered.

Rows against the issue:

| row | limit | status |
|---|---|---|
| Leq at 100 MHz down to / up to | <= 40 / >= 80 nH at Rloss 0 | **miss**: the R=0 points exist but sit where Leq follows C2 |
| C2 tunes Rloss -10..+10 ohm at 40/60/80 nH | Leq moves <= 10 % | **miss** everywhere |
| SRF at 80 nH | >= 1 GHz | **miss**: 0.53-0.85 GHz |
| Idd, every branch | <= 4 mA | met: <= 1.79 mA |
| stability at Rloss >= 0 | no RHP pole | kick decays at the checked point only; **not covered** |

## What was tried (tt 1.8 V unless named; Zin at 100 MHz, C1 0.6 pF)
1. All of M1, M2, M5, M6, M9 at L 0.45 um, 30-60 um wide. Leq followed C2 (-2 to +155 nH over C2 50-500 fF) and
   Rloss was +240 ohm. About 0.35 pF of gate capacitance sat on v3 and v1 (M5's Cgs with its gate at vdd, and M1's and
   M6's gates through the coupling caps). That is more than C2, and eqs. 2-5 need C1, C2 >> parasitics. Feeding 40-120 uA
   into v3 only moved the mode: at -120 uA Leq ran 194-272 nH and Rloss -171 to +225 ohm over C2 50-300 fF.
2. Shorter, narrower devices (the sizes above but M9 at L 0.15), and V2 taken off VGS7 + VGS9 with CC9. Rloss was
   +255-270 ohm, flat in C2, and Leq grew with C2 (31 to 79 nH). The cause is the gm9/gm6 mismatch above: it breaks
   V2 - V1.
3. M9 = M6 (L 0.4). Leq now depends on C1 (64 to 167 nH for C1 0.3 to 0.9 pF at C2 100-200 fF), but Rloss stays at
   +280-310 ohm. Eq. 5 needs gm3 well below gm2 for the C2 term to go negative; here gm3 was about gm2.
4. Less current in M3 (IMP2 400-600 uA with I1 600 uA), M4/M7 20 um, band 2. Rloss now reaches 0, but through the mode:
   at trim -20 uA and C1 1.0 pF, C2 going from 50 to 400 fF takes Leq from -205 to +200 nH while Rloss moves 32 -> 22
   -> 40 -> 123 ohm. That gives the table above.

## Why it misses (diagnosis, to check in the hand model of deliverable 1)
- **The floating-capacitor mode is not near the origin.** The symbolic model of the new input stage (gm1 = k gm2,
  the others matched, no parasitics) gives:

      Zin = N(s) / (gm2 gm3 gm7 (C2 (1+k) s + gm5 (1-k)))

  The mode pole is at -gm5 (1-k) / ((1+k) C2). With gm5 about 4.7 mS and C2 about 0.1-0.2 pF, a loop-gain error of
  only 4 % puts this pole at 100 MHz. k must sit within about 0.5 % of 1 (from below) for the pole to be well under
  100 MHz. The ±40 uA trim did not get there across the grid. The trim step needed is fine, and an effective k
  includes the CC divisions (CC/(CC + Cgg) = 0.96-0.99), gds1, gds2 and the parasitic caps at v1/v3, none of which
  was solved for here.
- **C1, C2 are not >> parasitics.** gm is about 3-5 mS and the Leq target is 40-80 nH, so C1 is 0.3-1 pF and C2 is
  0.1-0.3 pF. The node capacitances at v1, v2, v3 are 0.1-0.2 pF each. Eq. 4's "C1-independent part" is therefore large,
  and Leq moves with C2.
- **The SRF misses at 80 nH** because the port carries Cgd/Cdb of M4 (+M4B), MPI (+MPIB, 120 um of pfet), CC3 into
  M3's gate and the RT9 divider. The 200/0.5 MP2 also loads v2.

## Next steps for the committed schematic
1. **Solve k first, with a hand model.** Build a small-signal model with gds, the coupling ratios and the node caps
   (deliverable 1), and size for an effective loop gain of 0.99-0.995 at tt. Then choose the trim range and step from
   its spread over the corners (expect tens of uA on M5's current). Re-check the ideal study with C1, C2 two to three
   times larger.
2. **Cut parasitics on v1/v2/v3.**
   - Move MP2's drain cap off v2: cascode it, or make it smaller.
   - Give M1 and M6 larger coupling caps (or DC level shifters, so they need no CC).
   - Keep M5 short and narrow.
3. **Add the pole fit** (vector fit of Zin and of 1/(Zin + 50)). The kick here sees only the checked point. Add the
   DNW well caps (diode_pw2dn, about 10 fF per well) and the MiM bottom-plate caps.
4. **Size the band sections** once a single band meets 60 nH at Rloss 0 with C2 invariance. Band 2 now only lowers the
   static Rloss (1/gm7).

## Not done
- The hand model.
- Mismatch seeds.
- The stability pole fit.
- A second method for each figure.
- Tests: this is a study, so nothing in tests/ changed.
