# Study D (issue 12): the core against its layout's parasitics

The question: which sizing holds the rows once the layout's resistance and capacitance are in, with
margin (issue 12: Rloss floor at the smallest C2 <= -20 ohm at 40 / 60 / 80 nH, +10 ohm reached,
Leq change <= 8 %, SRF at 80.8 nH >= 1.1 GHz, Idd <= 4 mA, stable, at tt/ss/ff x 1.8/1.62 V).
Every figure below is at 27 C with continuous codes; where a run is named, its folder was
`build/study_d/<variant>/repo/build/` or `build/dev/` of the working tree (not committed).

**Result: not met.** The committed sizes do not hold the rows on sch_par (the 39.6 nH end has no
line with the -10..+10 ohm span at any condition, ff 1.8 V reaches no target at all).  One family
found here -- the C2 branch with a series resistance of tau / C2 (a C2 bank whose every unit carries
its own series switch sized with the unit, tau = 1.2 ns) with larger C1 / C2 ranges and M6 at 24
fingers -- holds every Leq, Rloss-range and Leq-change row at all six conditions on sch_par, but
its SRF at 80.8 nH is 0.75-0.89 GHz and its voltage-driven pole fit finds right-half-plane poles;
the committed design is therefore unchanged and the rows stay on the list.  What each step
measured, and why the next step is the banks' switches, follows.

## Tools (all in the repo)
| file | what |
|---|---|
| `pgflow/pex.py` rebuild_capacitance | the R+C netlist's capacitance rebuilt from the C-only extraction (Magic issue 550, below) |
| `pgflow/schpar.py` | sch_par_x: the extracted fingers, per net the Kron-reduced resistor network among the device terminals, per net pair the C-only capacitance, the wells' junctions |
| `pgflow/parasitics.py` | sch_par: the same for any design, as a model of the device sizes and the drawing style (landed / strapped), fitted on the landed extraction |
| `sim/gyrator_core/view_check.py` | two views at the same three codes (Leq, Rloss, SRF), with its tolerance |
| `analysis/parasitics/probe.py` | Rloss / Leq over trim x C2 at given C1 (a quick look) |
| `analysis/redesign/d/reach.py` | per target Leq, the deepest floor among lines with a given Leq change, over band, trim, C1 |
| `analysis/redesign/d/variant.py` | a design variant in a copy of the tree: its netlists, its sch_par, reach / maps |
| `analysis/redesign/d/tau_patch.py` | exploration only: the C2 branch with a series tau / C2 in a variant's copy |
| `analysis/parasitics/eq45_rs.py` | eqs. 4 and 5 with a resistance at the common-gate sources (the hand analysis) |

## 1. The R+C view was wrong: Magic's extresist counts coupling capacitance twice
Each resistive net's capacitance to vss in the R+C netlist equalled its TOTAL capacitance of the
C-only netlist, while every coupling capacitor was there as well (M1's gate g1: 236.4 fF to vss
against 13.9 fF; the port: 284.7 against 24.1 fF).  Magic's issue 550 ("extresist converts coupling
capacitance to substrate capacitance and can double-count preserved coupling caps", open) describes
exactly this; where extresist renames a net, the coupling is dropped instead (gyrator_core_v1).  The
flow now rebuilds the R+C netlist's capacitance from the C-only extraction (pgflow/pex.py,
tests/test_pex_capacitance.py).  At the schematic maps' codes, tt 1.8 V (`view_check.py`):

| target | schematic | C-only | R+C as Magic wrote it | R+C rebuilt | sch_par_x |
|---|---|---|---|---|---|
| 39.6 nH code (band 2, trim -19.2 uA, C1 1.777 pF, C2 330 fF) | 39.61 nH / +0.01 ohm / 1.677 GHz | 37.90 / +6.60 / 1.227 | 44.26 / +28.87 / 0.764 | 43.79 / +22.59 / 1.414 | 44.20 / +22.41 / 1.398 |
| 60 nH code (band 1, -16.5 uA, 1.897 pF, 334 fF) | 60.00 / +0.01 / 1.324 | 57.95 / +10.72 / 0.985 | 68.11 / +43.67 / 0.626 | 67.37 / +33.27 / 1.124 | 68.02 / +32.99 / 1.117 |
| 80.8 nH code (band 1, -15.4 uA, 3.105 pF, 640 fF) | 80.80 / +0.01 / 1.053 | 81.00 / +8.43 / 0.805 | 95.50 / +40.48 / 0.537 | 90.91 / +30.88 / 1.012 | 91.56 / +30.58 / 1.007 |

