# Issue 6 redesign, study C: the core that meets the rows at all six conditions (schematic level)

**Result.** On the schematic-level core (sky130 models, 27 C; every element inside the core a kit device -- MiM couplings, xhigh_po resistors, MOS-cap bias bypasses, an nfet band switch; C1 and C2 ideal and continuous; bench-side bias references ideal), **every row is met at all six conditions (tt/ss/ff x 1.8/1.62 V)**: 40, 60 and 80 nH at Rloss 0; the C2 span for -10..+10 ohm at each with Leq moving 0.4-7.9 % (aim 8.5 % met); SRF at 80 nH 1.026-1.128 GHz at Rloss 0 and +10 ohm (>= 1 GHz met; the 1.05 GHz aim missed at 4 of 12 points: ff 1.8 V R+10 1.026, ss 1.8 V R0 / R+10 1.045 / 1.039, tt 1.8 V R+10 1.046 GHz); Idd <= 3.84 mA over every band and every trim of the map (aim 3.85 met); no RHP pole open or into 50 ohm at Rloss 0 and +10 ohm of every target (pole fit and kick agree, 36 points); C2 >= 95 fF, C1 <= 4.15 pF, C2 <= 1.24 pF.  Two bands (band code 1/2), the trim -57.8..+18.5 uA at the points.

## Files
| file | what |
|---|---|
| `core_c.py` | the final sizes (study-B format): `FETS` (MOS caps included), `PASSIVES` with their realisation (cap_mim_m3_1 / res_xhigh_po_0p35), `BIAS` (bench emulation), `PINS`, `BAND_PINS`, `EXTRA_BIAS` (the band-2 reference), `RS1_OHM`/`RS2_OHM`, `C_RANGE`, `TRIM_RANGE_A`; `render_subckt()`, `render_bias()` |
| `core_c.spice` | the study subckt `gyrator_core_c in vdd vss vbn1 vbn6 vb2 vbp vg3 vtn vtp band ibb c1= c2= rs1= rs2=` (written by `study_c.py`) |
| `sim_c.py` | `Design` (one sizing + its bench: bias emulation, band pins, per-condition nodeset, C1/C2 series R), `run_points` (Zin at 100 MHz over (trim, C1, C2) in one ngspice process with `alter`, Idd per trim) |
| `study_c.py` | study B's solver and checks (ported: map, flat trim, 50-ohm margin step, re-solve, refine, pole fit + kick) plus a **reach scan** (trim raised past the stability trim until the target is reached with C2(-10 ohm) >= 40 fF), `--rs1` / `--rs2` (series R of the C1 / C2 bank), `--recheck` (re-refine and re-check the chosen codes of an earlier run on a changed design), `--report` (merge JSONs, print the table and the rows) |
| `variants.py` | every sizing tried (the names in the attempts below); `final` is `core_c.py` |
| `explore.py` | the flat-trim line (Leq at Rloss 0 against C1) of a variant at one condition and band, and the SRF at the line point nearest 80 nH (`explore srf ...`): the quick screen used for the attempts |
| `op_c.py`, `scan_bypass.py` | operating point per condition; the bias-line bypass scan |

Run: `PYTHONPATH=. taskset -c 4-7 .venv/bin/python -m analysis.redesign.c.study_c --variant final --procs 4`
(about 8 min for the six conditions, 4 ngspice processes, `set num_threads=1` through `pgflow.ngspice.run`, one run folder per
run under `build/redesign_c/final/`, results in `build/redesign_c/final/study_c.json`).  `--only tt/1.8,ss/1.62` for some
conditions.  Study B is reproduced exactly by `--variant b --grid b --only tt/1.8` (the table of `../b/README.md`, same
figures to 0.1 nH / 0.1 uA).

