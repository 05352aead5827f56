# Study E: where the SRF at 80.8 nH goes on sch_par, and a sizing for >= 1.1 GHz


Every figure: sch_par view (pgflow/parasitics.py, style strapped, fitted on the landed extraction
build/gyrator_core_active), 27 C, the maps' wideband bench (maps.Condition.step_wide: SRF refined on
Im 1/Z).  Run folders: `build/study_d/srf_*/repo/build/` (variants, made by
analysis/redesign/d/variant.py) and `build/study_e_srf/` (logs, json).  Tools added here:

| file | what |
|---|---|
| `srf_attr.py` | SRF / Leq / Rloss at fixed codes on a variant's sch_par with one modification (a net's parasitic C removed, a well junction removed, a device's drain diffusion zeroed, a capacitor added / cancelled, a device replaced by its DC current, a coupling MiM rescaled with its bottom-plate parasitic, the C2 branch's tau) |
| `srf_run_variant.sh`, `srf_maps_more.sh`, `srf_summary.py` | a variant (variant.py + hand edits of its view) through the maps at the six conditions, two ngspice streams on cores 4, 5; more conditions of an existing copy; the table below |
| `srf_devcaps.py` | BSIM4 op values (id, gm, gds, intrinsic cgg / cgs / cgb, junction capbd / capbs) of the port-side and core devices at a code |

Figure of merit: the effective port capacitance Cp = 1 / (Leq(100 MHz) w_srf^2).  1.1 GHz at 80.8 nH
needs **Cp <= 259 fF** (1.0 GHz: 313 fF).

## 1. Attribution at the 80.8 nH code (fixed code, Rloss 0 point; +10 ohm point within 1-2 %)

Codes (maps on sch_par, `build/study_d/srf_v0|srf_vT2/repo/build/maps_<cond>.json`):

| design | cond | band | trim uA | C1 pF | C2 (R0) fF | SRF GHz (maps) |
|---|---|---|---|---|---|---|
| committed (srf_v0) | tt 1.8 | 2 | 0.0 | 5.000 (c1_max; 80.5 nH, target just missed) | 781 | 0.94 |
| committed (srf_v0) | ss 1.62 | 2 | +44.5 | 3.289 | 813 | 0.85 |
| vT2 (srf_vT2) | tt 1.8 | 1 | -5.0 | 4.775 | 904 | 0.86 |
| vT2 (srf_vT2) | ss 1.62 | 1 | +25.7 | 3.438 | 1040 | 0.75 |

### 1a. One net's parasitic capacitance removed (every CPn of the net, except the 5 pF MiM's own plate-to-plate term)

Cp in fF (SRF GHz); Leq moves by a few nH at the fixed code (column "L").