The SRF collapse (0.54-0.76 GHz) and a third of the Rloss shift the issue reports were the extractor's;
the real resistance still moves Rloss by +22..+33 ohm and Leq by +11..+13 % at a fixed code.
sch_par_x agrees with the rebuilt R+C within 1.0 % Leq, 0.3 ohm, 1.2 % SRF (tolerance 3 %, 2 ohm + 5 %,
3 %).  Its devices must be the layout's fingers: the extraction's devices alone (no R, no C) read
Leq 10 % below the schematic (35.6 / 54.0 / 75.0 nH) -- the kit's subckt sizes its Vth shift and its
nrd/nrs by the instance's own w.

## 2. Where the parasitics act (landed layout, sch_par_x with parts removed)
At the 60 nH code, tt 1.8 V: caps only 58.04 nH / +10.69 ohm; caps + all R 68.02 / +32.99.  One net's
resistance added to the caps-only view:

| R on | v1 | v3 | v4 | e | in | v2 | g1 | g6 | g3 | g9 | c2s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Leq nH | 62.28 | 79.18 | 60.57 | 58.69 | 57.56 | 59.55 | 57.78 | 52.81 | 55.93 | 58.88 | 57.96 |
| Rloss ohm | +15.92 | +17.01 | +12.03 | +10.44 | +14.88 | +7.74 | +12.55 | +22.54 | +10.07 | +10.21 | +10.70 |

One terminal (its star resistance) alone: M5's source (7.15 ohm) 84.4 nH / +19.8 ohm, M2's source
(2.33 ohm) 66.6 / +13.6, CC6's bottom plate (72 ohm) 57.1 / +13.3, M1's drain 56.4 / +11.0, the rest
within 0.5 nH / 0.6 ohm.  About 6.4 % of Leq per ohm at either common-gate source: the loop
v1 -> v3 -> v1 is off by eps = gm2 Rs2 + gm5 Rs5 (`eq45_rs.py`: in the ideal network 1 ohm moves Leq
by +31 % (M2) / +34 % (M5); the same resistance at M1's and M6's sources, i.e. each matched pair
degenerated alike, leaves -10 % where the common-gate sources alone give +119 %).  So the figure of
merit is gm x Rs of the common-gate stages: at the committed gm2 7.2 mS, gm5 8.2 mS the landed
layout has 0.017 (M2) and 0.059 (M5), the strapped model 0.008 and 0.035 -- well inside the issue's
aim of 0.05 for M2, at it for M5 (its 40 um is contact-limited: 185 ohm per n-diffusion contact), and
a static error the trim takes back; what the trim cannot take back is the Rloss floor.

The Rloss floor at C2 min (ff 1.8 V, band 1, C1 3.5 pF, trim -60 uA, the flat trim): schematic
-54.6 ohm, extracted devices alone -60.0, + the C-only capacitance -37.6, + the resistance +9.8.  With
M6 at 24 fingers and the strapped model (route resistance x 0.5): -15.2; each net's resistance taken
out in turn: g6 -23.9, v1 -21.9, v3 -21.9, in -16.8, g1 -16.7, v4 -15.7, e -15.0, v2 -12.4; each net's
capacitance taken out: v1 -21.3, v3 -20.3, g9 -16.7, c2s -15.9, e -15.8, v2 -15.6; no resistance at
all -37.5, no capacitance -29.9.  The gate resistance of M6 (20 um fingers contacted at one end,
374 ohm as drawn) is the single largest term: 24 fingers of 5 um (`--set M6.nf=24`) cut it to the
poly's ~10 ohm; the vbn6 reference must then be 4 fingers to keep its matching (tests' MC study:
the M6 / vbn6 pair carries the mode's damping, analysis/attempts/mc_yield.md).

## 3. The low end: the Leq offset at the flat trim
On the schematic (band 2, tt 1.8 V, trim -80 uA) Leq at Rloss 0 against C1: 0.3 pF 43.5 nH, 0.6 pF
43.3, 1.0 pF 44.1, 1.5 pF 46.0, 2.2 pF 50.1, 3.0 pF 55.7 -- a C1-independent part of ~43 nH and a slope
of ~4 nH/pF where eq. 4 gives ~13.  The hand model (analysis/core_model.py) shows why: at C1 2 pF the
Leq at Rloss 0 falls from 73 nH (trim -60 uA) to 31 nH (trim 0) while the Leq change over the span
goes from -42 % through 0 (trim -20 uA, 42.2 nH) to +35 %: the flat trim sits where the loop is
detuned to cancel the C2 dependence that RS2, the gds and the node capacitances put in, and there the
floating-capacitor mode adds a C1-independent inductance.  So 40 nH is reached only at small C1,
where the negative reach (~C1 / C2) is small: on sch_par the floor at the band-2 flat trim is -4 ohm at
C1 1.5 pF (Leq 40.6 nH), -9.5 at 1.8 pF, -16.5 at 2.2 pF (53.3 nH).  A larger RS2 moves the flat trim:
in the model RS2 x 2.5 puts it at -10 uA with 31 nH at C1 2 pF (400 ohm: -20 uA, 42 nH).

