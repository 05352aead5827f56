# z6d without its parasitics: what it relies on, and what a schematic must draw (study E)

Status: finished 2026-12-18 06:06 UTC; sections 1-8 plus an appendix listing every run.  No run is left going.

**Verdict.**
1. **DC:** the plain schematic's two "DC" failures are not second DC states.  At tt 1.62 V the op
   exists and is the same state as sch_par's; the maps' op_mid fails only because it is seeded with the
   band-1 op for a band-2 solve (dynamic gmin fails, true gmin lands on the right 3.31 mA state).  At
   ss 1.62 V the op is unique; the 1.35 mA is a snapshot of a relaxation oscillation that the unstable
   floating-capacitor mode (8 MHz) grows into.  Every device is saturated in both views (M3 at vg3 0.14 V
   has 0.9 V to spare; the MPIB path is the same in both).
2. **Attribution:** z6d's **resistance on net v1** is what damps the mode.  That R alone, or just the
   50 ohm sch_par has between **CC6's bottom plate and v1**, makes every tt 1.8 V point stable.  Its
   **capacitance** (mostly on C1's plates v1 / v2, the MiMs' bottom plates, e, g9) gives the 80.8 nH
   reach and the small Leq change.  The finger split and the wells' junctions do nothing for it.  Reading
   (not verified at a fixed code, section 3): the resistor moves the maps' flat trim (~9 degrees in the
   v1 -> g6 coupling at f0 = 100 MHz) out of the trims where the 8 MHz mode is undamped.