| removed | v0 tt 1.8 | v0 ss 1.62 | vT2 tt 1.8 | vT2 ss 1.62 |
|---|---|---|---|---|
| nothing (base) | **355** (0.941) | **429** (0.854) | **422** (0.863) | **568** (0.750) |
| port `in` (~68 fF: vss 24, vdd 21, e 13, vbp 4.5, g9 3.6, v2 2.2) | 270 (1.083) | 347 (0.952) | 345 (0.956) | 463 (0.825) |
| g3 (~88 fF: vss 68 = CC3's bottom plate ~57 + RB3, v2 10, g9 6) | 248 (1.141) | 322 (0.999) | 319 (1.005) | 426 (0.869) |
| v2 | (run failed) | 408 (0.900) | 397 (0.924) | 544 (0.801) |
| g9 (vss 54 = CC9's bottom plate, v4 7, in 3.6) | 327 (1.009) | 406 (0.901) | 397 (0.924) | 544 (0.798) |
| v3 | 334 (0.969) | 416 (0.866) | 401 (0.894) | 564 (0.765) |
| e | 345 (0.956) | 415 (0.870) | 420 (0.868) | 567 (0.754) |
| v4 | 348 (0.954) | 420 (0.869) | 414 (0.877) | 560 (0.761) |
| g1 | 346 (0.943) | 418 (0.854) | 407 (0.867) | 551 (0.750) |
| v1 | 367 (0.923) | 445 (0.840) | 431 (0.868) | 605 (0.748) |
| g6 | 358 (0.924) | 428 (0.843) | 418 (0.852) | 565 (0.740) |
| c2s | 355 (0.939) | 428 (0.854) | 420 (0.864) | 568 (0.749) |
| **all of them** | **127** (1.620) | **201** (1.296) | **198** (1.374) | **319** (1.139) |

### 1b. Port-side devices

| change | v0 tt 1.8 | v0 ss 1.62 | vT2 tt 1.8 | vT2 ss 1.62 |
|---|---|---|---|---|
| MPI drain diffusion 0 (capbd 35 / 42 fF at tt / ss) | 337 (0.966) | 409 (0.875) | 404 (0.881) | 533 (0.767) |
| M4 drain diffusion 0 (capbd 15-16 fF, to its well at e) | 352 (0.945) | 426 (0.857) | 419 (0.865) | 566 (0.751) |
| both | 334 (0.970) | 406 (0.879) | 403 (0.883) | *see log* |
| both + port wiring removed | 247 (1.131) | 322 (0.989) | 328 (0.983) | 444 (0.850) |
| CC3 5 -> 2.5 pF (bottom-plate parasitic NOT scaled) | 349 (0.929) | 420 (0.847) | 418 (0.855) | 564 (0.744) |
| CC3 5 -> 1.25 pF (idem) | 337 (0.910) | 405 (0.834) | 411 (0.842) | 557 (0.734) |
| **M3's intrinsic gate capacitance cancelled** (-cgg, 178 / 151 fF, from g3 to v2) | **119 (1.684)** | **218 (1.240)** | **191 (1.329)** | **314 (1.046)** |
| M4's gate overlap cancelled (-16 fF in-v2) | 325 (0.986) | 404 (0.883) | 397 (0.894) | 539 (0.773) |
| MPI replaced by its DC current (no junction, no gds, no overlap) | 304 (1.024) | 372 (0.923) | 376 (0.916) | 499 (0.803) |
| port + g3 wiring removed | (2nd DC state) | 233 (1.178) | 244 (1.153) | 330 (0.990) |
| CC3 x 0.4 (2 pF) with its bottom plate scaled (57 fF -> 23 fF) | 306 (0.986) | 379 (0.888) | 380 (0.897) | 517 (0.778) |
| CC3 x 0.2 (1 pF), idem (Rloss moves -10..-20 ohm at the code) | - | 350 (0.890) | 362 (0.899) | 499 (0.780) |
| CC9 x 0.4, idem | - | - | 438 (0.798) | 600 (0.700) |
| CC1 x 0.4, idem | - | - | - | 714 (0.745) |
| p-well junctions (pw2dn) of e / v1 / v3 / v4 removed, each | 353 / 362 / 352 / 356 | 426 / 440 / 428 / 427 | 422 / 427 / 421 / 421 | 567 / 576 / 571 / 562 |
| C2 branch tau 1.2 -> 1.0 / 0.7 / 0.4 ns (vT2 only; Leq at the code 87 / 98 / 110 nH at tt) | | | 402 / 384 / 398 | 518 / 467 / 448 |

**The single largest term is M3's gate capacitance** (the follower's Cgs + Cgb, 150-180 fF, all of it
to v2): v2 is the node C1 integrates on, so at GHz it does not follow the port and M3's whole gate
capacitance hangs on the port through CC3 (5 pF, a short there).  Cancelling it takes 190-250 fF off
Cp (SRF x1.3-1.8).  Next: the port's and g3's wiring (~68 + ~88 fF, of which CC3's bottom plate
~57 fF) ~190 fF of Cp together; MPI (junction 35-42 fF + its gds) 50-70 fF; g9 (CC9's bottom plate)
~25 fF; M4's overlap ~25 fF; v3 ~20 fF.  The p-well junctions, v1, g1, g6, c2s: < 10 fF each.
Removing the CC bottom plates is not free: a smaller CC3 divides the port signal into g3 (Rloss
-10..-20 ohm at the code), a smaller CC9 / CC1 makes the SRF worse (their dividers set loop gains).

Device capacitances at the codes (srf_devcaps.py, `build/study_e_srf/devcaps_*.txt`): MPI (130/0.35,
1.08 mA at tt) capbd 35 fF, gds 0.53 mS; M4 (64/0.15) capbd 15 fF (to e), overlap to v2 ~16 fF
(cgdo 0.24 fF/um); M3 (120/0.35) intrinsic gate 178 fF (tt) / 151 fF (ss), all of it to its source /
body v2; pfet overlap cgdo is only 0.02 fF/um.

### 1c. It is not only capacitance: Leq rises with frequency

Leq(f) = Im Z / w at the same code (base):

| | 100 MHz | 293 MHz | 501 MHz | fit w Im Y = -1/L0 + w^2 C over 400-800 MHz |
|---|---|---|---|---|
| v0 tt 1.8 | 80.5 | 86.6 | 78.1 | L0 89 nH, C 351 fF |
| v0 ss 1.62 | 80.9 | 94.0 | 103.2 | L0 92 nH, C 394 fF |
| vT2 tt 1.8 | 80.5 | 106.2 | 104.0 | L0 103 nH, C 335 fF |
| vT2 ss 1.62 | 79.4 | 132.8 | 151.1 | L0 127 nH, C 356 fF |
| vT2 ss 1.62, no parasitic C | 61.2 | 100.3 | 117.2 | L0 106 nH, C 200 fF |

The capacitance seen near the SRF is ~335-395 fF in all four (~200-225 fF of it wiring), but in vT2 the
gyrator's own inductance grows 1.3x (tt) to 1.9x (ss 1.62 V) between 100 MHz and 500 MHz: the C2
branch with its series tau / C2 is a resistor between v2 and v3 above ~130 MHz, the loop loses its
damping there and the mode peaks.  That rise, not extra capacitance, is why vT2 sits 0.08-0.10 GHz
below the committed design.

## 2. Sizing variants (full maps on sch_par; screened at tt 1.8 V and ss 1.62 V first)

All start from vT2 = `--set M6.nf=24 --set RS2.ohm=210 --set codes.c1_max=10e-12 --set codes.c2_max=4e-12
--tau 1.2e-9`.  Runner: `analysis/redesign/e/srf_run_variant.sh NAME "ARGS" EDITS CONDS` (variant.py,
optional hand edits of the view, maps per condition); table: `srf_summary.py`.  Folder of each run:
`build/study_d/<variant>/repo/build/` (maps_<cond>.json / .log, fig_<cond>.json).  "floor" = Rloss at
c2_min at the maps' chosen code of each target; (miss) = target not reached on a flat-trim line.

| variant | changes (on vT2) |
|---|---|
| srf_v0 | committed design |
| srf_vT2 | vT2 |
| srf_m3a | M3 60 um (nf 12), lvt L 0.35 |
| srf_b2 | `codes.bands=[2]` (band 2 only: M7 carries port + MPIB current, gm7 38 mS against 23 mS in band 1) |
| srf_m3s | b2 + M3 pfet_01v8 (svt) L 0.15, 120 um; vg3 0.25 V |
| srf_m3s29 | idem, vg3 0.29 V (V2 back to b2's level) |
| srf_m3s1 | M3 svt L 0.15, vg3 0.29, both bands |
| srf_m3w | b2 + M3 lvt 80 um (nf 16), vg3 0.45 |
| **srf_m3n** | b2 + M3 pfet_01v8 (svt) **72 um, nf 18, L 0.18**, vg3 0.25 V |
| srf_m3nct | m3nc with tau 1.5 ns |
| srf_m3nc20 | m3nc with vg3 0.20 V |
| srf_x1 | m3nc + M4 48 um (nf 12) + 300 ohm (ideal, hand edit) in series with CC3's top plate |
| srf_x2 | m3nc + the 300 ohm only |
| srf_y1 | x2 + RS2 400 ohm |
| srf_y2 | x2 + RS2 400 ohm, vg3 0.22 V, 500 ohm at CC3 |
| srf_y3 | x2 + RS2 550 ohm, c2_max 5 pF |
| srf_y4 | y2 with RS2 550 ohm, c2_max 5 pF |
| srf_z1 | y4 with RS2 470 ohm |
| srf_z2 | y4 with c2_max 6 pF |
| srf_z3 | z2 with vg3 0.18 V |
| srf_z4 | z2 with M3 svt 56 um (nf 14) |
| srf_z5 | z2 with vg3 0.14 V |
| srf_z6 | z2 with vg3 0.14 V, RS2 650 ohm, c2_max 7 pF |
| srf_m3ncp | m3nc + MPI 65 um (nf 13), ibb 80 uA (MPIB carries M7's lost port current) |
| srf_m3nc | m3n + CC3 1 pF, its bottom-plate parasitic scaled by hand in the view (g3-vss 67.7 -> 24.6 fF, in-g3 plate term 215 -> 43 fF) |

| variant | cond | SRF GHz | floor 39.6 / 60 / 80.8 ohm | bands | Rloss high | change % | Leq min / max | Idd mA | stable fit/twin |
|---|---|---|---|---|---|---|---|---|---|
| srf_v0 | tt 1.8 | 0.93 | (miss) -17.2 / -24.9 / (miss) -47.5 | 2/2/2 | 26.7 | 8.5 | 52.8 / 80.5 | 3.71 | True/True |
| srf_v0 | ss 1.62 | 0.85 | (miss) -21.5 / -27.6 / -72.7 | 2/2/2 | 33.8 | 5.8 | 56.1 / 80.8 | 3.30 | True/True |
| srf_vT2 | tt 1.8 | 0.85 | -28.6 / -45.1 / -78.3 | 2/1/1 | 39.9 | 2.6 | 39.6 / 80.8 | 3.64 | True/True |
| srf_vT2 | ss 1.62 | 0.74 | -46.8 / -64.6 / -142.6 | 2/1/1 | 49.6 | 3.1 | 39.6 / 80.8 | 3.21 | True/True |
| srf_m3a | tt 1.8 | 0.81 | -77.6 / -125.0 / -186.8 | 2/1/1 | 39.7 | 6.2 | 39.6 / 80.8 | 3.60 | True/True |
| srf_m3a | tt 1.62 | 0.77 | -85.5 / -138.1 / -218.1 | 2/1/1 | 47.3 | 4.9 | 39.6 / 80.8 | 3.34 | True/True |
| srf_b2 | tt 1.8 | 0.97 | -28.7 / -60.4 / -88.0 | 2/2/2 | 32.0 | 5.0 | 39.6 / 80.8 | 3.64 | True/True |
| srf_b2 | ss 1.62 | 0.79 | -46.9 / -111.5 / -174.1 | 2/2/2 | 35.0 | 4.2 | 39.6 / 80.8 | 3.21 | True/True |
| srf_m3s | tt 1.8 | 1.35 | (miss) -12.9 / (miss) -12.9 / -9.9 | 2/2/2 | 44.5 | 1.6 | 88.5 / 80.6 | 3.62 | True/True |
| srf_m3s | ss 1.62 | 0.99 | -9.9 / -48.0 / -80.3 | 2/2/2 | 41.1 | 11.1 | 39.5 / 80.8 | 3.20 | True/True |
| srf_m3s29 | tt 1.8 | 1.33 | (miss) -18.8 / (miss) -18.8 / -14.4 | 2/2/2 | 43.4 | 1.5 | 91.3 / 80.8 | 3.60 | True/True |
| srf_m3s29 | ss 1.62 | 0.96 | -19.8 / -55.2 / -91.8 | 2/2/2 | 40.5 | 3.9 | 39.6 / 80.8 | 3.18 | True/True |
| srf_m3s1 | tt 1.8 | - (op_b2 seed fell into the 2nd DC state, 0.56 mA) | | | | | | | |
| srf_m3s1 | ss 1.62 | 0.86 | -19.7 / -28.1 / -65.5 | 2/1/1 | 48.7 | 3.9 | 39.6 / 80.8 | 3.18 | True/True |
| srf_m3w | tt 1.8 | 0.98 | -50.5 / -94.6 / -107.0 | 2/2/2 | 29.3 | 6.5 | 39.6 / 80.8 | 3.64 | **False/False** |
| srf_m3w | ss 1.62 | 0.82 | -72.9 / -156.4 / -180.1 | 2/2/2 | 34.9 | 6.2 | 39.6 / 80.8 | 3.22 | **False/False** |
| srf_m3n | tt 1.8 | **1.20** | -28.3 / -58.8 / -85.4 | 2/2/2 | 31.3 | 5.4 | 39.6 / 80.8 | 3.54 | True/True |
| srf_m3n | tt 1.62 | 1.03 | -37.0 / -79.5 / -118.3 | 2/2/2 | 34.6 | 4.7 | 39.6 / 80.8 | 3.27 | True/False |
| srf_m3n | ss 1.8 | 1.08 | -49.7 / -94.6 / -104.2 | 2/2/2 | 29.1 | 7.2 | 39.6 / 80.8 | 3.39 | **False/False** (80.8 nH point, trim -6.3 uA) |
| srf_m3n | ss 1.62 | 0.88 | -57.2 / -128.4 / -195.4 | 2/2/2 | 34.4 | 5.5 | 39.6 / 80.8 | 3.13 | True/True |
| srf_m3n | ff 1.8 | 1.35 | **-9.3** / -30.5 / -47.9 | 2/2/2 | 35.8 | 7.0 | 39.2 / 80.8 | 3.73 | True/True |
| srf_m3n | ff 1.62 | 1.18 | **-18.7** / -43.7 / -68.0 | 2/2/2 | 37.5 | 3.3 | 39.6 / 80.8 | 3.46 | True/False |
| **srf_m3nc** | tt 1.8 | **1.32** | -35.4 / -72.0 / -83.1 | 2/2/2 | 31.7 | 5.2 | 39.6 / 80.8 | 3.54 | **False/False** (80.8 nH point, trim -26.4 uA: RHP pole 9.2 MHz) |
| srf_m3nc | tt 1.62 | **1.12** | -45.1 / -94.0 / -138.3 | 2/2/2 | 34.6 | 5.0 | 39.6 / 80.8 | 3.27 | True/True |
| srf_m3nc | ss 1.8 | **1.18** | -60.6 / -110.3 / -116.7 | 2/2/2 | 29.0 | 7.6 | 39.6 / 80.8 | 3.40 | **False/False** (80.8 nH point, trim -8.1 uA) |
| srf_m3nc | ss 1.62 | **0.95** | -68.3 / -147.2 / -222.4 | 2/2/2 | 34.8 | 6.0 | 39.6 / 80.8 | 3.13 | True/False (twin only, 39.6 nH R0) |
| srf_m3nc | ff 1.8 | **1.46** | **-19.2** / -41.4 / -62.4 | 2/2/2 | 34.8 | 4.2 | 39.6 / 80.8 | 3.73 | True/False (twin only) |
| srf_m3nc | ff 1.62 | **1.27** | -26.0 / -55.2 / -83.9 | 2/2/2 | 37.1 | 3.8 | 39.6 / 80.8 | 3.46 | True/True |
| srf_m3nct | tt 1.8 | 1.32 | -45.2 / -82.6 / -86.3 | 2/2/2 | 29.0 | 6.7 | 39.6 / 80.8 | 3.54 | False/False (80.8: RHP 8.8 MHz) |
| srf_m3nct | tt 1.62 | 1.13 | -59.8 / -112.2 / -119.0 | 2/2/2 | 32.0 | 6.5 | 39.6 / 80.8 | 3.28 | False/False (80.8) |
| srf_m3nct | ss 1.8 | 1.17 | -78.5 / -96.0 / -115.2 | 2/2/2 | 24.5 | 7.7 | 39.6 / 80.8 | 3.39 | False/False (60, 80.8) |
| srf_m3nct | ss 1.62 | 0.98 | -102.8 / -138.1 / -162.0 | 2/2/2 | 30.8 | 6.3 | 39.6 / 80.8 | 3.13 | False/False (60, 80.8: RHP 8-9 MHz) |
| srf_m3nct | ff 1.8 | 1.46 | -24.9 / -47.0 / -68.1 | 2/2/2 | 33.5 | 4.4 | 39.6 / 80.8 | 3.73 | True/False (twin, 39.6) |
| srf_m3nct | ff 1.62 | 1.27 | -34.2 / -64.4 / -93.3 | 2/2/2 | 34.9 | 4.5 | 39.6 / 80.8 | 3.46 | True/False (twin, 39.6) |
| srf_m3nc20 | tt 1.8 | 1.35 | -32.1 / -66.4 / -79.0 | 2/2/2 | 32.2 | 4.8 | 39.6 / 80.8 | 3.56 | False/False (80.8, trim -24.6) |
| srf_m3nc20 | tt 1.62 | 1.15 | -41.3 / -86.8 / -128.1 | 2/2/2 | 34.6 | 4.8 | 39.6 / 80.8 | 3.30 | True/True |
| srf_m3nc20 | ss 1.8 | 1.20 | -55.3 / -102.6 / -111.2 | 2/2/2 | 29.4 | 7.2 | 39.6 / 80.8 | 3.42 | False/False (80.8) |
| srf_m3nc20 | ss 1.62 | 0.98 | -62.0 / -136.0 / -206.1 | 2/2/2 | 34.4 | 5.6 | 39.6 / 80.8 | 3.16 | True/False (twin, 39.6) |
| srf_m3nc20 | ff 1.8 | 1.49 | **-16.8** / -37.4 / -57.1 | 2/2/2 | 35.5 | 4.0 | 39.6 / 80.8 | 3.75 | True/True |
| srf_m3nc20 | ff 1.62 | 1.31 | -21.8 / -50.3 / -77.1 | 2/2/2 | 37.4 | 3.6 | 39.6 / 80.8 | 3.49 | True/True |
| srf_x1 | tt 1.8 | 1.43 | -40.2 / -62.6 / -82.3 | 2/2/2 | 31.7 | 3.5 | 39.5 / 80.8 | 3.54 | False/False (80.8) |
| srf_x1 | tt 1.62 | 1.23 | -49.6 / -100.7 / -114.4 | 2/2/2 | 36.0 | 6.9 | 39.6 / 80.8 | 3.28 | False/False (80.8) |
| srf_x1 | ss 1.8 | 1.27 | -67.2 / -89.4 / -113.8 | 2/2/2 | 28.9 | **8.2** | 39.6 / 80.8 | 3.40 | False/False |
| srf_x1 | ss 1.62 | 1.06 | -78.8 / -156.9 / -165.2 | 2/2/2 | 37.0 | **8.2** | 39.6 / 80.8 | 3.13 | False/False |
| srf_x1 | ff 1.8 | 1.59 | -20.2 / -45.5 / -55.2 | 2/2/2 | 35.4 | 5.4 | 39.6 / 80.8 | 3.73 | False/False |
| srf_x1 | ff 1.62 | 1.39 | -27.3 / -60.4 / -89.4 | 2/2/2 | 37.0 | 5.6 | 39.6 / 80.8 | 3.46 | True/True |
| **srf_x2** | tt 1.8 | **1.42** | -39.9 / -76.3 / -81.6 | 2/2/2 | 31.1 | 7.5 | 39.6 / 80.8 | 3.54 | False/False (80.8: RHP 9.2 MHz, trim -32.6 uA) |
| srf_x2 | tt 1.62 | **1.22** | -49.0 / -99.6 / -114.3 | 2/2/2 | 35.2 | 6.6 | 39.6 / 80.8 | 3.27 | False/False (80.8, trim -25.5) |
| srf_x2 | ss 1.8 | **1.26** | -66.1 / -89.3 / -113.4 | 2/2/2 | 28.3 | 7.7 | 39.6 / 80.8 | 3.39 | False/False (60, 80.8) |
| srf_x2 | ss 1.62 | **1.05** | -77.0 / -155.0 / -164.9 | 2/2/2 | 36.3 | 7.9 | 39.6 / 80.8 | 3.13 | False/False (80.8: RHP 8.7 MHz; 60 twin) |
| srf_x2 | ff 1.8 | **1.58** | -20.4 / -45.2 / -55.1 | 2/2/2 | 34.7 | 5.2 | 39.6 / 80.8 | 3.73 | False/False (80.8: RHP 10.1 MHz, trim -54.4) |
| srf_x2 | ff 1.62 | **1.38** | -27.4 / -59.9 / -88.5 | 2/2/2 | 36.3 | 5.4 | 39.6 / 80.8 | 3.46 | True/False (twin, 80.8) |
| **srf_y1** | tt 1.8 | **1.42** | -46.0 / -86.8 / -121.6 | 2/2/2 | 23.5 | 3.4 | 39.6 / 80.8 | 3.54 | True/True |
| srf_y1 | tt 1.62 | **1.20** | -60.5 / -118.6 / -171.3 | 2/2/2 | 24.5 | 2.9 | 39.6 / 80.8 | 3.27 | True/True |
| srf_y1 | ss 1.8 | **1.25** | -81.0 / -140.3 / -159.9 | 2/2/2 | 15.9 | 5.3 | 39.6 / 80.8 | 3.39 | **False/False** (80.8: RHP 7.5 MHz, Re p/abs p 0.07, trim -2.7) |
| srf_y1 | ss 1.62 | **0.99** | -103.5 / -206.5 / -312.1 | 2/2/2 | 18.0 | 4.5 | 39.6 / 80.8 | 3.13 | True/True |
| srf_y1 | ff 1.8 | **1.58** | -23.9 / -48.7 / -71.3 | 2/2/2 | 31.1 | 2.6 | 39.6 / 80.8 | 3.73 | True/True |
| srf_y1 | ff 1.62 | **1.38** | -33.0 / -66.5 / -98.0 | 2/2/2 | 31.5 | 2.0 | 39.6 / 80.8 | 3.46 | True/True |
| srf_y2 | tt 1.8 | 1.44 | -46.2 / -85.8 / -119.4 | 2/2/2 | 23.8 | 4.7 | 39.6 / 80.8 | 3.55 | True/True |
| srf_y2 | tt 1.62 | 1.24 | -60.0 / -117.0 / -167.7 | 2/2/2 | 24.4 | 4.0 | 39.6 / 80.8 | 3.29 | True/True |
| srf_y2 | ss 1.8 | 1.29 | -80.7 / -115.9 / -150.5 | 2/2/2 | 16.3 | 5.2 | 39.6 / 80.8 | 3.41 | False/False (60, 80.8) |
| srf_y2 | ss 1.62 | 1.06 | -104.0 / -202.3 / -229.6 | 2/2/2 | 19.1 | 5.5 | 39.6 / 80.8 | 3.14 | False/False (80.8) |
| srf_y2 | ff 1.8 | 1.58 | -23.2 / -48.5 / -70.5 | 2/2/2 | 31.3 | 3.8 | 39.6 / 80.8 | 3.74 | True/True |
| srf_y2 | ff 1.62 | 1.41 | -32.2 / -66.2 / -96.5 | 2/2/2 | 31.5 | 3.0 | 39.6 / 80.8 | 3.47 | True/True |
| srf_y3 | tt 1.8 | 1.42 | -56.5 / -97.5 / -135.5 | 2/2/2 | 23.0 | 1.2 | 39.6 / 80.8 | 3.54 | True/True |
| srf_y3 | tt 1.62 | 1.20 | -79.2 / -142.9 / -204.4 | 2/2/2 | 21.8 | 0.7 | 39.6 / 80.8 | 3.27 | True/True |
| srf_y3 | ss 1.8 | 1.25 | -99.5 / -169.5 / -230.8 | 2/2/2 | 10.6 | 1.2 | 39.6 / **80.3** | 3.39 | True/True |
| srf_y3 | ss 1.62 | 0.99 (at 70.5 nH) | -144.6 / -282.9 / **(miss)** | 2/2/2 | 15.0 | 1.3 | 39.6 / **70.5** | 3.13 | True/True |
| srf_y3 | ff 1.8 | 1.58 | -27.4 / -53.8 / -77.1 | 2/2/2 | 32.2 | 1.4 | 39.6 / 80.8 | 3.73 | True/True |
| srf_y3 | ff 1.62 | 1.38 | -39.4 / -76.9 / -111.1 | 2/2/2 | 31.8 | 1.0 | 39.6 / 80.8 | 3.46 | True/True |
| srf_y4 | tt 1.8 | 1.44 | -54.6 / -96.1 / -132.7 | 2/2/2 | 23.6 | 1.2 | 39.6 / 80.8 | 3.55 | True/True |
| srf_y4 | tt 1.62 | 1.24 | -75.9 / -138.0 / -196.3 | 2/2/2 | 22.2 | 0.9 | 39.6 / 80.8 | 3.29 | True/True |
| srf_y4 | ss 1.8 | 1.29 | -98.2 / -165.5 / -225.7 | 2/2/2 | 11.4 | 2.2 | 39.6 / 80.8 | 3.41 | True/True |
| srf_y4 | ss 1.62 | 1.05 (at 69.2 nH) | -141.3 / -273.0 / **(miss)** | 2/2/2 | 16.5 | 2.2 | 39.6 / **69.2** | 3.14 | True/True |
| srf_y4 | ff 1.8 | 1.58 | -26.5 / -51.7 / -74.9 | 2/2/2 | 32.8 | 1.5 | 39.6 / 80.8 | 3.74 | True/True |
| srf_y4 | ff 1.62 | 1.41 | -37.9 / -73.7 / -105.9 | 2/2/2 | 32.1 | 1.2 | 39.6 / 80.8 | 3.47 | True/True |
| srf_z1 | tt 1.8 | 1.44 | -48.8 / -90.2 / -125.3 | 2/2/2 | 27.2 | 2.9 | 39.6 / 80.8 | 3.55 | True/False (twin, 39.6) |
| srf_z1 | ss 1.8 | 1.29 | -88.1 / -149.5 / -173.6 | 2/2/2 | 18.8 | 4.5 | 39.6 / 80.8 | 3.41 | False/False (80.8) |
| srf_z1 | ss 1.62 | 1.04 | -119.2 / -230.5 / -347.4 | 2/2/2 | 20.2 | 4.0 | 39.6 / 80.8 | 3.14 | True/True |
| srf_z1 | ff 1.8 | 1.58 | -24.7 / -50.0 / -72.5 | 2/2/2 | 34.5 | 2.4 | 39.6 / 80.8 | 3.74 | True/True |
| srf_z1 | ff 1.62 | 1.41 | -34.5 / -68.9 / -100.6 | 2/2/2 | 34.8 | 1.7 | 39.6 / 80.8 | 3.47 | True/True |
| **srf_z2** | tt 1.8 | **1.44** | -54.6 / -96.1 / -132.9 | 2/2/2 | 28.3 | 1.2 | 39.6 / 80.8 | 3.55 | True/True |
| srf_z2 | tt 1.62 | **1.24** | -75.6 / -138.1 / -196.4 | 2/2/2 | 27.9 | 1.0 | 39.6 / 80.8 | 3.29 | True/True |
| srf_z2 | ss 1.8 | **1.29** | -98.3 / -165.8 / -224.7 | 2/2/2 | 18.0 | 2.3 | 39.6 / 80.8 | 3.41 | True/True |
| srf_z2 | ss 1.62 | **1.03** | -141.0 / -273.2 / -411.3 | 2/2/2 | 17.1 | 2.2 | 39.6 / 80.8 | 3.14 | True/True |
| srf_z2 | ff 1.8 | **1.58** | -26.4 / -51.7 / -74.8 | 2/2/2 | 36.1 | 1.6 | 39.6 / 80.8 | 3.74 | True/True |
| srf_z2 | ff 1.62 | **1.41** | -37.9 / -73.4 / -105.4 | 2/2/2 | 36.1 | 1.2 | 39.6 / 80.8 | 3.47 | True/True |
| **srf_z3** | tt 1.8 | **1.47** | -49.6 / -89.0 / -123.6 | 2/2/2 | 29.4 | 1.6 | 39.6 / 80.8 | 3.57 | True/True |
| srf_z3 | tt 1.62 | **1.27** | -69.4 / -127.0 / -181.1 | 2/2/2 | 29.0 | 1.0 | 39.6 / 80.8 | 3.31 | True/True |
| srf_z3 | ss 1.8 | **1.31** | -90.0 / -153.8 / -209.4 | 2/2/2 | 19.8 | 2.2 | 39.6 / 80.8 | 3.43 | True/True |
| srf_z3 | ss 1.62 | **1.07** | -125.9 / -246.9 / -372.1 | 2/2/2 | 19.2 | 2.0 | 39.6 / 80.8 | 3.16 | True/True |
| srf_z3 | ff 1.8 | **1.61** | -23.0 / -47.5 / -69.1 | 2/2/2 | 37.0 | 2.3 | 39.6 / 80.8 | 3.76 | True/True |
| srf_z3 | ff 1.62 | **1.44** | -34.5 / -67.9 / -98.0 | 2/2/2 | 36.8 | 1.2 | 39.6 / 80.8 | 3.50 | True/True |
| srf_z4 | tt 1.8 | 1.40 | -77.6 / -132.2 / -179.2 | 2/2/2 | 22.3 | 1.2 | 39.6 / 80.8 | 3.54 | True/True |
| srf_z4 | ss 1.8 | 1.25 | -135.6 / -220.5 / -297.0 | 2/2/2 | 10.0 | 2.5 | 39.6 / **80.5** | 3.40 | True/True |
| srf_z4 | ss 1.62 | 1.02 | -182.3 / -389.1 / **(miss)** | 2/2/2 | 19.0 | 5.2 | 39.6 / **66.6** | 3.14 | False/False (39.6, 50 ohm) |
| srf_z4 | ff 1.8 | 1.54 | -43.4 / -77.0 / -107.6 | 2/2/2 | 31.3 | 1.2 | 39.6 / 80.8 | 3.73 | True/True |
| **srf_z5** | tt 1.8 | **1.49** | -45.4 / -82.6 / -115.3 | 2/2/2 | 30.6 | 1.7 | 39.6 / 80.8 | 3.59 | True/True |
| srf_z5 | tt 1.62 | **1.30** | -63.7 / -116.6 / -167.0 | 2/2/2 | 30.2 | 1.0 | 39.6 / 80.8 | 3.33 | True/True |
| srf_z5 | ss 1.8 | **1.33** | -82.5 / -142.5 / -194.6 | 2/2/2 | 21.5 | 2.1 | 39.6 / 80.8 | 3.44 | True/True |
| srf_z5 | ss 1.62 | **1.10** (1.102) | -112.6 / -224.1 / -337.4 | 2/2/2 | 21.2 | 1.7 | 39.6 / 80.8 | 3.18 | True/True |
| srf_z5 | ff 1.8 | **1.63** | -20.5 / -43.5 / -64.0 | 2/2/2 | 38.0 | 2.2 | 39.6 / 80.8 | 3.78 | True/True |
| srf_z5 | ff 1.62 | **1.46** | -31.1 / -62.6 / -90.8 | 2/2/2 | 37.7 | 1.3 | 39.6 / 80.8 | 3.52 | True/True |
| srf_z6 | tt 1.8 | 1.49 | -52.6 / -92.1 / **(miss)** | 2/2/2 | 29.7 | 1.0 | 39.6 / **79.2** | 3.59 | True/True |
| srf_z6 | tt 1.62 | 1.30 | -76.2 / -137.2 / -199.4 | 2/2/2 | 27.6 | 0.5 | 39.6 / 80.8 | 3.33 | True/True |
| srf_z6 | ss 1.8 | 1.34 | -98.0 / -164.7 / **(miss)** | 2/2/2 | 19.2 | 1.2 | 39.6 / **75.5** | 3.45 | True/True |
| srf_z6 | ss 1.62 | 1.10 | -147.8 / -281.6 / -421.4 | 2/2/2 | 12.2 | 1.1 | 39.6 / 80.8 | 3.18 | True/True |
| srf_z6 | ff 1.8 | 1.63 | -22.8 / -47.5 / **(miss)** | 2/2/2 | 38.1 | 1.5 | 39.6 / **78.9** | 3.78 | True/True |
| srf_z6 | ff 1.62 | 1.46 | -34.7 / -69.5 / -101.0 | 2/2/2 | 37.2 | 1.0 | 39.6 / 80.8 | 3.52 | True/True |
| srf_m3ncp | tt 1.8 | 1.32 | -31.5 / -70.2 / -80.2 | 2/2/2 | 35.5 | 6.5 | 39.7 / 80.8 | 3.52 | False/False (80.8) |
| srf_m3ncp | tt 1.62 | 1.17 | -35.1 / -90.0 / -105.1 | 2/2/2 | 40.3 | 6.2 | 39.1 / 80.8 | 3.31 | False/False (80.8) |
| srf_m3ncp | ss 1.8 | 1.19 | -56.1 / -85.0 / -110.0 | 2/2/2 | 32.7 | 4.6 | 39.6 / 80.8 | 3.42 | False/False (60, 80.8) |
| srf_m3ncp | ss 1.62 | **1.03** | -47.2 / -136.4 / -148.3 | 2/2/2 | 41.4 | **8.2** | 39.3 / 80.8 | 3.21 | False/False (80.8) |
| srf_m3ncp | ff 1.8 | 1.44 | **-13.6** / -39.5 / -61.9 | 2/2/2 | 38.3 | 5.5 | 39.6 / 80.8 | 3.66 | True/False (twin, 80.8) |
| srf_m3ncp | ff 1.62 | 1.28 | -20.8 / -52.8 / -82.4 | 2/2/2 | 41.1 | 5.4 | 39.6 / 80.8 | 3.44 | True/False (twin, 80.8) |

Findings so far: halving M3 (srf_m3a) lowers the capacitance near the SRF (334 -> 306 fF) but the loop's
Leq rise grows (Leq at 500 MHz 137 nH for 80.8 at 100 MHz): SRF down.  Band 2 only (srf_b2) lifts the
80.8 nH SRF by 0.05-0.12 GHz at no cost to the other rows (Idd = the band-2 Idd, 3.64 mA at tt).  An svt
M3 at L 0.15 (cgg 107 fF against 178 fF, gm 4.8 against 3.7 mS: the follower's ft x2) lifts the SRF to
1.33-1.36 GHz at tt 1.8 V and 0.96-1.01 GHz at ss 1.62 V, but at tt 1.8 V the map then finds flat-trim
lines with the -10..+10 ohm span only at C1 ~9-10 pF (Leq >= 80 nH; the Rloss floor at smaller C1 is
above -10 ohm): the negative reach collapses.

### Attribution at srf_m3n's 80.8 nH code, ss 1.62 V (band 2, trim +22.9 uA, C1 5.38 pF, C2 1.93 pF)

| change | Cp fF (SRF GHz) |
|---|---|
| base | 392 (0.898) |
| port wiring removed | 286 (1.054) |
| g3 wiring removed | 250 (1.138) |
| port + g3 wiring removed | 156 (1.442) |
| all parasitic C removed | 128 (1.726) |
| MPI drain diffusion 0 | 365 (0.930) |
| MPI replaced by its DC current | 317 (1.009) |
| CC3 x 0.4 with its plate | 342 (0.955) |
| CC3 x 0.2 (1 pF) with its plate | 327 (0.965) |
| C2 branch tau 0.8 / 0.5 ns (Leq at the code 97 / 111 nH) | 367 (0.841) / 388 (0.766) |

With the faster M3 the port's and g3's wiring become the terms that set the SRF at ss 1.62 V: 156 fF of
wiring cost 236 fF of Cp (the loop's Leq rise with frequency, 84 nH at 100 MHz -> 137 nH in a
400-800 MHz fit, multiplies every port-side fF).  At tt 1.8 V the same variant reads Cp 218 fF.

tau 1.5 ns (srf_m3nct) buys the ff floor back (-24.9 ohm) but puts the ~9 MHz floating-capacitor mode
into the right half-plane at 6 of 18 points (the trims move more negative); the SRF is unchanged
(+0.03 at ss 1.62 V).

### srf_m3nc (an intermediate step): what it costs and what still limits it

- SRF at 80.8 nH 1.12-1.46 GHz at five conditions (tt 1.8 / tt 1.62 / ss 1.8 / ff 1.8 / ff 1.62), **0.95 GHz
  at ss 1.62 V** (vT2 0.74, committed 0.85 there).
- The faster follower takes away negative reach: the 39.6 nH floor at ff 1.8 V is -19.2 ohm (limit -20;
  vT2 -20.6, srf_m3n with the 5 pF CC3 -9.3): the follower's phase lag (its Cgs against gm3) was part of
  what made Rloss negative, and an svt M3 with gm3 4.8 mS at 120 um (srf_m3s) lost the -10 ohm span at
  tt 1.8 V entirely below 80 nH.  The SRF and the low-end floor pull M3 opposite ways.
- The 80.8 nH points at tt 1.8 V and ss 1.8 V sit at a trim where the floating-capacitor mode is in the
  right half-plane (pole fit 9.2 MHz, Re p / |p| 0.11 open; kick grows): the maps' margin rounds moved
  the trim there (-26.4 / -8.1 uA against -6 / +20 uA at the other targets); srf_m3n at tt 1.8 V (trim
  -6.9 uA) was stable.  The low-frequency mode, not the SRF, is the stability problem.
- ss 1.62 V: the port's wiring (~68 fF) and g3's (~45 fF left after the 1 pF CC3) multiplied by the
  loop's Leq rise (x1.6 from 100 MHz to ~600 MHz at ss 1.62 V), plus MPI's drain (junction 42 fF + gds
  0.7 mS: 25-75 fF of Cp) hold it at 0.95 GHz.  The model keeps the landed layout's net-pair
  capacitance; only a layout with a shorter port / g3 route (and MPI's drain shared) goes below it.
- The 1 pF CC3's bottom-plate parasitic is scaled by hand in the view (47 fF x area + 10 fF x
  perimeter ratio of the 57 fF 5 pF unit): pgflow/parasitics.py keeps the landed net-pair C whatever
  the MiM value, so `--set CC3.value=1e-12` alone would leave 68 fF on g3.

Attribution at srf_m3nc's 80.8 nH code, ss 1.62 V (band 2, trim +25.2 uA, C1 5.18 pF, C2 2.03 pF; fixed code):

| change | Cp fF (SRF GHz) |
|---|---|
| base | 337 (0.969) |
| port wiring removed (~68 fF) | 229 (1.178) |
| g3 wiring removed (~45 fF with the 1 pF CC3) | 263 (1.116) |
| MPI replaced by its DC current | 260 (1.115) |
| port + g3 wiring | 164 (1.419) |
| port + g3 wiring + MPI | 102 (1.813) |

More at the same code (srf_attr.py, `build/study_e_srf/attr6_m3nc_ss.log`): M3's remaining gate
capacitance (73 fF, svt 72/0.18 at 249 uA) cancelled 199 (1.282); M4's gate overlap (16 fF) cancelled
297 (1.034); v2 wiring 299 (1.060); g9 303 (1.055); v3 316 (1.009); v4 331; e 336; v1 348; MPI drain
diffusion 0: 310 (1.010).  At ss 1.62 V M3 carries only 249 uA (MP2 668 uA at V2 1.09 V).

Any one of the three would carry ss 1.62 V past 1.1 GHz; MPI is the one a sizing reaches: srf_m3ncp
halves MPI (65 um, nf 13: half the port current and half its drain) and gives M7 the current back
through MPIB (band-2 reference ibb 50 -> 80 uA).

srf_m3ncp (MPI halved, MPIB +60 %): ss 1.62 V to 1.03 GHz, but the ff 1.8 V floor at 39.6 nH falls to
-13.6 ohm, the Leq change at ss 1.62 V is 8.2 %, and the ~9 MHz mode is in the RHP at the 80.8 nH point of
four conditions: MPI's gds / port current was part of the damping.  Not better than srf_m3nc.

A resistor in series with CC3's top plate (srf_attr.py rins, an ideal R; `attr7_*`) both lags the
follower (more negative Rloss) and hides M3's gate from the port at GHz: at srf_m3nc20's codes,
ss 1.62 V 80.8 nH SRF 0.999 -> 1.070 (300 ohm) / 1.046 (1 kohm) / 0.840 (3 kohm); ff 1.8 V 39.6 nH floor
-16.8 -> -17.4 (300 ohm) / -18.9 (1 kohm), with Leq at the fixed code -3 / -11 nH (the maps re-solve).

RS2 is the lever of the ~9 MHz mode: 210 -> 400 ohm (srf_y1) makes every point stable but ss 1.8 V's
80.8 nH (Re p / abs p 0.07), and deepens every floor (ff 1.8 V 39.6 nH -23.9 ohm); 550 ohm (srf_y3 /
y4) makes all 18 points stable and the Leq change <= 2.2 %, but the 80.8 nH line then needs C2 ~3.6 pF
at Rloss 0 and its +10 ohm end above 4.3 pF: with c2_max 5 pF ss 1.62 V no longer reaches 80.8 nH (69-71
nH) and Rloss high falls to 10.6-11.4 ohm at ss 1.8 V.

## 3. Result

**srf_z5 meets every row at all six conditions on sch_par, stable at all 18 points (pole fit and
twin) -- with two rows on their limits and three exploration-level elements (below).**

    analysis/redesign/e/srf_run_variant.sh srf_z5 \
      "--set M6.nf=24 --set codes.c1_max=10e-12 --set codes.bands=[2] --tau 1.2e-9 \
       --set M3.model=pfet_01v8 --set M3.l=0.18 --set M3.w=72 --set M3.nf=18 --set CC3.value=1e-12 \
       --set RS2.ohm=550 --set codes.c2_max=6e-12 --bias vg3.value=0.14" \
      "ccs:CC3:0.2&rins:XCC3_1:in__cc3_top:500"

i.e. `analysis/redesign/d/variant.py srf_z5` with those --set / --bias / --tau arguments (vT2's M6, C1
range, tau; RS2 550 ohm instead of 210; C2 bank to 6 pF; band 2 at every target; M3 svt; vg3 0.14 V),
then two hand edits of the copy's sch_par view (srf_attr.py apply):
- `ccs:CC3:0.2`: CC3's bottom-plate parasitic scaled to the 1 pF MiM (g3-vss 67.7 -> 24.6 fF, in-g3
  plate term 215 -> 43 fF); pgflow/parasitics.py keeps the landed net-pair C whatever the MiM value.
- `rins:XCC3_1:in__cc3_top:500`: **a new element**, an (ideal) 500 ohm resistor in series with CC3's top
  plate (port side).  It is not in the design yaml (it needs a net of its own); a real one would be a
  small high-po resistor with a few fF of its own.

Six conditions on sch_par (`build/study_d/srf_z5/repo/build/`, fig_<cond>.json / maps_<cond>.json):

| | tt 1.8 | tt 1.62 | ss 1.8 | ss 1.62 | ff 1.8 | ff 1.62 |
|---|---|---|---|---|---|---|
| SRF at 80.8 nH, GHz (>= 1.1) | 1.487 | 1.299 | 1.335 | **1.102** | 1.625 | 1.461 |
| floor 39.6 / 60 / 80.8 nH, ohm (<= -20) | -45 / -83 / -115 | -64 / -117 / -167 | -83 / -143 / -195 | -113 / -224 / -337 | **-20.5** / -44 / -64 | -31 / -63 / -91 |
| Rloss high, ohm (>= +10) | 30.6 | 30.2 | 21.5 | 21.2 | 38.0 | 37.7 |
| Leq change, % (<= 8) | 1.7 | 1.0 | 2.1 | 1.7 | 2.2 | 1.3 |
| Leq min / max, nH | 39.59 / 80.80 | 39.60 / 80.80 | 39.60 / 80.80 | 39.60 / 80.79 | 39.60 / 80.80 | 39.60 / 80.80 |
| Idd, mA (<= 4) | 3.59 | 3.33 | 3.44 | 3.18 | 3.78 | 3.52 |
| stable (fit / twin) | yes / yes | yes / yes | yes / yes | yes / yes | yes / yes | yes / yes |

Margins are thin on two rows: ss 1.62 V SRF 1.102 GHz (+0.2 %; the +10 ohm point 1.10), ff 1.8 V floor
at 39.6 nH -20.49 ohm (+0.5 ohm).  vg3 trades one against the other: srf_z2 (vg3 0.22 V) 1.03 GHz /
-26.4 ohm, srf_z3 (0.18 V) 1.07 / -23.0, srf_z5 (0.14 V) 1.10 / -20.5.  srf_z3 is the choice with margin
on the floor (every row but the ss 1.62 V SRF).
Against vT2 (0.85 / 0.80 / 0.80 / 0.75 / 0.89 / 0.85 GHz) +0.35 to +0.74 GHz; the committed design's
0.93 / 0.88 / 0.90 / 0.85 / 0.98 / 0.90 are passed everywhere.

What each change does (section 2's steps):
1. band 2 at every target (`codes.bands=[2]`): gm7 38 mS instead of 23 mS at the 80.8 nH point, +0.05-0.12
   GHz, Idd = the band-2 Idd (<= 3.74 mA).  Band 1 (and so MSWB's switching) is then unused.
2. M3 an svt pfet_01v8 72 um / 0.18 um with vg3 0.14 V (0.50 in vT2): its gate capacitance, the
   largest term of Cp, 151 -> 74 fF at ss 1.62 V at about the same gm (3.15 against 3.0 mS, 293 against
   316 uA; srf_devcaps.py).  V2 sits 50-100 mV higher than in vT2 even so (1.10 / 1.11 / 1.07 V at
   tt 1.8 / ss 1.62 / ff 1.8 V against 1.00 / 1.06 V): MP2 keeps 0.51 V at ss 1.62 V, e (M7's drain)
   rises 0.30 -> 0.38 V.  The bias block's vg3 must follow.
3. CC3 1 pF (with its bottom plate): -43 fF on g3.
4. 500 ohm in series with CC3: hides M3's gate from the port at GHz and adds the follower phase lag the
   low-end floor needs (the faster M3 took it away: ff 1.8 V floor -9.3 / -19.2 ohm without it).
5. RS2 210 -> 550 ohm: damps the ~9 MHz floating-capacitor mode at the 80.8 nH code (RHP at 2-5 of the
   six conditions with 210 ohm); it moves C2 at Rloss 0 up (3.6 pF at 80.8 nH), hence c2_max 6 pF.

What limits it:
- **ss 1.62 V SRF (1.10 GHz, on the limit).**  At that corner the follower ran at ~250 uA in srf_m3nc (vg3 0.25 V: MP2 loses current at V2
  ~1.09 V), and the loop's Leq rises ~1.6x between 100 MHz and ~600 MHz, which multiplies every fF at the
  port.  What is left there (srf_m3nc's attribution, fixed code): the port wiring (~68 fF: 0.97 -> 1.18
  GHz if removed), g3's remaining wiring (~45 fF: -> 1.12), MPI's drain (junction 42 fF + gds 0.7 mS:
  -> 1.12 as an ideal current), M4's gate overlap (16 fF in-v2: -> 1.03), M3's remaining 73 fF
  (-> 1.28), v2 / g9 wiring (-> 1.06 each).  Halving MPI (srf_m3ncp) bought +0.08 GHz but cost the ff
  floor, the Leq change and stability; a narrower M4 (srf_x1) +0.01 GHz and 8.2 % Leq change.  The
  wiring terms are the landed layout's (the model keeps its net-pair C): a layout with short port / g3
  routes and shared MPI drains is where margin above 1.10 GHz at ss 1.62 V has to come from.
- The ff 1.8 V floor at 39.6 nH (-20.5 ohm) is the other row on its limit: a lower vg3 (more M3
  current, faster follower) lifts the ss 1.62 V SRF and takes negative reach away at ff (z2 vg3 0.22:
  1.03 GHz / -26.4 ohm; z3 0.18: 1.07 / -23.0; z5 0.14: 1.10 / -20.5; srf_m3nc20 with RS2 210: -16.8).
- RS2 650 ohm with c2_max 7 pF (srf_z6) deepens the floors but loses the 80.8 nH target at tt 1.8 / ss
  1.8 / ff 1.8 V (75-79 nH): 550 ohm / 6 pF is the working point.
- Rloss high at ss (21 ohm against 28-50 in vT2) and C2 up to ~4.6 pF at 80.8 nH (bank to 6 pF): the
  price of RS2 550.  C1 reaches 9.4 pF at the 80.8 nH point of ss 1.8 V (c1_max 10 pF).
- Exploration caveats: the 500 ohm is ideal and new; the CC3 plate is scaled by hand; the tau / C2
  branch is study D's exploration (tau_patch.py: a C2 bank whose units carry tau / C2), not a
  schematic-level design; vg3 0.14 V must come from the bias block; every figure is on sch_par only
  (fitted on the landed layout; the next layout must be re-extracted); no Monte Carlo was run.

What did not help: M3 narrower in lvt (srf_m3a, srf_m3w: the Leq rise grows, SRF down, m3w unstable);
CC9 or CC1 smaller (their dividers set loop gains: SRF down); a smaller tau (Leq at the code up 20-40 %,
SRF down); tau 1.5 ns (floor back, but the ~9 MHz mode into the RHP); the p-well junctions (< 10 fF
each).