## 4. Variants (sch_par, strapped model; reach.py, change <= 8 %, floor at C2 min, ohm)
| variant | changes | tt 1.8: 39.6 / 60 / 80.8 nH | ff 1.8: 39.6 / 60 / 80.8 | ss 1.62: 39.6 / 60 / 80.8 |
|---|---|---|---|---|
| v0 | committed | - | - / - / - (ff: no line) | |
| m6b | M6 24 fingers | - / -31.6 / -50.8 | - / -20.5 / -21.7 | - / -42.8 / -86.9 |
| vA | + M2 L 0.15 | - / -42.1 / -67.3 (band 2) | - / -28.2 / -34.8 | |
| vB, vC | + M6, M9 L 0.15 | trims at the range end | | |
| vD | vA + I6 420 uA, band-2 reference 62.5 uA | - / -45.3 / - | - / -32.0 / - | |
| vF | vA + M7 640 um | - / -44.3 / -62.7 | - / -30.3 / - | |
| vG2 | vA + RS2 1000 ohm, C1 <= 10 pF, C2 <= 4 pF | - / -79.8 / -107.5 | - / -54.3 / - | |
| vJ | vA + RS2 1200 ohm, C1 <= 10, C2 <= 4 pF | -51.2 / -73.2 / - | - / -61.1 / -79.4 | - / -117.3 / -32.6 |
| vK | vA + RS2 1500 ohm, C1 <= 10, C2 <= 4 pF | | ff 1.62: -42.2 / -70.0 / - | - / - / - |
| vT1 | M6 24 f., RS2 210 ohm, C1 <= 10, C2 <= 4 pF, C2 branch + 0.7 ns / C2 | -19.5 / -48.3 / -73.8 | - / -30.8 / -53.7 | -22.1 / -81.0 / -132.4 |
| vT2 | the same with 1.2 ns / C2 | -32.3 / -64.4 / -91.6 | -20.6 / -44.8 / -64.7 | -55.7 / -119.1 / -182.5 |

vA on the plain schematic (full maps) broke rows there (tt 1.62 V Leq change 81.6 %, ss 1.62 V Leq
52.98..77.97 nH, ff 1.8 V floor -7.9 ohm, SRF 0.87-0.93 GHz): rejected.  A fixed series resistance
helps the low end and hurts the high end (vJ, vK): the damping the mode needs scales as 1 / C2, which
a constant time constant per C2 unit gives.  vT2, full maps on sch_par (every row):

| condition | Leq min / max nH | Rloss low / high ohm | Leq change % | SRF GHz | Idd mA | stable (fit / twin) |
|---|---|---|---|---|---|---|
| tt 1.8 V | 39.60 / 80.79 | -28.79 / +39.72 | 2.54 | **0.85** | 3.64 | fit yes / **twin no** |
| tt 1.62 V | 39.60 / 80.79 | -35.14 / +45.10 | 2.13 | **0.80** | 3.39 | yes / **no** |
| ss 1.8 V | 39.60 / 80.79 | -43.15 / +40.81 | 2.90 | **0.80** | 3.47 | yes / **no** |
| ss 1.62 V | 39.60 / 80.80 | -46.89 / +49.49 | 2.82 | **0.75** | 3.22 | yes / **no** |
| ff 1.8 V | 39.60 / 80.80 | -18.19 / +39.28 | 2.21 | **0.89** | 3.86 | yes / **no** |
| ff 1.62 V | 39.60 / 80.79 | -21.03 / +43.60 | 3.85 | **0.85** | 3.60 | yes / **no** |

The same point on the plain schematic: Leq change 24 / 19 / 43 % at tt 1.8 / tt 1.62 / ss 1.8 V, ss
1.62 V's kick landing in the second DC state: the branch's time constant is tuned against the
parasitics and is not a schematic-level design.  Above 1 / (2 pi tau) (~130 MHz) the branch is a
resistor between v2 and v3; that is where the SRF and the stability margin go.

## What is left (for the banks issue and the next layout)
- The C2 bank's switches sized as the series resistance with a common time constant, traded against
  the SRF and the stability margin (the sweep over tau, RS2 and the code ranges continues in the
  attempts; none meets every row yet).
- The layout: M6's gates short and contacted at both ends, the common-gate sources (M5 above all)
  strapped, each matched pair's source wiring drawn alike (eq45_rs.py), the CC6 / CC1 plates next to
  their gates.