## Topology (study B's core, changes in bold; `core_c.py` holds every device)
Stacked input stage (M4 drain = port, gate v2, source e; M7 drain e, gate v4), bodies tied to sources (M2, M4, M5, M9; M3's
n-well on v2), M1/M6/M3/M9 gates AC-coupled, the slow port DC loop through RT9/RU9, trim MTN/MTP at v3, fixed gate
reference vg3 for M3 -- as study B, with:
- **Every element realisable**: CC1/CC6/CC3/CC9 are sky130_fd_pr__cap_mim_m3_1 (5 pF, 49.85 x 49.85 um; top plate = the
  first node of the tuple: the port / v1 / v2 / v3 side, every bottom plate on the gate side so that the signal nodes
  carry none of its substrate parasitic), RB1/RB6/RB3/RT9/RU9 res_xhigh_po_0p35 (body vss, L 27.15 / 27.15 / 27.15 / 19.01 / 48.83 um).
- **Bias-line bypass inside the core as MOS caps**: MCB2 nfet_01v8 700/4 nf 70 (gate vb2, d/s/b vss, ~20 pF at 0.9 V),
  MCBP pfet_01v8_lvt 1000/4 nf 100 (gate vbp, d/s/b vdd, ~20 pF at VSG 0.55-0.75 V), MCBB pfet_01v8_lvt 500/4 nf 50 on
  vbpb (~10 pF).  Smaller does not work (attempt 3); MiM would need the same area (MOS caps can sit under the MiMs).
- **Band 2 with an nfet switch**: MPIB (pfet_lvt 114.29/0.5 nf 16) on its own gate line vbpb, made by the in-core diode
  MRB (one finger of MPIB); MRB's reference current runs through **MSWB, nfet_01v8 2/0.15, gate = pin `band`** to pin
  `ibb`, where the bias block sinks it (bench: an ideal 50 uA into a one-finger nfet mirror, `EXTRA_BIAS`).  band = 0:
  MSWB off, MRB carries nothing, vbpb rises to vdd, MPIB is off; band = vdd: MPIB on (~0.8-0.9 mA).  The switch sits in the
  reference leg (DC only), so its Ron and capacitance are nowhere in the signal path.  Why not a switched M4B/M7B section:
  at the same port current a second section only lowers M7's current density (M7 is already at gm/ID ~20), adds its drain
  to the port (SRF) and still needs an extra current from vdd.