3. **Designed elements:** the drawn set is a resistor between CC6's bottom plate and v1, plus 66 fF on
   v2, 90 fF on e and 54 fF on g9, with the MiMs' 57 fF bottom-plate parasitics modelled (the kit
   lacks them).  With it the plain schematic holds most rows, but the resistor's value trades **ss**
   against the **ff 1.8 V floor**.
   - 500 ohm (K11) holds ss 1.8 V and ss 1.62 V with C1 <= 12 pF, every point stable.
   - The ff 1.8 V floor (aim -20 ohm) is -30.0 ohm at 100 ohm, -22.8 at 175, -17.2 at 250, -11.5 at
     350 and -7.5 at 500.
   - No value tried holds tt, ss and ff 1.8 V together.  The nearest is **175 ohm (K13)**: every row
     at tt 1.8 V and at ff 1.8 V (ff floor -22.8 ohm); at ss 1.8 V every row but two 60 nH kicks
     (both fits stable), and only with C1 up to 13.5 pF (z6d's range stops at 12).  K13 fails at
     ss 1.62 V (unstable at every point).
   - 100 ohm (K6): every row at tt 1.8 V and ff 1.8 V, but ss 1.8 V fails.  250 ohm (K9): every row at
     tt 1.8 V and tt 1.62 V, ss 1.8 V with C1 up to 12.9 pF, but the ff 1.8 V floor is -17.2 ohm.
4. **On sch_par** the same parts keep the tt 1.8 V and ss 1.62 V rows and raise the ss 1.62 V SRF from
   1.096 to 1.19 GHz (100 ohm) and 1.30 GHz (250 ohm).  But they spend the ff 1.8 V floor there too:
   -23.5 ohm (z6d) -> -12.8 (100 ohm), -9.4 (175 ohm) and -6.7 (250 ohm).  With 175 ohm (PK13)
   ss 1.62 V keeps every row with SRF 1.26 GHz and every point stable.  Whether the ff floor is lost to
   the resistor or to the added 66 / 90 / 54 fF was not separated.

So z6d has no schematic-level version yet.  The next lever must damp the mode without spending the
ff floor (section 8).

z6d (README.md section 5) holds every re-centre row on sch_par; the same sizing on the plain schematic
(build/study_d/z6d/repo/build/gyrator_core/gyrator_core.sch_z6d.spice: RINS 500 ohm on CC3's port side,
the tau / C2 branch written in) fails at five of six conditions.  This note asks why, and which parasitic
group z6d leans on.

Runs: a copy of the z6d tree, build/study_d/h8_z6d/repo (z6d's design yaml, patched dut.py, margin
target -8 ohm; its build/ holds only the two netlists and these runs' outputs); DC decks under
build/study_e_h8/dc/<tag>/.  Scripts (this folder): sch_dc.py (one op + per-device bias, optional kick
transient), sch_hybrid.py (hybrid views: sch_par with parasitic groups removed), sch_add.py (designed
elements on a flat netlist), sch_maps.sh (maps at one condition on a given netlist, outputs
build/h8_<tag>_<cond>.{json,log} in the copy; "@h8_c16" runs in the second copy
build/study_d/h8_c16/repo, identical but codes.c1_max = 16 pF; the runs were queued at most three at a
time on cores 2-7), sch_sum.py (the tables and the appendix).  27 C throughout.

## 1. The two DC failures of the plain schematic are not second DC states

**tt 1.62 V, "op_mid failed".**  The maps' op_mid deck (build/study_d/z6d/repo/build/maps_sp/sch_tt_1p62/
tt_1p62/op_mid) is seeded with .nodeset lines from op_default, which runs with the band pin low (band 1:
vbpb 1.618 V, MPIB off); op_mid then switches to band 2 (vbpb must fall to 0.864 V).  From that seed
dynamic gmin stepping fails ("singular matrix: check node xdut.g9") and true gmin stepping completes --
at Idd 3.3137 mA, the **same** state as the plain op deck (op/, 3.3137 mA, identical node voltages).  The
harness refuses the gmin fallback's warning, so the condition reports "no operating point".  Without the
seed (sch_dc.py, tag tt162_sch) the op converges directly by dynamic gmin: Idd 3.334 mA (trim -30 uA,
band 2), every device saturated; sch_par at the same code (tt162_par) 3.333 mA, node voltages within
15 mV (v2 1.067 against 1.081 V).

| tt 1.62 V, band 2, trim -30 uA | schematic | sch_par |
|---|---|---|
| in / v1 / v2 / v3 / v4 / e, V | 1.125 / 0.322 / 1.067 / 0.942 / 0.627 / 0.385 | 1.129 / 0.325 / 1.081 / 0.936 / 0.631 / 0.386 |
| g3 / vbpb, V | 0.140 / 0.864 | 0.140 / 0.866 |
| smallest saturation margins \|vds\| - vdsat, V | MSWB 0.085, M1 0.220, MPI 0.221, M9 0.221, MP2 0.278 | MSWB 0.088, MPI 0.195, M9 0.212, M1 0.230, MP2 0.254 |
| M3 (svt, vg3 0.14 V): VSG / \|Vth\| / vdsat / VSD | 0.925 / 0.812 / 0.154 / 1.064 | 0.938 / 0.802 / 0.168 / 1.077 |

So M3 at vg3 0.14 V is saturated with ~0.9 V to spare (only ~0.11 V of overdrive); the band-2 MPIB path
(MRB / MSWB, vbpb 0.864 V, MPIB VSD 1.23 V) is the same on both views.  Nothing leaves saturation.

**ss 1.62 V, "second DC state (1.35 vs 3.19 mA)".**  The op is unique and saturated (tag ss162_sch_A:
Idd 3.187 mA, in 1.233, v1 0.319, v2 1.093, v3 0.891, v4 0.669, e 0.373 V; .nodeset in = g9 = VDD lands
on the same state, ss162_sch_B).  The 1.35 mA is the kick transient's end: the maps' kick deck
(maps_sp/sch_ss_1p62/ss_1p62/kick, files ko2..ko5, the small-C1 codes 0.60 / 0.87 pF, trim -23 / -36 uA)
shows the port sitting at 1.230 V until ~45 ns, a growing oscillation, then the port pinned at VDD
(1.618 V) with Idd drifting 6.5 -> 1.35 mA by 400 ns.  Run 5 us (ss162_sch_kick: C1 0.8725 pF, C2
0.4853 pF, trim -35.5 uA): the last microsecond is a **relaxation oscillation** (port 1.619-1.636 V,
v2 0.05-1.25 V, v1 0.02-0.94 V, Idd 2.2-11.6 mA), not a DC state.  It is the large-signal end of a
small-signal instability: on the plain schematic the maps' fits at ss 1.8 V find right-half-plane poles
at 5.6-16 MHz with Re p / |p| 0.85-1.0 (nearly real), and at tt 1.8 V at 7-11 MHz with Re p / |p|
+0.10..+0.47 (open) / +0.29..+0.47 (into 50 ohm) at every code -- the floating-capacitor mode, damped on
sch_par.  The DC "failures" are therefore the stability question of section 2, plus a seeding artefact.

## 2. Attribution: hybrids of sch_par with parasitic groups removed (maps at one condition)

Hybrid views (sch_hybrid.py on the copy's sch_par, so sch_par's finger split and its RINS 500 ohm at
CC3's top stay; "R" = every RP_ network, "C" = every CP, "J" = the four pw2dn well junctions), maps at
tt 1.8 V / ss 1.8 V (sch_maps.sh; folders build/study_d/h8_z6d/repo/build/h8_sp/<tag>, logs
build/h8_<tag>_<cond>.log; table by sch_sum.py).  Stability string per target: fit open / fit 50 /
kick open / kick 50 ("." ok, "x" RHP or GROWS, "?" no verdict: on these hybrids the fit often gives
none, the kick always does).

| view | tt 1.8: Leq max nH, change %, floor ohm | tt 1.8 stability 39.6 / 60 / 80.8 (R0) | ss 1.8: Leq max, change, floor | ss 1.8 stability (R0) |
|---|---|---|---|---|
| plain schematic (z6d's maps_sch_*) | 77.1 (miss), 1.4, -124 | kick grows at all | 36.6, 130, -2.7 | kick grows at all (open) |
| V0 = split only (noR, noC, noJ) | 74.0 (miss), 16.8, -152 | ??.. / ??xx / ??xx | 67.0 (miss), 3.2, -193 | ??xx at all |
| VR = split + R | 73.6 (miss), 9.6, -111 | .... / .... / ..x. | 68.3 (miss), 12.6, -211 | .... / ..x. / .... |
| VC = split + C | **80.8**, 5.9, -85 | x... / ?... / x?.. | 77.5 (miss), 6.1, -155 | xxxx / x?xx / .?.x |
| sch_par (z6d, README section 5) | 80.8, 1.69, -54.5 | all stable | 80.8, 1.11, -98 | all stable |

One net's R on the split-only view (noR-NET, noC, noJ), tt 1.8 V:

| R kept on | Leq max, change, floor | stability 39.6 / 60 / 80.8 (R0) |
|---|---|---|
| v3 | 71.2 (miss), 15.4, -159 | ??.. / ??xx / ??xx |
| **v1** | 68.7 (miss), 14.5, -134 | ??.. / ??.. / ??.. (every kick decays, R0 and R+R) |

| R kept on | Leq max, change, floor | stability 39.6 / 60 / 80.8 (R0) |
|---|---|---|
| v1 + v3 | 67.1 (miss), 13.5, -135 | ??x. / ??.. / ??.. (R+R at 80.8: ??xx) |
| in | 73.6 (miss), 16.0, -155 | ??.x / ??xx / ??xx |

(VJ = split + junctions: tt 1.8 V no map (margin0 failed); ss 1.8 V 68.9 nH (miss), 2.2 %, kick grows at
every point -- the junctions do nothing for the mode.)

So (first reading): the **resistance of net v1** is what damps the floating-capacitor mode (alone it
makes every tt 1.8 V kick decay; v3's R does nothing for it), and the **capacitance** is what gives the
80.8 nH reach with C1 <= 12 pF (with the R alone Leq tops out at 68-74 nH).  Neither group alone keeps
the Leq change small; both are needed for sch_par's 1-2 %.

## 3. Designed elements on the plain schematic (sch_add.py on sch_z6d.spice), tt 1.8 V maps

v1's R network on sch_par (strapped model) is a hub at C1's bottom (the wrapper's v1) with M2's source
1.41 ohm, M1's drain 3.96 ohm, M2's p-well 10.5 ohm and **CC6's bottom plate 50.4 ohm** (the rest are the
Kron network's large cross terms).  Each drawn alone on the plain schematic:

| element on the plain schematic | Leq max nH, change %, floor ohm | stability 39.6 / 60 / 80.8, R0 and R+R (fit o/50, kick o/50) |
|---|---|---|
| none (maps_sch_tt_1p8) | 77.1 (miss), 1.4, -124 | all RHP / GROWS |
| 1.4 ohm in M2's source (+ body) | 79.3 (miss), 1.5, -119 | xxxx at every point |
| **50 ohm in series with CC6's bottom plate (v1 side)** | 70.0 (miss), 14.3, -144 | **.... at every point, R0 and R+R** |

CC6's 50 ohm alone makes every fit and every kick at tt 1.8 V stable on the plain schematic; M2's source
resistance (the loop error eps = gm2 Rs2 of study D) does not damp the mode but raises Leq at a code (the
reach) and keeps the change small.

The same two elements drawn into **sch_par** (PK1: sch_par + 50 ohm between CC6's bottom plate and its
v1 wiring + 1.4 ohm in M2's source, on top of the extracted R; file build/gyrator_core/h8/PK1.spice in the
copy) keep and improve z6d's sch_par figures:

| sch_par | tt 1.8 V z6d | tt 1.8 V PK1 | ss 1.62 V z6d | ss 1.62 V PK1 |
|---|---|---|---|---|
| Leq min / max, nH | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.79 | 39.60 / 80.78 |
| floor 39.6 / 60 / 80.8, ohm | -54.5 / -95.3 / -131.0 | -42.7 / -79 / -110 | -147.9 / -284.2 / -420.4 | -115 / -228 / -346 |
| Rloss high, ohm | +32.2 | +34.7 | +17.0 | +22.8 |
| Leq change, % | 1.69 | 0.83 | 1.02 | 1.51 |
| SRF at 80.8 nH, GHz | 1.489 | 1.59 | **1.096** | **1.21** |
| Idd, mA | 3.59 | 3.60 | 3.18 | 3.20 |
| stable (fit / kick, R0 and R+R, open and 50 ohm) | yes | yes, every point | fit yes, twin/kick no at 39.6 | **yes, every point** |
| trims, uA | +1.0 / +0.5 / +1.0 | +8.1 / +8.5 / +9.8 | +23.6 / +19.1 / +17.9 | +37.7 / +34.8 / +34.9 |

On the plain schematic, though, the two together (K1) are not enough: tt 1.8 V stable at every point but
Leq max 72.0 nH (miss) and change 15.0 % at 39.6 nH (trims -10.8 / -11.3 / -9.5 uA); ss 1.8 V the kick
lands in the relaxation state (1.41 against 3.45 mA) at the 39.6 nH code the map picked (C1 1.08 pF,
trim -32 uA, the low-C1 branch of the plain schematic's ss map).

**Why a resistor that small matters (reading of the runs).**  The unstable mode is the floating-capacitor
mode (the plain schematic's tt 1.8 V kicks oscillate at 8.1-8.4 MHz, the fits put it at 7-11 MHz), where
50 ohm against CC6's 5 pF (4 kohm) is < 1 degree.  But the maps measure Leq / Rloss at f0 = 100 MHz,
where 50 ohm against 318 ohm is ~9 degrees in the v1 -> g6 coupling, and the maps choose the trim by the
flatness of Leq over C2 at f0.  So the resistance moves the **flat trim** (plain schematic -48 / -55 / -57
uA at tt 1.8 V; with CC6's 50 ohm -19 / -18 / -17; with v1's whole network -19 / -18 / -17; sch_par +1),
and the mode's damping is a function of the trim: across every tt 1.8 V run above the points at trims
>= -23 uA are stable and those at <= -34 uA are not (M1's 4 ohm drain resistor: the 39.6 point at -20.5
stable, the 60 / 80.8 points at -56 / -58 unstable; M2's 3 ohm: -3.5 stable, -37 / -40 unstable).
z6d's schematic fails because its flat trim lands in the undamped region; the parasitics move the flat
trim out of it.  (This is a reading of the maps, not verified at a fixed code: a fixed-code kick of my
own, sch_dc.py --tran, 3 us, at the plain schematic's 60 nH code (band 2, -54.8 uA, C1 9.625 pF, C2
3.025 pF) decayed on all three netlists (plain, +50 ohm, +500 ohm: 32 uV -> 0.1 uV), where the maps' kick
there grows (5.7 -> 217 uV in 400 ns) and the maps' fit puts an RHP pole at 7.8 MHz; the maps' own kick
block for that code, cut out of its deck and run alone (build/study_e_h8/kickcut), gives yet another
trace (408 -> 24 -> 79 uV).  The 400 ns kick at a fixed code depends on the deck's starting state, so a
fixed-code verdict needs the finer methods of README section 1 (fine.py / ana.py); not done here.)

## 4. Designed elements on the plain schematic: trials (tt 1.8 V and ss 1.8 V maps)

Edits by sch_add.py on sch_z6d.spice (files build/gyrator_core/h8/<tag>.spice in the copy).  "cc6b R" = a
resistor R between CC6's bottom plate and v1; "C set" = lumped capacitors to vss taken from sch_par's
per-net C: 57 fF on CC6's bottom plate (the MiM's own substrate parasitic, 5 pF unit), 20 fF on v1, 57 fF
on v3 (CC1's bottom plate) -- the "MiM bottom plates" set, K5 -- plus 66 fF on v2, 90 fF on e, 54 fF on g9
(K6).

| tag | elements | tt 1.8: Leq max, change, floor, high | tt 1.8 stability | ss 1.8: Leq max, change, floor | ss 1.8 stability |
|---|---|---|---|---|---|
| S_cc6b_50 | cc6b 50 | 70.0 (miss), 14.3, -144, +31 | all ok | | |
| S_cc6b_150 | cc6b 150 | 73.4 (miss), 12.4, -116, +34 | all ok | 58.7 (miss), 11.5, -245 | 39.6 ok; 60 / 80.8 (C1 12 pF, trim -29) unstable |
| S_rs2_3 | 3 ohm in M2's source | 80.8, 17.1, -144 | 39.6 ok, 60 / 80.8 unstable | | |
| S_m1d_4 | 4 ohm in M1's drain | 77.6 (miss), 17.0, -152 | 39.6 ok, 60 / 80.8 unstable | | |
| S_rs2p250 | RS2 + 250 ohm | 45.8 (miss), 5.0 | mostly ok | op_mid failed | |
| K1 | cc6b 50 + M2 source 1.4 | 72.0 (miss), 15.0, -137 | all ok | kick -> relaxation state (1.41 mA) | fail |
| K2 | cc6b 100 + M2 source 1.4 | 73.8 (miss), 13.6, -122 | all ok | | |
| K3 | cc6b 50 + M2 source 2.3 | 73.4 (miss), 15.1, -132 | all ok | | |
| K4 | cc6b 150 + RS2 + 250 | 52.5 (miss), 0.7 | all ok | 14.9 (miss), 62.8 | kick 50 grows |
| K5 | cc6b 100 + MiM bottom plates | 75.0 (miss), 9.0, -100, +33 | all ok | 57.4 (miss), 10.0, -255 | 60 / 80.8 kick grows |
| K7 | cc6b 100 + 5 ohm in M5's source | 71.8 (miss), 12.4, -127 | all ok (trims +10..+13) | 52.0 (miss), 15.4, -330 (trim +43.8) | R+R kick 50 grows at 60 / 80.8 |
| K8 | K5 + M5 source 5 + M2 source 1.4 | 77.2 (miss), 9.0, -93 | all ok (trims +19..+22) | no point at any target | -- |
| **K6** | cc6b 100 + MiM bottom plates + v2 66f, e 90f, g9 54f | **80.8, 7.17, -94, +31.2** | **all ok** | 61.3 (miss), 10.1, -199 | 39.6 (trim -18.8): fit 50 + kicks grow; 60 / 80.8 (trim +29.9) ok |

(K1 at ff 1.8 V: 77.6 nH (miss), change 12.4 %, floor -49, every point stable.)

One net's C added back to the split + R view (noC-NET, noJ; cf. VR: 73.6 nH, 9.6 %), tt 1.8 V: v1 76.9 nH /
7.2 %; v2 77.5 / 7.9; v3 75.7 / 8.3; g1 74.1 / 8.9; g6 73.3 / 8.7 (all stable but a single R+R or 50-ohm
kick at 39.6 nH for v1 and v2).  No single net's C gives the reach; v1's and v2's (C1's two plates) do
most, as the drawn set of K6 confirms.

Reading of the trials: (a) the **stability** at tt / ff 1.8 V is restored by any resistance of 50-250 ohm
in series with CC6's v1 side (every tt 1.8 V point of every cc6b trial is stable); (b) the **reach and
flatness** at tt 1.8 V need the node capacitances: the MiM bottom plates (which the kit model lacks
and every real MiM has) plus ~66 fF on v2, ~90 fF on e and ~54 fF on g9 (K6); (c) resistance in the
common-gate sources (M2, M5), the eps of study D, is taken back by the trim in the maps (trims move by
+10..+35 uA) and buys no reach; RS2 larger kills the reach (45.8 nH at +250 ohm).  (d) **ss 1.8 V is not
held** by any drawn set tried: the plain schematic's Leq per pF of C1 at ss is ~25 % below sch_par's (61 nH
at 12 pF against sch_par's 80.8 nH at 10.75 pF), and its 39.6 nH point lands at a trim (-18.8 uA) where the
mode is not damped.


## 5. K6's drawn parts on sch_par (PK6): the sch_par figures are kept

PK6 = the copy's sch_par + 100 ohm between CC6's bottom plate and its v1 wiring + 66 fF v2-vss, 90 fF
e-vss, 54 fF g9-vss (the MiM plates and the wiring C are in sch_par already, so only K6's drawn parts are
added; file build/gyrator_core/h8/PK6.spice):

| sch_par | tt 1.8 V z6d | tt 1.8 V PK6 | ss 1.62 V z6d | ss 1.62 V PK6 |
|---|---|---|---|---|
| Leq min / max, nH | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.79 | 39.60 / 80.79 |
| floor 39.6 / 60 / 80.8, ohm | -54.5 / -95.3 / -131.0 | -36.4 / -73 / -105 | -147.9 / -284.2 / -420.4 | -94 / -206 / -331 |
| Rloss high, ohm | +32.2 | +33.9 | +17.0 | +23.7 |
| Leq change, % | 1.69 | 1.10 | 1.02 | 1.73 |
| SRF at 80.8 nH, GHz | 1.489 | 1.53 | 1.096 | 1.19 |
| Idd, mA | 3.59 | 3.60 | 3.18 | 3.20 |
| stable | yes | yes, every point | twin no at 39.6 | every point but the 80.8 nH R+R open kick (grows) |
| C1 at 39.6 / 60 / 80.8, pF | 5.14 / 7.82 / 10.34 | 4.43 / 7.00 / 9.41 | 4.58 / 7.10 / 9.33 | 3.75 / 6.18 / 8.28 |

The one kick at ss 1.62 V (80.8 nH, +R end, open) is not settled here (study E's fine.py / ana.py at
that code would say whether it is the pw2dn-junction artefact of README section 1 or a real mode).

## 6. The candidate drawn set: K9 (250 ohm on CC6's v1 side + node capacitors), and C1 to ~13 pF

K9 = the plain z6d schematic + **250 ohm between CC6's bottom plate and v1** + capacitors to vss: 57 fF on
CC6's bottom plate and 57 fF on v3 (the two 5 pF MiMs' bottom-plate parasitics, which the kit model lacks),
20 fF on v1, **66 fF on v2, 90 fF on e, 54 fF on g9**.  ss 1.8 V needs C1 beyond z6d's 12 pF: the runs
marked c16 are in a second copy (build/study_d/h8_c16/repo) that differs only by codes.c1_max = 16 pF.

| plain schematic | K6 (cc6b 100) tt 1.8 | **K9 tt 1.8** | K6 ss 1.8 (C1 <= 12 pF) | K6 ss 1.8 (C1 <= 16 pF) | **K9 ss 1.8 (C1 <= 16 pF)** |
|---|---|---|---|---|---|
| Leq min / max, nH | 39.60 / 80.80 | 39.60 / 80.80 | 39.6 / 61.3 (miss) | 39.6 / 80.2 | 39.60 / 80.80 |
| Leq change, % | 7.17 | **1.77** | 10.1 | 5.45 | **2.85** |
| floor 39.6 / 60 / 80.8, ohm | -94 / -137 / -173 | -61 / -92 / -117 | -199 / -340 / -347 | -202 / -338 / -405 | -156 / -215 / -263 |
| Rloss high, ohm | +31.2 | +36.6 | +18.0 | +8.2 | +17.3 |
| C1 at 80.8 nH, pF | 11.70 | 11.05 | (12, miss) | 14.21 | **12.93** |
| trims, uA | -17.7 / -17.2 / -15.7 | -16.3 / -14.9 / -12.0 | -18.8 / +29.9 / +29.9 | -17.5 / +3.9 / +3.9 | +8.9 / +7.9 / +13.1 |
| stable | every point | every point | 39.6 not | 39.6 not, 2 kicks | every point but the 60 nH R+R kick into 50 ohm |
| SRF (schematic), GHz | 2.90 | 3.21 | 2.60 | 2.60 | 2.96 |

K9 at the other conditions (plain schematic):

| plain schematic K9 | ff 1.8 V (C1 <= 12 pF) | ss 1.62 V (C1 <= 16 pF) |
|---|---|---|
| Leq min / max, nH | 39.60 / 80.80 | 39.6 / 66.2 (miss) |
| Leq change, % | 4.95 | 9.9 |
| floor 39.6 / 60 / 80.8, ohm | **-17.2** / -34 / -47 (aim <= -20) | -252 / -453 / -520 |
| Rloss high, ohm | +42.0 | +20.3 |
| trims, uA | -49.0 / -46.0 / -35.3 | -0.7 / +54.0 / +54.0 |
| stable | every point | 39.6 nH R0 kick into 50 ohm grows |

K10 (K6 + every sch_par net-pair C >= 13 fF lumped: v1-v2 21, v1-vdd 31, v2-vdd 32, v3-vdd 26, v3-v4 21,
e-vdd 30, e-in 13, v4-vss 41, v4-vdd 24, in-vss 24, in-vdd 21, g6-vss 21, g1-vss 14, g3-vss 25 fF) at ss 1.8 V
(C1 <= 16 pF): 80.1 nH, change 6.1 %, 39.6 nH unstable -- no better than K6; lumping more of the wiring
C does not replace what K9's larger CC6 resistance does.

The ss 1.8 V K9 kick that fails (60 nH, +R end, into 50 ohm) has growth 0.509 on the maps' measure where
the other eleven kicks there read 0.05-0.47 and both fits are stable: a lightly damped mode on the
limit, not a clear instability (not settled here).

K9 at tt 1.62 V (plain schematic, C1 <= 16 pF, only 9.9 pF used): 39.60 / 80.80 nH, change 1.51 %, floors
-88 / -137 / -177 ohm, high +34.9, trims -14.0 / -13.5 / -10.9 uA, every point stable -- the op_mid
seeding failure of section 1 did not recur.

**K9's drawn parts on sch_par (PK9 = sch_par + 250 ohm at CC6's v1 side + 66 fF v2, 90 fF e, 54 fF g9):**

| sch_par | tt 1.8 V z6d | tt 1.8 V PK9 | ss 1.62 V z6d | ss 1.62 V PK9 |
|---|---|---|---|---|
| Leq min / max, nH | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.79 | 39.60 / 80.80 |
| floor 39.6 / 60 / 80.8, ohm | -54.5 / -95.3 / -131.0 | **-25.3** / -55 / -80 | -147.9 / -284.2 / -420.4 | -64 / -146 / -236 |
| Rloss high, ohm | +32.2 | +37.8 | +17.0 | +30.6 |
| Leq change, % | 1.69 | 0.89 | 1.02 | 1.78 |
| SRF at 80.8 nH, GHz | 1.489 | 1.59 | 1.096 | **1.30** |
| Idd, mA | 3.59 | 3.61 | 3.18 | 3.22 |
| stable | yes | every point | twin no at 39.6 | **every point** |
| trims, uA | +1.0 / +0.5 / +1.0 | +5.8 / +8.7 / +15.7 | +23.6 / +19.1 / +17.9 | +40.6 / +44.3 / +55.0 |

PK9 keeps every sch_par row at these two conditions and clears z6d's ss 1.62 V SRF shortfall, but the
tt 1.8 V floor at 39.6 nH falls from -54.5 to -25.3 ohm (aim -20): the ff 1.8 V floor (z6d -23.5) is the
row at risk -- and it fails there: **PK9 ff 1.8 V floor -6.7 / -25 / -40 ohm** (80.8 nH reached, 0.72 %, SRF
1.69 GHz, every point stable).  Even 100 ohm does: **PK6 ff 1.8 V floor -12.8 / -35 / -54 ohm** (80.8 nH,
2.16 %, SRF 1.65, stable), against z6d's -23.5.

## 7. The CC6 resistance trades ss against ff (plain schematic, same node capacitors as K9)

| cc6b | tt 1.8 | ff 1.8 (C1 <= 12 pF) | ss 1.8 | ss 1.62 |
|---|---|---|---|---|
| 100 (K6) | 80.8, 7.17 %, -94, stable | **80.8, 5.63 %, floor -30.0, stable** | 61.3 miss (C1 <= 12) / 80.2, 5.45 % (C1 <= 16), 39.6 unstable | |
| 175 (K13) | **80.8, 3.99 %, -75, stable** | **80.8, 4.42 %, floor -22.8, stable** | 80.78, 7.63 %, -198, high +12.6 (C1 13.52 pF); 60 nH: R0 open kick and R+R 50-ohm kick grow (fits ok) | 39.7 nH max (miss), fits 50 ohm and kicks unstable at every point (trim -13.5 uA) |
| 250 (K9) | 80.8, 1.77 %, -61, stable | 80.8, 4.95 %, **floor -17.2**, stable | 80.8, 2.85 %, -156 (C1 12.93 pF), one marginal kick | 66.2 miss, 39.6 kick grows |
| 350 (K12) | | 79.4 miss, 7.0 %, floor -11.5 | 80.8, 0.75 %, -119 (C1 12.43 pF), every point stable | 77.2 miss (C1 10.6 pF), one R+R kick |
| 500 (K11) | 80.8, 1.28 %, -32.7, stable | 70.1 miss, 12.0 %, floor -7.5 | **80.8, 1.52 %, -86, C1 11.73 pF, every point stable** | **80.8, 0.83 %, -130, C1 10.27 pF, every point stable** |

The resistance moves every corner's flat trim up (K11 trims at ss 1.8 V +22.6..+41.5 uA, at ff 1.8 V
-37..-4 uA); ss gains damping and Leq per pF, ff loses its floor (the floor at ff is the row z6d already
held with the least margin, -23.5 ohm on sch_par).

On sch_par (where v1 already carries its ~50 ohm) the drawn parts spend the same ff floor: PK6 (100 ohm)
-12.8 ohm, PK13 (175 ohm) -9.4 ohm, PK9 (250 ohm) -6.7 ohm at 39.6 nH, ff 1.8 V, against z6d's -23.5;
every one of those points is stable and reaches 80.8 nH (change 0.7-2.2 %).  PK13 at ss 1.62 V: 80.80 nH,
change 1.74 %, floors -77 / -173 / -277, high +27.4, SRF 1.26 GHz, every point stable.

## 8. What follows for adopting z6d

* z6d's schematic does not hold because the schematic omits (a) ~50 ohm in series with CC6's v1 side
  (and the rest of v1's wiring R), which (on the reading of section 3) moves the flat trim out of the
  undamped region of the 8 MHz floating-capacitor mode, and (b) ~100-150 fF on C1's plates, the MiMs' bottom plates and e / g9, which
  give the reach and the flatness.  (b) is partly a model gap: the kit's MiM has no bottom-plate
  parasitic (57 fF per 5 pF unit here); a schematic bench that adds it (and the e / v2 / g9 wiring C) is
  the honest schematic.  (a) is a real dependence on layout resistance that the schematic must draw.
* A drawn CC6 resistor alone is not a design: its value moves every corner's flat trim the same way and
  trades ss (ss 1.62 V wants ~500 ohm: 175 / 250 / 350 ohm fail there) against the ff 1.8 V floor
  (holds up to ~175 ohm); on sch_par it also
  spends the ff floor that z6d held with 3.5 ohm margin.  A lever that damps the mode **without moving
  the flat trim at 100 MHz** is needed, or a trim rule that leaves the undamped region: if the reading of
  section 3 holds, a bypassed resistor would not help (it is the 100 MHz effect that moves the trim).
  Not tried here: RS2 raised together with larger C1 / C2 ranges (RS2 + 250 ohm alone cost the reach,
  45.8 nH), a per-corner margin target of the maps (README section 4 showed the trim/yield trade on
  sch_par), vg3 re-centring (README section 3: vg3 trades the ss SRF against the ff floor), and a
  fixed-code check of the trim-stability map of the plain schematic with fine.py / ana.py.
* The DC items of the brief need no fix in the core: the tt 1.62 V "no operating point" is the maps'
  seed (a band-1 nodeset for a band-2 op; a band-2 seed, or accepting the true-gmin result whose Idd
  matches, removes it), and the ss 1.62 V "second state" is the instability's limit cycle, gone wherever
  the mode is damped enough: no kick of K9 / K11 / K12 at ss 1.62 V lands there (Idd at every kick
  3.19-3.25 mA, against 1.35 mA on the plain z6d schematic).

## Appendix: every h8 maps run (sch_sum.py; tag = view or edit, see sections 2-4)
Per target: band, trim uA, C1 pF, Leq change %, floor ohm, stability R0 / R+R as fit open, fit 50, kick open, kick 50.

```
h8_K10c16_ss_1p8             Lmax 80.12 chg 6.10 floor -184.09 high 10.40 SRF 1.82 Idd 3.46
                              39.6: b2 t-16.9 C1 7.200 chg 0.9 floor -184 stab R0 .x.x R+ .xxx
                              60: b2 t+8.7 C1 10.833 chg 6.1 floor -298 stab R0 .... R+ ...x
                              80.8: b2 t+2.5 C1 13.451 chg 2.8 floor -366 stab R0 ...x R+ ....
h8_K11c16_ss_1p62            Lmax 80.80 chg 0.83 floor -130.01 high 27.09 SRF 2.72 Idd 3.25
                              39.6: b2 t+25.6 C1 5.577 chg 0.8 floor -130 stab R0 .... R+ ....
                              60: b2 t+36.5 C1 8.095 chg 0.5 floor -213 stab R0 .... R+ ....
                              80.8: b2 t+50.1 C1 10.273 chg 0.4 floor -291 stab R0 .... R+ ....
h8_K11c16_ss_1p8             Lmax 80.80 chg 1.52 floor -86.33 high 29.75 SRF 3.00 Idd 3.50
                              39.6: b2 t+22.6 C1 6.363 chg 0.8 floor -86 stab R0 .... R+ ....
                              60: b2 t+34.9 C1 9.249 chg 0.5 floor -129 stab R0 .... R+ ....
                              80.8: b2 t+41.5 C1 11.726 chg 1.5 floor -160 stab R0 .... R+ ....
h8_K12c16_ss_1p62            Lmax 77.21 chg 6.02 floor -210.60 high 18.19 SRF 2.69 Idd 3.22
                              39.6: b2 t+29.9 C1 6.541 chg 6.0 floor -211 stab R0 .... R+ ....
                              60: b2 t+16.7 C1 8.731 chg 0.4 floor -304 stab R0 .... R+ ...x
                              80.8(miss): b2 t+21.8 C1 10.614 chg 0.3 floor -381 stab R0 .... R+ ....
h8_K12c16_ss_1p8             Lmax 80.80 chg 0.75 floor -119.49 high 23.19 SRF 3.01 Idd 3.49
                              39.6: b2 t+11.6 C1 6.785 chg 0.7 floor -119 stab R0 .... R+ ....
                              60: b2 t+18.4 C1 9.720 chg 0.4 floor -173 stab R0 .... R+ ....
                              80.8: b2 t+30.1 C1 12.433 chg 0.3 floor -218 stab R0 .... R+ ....
h8_K13c16_ss_1p62            Lmax 39.66 chg 1.19 floor -278.27 high 11.35 SRF 2.44 Idd 3.19
                              39.6: b2 t-13.4 C1 7.035 chg 0.7 floor -279 stab R0 .xxx R+ .x.x
                              60: b2 t-13.6 C1 9.885 chg 1.2 floor -344 stab R0 .xxx R+ .x.x
                              80.8(miss): b2 t-13.6 C1 7.041 chg 0.7 floor -278 stab R0 .xxx R+ .x.x
h8_K13c16_ss_1p8             Lmax 80.78 chg 7.63 floor -197.65 high 12.57 SRF 2.85 Idd 3.46
                              39.6: b2 t+11.9 C1 7.954 chg 7.6 floor -198 stab R0 .... R+ ....
                              60: b2 t+6.1 C1 10.781 chg 3.0 floor -266 stab R0 ..x. R+ ...x
                              80.8: b2 t+6.1 C1 13.522 chg 1.3 floor -316 stab R0 .... R+ ....
h8_K6c16_ss_1p8              Lmax 80.18 chg 5.45 floor -201.98 high 8.19 SRF 2.60 Idd 3.45
                              39.6: b2 t-17.5 C1 7.832 chg 1.2 floor -202 stab R0 .xxx R+ .xxx
                              60: b2 t+3.9 C1 11.435 chg 5.4 floor -338 stab R0 .... R+ ...x
                              80.8: b2 t+3.9 C1 14.214 chg 2.9 floor -405 stab R0 ...x R+ ....
h8_K9c16_ss_1p62             Lmax 66.20 chg 9.94 floor -252.43 high 20.26 SRF 2.61 Idd 3.25
                              39.6: b2 t-0.7 C1 6.613 chg 0.6 floor -252 stab R0 ...x R+ ....
                              60: b2 t+54.0 C1 9.958 chg 9.9 floor -453 stab R0 .... R+ ....
                              80.8(miss): b2 t+54.0 C1 10.614 chg 8.5 floor -520 stab R0 .... R+ ....
h8_K9c16_ss_1p8              Lmax 80.80 chg 2.85 floor -156.34 high 17.27 SRF 2.96 Idd 3.47
                              39.6: b2 t+8.9 C1 7.338 chg 2.8 floor -156 stab R0 .... R+ ....
                              60: b2 t+7.9 C1 10.206 chg 0.9 floor -215 stab R0 .... R+ ...x
                              80.8: b2 t+13.1 C1 12.930 chg 0.3 floor -263 stab R0 .... R+ ....
h8_K9c16_tt_1p62             Lmax 80.80 chg 1.51 floor -88.02 high 34.93 SRF 2.92 Idd 3.31
                              39.6: b2 t-14.0 C1 5.293 chg 1.5 floor -88 stab R0 .... R+ ....
                              60: b2 t-13.5 C1 7.674 chg 0.9 floor -137 stab R0 .... R+ ....
                              80.8: b2 t-10.9 C1 9.887 chg 0.4 floor -177 stab R0 .... R+ ....
h8_K11_ff_1p8                Lmax 70.09 chg 11.97 floor -7.54 high 46.49 SRF 3.36 Idd 3.71
                              39.6: b2 t-37.1 C1 6.323 chg 8.7 floor -8 stab R0 .... R+ ....
                              60: b2 t-35.0 C1 9.140 chg 5.1 floor -17 stab R0 .... R+ ....
                              80.8(miss): b2 t-4.4 C1 12.000 chg 12.0 floor -22 stab R0 .... R+ ....
h8_K11_tt_1p8                Lmax 80.80 chg 1.28 floor -32.73 high 41.97 SRF 3.19 Idd 3.57
                              39.6: b2 t-10.3 C1 5.509 chg 1.3 floor -33 stab R0 .... R+ ....
                              60: b2 t-4.1 C1 8.225 chg 0.7 floor -55 stab R0 .... R+ ....
                              80.8: b2 t+5.4 C1 10.913 chg 0.3 floor -72 stab R0 .... R+ ....
h8_K12_ff_1p8                Lmax 79.42 chg 6.96 floor -11.46 high 43.47 SRF 3.42 Idd 3.71
                              39.6: b2 t-48.2 C1 5.573 chg 2.2 floor -11 stab R0 .... R+ ....
                              60: b2 t-43.0 C1 8.524 chg 3.2 floor -26 stab R0 .... R+ ....
                              80.8(miss): b2 t-22.5 C1 12.000 chg 7.0 floor -37 stab R0 .... R+ ....
h8_K13_ff_1p8                Lmax 80.80 chg 4.42 floor -22.84 high 40.85 SRF 3.37 Idd 3.71
                              39.6: b2 t-49.6 C1 5.510 chg 3.3 floor -23 stab R0 .... R+ ....
                              60: b2 t-47.4 C1 8.298 chg 4.3 floor -42 stab R0 .... R+ ....
                              80.8: b2 t-42.1 C1 11.158 chg 4.4 floor -57 stab R0 .... R+ ....
h8_K13_tt_1p8                Lmax 80.80 chg 3.99 floor -75.20 high 33.96 SRF 3.12 Idd 3.57
                              39.6: b2 t-17.0 C1 6.074 chg 4.0 floor -75 stab R0 .... R+ ....
                              60: b2 t-15.9 C1 8.772 chg 3.0 floor -112 stab R0 .... R+ ....
                              80.8: b2 t-14.0 C1 11.333 chg 1.8 floor -141 stab R0 .... R+ ....
h8_K1_ff_1p8                 Lmax 77.56 chg 12.44 floor -49.43 high 39.58 SRF 3.22 Idd 3.71
                              39.6: b2 t-45.7 C1 6.444 chg 12.4 floor -49 stab R0 .... R+ ....
                              60: b2 t-43.7 C1 9.370 chg 10.2 floor -73 stab R0 .... R+ ....
                              80.8(miss): b2 t-39.9 C1 12.000 chg 8.9 floor -89 stab R0 .... R+ ....
h8_K1_ss_1p8                 FAILED NgspiceError: kick: an operating point drew 1.41 mA against the seed's 3.45 mA: the core's second DC state (se
h8_K1_tt_1p8                 Lmax 72.01 chg 14.98 floor -136.79 high 31.89 SRF 2.91 Idd 3.57
                              39.6: b2 t-10.8 C1 7.536 chg 15.0 floor -137 stab R0 .... R+ ....
                              60: b2 t-11.3 C1 10.329 chg 9.3 floor -184 stab R0 .... R+ ....
                              80.8(miss): b2 t-9.5 C1 12.000 chg 7.6 floor -208 stab R0 .... R+ ....
h8_K2_tt_1p8                 Lmax 73.79 chg 13.60 floor -122.45 high 33.16 SRF 3.16 Idd 3.57
                              39.6: b2 t-9.2 C1 7.385 chg 13.6 floor -122 stab R0 .... R+ ....
                              60: b2 t-10.6 C1 10.113 chg 8.0 floor -165 stab R0 .... R+ ....
                              80.8(miss): b2 t-8.6 C1 12.000 chg 6.3 floor -190 stab R0 .... R+ ....
h8_K3_tt_1p8                 Lmax 73.36 chg 15.10 floor -132.23 high 32.39 SRF 2.92 Idd 3.57
                              39.6: b2 t-6.1 C1 7.418 chg 15.1 floor -132 stab R0 .... R+ ....
                              60: b2 t-6.9 C1 10.166 chg 9.3 floor -178 stab R0 .... R+ ....
                              80.8(miss): b2 t-5.0 C1 12.000 chg 7.5 floor -204 stab R0 .... R+ ....
h8_K4_ss_1p8                 Lmax 14.88 chg 62.83 floor -15.86 high 45.46 SRF 2.88 Idd 3.45
                              39.6(miss): b2 t-1.1 C1 0.873 chg 62.8 floor -16 stab R0 ...x R+ ...x
                              60(miss): b2 t-1.1 C1 0.873 chg 62.8 floor -16 stab R0 ...x R+ ...x
                              80.8(miss): b2 t-1.1 C1 0.873 chg 62.8 floor -16 stab R0 ...x R+ ...x
h8_K4_tt_1p8                 Lmax 52.50 chg 0.66 floor -146.93 high 23.36 SRF 3.33 Idd 3.57
                              39.6: b2 t-17.0 C1 9.499 chg 0.7 floor -147 stab R0 .... R+ ....
                              60(miss): b2 t-12.2 C1 12.000 chg 0.3 floor -179 stab R0 .... R+ ....
                              80.8(miss): b2 t-12.2 C1 12.000 chg 0.3 floor -179 stab R0 .... R+ ....
h8_K5_ss_1p8                 Lmax 57.43 chg 10.00 floor -254.68 high 17.09 SRF 2.80 Idd 3.46
                              39.6: b2 t+6.2 C1 9.232 chg 10.0 floor -255 stab R0 .... R+ ....
                              60(miss): b2 t+3.9 C1 12.000 chg 5.5 floor -326 stab R0 ..x. R+ ...x
                              80.8(miss): b2 t+3.9 C1 12.000 chg 5.5 floor -326 stab R0 ..x. R+ ...x
h8_K5_tt_1p8                 Lmax 75.03 chg 8.96 floor -100.13 high 33.04 SRF 3.13 Idd 3.57
                              39.6: b2 t-17.3 C1 7.051 chg 9.0 floor -100 stab R0 .... R+ ....
                              60: b2 t-16.1 C1 9.939 chg 6.0 floor -140 stab R0 .... R+ ....
                              80.8(miss): b2 t-14.5 C1 12.000 chg 4.5 floor -165 stab R0 .... R+ ....
h8_K6_ff_1p8                 Lmax 80.80 chg 5.63 floor -30.00 high 39.73 SRF 3.17 Idd 3.71
                              39.6: b2 t-50.6 C1 5.548 chg 4.6 floor -30 stab R0 .... R+ ....
                              60: b2 t-48.7 C1 8.326 chg 5.6 floor -52 stab R0 .... R+ ....
                              80.8: b2 t-44.9 C1 11.109 chg 5.2 floor -69 stab R0 .... R+ ....
h8_K6_ss_1p8                 Lmax 61.25 chg 10.06 floor -198.58 high 17.95 SRF 2.60 Idd 3.49
                              39.6: b2 t-18.8 C1 7.799 chg 1.0 floor -199 stab R0 .xxx R+ .xxx
                              60: b2 t+29.9 C1 11.828 chg 10.1 floor -340 stab R0 .... R+ ....
                              80.8(miss): b2 t+29.9 C1 12.000 chg 9.8 floor -347 stab R0 .... R+ ....
h8_K6_tt_1p8                 Lmax 80.80 chg 7.17 floor -94.13 high 31.23 SRF 2.90 Idd 3.57
                              39.6: b2 t-17.7 C1 6.373 chg 7.2 floor -94 stab R0 .... R+ ....
                              60: b2 t-17.2 C1 9.091 chg 5.1 floor -137 stab R0 .... R+ ....
                              80.8: b2 t-15.7 C1 11.703 chg 3.4 floor -173 stab R0 .... R+ ....
h8_K7_ss_1p8                 Lmax 51.96 chg 15.41 floor -329.78 high 18.09 SRF 2.82 Idd 3.50
                              39.6: b2 t+43.8 C1 10.055 chg 15.4 floor -330 stab R0 .... R+ ....
                              60(miss): b2 t+43.8 C1 12.000 chg 10.9 floor -395 stab R0 .... R+ ...x
                              80.8(miss): b2 t+43.8 C1 12.000 chg 10.9 floor -395 stab R0 .... R+ ...x
h8_K7_tt_1p8                 Lmax 71.82 chg 12.44 floor -127.12 high 32.37 SRF 3.16 Idd 3.58
                              39.6: b2 t+10.2 C1 7.484 chg 12.4 floor -127 stab R0 .... R+ ....
                              60: b2 t+11.4 C1 10.357 chg 8.0 floor -172 stab R0 .... R+ ....
                              80.8(miss): b2 t+13.3 C1 12.000 chg 6.5 floor -194 stab R0 .... R+ ....
h8_K8_ss_1p8                 (running / no summary)
h8_K8_tt_1p8                 Lmax 77.24 chg 8.97 floor -93.12 high 33.93 SRF 3.13 Idd 3.59
                              39.6: b2 t+19.0 C1 6.854 chg 9.0 floor -93 stab R0 .... R+ ....
                              60: b2 t+20.5 C1 9.693 chg 6.1 floor -132 stab R0 .... R+ ....
                              80.8(miss): b2 t+22.2 C1 12.000 chg 4.3 floor -159 stab R0 .... R+ ....
h8_K9_ff_1p8                 Lmax 80.80 chg 4.95 floor -17.16 high 41.97 SRF 3.43 Idd 3.71
                              39.6: b2 t-49.0 C1 5.503 chg 2.5 floor -17 stab R0 .... R+ ....
                              60: b2 t-46.0 C1 8.336 chg 3.4 floor -34 stab R0 .... R+ ....
                              80.8: b2 t-35.3 C1 11.469 chg 5.0 floor -47 stab R0 .... R+ ....
h8_K9_tt_1p8                 Lmax 80.80 chg 1.77 floor -60.60 high 36.56 SRF 3.21 Idd 3.57
                              39.6: b2 t-16.3 C1 5.826 chg 1.8 floor -61 stab R0 .... R+ ....
                              60: b2 t-14.9 C1 8.503 chg 1.3 floor -92 stab R0 .... R+ ....
                              80.8: b2 t-12.0 C1 11.045 chg 0.7 floor -117 stab R0 .... R+ ....
h8_PK13_ff_1p8               Lmax 80.80 chg 1.56 floor -9.41 high 41.67 SRF 1.69 Idd 3.78
                              39.6: b2 t-29.5 C1 4.440 chg 1.6 floor -9 stab R0 .... R+ ....
                              60: b2 t-28.7 C1 7.068 chg 0.6 floor -30 stab R0 .... R+ ....
                              80.8: b2 t-25.8 C1 9.548 chg 0.4 floor -46 stab R0 .... R+ ....
h8_PK13_ss_1p62              Lmax 80.80 chg 1.74 floor -77.17 high 27.35 SRF 1.26 Idd 3.21
                              39.6: b2 t+37.9 C1 3.592 chg 1.7 floor -77 stab R0 .... R+ ....
                              60: b2 t+39.1 C1 5.990 chg 0.7 floor -173 stab R0 .... R+ ....
                              80.8: b2 t+43.7 C1 8.050 chg 0.5 floor -277 stab R0 .... R+ ....
h8_PK1_ss_1p62               Lmax 80.78 chg 1.51 floor -114.99 high 22.81 SRF 1.21 Idd 3.20
                              39.6: b2 t+37.7 C1 4.184 chg 1.5 floor -115 stab R0 .... R+ ....
                              60: b2 t+34.8 C1 6.592 chg 0.6 floor -228 stab R0 .... R+ ....
                              80.8: b2 t+34.9 C1 8.709 chg 0.6 floor -346 stab R0 .... R+ ....
h8_PK1_tt_1p8                Lmax 80.80 chg 0.83 floor -42.74 high 34.69 SRF 1.59 Idd 3.60
                              39.6: b2 t+8.1 C1 4.818 chg 0.7 floor -43 stab R0 .... R+ ....
                              60: b2 t+8.5 C1 7.462 chg 0.8 floor -79 stab R0 .... R+ ....
                              80.8: b2 t+9.8 C1 9.911 chg 0.4 floor -110 stab R0 .... R+ ....
h8_PK6_ff_1p8                Lmax 80.80 chg 2.16 floor -12.83 high 40.42 SRF 1.65 Idd 3.78
                              39.6: b2 t-30.3 C1 4.427 chg 2.2 floor -13 stab R0 .... R+ ....
                              60: b2 t-30.1 C1 7.046 chg 0.6 floor -35 stab R0 .... R+ ....
                              80.8: b2 t-28.0 C1 9.519 chg 0.5 floor -54 stab R0 .... R+ ....
h8_PK6_ss_1p62               Lmax 80.79 chg 1.73 floor -93.95 high 23.66 SRF 1.19 Idd 3.20
                              39.6: b2 t+34.0 C1 3.746 chg 1.7 floor -94 stab R0 .... R+ ....
                              60: b2 t+32.4 C1 6.178 chg 0.6 floor -206 stab R0 .... R+ ....
                              80.8: b2 t+34.2 C1 8.280 chg 0.4 floor -331 stab R0 .... R+ ..x.
h8_PK6_tt_1p8                Lmax 80.80 chg 1.10 floor -36.42 high 33.86 SRF 1.53 Idd 3.60
                              39.6: b2 t+3.5 C1 4.433 chg 1.1 floor -36 stab R0 .... R+ ....
                              60: b2 t+3.8 C1 7.004 chg 0.4 floor -73 stab R0 .... R+ ....
                              80.8: b2 t+7.1 C1 9.413 chg 0.3 floor -105 stab R0 .... R+ ....
h8_PK9_ff_1p8                Lmax 80.80 chg 0.72 floor -6.65 high 42.71 SRF 1.69 Idd 3.78
                              39.6: b2 t-29.4 C1 4.481 chg 0.7 floor -7 stab R0 .... R+ ....
                              60: b2 t-28.1 C1 7.102 chg 0.6 floor -25 stab R0 .... R+ ....
                              80.8: b2 t-24.0 C1 9.619 chg 0.4 floor -40 stab R0 .... R+ ....
h8_PK9_ss_1p62               Lmax 80.80 chg 1.78 floor -63.79 high 30.58 SRF 1.30 Idd 3.22
                              39.6: b2 t+40.6 C1 3.454 chg 1.8 floor -64 stab R0 .... R+ ....
                              60: b2 t+44.3 C1 5.822 chg 0.9 floor -146 stab R0 .... R+ ....
                              80.8: b2 t+55.0 C1 7.902 chg 0.2 floor -236 stab R0 .... R+ ....
h8_PK9_tt_1p8                Lmax 80.80 chg 0.89 floor -25.31 high 37.78 SRF 1.59 Idd 3.61
                              39.6: b2 t+5.8 C1 4.341 chg 0.9 floor -25 stab R0 .... R+ ....
                              60: b2 t+8.7 C1 6.893 chg 0.4 floor -55 stab R0 .... R+ ....
                              80.8: b2 t+15.7 C1 9.307 chg 0.3 floor -80 stab R0 .... R+ ....
h8_RC_g1_tt_1p8              Lmax 74.11 chg 8.89 floor -104.85 high 34.34 SRF 2.84 Idd 3.59
                              39.6: b2 t+1.1 C1 7.163 chg 8.9 floor -105 stab R0 .... R+ ....
                              60: b2 t+2.0 C1 10.064 chg 5.6 floor -150 stab R0 .... R+ ....
                              80.8(miss): b2 t+3.2 C1 12.000 chg 4.0 floor -176 stab R0 .... R+ ....
h8_RC_g6_tt_1p8              Lmax 73.32 chg 8.74 floor -103.81 high 34.60 SRF 2.79 Idd 3.59
                              39.6: b2 t+1.5 C1 7.210 chg 8.7 floor -104 stab R0 .... R+ ....
                              60: b2 t+2.5 C1 10.142 chg 5.4 floor -147 stab R0 .... R+ ....
                              80.8(miss): b2 t+3.8 C1 12.000 chg 3.9 floor -172 stab R0 .... R+ ....
h8_RC_g9_tt_1p8              Lmax 80.80 chg 8.57 floor -110.07 high 32.19 SRF 2.65 Idd 3.60
                              39.6: b2 t+3.7 C1 6.686 chg 8.6 floor -110 stab R0 .... R+ ....
                              60: b2 t+4.1 C1 9.388 chg 5.5 floor -163 stab R0 .... R+ ....
                              80.8: b2 t+5.1 C1 11.974 chg 3.4 floor -209 stab R0 .... R+ ....
h8_RC_v1_tt_1p8              Lmax 76.92 chg 7.20 floor -90.21 high 33.81 SRF 2.62 Idd 3.60
                              39.6: b2 t+5.2 C1 6.811 chg 7.2 floor -90 stab R0 .... R+ ..x.
                              60: b2 t+6.2 C1 9.705 chg 4.6 floor -134 stab R0 .... R+ ....
                              80.8(miss): b2 t+7.6 C1 12.000 chg 3.1 floor -165 stab R0 .... R+ ....
h8_RC_v2_tt_1p8              Lmax 77.49 chg 7.85 floor -105.04 high 32.10 SRF 2.57 Idd 3.60
                              39.6: b2 t+4.0 C1 6.791 chg 7.9 floor -105 stab R0 ...x R+ ....
                              60: b2 t+4.8 C1 9.650 chg 4.9 floor -152 stab R0 .... R+ ....
                              80.8(miss): b2 t+6.2 C1 12.000 chg 3.2 floor -185 stab R0 .... R+ ....
h8_RC_v3_tt_1p8              Lmax 75.69 chg 8.29 floor -95.73 high 33.84 SRF 2.79 Idd 3.60
                              39.6: b2 t+5.1 C1 6.975 chg 8.3 floor -96 stab R0 .... R+ ....
                              60: b2 t+6.0 C1 9.868 chg 5.3 floor -140 stab R0 .... R+ ....
                              80.8(miss): b2 t+7.3 C1 12.000 chg 3.7 floor -170 stab R0 .... R+ ....
h8_R_g6_tt_1p8               Lmax 69.29 chg 11.65 floor -120.29 high 32.51 SRF 3.28 Idd 3.60
                              39.6: b2 t-22.5 C1 7.678 chg 11.7 floor -120 stab R0 ??.x R+ ??..
                              60: b2 t-21.2 C1 10.661 chg 7.5 floor -163 stab R0 ??.. R+ ??.x
                              80.8(miss): b2 t-19.8 C1 12.000 chg 6.4 floor -179 stab R0 ??.x R+ ??.x
h8_R_in_tt_1p8               Lmax 73.58 chg 15.99 floor -155.32 high 30.40 SRF 2.65 Idd 3.60
                              39.6: b2 t-24.3 C1 8.281 chg 16.0 floor -157 stab R0 ??.x R+ ??.x
                              60: b2 t-55.0 C1 10.069 chg 1.0 floor -155 stab R0 ??xx R+ ??xx
                              80.8(miss): b2 t-57.3 C1 12.000 chg 0.7 floor -172 stab R0 ??xx R+ ??xx
h8_R_v1_tt_1p8               Lmax 68.67 chg 14.53 floor -133.74 high 31.73 SRF 2.90 Idd 3.60
                              39.6: b2 t-19.1 C1 7.761 chg 14.5 floor -134 stab R0 ??.. R+ ??..
                              60: b2 t-18.0 C1 10.732 chg 9.5 floor -180 stab R0 ??.. R+ ??..
                              80.8(miss): b2 t-16.6 C1 12.000 chg 8.2 floor -197 stab R0 ??.. R+ ??..
h8_R_v1v3_tt_1p8             Lmax 67.05 chg 13.55 floor -135.20 high 30.80 SRF 2.89 Idd 3.60
                              39.6: b2 t+2.9 C1 7.905 chg 13.5 floor -135 stab R0 ??x. R+ ??..
                              60: b2 t+4.0 C1 10.948 chg 8.7 floor -181 stab R0 ??.. R+ ??..
                              80.8(miss): b2 t+5.1 C1 12.000 chg 7.7 floor -195 stab R0 ??.. R+ ??xx
h8_R_v3_tt_1p8               Lmax 71.15 chg 15.42 floor -158.94 high 26.70 SRF 2.64 Idd 3.60
                              39.6: b2 t-1.1 C1 8.352 chg 15.4 floor -159 stab R0 ??.. R+ ??..
                              60: b2 t-33.3 C1 10.343 chg 1.0 floor -160 stab R0 ??xx R+ ??xx
                              80.8(miss): b2 t-34.8 C1 12.000 chg 0.7 floor -175 stab R0 ??xx R+ ??xx
h8_S_cc6b_150_ss_1p8         Lmax 58.65 chg 11.47 floor -244.70 high 12.52 SRF 3.00 Idd 3.46
                              39.6: b2 t+4.6 C1 9.620 chg 11.5 floor -291 stab R0 .... R+ ....
                              60(miss): b2 t-29.4 C1 12.000 chg 0.6 floor -245 stab R0 xxxx R+ xxxx
                              80.8(miss): b2 t-29.4 C1 12.000 chg 0.6 floor -245 stab R0 xxxx R+ xxxx
h8_S_cc6b_150_tt_1p8         Lmax 73.44 chg 12.45 floor -116.22 high 33.61 SRF 3.33 Idd 3.57
                              39.6: b2 t-14.3 C1 7.446 chg 12.4 floor -116 stab R0 .... R+ ....
                              60: b2 t-16.7 C1 10.159 chg 6.7 floor -156 stab R0 .... R+ ....
                              80.8(miss): b2 t-14.9 C1 12.000 chg 5.2 floor -178 stab R0 .... R+ ....
h8_S_cc6b_50_tt_1p8          Lmax 69.99 chg 14.31 floor -144.00 high 31.10 SRF 2.91 Idd 3.57
                              39.6: b2 t-19.2 C1 7.694 chg 14.3 floor -144 stab R0 .... R+ ....
                              60: b2 t-18.4 C1 10.592 chg 9.2 floor -193 stab R0 .... R+ ....
                              80.8(miss): b2 t-17.2 C1 12.000 chg 7.7 floor -214 stab R0 .... R+ ....
h8_S_m1d_4_tt_1p8            Lmax 77.60 chg 17.03 floor -152.47 high 27.82 SRF 2.59 Idd 3.57
                              39.6: b2 t-20.5 C1 7.905 chg 17.0 floor -159 stab R0 .... R+ ....
                              60: b2 t-56.1 C1 9.561 chg 0.9 floor -152 stab R0 xxxx R+ xxxx
                              80.8(miss): b2 t-58.3 C1 12.000 chg 0.6 floor -175 stab R0 xxxx R+ xxxx
h8_S_rs2_1p4_tt_1p8          Lmax 79.33 chg 1.50 floor -119.34 high 28.52 SRF 2.60 Idd 3.57
                              39.6: b2 t-39.9 C1 6.560 chg 1.5 floor -119 stab R0 xxxx R+ xxxx
                              60: b2 t-46.2 C1 9.383 chg 1.1 floor -150 stab R0 xxxx R+ xxxx
                              80.8(miss): b2 t-48.9 C1 12.000 chg 0.6 floor -174 stab R0 xxxx R+ xxxx
h8_S_rs2_3_tt_1p8            Lmax 80.80 chg 17.12 floor -144.49 high 29.73 SRF 2.60 Idd 3.57
                              39.6: b2 t-3.5 C1 7.513 chg 17.1 floor -144 stab R0 .... R+ ....
                              60: b2 t-36.8 C1 9.113 chg 1.1 floor -145 stab R0 xxxx R+ xxxx
                              80.8: b2 t-39.6 C1 11.864 chg 0.7 floor -171 stab R0 xxxx R+ xxxx
h8_S_rs2p250_ss_1p8          FAILED NgspiceError: ngspice run 'op_mid' failed (run folder /work/main/build/study_d/h8_z6d/repo/build/h8_sp/S_rs2p2
h8_S_rs2p250_tt_1p8          Lmax 45.77 chg 4.99 floor -215.24 high 19.31 SRF 2.60 Idd 3.57
                              39.6: b2 t-23.3 C1 10.753 chg 5.0 floor -215 stab R0 .... R+ ..x.
                              60(miss): b2 t-23.7 C1 12.000 chg 3.5 floor -235 stab R0 .... R+ ...x
                              80.8(miss): b2 t-23.7 C1 12.000 chg 3.5 floor -235 stab R0 .... R+ ...x
h8_V0_ss_1p8                 Lmax 66.99 chg 3.17 floor -193.16 high 14.20 SRF 2.35 Idd 3.44
                              39.6: b2 t-38.2 C1 8.053 chg 3.2 floor -193 stab R0 ??xx R+ ??xx
                              60: b2 t-47.6 C1 11.079 chg 1.5 floor -206 stab R0 ??xx R+ ??xx
                              80.8(miss): b2 t-53.8 C1 12.000 chg 0.7 floor -195 stab R0 ??xx R+ ??xx
h8_V0_tt_1p8                 Lmax 73.97 chg 16.79 floor -151.80 high 27.75 SRF 2.65 Idd 3.60
                              39.6: b2 t-23.2 C1 8.203 chg 16.8 floor -156 stab R0 ??.. R+ ??.x
                              60: b2 t-56.6 C1 9.999 chg 1.1 floor -152 stab R0 ??xx R+ ??xx
                              80.8(miss): b2 t-58.8 C1 12.000 chg 0.7 floor -168 stab R0 ??xx R+ ??xx
h8_VC_ss_1p8                 Lmax 77.53 chg 6.06 floor -154.77 high 17.03 SRF 1.18 Idd 3.43
                              39.6: b2 t-24.6 C1 6.174 chg 1.2 floor -155 stab R0 xxxx R+ .xxx
                              60: b2 t-33.4 C1 8.974 chg 0.8 floor -212 stab R0 x?xx R+ x?xx
                              80.8(miss): b2 t+1.7 C1 12.000 chg 6.1 floor -341 stab R0 .?.x R+ ??x.
h8_VC_tt_1p8                 Lmax 80.80 chg 5.93 floor -85.41 high 27.24 SRF 1.34 Idd 3.60
                              39.6: b2 t-39.3 C1 5.653 chg 1.2 floor -85 stab R0 x... R+ xx.x
                              60: b2 t-28.4 C1 8.951 chg 5.9 floor -143 stab R0 ?... R+ ?x..
                              80.8: b2 t-27.8 C1 11.641 chg 4.2 floor -187 stab R0 x?.. R+ ..x.
h8_VJ_ss_1p8                 Lmax 68.89 chg 2.20 floor -174.94 high 14.87 SRF 2.22 Idd 3.44
                              39.6: b2 t-36.9 C1 7.628 chg 1.6 floor -175 stab R0 ??xx R+ ??xx
                              60: b2 t-37.1 C1 10.884 chg 2.2 floor -234 stab R0 ??xx R+ ??xx
                              80.8(miss): b2 t-46.6 C1 12.000 chg 0.7 floor -212 stab R0 ??xx R+ ??xx
h8_VJ_tt_1p8                 FAILED NgspiceError: ngspice run 'margin0' failed (run folder /work/main/build/study_d/h8_z6d/repo/build/h8_sp/VJ/tt_
h8_VR_ss_1p8                 Lmax 68.31 chg 12.64 floor -210.98 high 23.64 SRF 2.60 Idd 3.47
                              39.6: b2 t+36.5 C1 8.188 chg 12.6 floor -211 stab R0 .... R+ ....
                              60: b2 t+30.1 C1 10.893 chg 5.9 floor -289 stab R0 ..x. R+ ....
                              80.8(miss): b2 t+29.6 C1 12.000 chg 4.6 floor -318 stab R0 .... R+ ....
h8_VR_tt_1p8                 Lmax 73.56 chg 9.59 floor -110.83 high 34.20 SRF 2.86 Idd 3.60
                              39.6: b2 t+4.1 C1 7.259 chg 9.6 floor -111 stab R0 .... R+ ....
                              60: b2 t+5.1 C1 10.146 chg 5.9 floor -157 stab R0 .... R+ ....
                              80.8(miss): b2 t+6.3 C1 12.000 chg 4.3 floor -183 stab R0 ..x. R+ ....
```
