# Study E (issue 12): the SRF, the stability verdicts and the Monte Carlo on sch_par

Study D (../d/README.md) left three questions: where the SRF at 80.8 nH goes on the parasitic-annotated view,
whether its best variant (vT2) was really unstable, and whether any sizing holds the re-centre rows of
issue 12 (Rloss floor at the smallest C2 <= -20 ohm at 40 / 60 / 80 nH, +10 ohm reached, Leq change <= 8 %,
SRF at 80.8 nH >= 1.1 GHz, Idd <= 4 mA, stable open and into 50 ohm) together with the Monte Carlo
(>= 38 of 40 seeds, tt_mm 1.62 V).  Every figure is on sch_par (pgflow/parasitics.py, style strapped,
fitted on the landed layout's extraction), 27 C, continuous codes.  Run folders:
`build/study_d/<variant>/repo/build/` of the working tree (not committed).

**Result: a candidate on sch_par, not yet a design.**  srf_z5 (section 3) holds every re-centre row at the
six conditions on sch_par (two on their limits) but its Monte Carlo reads 24 of 40.  z6d (section 5: srf_z5
with RS2 650 ohm, C1 to 12 pF, C2 to 8 pF, and the maps' 50-ohm margin target at -8 ohm instead of -40)
reads **39 of 40** on sch_par and holds every re-centre row at the six conditions but one: the SRF at
80.8 nH at ss 1.62 V is 1.096 GHz (aim 1.1, row limit 1.0).  Both are sch_par views with two hand edits and
the C2 branch of study D's exploration: not a schematic, so the committed design is unchanged and issue 12
stays open (section 7 lists what adopting z6d takes).  The details are in SRF.md (the SRF) and
STABILITY.md (the verdicts).

| file | what |
|---|---|
| SRF.md | the SRF attribution at the 80.8 nH code and the sizing variants (srf_*) |
| STABILITY.md | vT2's verdicts settled by finer methods, the tau / RS2 family (stab_*) |
| srf_attr.py, srf_devcaps.py | SRF / Leq / Rloss at fixed codes with one modification of the view; BSIM4 operating-point capacitances |
| srf_run_variant.sh, srf_maps_more.sh, srf_summary.py | a variant (../d/variant.py) with hand edits of its view, maps at six conditions, the table |
| fine.py, batch.py, points.py, ana.py, summary.py, refit_vdrive.py, modes.py, rows.py, rhpcount.py, zeta.sh | the finer stability methods (dense AC on both benches and solvers, a long transient kick with a matrix pencil), their tables |
| noise_test.py, cap_check.py | the pole fit on noisy copies of clean data |
| mc_variant.sh, mc_trim.sh | a variant with view edits and a margin target: maps and the Monte Carlo; the MC at a shifted nominal trim |

## 1. The verdicts: vT2 was stable; the pole fit now refuses a fit short of its tolerance
Study D's "twin no" for vT2 was the twin's artefact: the voltage-driven bench's port current under KLU
carries 1e-7..2e-5 relative noise with the wells' pw2dn junctions (the project's find
`ngspice_pw2dn_transient`), and AAA fitted that noise with Froissart doublets whose residues pass the fixed
spurious-pole floor.  On today's tree (twin on Sparse, stopped at 1e-9) both methods agree, and a 1 us
kick with the junctions' near-zero series resistance removed decays at every checked code, its modes
matching the fit's poles to 3-4 digits (STABILITY.md sections 1-3).  Every variant of the tau / RS2 family
is stable; RS2 is the element that damps the ~15 MHz floating-capacitor mode into 50 ohm (Re p / |p|
-0.09..-0.12 at 210 ohm, -0.25..-0.34 at 600 ohm).

Product change from this (stability.fit_verdict, tests/test_stability_noise.py): a fit that stops at its
support-point cap short of its tolerance gives no verdict (the callers' undecided / not stable), where
it used to give one; the flow's 760 fits of the CI run of 2026-12-18 all reach their tolerance (largest
73 support points, on the R+C view's wide sweeps), so no figure moved.  Still open: on noisy data a fit can
reach its tolerance by interpolating the few large samples and report a spurious right-half-plane pole
(a false fail, never a false pass in the known-answer tests); the flow's data stay at or below 1e-9.

## 2. The SRF at 80.8 nH: M3's gate, then the port's and g3's wiring
Effective port capacitance Cp = 1 / (Leq w_srf^2); 1.1 GHz at 80.8 nH needs Cp <= 259 fF.  The committed
design has 355 fF (tt 1.8 V) / 429 fF (ss 1.62 V).  The largest term is M3's gate capacitance (150-180 fF,
all of it to v2, which does not follow the port at GHz: cancelling it alone gives 1.24-1.68 GHz), then the
port's wiring (~68 fF of net, ~85 fF of Cp) and g3's (~88 fF, 57 of it CC3's bottom plate), MPI's drain
(50-70 fF of Cp), M4's gate overlap, g9, v2, v3 (~20-25 fF each); the p-well junctions < 10 fF each.  In
vT2 the gyrator's own Leq rises with frequency (80 nH at 100 MHz, 104-151 nH at 500 MHz: the tau / C2
branch is a resistor above ~130 MHz), which multiplies every fF at the port (SRF.md section 1).

## 3. A sizing that holds the re-centre rows on sch_par: srf_z5
On vT2 (M6 24 fingers, C1 <= 10 pF, the C2 branch with a series tau / C2 at tau 1.2 ns): band 2 at every
target; M3 an svt pfet_01v8 72 / 0.18 um, 18 fingers, vg3 0.14 V (gate capacitance 178 -> ~75 fF at nearly
the same gm); CC3 1 pF; RS2 550 ohm; C2 up to 6 pF; and two hand edits of the view: CC3's bottom-plate
parasitic scaled to the 1 pF MiM, and a 500 ohm resistor in series with CC3's top plate (hides M3's gate
from the port at GHz and adds the follower lag the low-end floor needs).  Exact arguments: SRF.md
section 3.