- **Band-2 current fed into e, not into the port**: MPIB's drain is on e (M4's source / M7's drain).  The port DC loop
  makes M7 carry I(MPI) + I(MPIB) while M4 keeps I(MPI); the port loses MPIB's drain capacitance (the SRF row) and MPIB
  has ~1.3 V of VSD at every supply, so the band current no longer falls at 1.62 V / ss (where MPI's VSD is 0.34 V).
- **M7 480/0.15 nf 96** (B: 320): gm7 up at the same current, and the C2 of Rloss 0 rises (away from the 40 fF floor).
- **MPI 130/0.35 nf 26** (B: 190): less band-1 current (80 nH at smaller C1) and less drain on the port; the current moved
  to band 2.
- **RS2 = 400 ohm in series with the C2 bank** (one resistor between the bank and v3; the bank switches' Ron adds in): it
  damps the floating-capacitor mode, so the 50-ohm margin trim sits nearer the flat-Leq trim (attempt 12).
- Bias: I1 600 uA, **I6 520 uA** (B: 600), IMP2 800 uA, V1_LEVEL 0.30 V, VG3 0.50 V.

## How each point is found (`study_c.py`)
As study B (map trim x C1 x C2 at 100 MHz per band; flat-Leq trim per C1; C1 for the target; trim raised in 3 uA steps
until Re Zin >= -40 ohm over 0.1-500 MHz at the Rloss 0 and +10 ohm C2 (Zin + 50 positive real); C1 x C2 map at that
trim; dense C2 refine; AC 10 kHz-5 GHz, vector fit of Zin and 1/(Zin+50), 1 uA x 1 ns kick open and into 50 ohm), with:
- map trims -120..+60 uA, C1 0.3-5 pF (14), C2 10 fF-2.2 pF (19);
- **reach scan**: where the target is not reached at the margin trim (or its C2 at -10 ohm is below 40 fF), the trim is
  raised further in 2.5 uA steps (up to +30 uA; Leq falls, the margins grow, the Leq change grows) until the target is
  reached with C2(-10 ohm) >= 40 fF;
- a per-condition `.nodeset` (the core has a second, dead DC state; attempt 2).

## Table reached (printed by `study_c.py --variant final`; trim > 0 draws current out of v3)
"stability": pole fit open/50 ohm (ok = no RHP pole), then the kick ratio open/50 ohm (< 1 decays).

| condition | target nH | band | trim uA | C1 pF | C2 @ -10 / 0 / +10 ohm fF | Leq @ -10 / 0 / +10 nH | Leq change % | Idd mA | stability R0 (open/50) | stability R+10 (open/50) | SRF GHz (R0 / R+10) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.8 V | 40 | 2 | -25.0 | 1.849 | 217 / 350 / 545 | 38.9 / 40.0 / 39.9 | 2.7 | 3.62 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.66 / 1.64 |
| tt 1.8 V | 60 | 1 | -22.2 | 1.934 | 256 / 344 / 456 | 58.6 / 60.1 / 60.7 | 3.5 | 2.64 | fit ok/ok, kick 0.01/0.00 | fit ok/ok, kick 0.01/0.00 | 1.32 / 1.30 |
| tt 1.8 V | 80 | 1 | -20.5 | 3.136 | 526 / 646 / 799 | 79.7 / 80.0 / 79.7 | 0.4 | 2.64 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.06 / 1.05 |
| tt 1.62 V | 40 | 2 | -22.5 | 1.190 | 150 / 251 / 391 | 38.5 / 40.0 / 40.2 | 4.3 | 3.37 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.77 / 1.75 |
| tt 1.62 V | 60 | 2 | -14.7 | 3.143 | 645 / 825 / 1076 | 59.6 / 60.0 / 59.5 | 0.8 | 3.37 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.21 / 1.19 |
| tt 1.62 V | 80 | 1 | -18.3 | 2.296 | 450 / 541 / 652 | 79.6 / 80.0 / 79.8 | 0.6 | 2.44 | fit ok/ok, kick 0.01/0.00 | fit ok/ok, kick 0.01/0.00 | 1.10 / 1.09 |
| ss 1.8 V | 40 | 2 | +2.3 | 1.442 | 301 / 427 / 605 | 39.4 / 40.1 / 39.6 | 1.7 | 3.48 | fit ok/ok, kick 0.01/0.00 | fit ok/ok, kick 0.01/0.00 | 1.73 / 1.73 |
| ss 1.8 V | 60 | 1 | +5.4 | 1.517 | 332 / 414 / 514 | 58.6 / 60.0 / 60.6 | 3.3 | 2.53 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.37 / 1.36 |
| ss 1.8 V | 80 | 1 | +9.8 | 2.889 | 728 / 850 / 1001 | 79.8 / 80.0 / 79.7 | 0.4 | 2.54 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.05 / 1.04 |
| ss 1.62 V | 40 | 2 | +6.0 | 0.592 | 120 / 200 / 304 | 37.7 / 40.0 / 40.8 | 7.9 | 3.23 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 2.02 / 2.01 |
| ss 1.62 V | 60 | 2 | +18.5 | 2.803 | 830 / 1003 / 1234 | 59.7 / 60.1 / 59.6 | 0.9 | 3.24 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.15 / 1.15 |
| ss 1.62 V | 80 | 1 | +10.9 | 1.787 | 515 / 593 / 686 | 79.7 / 80.2 / 80.1 | 0.7 | 2.34 | fit ok/ok, kick 0.00/0.00 | fit ok/ok, kick 0.00/0.00 | 1.13 / 1.12 |
| ff 1.8 V | 40 | 2 | -57.8 | 2.304 | 108 / 240 / 440 | 37.8 / 40.0 / 40.9 | 7.8 | 3.78 | fit ok/ok, kick 0.03/0.00 | fit ok/ok, kick 0.03/0.00 | 1.62 / 1.56 |
| ff 1.8 V | 60 | 2 | -57.0 | 4.145 | 388 / 579 / 866 | 59.0 / 60.0 / 60.2 | 2.0 | 3.78 | fit ok/ok, kick 0.03/0.00 | fit ok/ok, kick 0.03/0.00 | 1.24 / 1.20 |
| ff 1.8 V | 80 | 1 | -54.3 | 3.602 | 343 / 459 / 610 | 78.6 / 80.1 / 80.8 | 2.7 | 2.78 | fit ok/ok, kick 0.02/0.00 | fit ok/ok, kick 0.02/0.00 | 1.05 / 1.03 |
| ff 1.62 V | 40 | 2 | -56.0 | 1.715 | 95 / 206 / 366 | 37.9 / 40.0 / 40.8 | 7.4 | 3.53 | fit ok/ok, kick 0.03/0.00 | fit ok/ok, kick 0.03/0.00 | 1.67 / 1.62 |
| ff 1.62 V | 60 | 2 | -55.2 | 3.347 | 397 / 562 / 802 | 59.5 / 60.0 / 59.7 | 0.9 | 3.53 | fit ok/ok, kick 0.03/0.00 | fit ok/ok, kick 0.04/0.00 | 1.25 / 1.22 |
| ff 1.62 V | 80 | 1 | -52.3 | 2.816 | 328 / 424 / 544 | 78.9 / 80.1 / 80.6 | 2.2 | 2.58 | fit ok/ok, kick 0.03/0.00 | fit ok/ok, kick 0.03/0.00 | 1.08 / 1.06 |

Rows against the issue (`study_c.rows`; continuous codes, the banks not built):

| row | limit | status |
|---|---|---|
| 40 / 80 nH at Rloss 0 (and 60) | every condition | **met** |
| Leq change over -10..+10 ohm | <= 10 % (aim 8.5) | **met**: worst 7.9 % at ss 1.62 40 nH; > 8.5 %: none |
| SRF at 80 nH, R 0 and +10 | >= 1 GHz (aim 1.05) | **met**: lowest 1.026 GHz at ff 1.8 R+10 |
| Idd, every branch | <= 4 mA (aim 3.85) | **met**: highest 3.843 mA at ff 1.8 band 2 (map max over trims) |
| stable open and into 50 ohm at R 0 / +10 | fit and kick | **met** (36 points) |
| banks: C2 >= 40 fF, C1 <= 5 pF, C2 <= 2.5 pF | | **met**: C2 min 95 fF (ff 1.62 40 nH), C1 max 4.145 pF (ff 1.8 60 nH), C2 max 1234 fF (ss 1.62 60 nH) |

## Tolerance of the bank resistances (`--recheck`: the chosen band / trim / C1 of the final run kept, C2 re-refined, checks re-run)
| change | Leq at the same C1 | Leq change over -10..+10 ohm | SRF at 80 nH (R 0 / +10) | stability | log |
|---|---|---|---|---|---|
| RS1 = 50 ohm in series with C1 (the C1 bank switches) | +1.8..+12 % (80 nH -> 86.8-90.2 nH; the C1 code moves down) | <= 7.3 % | 1.18-1.26 GHz | all 36 points stable (fit + kick) | `build/redesign_c/final_rs1_50/` |
| RS2 = 300 ohm (-25 %) | +1..+8 % | <= 9.4 % (ff 1.8 V 40 nH) | 0.99-1.10 GHz at 83-85 nH (at 80 nH after the C1 re-choice ~1.02 GHz) | all stable | `build/redesign_c/final_rs2_300/` |
| RS2 = 500 ohm (+25 %) | -1..-8 % | <= 6.6 % | 1.07-1.16 GHz | all stable | `build/redesign_c/final_rs2_500/` |

So ~50 ohm of switch resistance in C1 only moves the C1 code (and raises the SRF), and RS2 may vary +-25 % with every row
still met at its own code (the -25 % end costs Leq flatness and SRF: do not let RS2 fall below ~350 ohm).

## What was tried (every attempt, the figure it reached)
Screens use `explore.py` (flat-trim line: the trim where Leq stops moving over the +-10 ohm C2 span, Leq at Rloss 0 there,
per C1); "L0 @ C1 x" is that Leq.  Full runs are `study_c.py` over the six conditions.

1. **Reproduction** (`b`): study B in this harness at tt 1.8 V: the same table as `../b/README.md` (40 / 60 / 80 nH at
   C1 1.555 / 2.251 / 3.262 pF, 9.0 / 6.3 / 3.6 %, SRF 1.03 / 1.00 GHz).
2. **Realisation** (`c`): B's sizes with the couplings as cap_mim_m3_1 (5 pF, 49.85 um square), the resistors as
   res_xhigh_po_0p35 (L from 7377 ohm/um - 250 ohm), the 20 pF bias-line bypasses moved INTO the core as MOS caps (MCB2
   nfet_01v8 700/4 nf 70 on vb2, MCBP pfet_01v8_lvt 1000/4 nf 100 on vbp), C1 grid down to 0.3 pF: every figure as B's
   within 0.7 uA of trim and 0.1 nH (the realisation is neutral).  tt 1.62 V 40 nH still missed (46.0 nH at C1 1.0 pF): below
   C1 ~0.8 pF the C2 of Rloss -10 ohm falls under 10 fF, so smaller C1 does not help.  ss 1.62 V: the operating point fell
   into a second, dead DC state (Idd 0.5 mA) at two trims -> a per-condition `.nodeset` in the bench (the dead state is real:
   a start-up concern for the bias block, not a small-signal row).
3. **Bypass size** (`scan_bypass.py`, ideal caps inside the core at B's tt 1.8 V points): 0 / 0.5 / 2 / 5 pF: RHP poles at
   every point (open and 50 ohm), Leq 80 -> -58 / +132 / +118 / +94 nH; 5 pF: open stable, 50 ohm not.  20 pF is needed
   (M2's gate must be an AC ground: 0.15 pF Cgs against the line).  MOS-cap density measured (40 um2 devices, 100 MHz):
   nfet_01v8 7.0-7.6 fF/um2 at 0.7-1.0 V; pfet_01v8 only ~2 fF/um2 at VSG 0.6 V (depletion) -> pfet_01v8_lvt, 4.6-6.7
   fF/um2 at VSG 0.6-0.8 V.
4. **nfet band switch** (`c2`): MPIB on its own gate line vbpb from the in-core diode MRB; the reference through the nfet
   MSWB (gate = band) to pin ibb.  Works; with 40 uA and MPIB on the port, band-2 Idd at ff 1.8 V 4.07 mA (no pfet-switch
   drop any more) -> the band current has to be re-budgeted.
5. **Why 1.62 V / ss lose gm7**: the port current comes through MPI, whose VSD is VDD - V(in) = 0.34 V at ss 1.62 V
   against the replica's VSG 0.73 V: M7 carries 1.68 mA (ss 1.62, band 2) against 2.37 mA (ff 1.8) in `c2`.  Tried: pfet
   mirror at L 0.5 (`x2`: 1.78 / 2.22 mA), port divider alpha 0.5 (`x1`, port lower: 1.87 / 2.70 mA, Idd 4.4 at ff),
   both (`x3`).
6. **Single knobs at ss 1.62 V band 2** (base `x2`, L0 @ C1 0.6 / 1.0 pF = 47.8 / 52.2 nH): band reference 55 uA 44.4 /
   48.6 (Idd +0.2 mA); M5 20 um: no flat line; M6 = M9 80 um: no usable line; M3 180 um: - / 47.0 (C2 falls); M4 32 um:
   51.8 / 56.8; MP2 narrower (more current on vbp) 40.4 / 44.3 (Idd 3.87 at ss); M3 240: line only from C1 1.0 (44.5); M4
   96: 47.1 / 51.2; M7 480: 44.6 / 49.2 with C2 raised (the only knob that helps both corners); M2 at L 0.15 or 180 um: no
   usable line.  Eq. 5 explains the pattern: Rloss = 0 needs C2/C1 ~ gm5 (gm2 - gm3) / (gm2 (gm2 + gm3)), so every knob
   that lowers Leq through gm3 or gm5 also pushes C2 towards the 40 fF floor, first at ff (largest gm3/gm2).
7. **Combinations** `w1` (x2 + M3 240, M7 480, M4 96): 38.5 nH at C1 0.8 pF (ss 1.62); `w3` (+ I6 500 uA) full run: 40 /
   60 / 80 nH at all tt and ss conditions (ss 1.62 40 nH 3.1 %), but **no flat line at ff** (C2 floor), **SRF at 80 nH
   0.80-0.86 GHz** (M3 240 through CC3, M4 96, MPI 271 um on the port), and at ss 1.8 V the 50-ohm kick grew (1.04-3.22)
   while the pole fit saw no RHP pole.  Rejected.  `w4` (IMP2 900): 37.1 nH at C1 1.5 pF; `w5`/`w6` (more M3 current): the
   lines vanish (C2 -> 0).
8. **Port current off the port** (`e1`-`e3`, `k1`, `k2`): most of M7's current fed into e by MPE, a small MPI at the port:
   SRF at 80 nH (ff 1.8) 1.13-1.27 GHz, but Leq +25 to +50 % at ss 1.62 V (M4 at 0.3-0.6 mA: the e node, M7's drain
   conductance and capacitance against gm4, divides the port current).  Rejected -- but **the band-2 current alone into e**
   (`f1`) keeps M4's current and takes MPIB's drain off the port: SRF ff 1.8 V band 1 1.13 / 1.08 GHz at 77 nH (B: 1.00 /
   0.97 at 80 nH), and MPIB's VSD is ~1.3 V at every supply, so band 2 no longer follows VDD.
9. `f2`-`f4` (f1 + M3 180 / M7 480 / both), ss 1.62 L0 @ C1 0.6: 47.0 / - / 43.8 / 40.4 (@0.8); M3 180 loses the ff lines
   (C2 floor) -> `f3` (M7 480).  `g1`/`g2` (M7 640 / 800): no further gain; `g3` (I1 700 uA): ss +10 nH, ff better.
   `h1`-`h4` (MP2 at L 0.5, MPI at 0.35): the mixed-L mirror gave MPI 2.37 mA (invalid); V1_LEVEL 0.45 V: ss +9 nH.
10. **The trim past the flat point** (`g4`, ss 1.62 V, C1 0.6 pF): each +5 uA lowers Leq ~8 % and raises the change ~7 %
   (flat 44.7 nH at +15 uA, 2.0 %; 41.0 nH at +20 uA, 9.0 %) -> the **reach scan** in `study_c.py`.
11. `d3` (f3 + band reference 25 uA, MPIB/MRB L 0.5, I6 550 uA) full run: **all targets reached at all six conditions**,
   stable everywhere, C2 >= 95 fF, Idd <= 3.86 mA; misses: Leq change at 40 nH 12.7 / 13.6 / 12.1 % (ss 1.62, ff 1.8, ff
   1.62), SRF at 80 nH 0.94-0.99 GHz at four points.
12. **Damping the floating-capacitor mode** (series R of C2, ff 1.8 V 40 nH, C1 2.354 pF, pole fit of Z, 1/(Z+50),
   1/(Z+40)): at the study's 50-ohm margin trim the change is 13.6 % with 0 ohm and 7.0 % with 400 ohm; 50 ohm alone
   already halves the change at a fixed trim.  `d6` (C2 series R = 100 ps / C2, a bank with constant RC per branch, MPI
   160, reference 36 uA): 12.4 % at ff 1.8 (too little R at the large-C2 end), SRF 0.95.  **`d7` (one fixed 400 ohm in
   series with the C2 bank, MPI 130 um, reference 46 uA)**: every row met except ss 1.62 V 40 nH 10.4 %; SRF >= 1.03
   GHz; Idd <= 3.80 mA.
13. `d8` (RS2 700 ohm; ss 1.62 + ff 1.8): 40 nH 1.8 / 3.5 %, but ss 1.62 V 80 nH 8.3 % and SRF 0.99 GHz (700 ohm against
   ~1 pF: corner 230 MHz).  `d9` (RS2 400, reference 50 uA): ss 1.62 40 nH 8.8 %, Idd 3.87 mA (above the 3.85 aim).
14. `d10` (RS2 550 ohm): 40 nH <= 7.4 %, but at ss 1.8 / 1.62 V the 80 nH solve moved to trims +31..+33 uA and C1 2.7-4.0
   pF (SRF 0.96 / 0.98 GHz) and ss 1.62 V 60 nH was missed: too much R for the large-C2 (80 nH) end.
15. **`d11` = `final`** (d7 + band reference 50 uA, I6 520 uA): every row met; Leq change <= 7.9 %, Idd <= 3.843 mA, SRF
   >= 1.026 GHz (the table above).
16. `d12` (final with RS2 470 ohm): Leq change <= 6.6 %, every row met, but the 80 nH solve moved to larger C1 at ss 1.8 V
   (3.34 pF) and the SRF fell to 1.007 GHz (R+10): RS2 stays at 400 ohm.  (The recheck at fixed codes, above, shows
   300-500 ohm all meeting the rows at their own codes.)
17. The final run was repeated after the MiM terminals were put bottom-plate-on-gate (`final2`): the table is identical
   (the model's MiM is a plain C).

## Not done / caveats (for the schematic and the next issue)
- C1 and C2 are ideal and continuous; the banks (binary codes, all-off residual, switch parasitics) are not built.  C2's
  lowest use is 95 fF at Rloss -10 ohm, so a 40 fF all-off residual leaves room.  RS2 (400 ohm) is one resistor between the
  C2 bank and v3: in the kit a res_high_po / res_generic_po piece (400 ohm is too short for xhigh_po's 7377 ohm/um - 250
  fit), with the bank switches' Ron counted in it.
- The trim is a continuous DC current (ideal reference into one-finger replicas of MTN/MTP); the codes used span
  -57.8..+18.5 uA, the map (and the Idd row) -120..+60 uA.  One trim for all corners is not possible (per-die code).
- Bench-side bias stays ideal (one-finger replicas, vg3, the band-2 reference mirror); the bias block must deliver
  them, and it must start the core in its live DC state: with a poor initial guess ngspice finds a second, dead state
  (Idd ~0.5 mA), which the benches avoid with a per-condition `.nodeset`.
- MiM bottom-plate and DNW well capacitances, extraction, mismatch seeds and the R+C view are not in this study; the
  bottom plates are put on the gate side (`core_c.py` PASSIVES) so that v1/v2/v3 and the port carry none of them.
- The 50-ohm margin is study B's sufficient test (Re Zin >= -40 ohm over 0.1-500 MHz); the pole fit showed the 50-ohm
  port still stable at Re Zin -55 ohm (attempt 12), so the margin is conservative.
- The per-die codes: band 2 serves 40 nH everywhere and 60 nH at four conditions; band 1 80 nH everywhere.  Both codes
  keep Idd <= 3.85 mA at every condition and every trim of the map (band 1 2.39-2.84 mA, band 2 3.29-3.84 mA).