| sch_par | tt 1.8 | tt 1.62 | ss 1.8 | ss 1.62 | ff 1.8 | ff 1.62 |
|---|---|---|---|---|---|---|
| SRF at 80.8 nH, GHz (aim >= 1.1) | 1.487 | 1.299 | 1.335 | **1.102** | 1.625 | 1.461 |
| floor 39.6 / 60 / 80.8 nH, ohm (aim <= -20) | -45 / -83 / -115 | -64 / -117 / -167 | -83 / -143 / -195 | -113 / -224 / -337 | **-20.5** / -44 / -64 | -31 / -63 / -91 |
| Rloss high, ohm (>= +10) | 30.6 | 30.2 | 21.5 | 21.2 | 38.0 | 37.7 |
| Leq change, % (aim <= 8) | 1.7 | 1.0 | 2.1 | 1.7 | 2.2 | 1.3 |
| Leq min / max, nH | 39.59 / 80.80 | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.79 | 39.60 / 80.80 | 39.60 / 80.80 |
| Idd, mA (<= 4) | 3.59 | 3.33 | 3.44 | 3.18 | 3.78 | 3.52 |
| stable (fit / twin) | yes / yes | yes / yes | yes / yes | yes / yes | yes / yes | yes / yes |

Against the committed design on sch_par (CI run of 2026-12-18): SRF 0.93 / 0.88 / 0.90 / 0.85 / 0.98 / 0.90 GHz,
Leq min 52.8 / 54.1 / 39.7 / 56.1 / 56.1 / 55.0 nH, Rloss low -17.2 / -17.7 / -6.0 / -21.5 / -14.8 / -14.5 ohm,
Leq change 8.5 / 7.6 / 13.3 / 5.8 / 11.4 / 10.3 %.

(Since this study pgflow/parasitics.py re-makes a resized MiM's plate terms itself (MIM_PLATE, fitted on
Magic extractions of the mim_cap primitive alone, analysis/parasitics/mim_plate.py): a variant view made now
must not get the `ccs` hand edit on top.  For CC3 5 -> 1 pF the model takes 32.7 fF off g3-vss, 4.5 fF off
in-vss and leaves 44.1 fF in-g3, where the hand edit took 43.1 fF off g3-vss (a 57 fF plate assumed) and left
43 fF; so srf_z5 / z6d re-made with the model carry ~10 fF more on g3 than the figures below.)

What srf_z5 is not yet: a schematic.  The 500 ohm resistor and the scaled plate are edits of the view; the
tau / C2 branch models a C2 bank whose every unit carries a series switch sized with the unit (tau = Ron C
of each unit), a property of the bank issue's switches, not an element of the core; vg3 0.14 V must come
from the bias block; two rows sit on their aims (ss 1.62 V SRF, ff 1.8 V floor) and vg3 trades one against
the other (srf_z3, vg3 0.18 V: 1.07 GHz / -23.0 ohm).

## 4. The Monte Carlo on sch_par: the mismatch acts like a trim offset
Seeds 1..40, tt_mm 1.62 V, continuous C1 / C2 re-solved per seed at the nominal band and trim of the maps'
60 nH point (mc.py, the flow's rule), both stability methods:

| design (sch_par) | nominal trim, C1, C2 | Rloss / Leq spread at the nominal code (std) | pass of 40 |
|---|---|---|---|
| committed (CI run of 2026-12-18) | +1.18 uA, 2.61 pF, 379 fF | 15.5 ohm / 4.9 nH | 27 (13 unstable into 50 ohm) |
| committed, maps' margin target -25 ohm (mg25) | +4.50 uA, 2.72 pF, 414 fF | | 35 (Leq change at tt 1.62 V 7.6 -> 10.7 %) |
| vT2 (mc_vT2) | +2.07 uA (band 1), 2.87 pF, 559 fF | 25.2 ohm / 11.9 nH | 26 (11 not solved, 3 unstable) |
| srf_y4 (RS2 550, 500 ohm on CC3, vg3 0.25 V) | -5.72 uA, 6.19 pF, 2.10 pF | 20.5 ohm / 22.2 nH | 25 |
| srf_z5 | -6.69 uA, 6.18 pF, 1.86 pF | 20.0 ohm / 20.0 nH | 24 (14 unstable into 50 ohm, 2 not solved) |
| srf_z5, nominal trim -6 / -3 / +3 / +6 / +9 / +12 uA | | | 13 / 17 / 31 / 33 / 36 / 37 |
| srf_z5, maps' margin target -25 / -20 / -15 / -10 / -8 ohm (z5m25 .. z5m08) | -3.48 / -2.05 / -0.39 / +1.48 / +3.45 uA | ~20 ohm / ~21 nH | 31 / 31 / 33 / 36 / **37** |

The margin runs (copies of srf_z5 with mapsolve.MARGIN_MIN_RE_OHM edited in the copy, maps at tt 1.62 V, then the
MC): the Leq change at tt 1.62 V goes 1.0 (-40 ohm) -> 1.3 / 1.8 / 2.4 / 3.2 / 3.9 % (-25 .. -8 ohm); at -5 ohm the
scan never reaches the target (the curve's top is ~-2 ohm) and the point stays unstable.  At -8 ohm the three
failing seeds are 21, 23 and 39, unstable into 50 ohm at every trim tried (-6..+12 uA): their mismatch moves
C1 at the solution from 6.5 to 3.8-5.0 pF, where the mode has less damping at this trim.

(mg25, mc_vT2: analysis/attempts/mc_yield.md; the srf_z5 trim steps: mc_trim.sh, the MC on a copy of the
maps json with the 60 nH point's trim shifted, its no-mismatch self-check then failing by construction at
+-6 uA and beyond, the seed verdicts read from its log; the margin targets: mc_variant.sh with srf_z5's
arguments and edits.)

Every unstable seed is the floating-capacitor mode into 50 ohm (10-20 MHz).  The maps choose the flat trim
(Leq put over the C2 span) and raise it only until min Re Zin >= -40 ohm; on sch_par that trim sits where
min Re Zin falls ~7 ohm per uA (schematic ~2), and the mismatch moves each seed like a trim offset of sigma
~2.5 uA.  A higher trim buys yield with flatness: on the committed sizes 35 of 40 at 10.7 % Leq change,
on srf_z5 (1.0 % at tt 1.62 V) 37 of 40 at +12 uA -- srf_z5 has the flatness to spend, which is the
next step (its maps with a margin target that holds 2 sigma of trim; section 5).

## 5. z6d: srf_z5 with more damping, a wider code range and a 50-ohm margin that holds under mismatch
srf_z5's three seeds that no trim saved (21, 23, 39) sit at C1 3.8-5.0 pF, where RS2 550 ohm damps the
mode too little; z6a raised RS2 to 650 ohm (C2 to 8 pF for the +10 ohm end it moves up) and lost 80.8 nH at
the three 1.8 V conditions (C1 at its 10 pF end gave 74.5-78.0 nH); z6d is z6a with C1 to 12 pF.  Both with
the maps' margin target MARGIN_MIN_RE_OHM = -8 ohm (edited in the copy).  Runs: mc_variant.sh
(variant.py z6d with srf_z5's arguments but `--set RS2.ohm=650 --set codes.c1_max=12e-12 --set
codes.c2_max=8e-12`, the same two view edits, the margin target, maps at tt 1.62 V and mc.py there; the
other conditions by srf_maps_more.sh);
folders build/study_d/z6d/repo/build/ (fig_<cond>.json, maps_<cond>.json, mc/).

| sch_par, z6d | tt 1.8 | tt 1.62 | ss 1.8 | ss 1.62 | ff 1.8 | ff 1.62 |
|---|---|---|---|---|---|---|
| SRF at 80.8 nH, GHz (aim >= 1.1) | 1.489 | 1.299 | 1.336 | **1.096** | 1.628 | 1.462 |
| floor 39.6 / 60 / 80.8 nH, ohm (aim <= -20) | -54.5 / -95.3 / -131.0 | -76.6 / -145.5 / -199.5 | -98.1 / -164.6 / -231.0 | -147.9 / -284.2 / -420.4 | -23.5 / -49.6 / -71.3 | -34.7 / -70.7 / -101.9 |
| Rloss high, ohm (>= +10) | +32.2 | +30.7 | +21.3 | +17.0 | +39.6 | +39.4 |
| Leq change, % (aim <= 8) | 1.69 | 4.41 | 1.11 | 1.02 | 2.18 | 1.03 |
| Leq min / max, nH | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.79 | 39.60 / 80.80 | 39.60 / 80.80 |
| Idd, mA (<= 4) | 3.59 | 3.35 | 3.45 | 3.18 | 3.78 | 3.52 |
| stable (fit / twin) | yes / yes | yes / yes | yes / yes | yes / **no** | yes / yes | yes / yes |
| Monte Carlo, tt_mm 1.62 V, seeds 1..40 | | **39 of 40** | | | | |

(z6a, C1 to 10 pF: the same Monte Carlo, 39 of 40.)  The one disagreement, ss 1.62 V at the 39.6 nH +10 ohm
point (band 2, trim +23.64 uA, C1 4.580 pF, C2 2.493 pF): the twin's fit put a pole at 1.085 GHz with
Re p / |p| = +0.62, the current-driven fit none.  Settled by study E's finer methods at that code
(analysis/redesign/e/fine.py and ana.py, folders build/study_e_z6d/hi_ac, hi_tran): on Sparse data (the
two benches agree to 3e-10 median, 2.4e-8 worst) every fit at 1e-10 and 1e-9, open and into 50 ohm, is
stable; the 1 us kick (junctions without their series resistance) decays open (7.71 MHz, Re p / |p|
-0.345) and into 50 ohm (8.71 MHz, -0.140, the fit's 8.72 MHz -0.140).  The twin's pole is the artefact of
section 1; the maps' rule still counts that condition "not stable" (undecided), as it must.

**z6d without its parasitics.**  The same sizing on the plain schematic (the copy's schematic netlist with the
500 ohm on CC3 and the tau / C2 branch written in, `maps.py --view schematic`, folder
build/study_d/z6d/repo/build/maps_sch_*): ff 1.62 V Leq change 13.95 %, SRF 2.58 GHz; ff 1.8 V 80.8 nH not
reached (76.1 nH), change 14.4 %; tt 1.8 V Leq max 77.1 nH, change 1.4 %, **unstable**; ss 1.8 V Leq max
36.6 nH, change 130 %, unstable, the kick landing in the second DC state (1.99 against 3.45 mA); tt 1.62 V
no operating point at the map's seed; ss 1.62 V the second DC state (1.35 against 3.19 mA).  So z6d is
centred on the layout's resistance and capacitance and is no schematic-level design.  SCHEMATIC.md takes it
apart: the two "DC" failures are not second DC states (tt 1.62 V: the operating point exists, 3.31 mA,
every device saturated, but the maps seed the band-2 solve from a band-1 one and refuse the gmin fallback's
warning; ss 1.62 V: the 1.35 mA is a snapshot of a relaxation oscillation, the large-signal end of the
~8 MHz floating-capacitor mode); of sch_par's parts, the resistance of net v1 -- on the plain schematic just
the ~50 ohm between CC6's bottom plate and v1 -- is what damps that mode (it moves the maps' flat trim out
of the undamped region), and the capacitance (C1's plates, the MiM bottom plates, e, g9) is what gives the
80.8 nH reach.  Drawn on the plain schematic, a resistor between CC6 and v1 with ~66 / 90 / 54 fF on v2 / e /
g9 and the MiM plates modelled holds tt 1.8 V at 100-500 ohm, but trades ss (needs >= 500 ohm) against the
ff 1.8 V floor (needs <= 175 ohm); the same parts drawn into sch_par lift the ss 1.62 V SRF to 1.19-1.30 GHz
and settle its disputed point, at the cost of the ff 1.8 V floor (-12.8 .. -6.7 ohm).  No single set of
drawn elements was found that holds tt, ss and ff at 1.8 V on both views.

## 6. The impedance level (issue 12, item 2): kept, and why
The figures (the committed design; parasitics.md of the flow's `make schpar`, CI run of 2026-12-18; gm at the
60 nH code, tt 1.8 V, analysis/parasitics/eq45_rs.py):

| figure | landed layout | strapped model (sch_par) | aim |
|---|---|---|---|
| gm2 x Rs(M2 source) | 7.18 mS x 2.33 ohm = 0.017 | x 1.15 ohm = 0.008 | <= 0.05 |
| gm5 x Rs(M5 source) | 8.16 mS x 7.15 ohm = 0.058 | x 4.28 ohm = 0.035 | <= 0.05 |
| v1 (C1's bottom node): parasitic C / C1 | 148 fF / 1.9-6.2 pF = 2.4-7.8 % | same C | <= 2 % |
| v3 (C2's node through RS2): parasitic C / C2 | 118 fF / 0.33-2.1 pF = 6-36 % | same C | <= 2 % |
| g1, g6 (coupling dividers): parasitic C / CC | 21 / 27 fF / 5 pF = 0.4 / 0.5 % | same | <= 2 % |
| g3, g9 (coupling dividers) | 89 / 80 fF / 5 pF = 1.8 / 1.6 % | same | <= 2 % |

(Parasitic C per net without the 215 fF that Magic extracts inside each 5 pF MiM, the project's find
`magic_mim_overlap`.)  Hand analysis (eqs. 4 and 5 with the source resistance, eq45_rs.py): the loop error is
eps = gm2 Rs2 + gm5 Rs5, and scaling the core's impedance does not move it -- widths and currents x k give
gm x k and, with the contacts along the width, Rs / k.  What scaling moves: C1 and C2 for the same Leq and Rloss
go as k^2 (Leq = C1 (gm2 + gm3 + 2 gm5) / (2 gm2 gm3 gm4) ~ C1 / k^2), a node's device capacitance as k and its
wiring as 1, so the shares fall as 1/k..1/k^2; the port's capacitance goes as k (SRF ~ 1/sqrt(Leq Cp) falls);
Idd goes as k.  The committed level draws 3.3-3.9 mA on sch_par (3.92 mA at ff 1.8 V) against the 4 mA row, so
k > 1 is closed, and k < 1 raises every share and lowers the Rloss floor (the negative reach goes as C1 / C2 at a
fixed trim).  The level is therefore kept (k = 1): gm x Rs is brought under 0.05 by the drawing style (strapped
sources, several landings: the model's 0.008 / 0.035), not by scaling; v1's and v3's shares stay above 2 %
(v3's largest term is CC1's bottom plate, placed on v3 on purpose: issue 7) and are carried by the sizing
instead: srf_z5's C1 at 60 nH is 6.2-6.5 pF (v1 share ~2.3 %) and its C2 0.8-2 pF at Rloss 0 (v3 ~6-15 %).

## 7. What is left for issue 12: adopting z6d (or re-centring it so that its schematic holds too)
- Damp the floating-capacitor mode by design rather than by the layout's v1 resistance: SCHEMATIC.md
  section 8 lists the candidates not yet tried (RS2 raised with wider C1 / C2 ranges, a margin target per
  corner, vg3 re-centred); the CC6-side resistor alone trades ss against the ff floor.
- The maps' seeding of a band-2 operating point from a band-1 one (tt 1.62 V on z6d's schematic).
- The schematic: CC3 1 pF with a 500 ohm res_high_po element in series on its port side (a net of its own),
  M3 svt 72 / 0.18 um, 18 fingers, vg3 0.14 V in the bias emulation, M6 24 fingers, RS2 650 ohm, the code
  plan band 2 only, C1 to 12 pF, C2 to 8 pF; the C2 branch's tau / C2 as the C2 bank's switch resistance
  (each unit's switch sized with the unit: a model element of the bank until the banks issue draws it);
  then its own maps, MC and symbol, the hand model (analysis/core_model.py) and the benches following.
- The maps' 50-ohm margin target from -40 to -8 ohm (mapsolve.MARGIN_MIN_RE_OHM), for every view: the trim
  then sits where the mismatch's trim-like offset (sigma ~2.5 uA) keeps the mode damped; its cost is Leq
  flatness (z6d: 1.0-4.4 % against the 8 % aim).
- The sch_par model of the new sizes (CC3's plate scaled by pgflow/parasitics.py, not by hand) and the
  layout trailing it (pinned to the landed design until the next issue redraws it).
- The SRF at ss 1.62 V (1.096 GHz): the port's and g3's wiring and MPI's drain are what is left
  (SRF.md section 3); the next layout's short port / g3 routes are the lever.

