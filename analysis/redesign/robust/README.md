# Issue 6, deliverable 6: what makes the port stable under mismatch at the nominal trim

Scripts (all run folders under `build/robust/<candidate>/`, at most 3 ngspice processes, `taskset -c 0-2`):

| file | what |
|---|---|
| `run.py` | one candidate = changes relative to the design yaml (device W/L/nf, netlist edits with kit elements, the maps' 50-ohm margin); writes a private `design.yaml` + netlist (dut.DESIGN_YAML points at it), runs `sim/gyrator_core/maps.py --only <cond>` and `sim/gyrator_core/mc.py --netlist --maps` in-process with their run roots moved to `build/robust/<candidate>/` (module constants, no flow file touched).  `--quick`: the MC's per-seed stability verdict replaced by "min Re Zin (<= 1 GHz) > -50 ohm" (exploration only; every count below says quick or official) |
| `candidates.py` | every candidate tried (the changes, stated against the yaml) |
| `sens.py` | gate-offset sensitivity: a DC source in series with the gate of every core FET and of every bias-emulation replica, +-5 mV one at a time, at the nominal 60 nH code on the nominal models: dLeq, dRloss at 100 MHz and d(min Re Zin over 0.1-500 MHz) |
| `quick.py` | reads an MC run folder (MCVER lines + the per-seed 10 kHz-10 GHz sweeps): solved point and min Re Zin per seed |

Two cores were measured, because the working tree moved while this ran:
**core B** = design/gyrator_core.yaml as committed at 07:24 (study-B sizes; frozen copy in
`build/robust/_snapshot_b/`), and **core C** = the yaml / netlist / spec of 07:56 (study C: RS2 400 ohm
in series with C2, M7 480 um, band current into e; frozen copy in `build/robust/_snapshot_c/`).
Candidates named `c_*` are core C.

## 1. Where the mismatch comes from (sens.py, core B, tt 1.62 V, the committed 60 nH code)

Nominal point: Leq 60.00 nH, Rloss +0.01 ohm, min Re Zin -41.1 ohm (the margin puts it at -40).
Per +5 mV of gate offset (= -5 mV of Vth for an nfet):

| gate offset on | dLeq nH | dRloss ohm | d min Re Zin ohm (+5 / -5 mV) | device sigma(Vth) (kit: 5.456 mV/sqrt(WL) nfet_lvt, 10.89 mV pfet_lvt) |
|---|---|---|---|---|
| M6 (core, 120/0.25) | +8.1 | -0.7 | **-49.6 / +22.7** | 1.0 mV |
| vbn6 replica (one finger of M6, 5/0.25) | -6.6 | +1.4 | **+22.4 / -48.0** | **4.9 mV** |
| M1 (64/0.15) | +3.7 | -11.1 | -10.1 / +10.9 | 1.8 mV |
| vbn1 replica (4/0.15) | -3.3 | +9.4 | +10.2 / -9.5 | **7.0 mV** |
| MP2 (100/0.35) | +2.9 | -3.8 | -7.2 / +6.5 | 1.8 mV |
| vbp replica (pfet 5/0.35) | -3.5 | +3.2 | +6.5 / -7.2 | **8.2 mV** |
| M2 / vb2 replica | +0.9 / -0.9 | -0.7 / +0.7 | -4.0 / +3.8 | 1.0 / 4.9 mV |
| MTP / vtp replica (trim -10.5 uA) | -0.6 / +0.6 | | +2.8 / -3.0 | 3.4 / 10.9 mV |
| M3, M4, M5, M7, M9, MPI, MTN | < 1.3 | < 0.3 | < 1 | |

- The mode margin is set by **the M6 current** (M6 against its bias reference): 5 mV moves min Re Zin by
  -50 ohm one way, +23 ohm the other.  Then the M1 current (vbn1), then the vbp mirror (MP2 / MPI).
  M5, M9, M7, M4, M3 hardly matter.
- The dominant *sigma* is not in the core at all but in the **bias references** (the bench's one-finger
  replicas, i.e. the bias block's reference devices): 4.9 mV (vbn6), 7.0 mV (vbn1), 8.2 mV (vbp) against
  1-2 mV for the core devices.  Estimated sigma of min Re Zin from the table: ~38 ohm (base).
- Why the M6 current: the loop gain is A0 ~ gm1 gm6 / (gm2 gm5) with I5 = I6 - trim.  A current error
  that moves I6 and I5 together cancels only if gm6 and gm5 scale alike with current; M5 (40/0.15) and M6
  (120/0.25) do not (the sens table: 5 mV on vbn6, ~7 % of I6, acts like ~8 uA of trim).
- With the nominal point at -41 ohm and the limit at -50 ohm, the headroom is 9 ohm against that ~38 ohm
  sigma: about half the seeds fail whatever the sigma is cut to within reach.  Cutting the spread alone
  cannot give 38/40; the nominal point has to move away from the edge (the margin), and that costs Leq
  flatness -- unless the flatness is bought back (section 3).

## 2. Attempts on core B (tt 1.62 V maps, then the 40-seed MC at the tt 1.62 V 60 nH code)

Flatness = Leq change over the C2 span Rloss -10..+10 ohm (limit 10 %), per target 40 / 60 / 80 nH.
MC counts: **official** = mc.py with its pole fits; **quick** = solved and min Re Zin > -50 ohm.

| candidate | change against the yaml (core B) | 60 nH trim uA | flatness 40/60/80 % | MC pass (of 40) | note |
|---|---|---|---|---|---|
| committed | -- (margin -40 ohm) | -10.5 | 10.3 / 6.2 / 2.7 | 20 official (build/gyrator_core/mc.json of 07:16) | median min Re Zin over seeds -50 ohm, 10-90 % -137..-12 |
| m6nf6 | M6 nf 24 -> 6 (W, L kept): vbn6 reference 20/0.25, 4x area, +75 uA bias current | -3.6 | 10.4 / 6.0 / 2.5 | 19 quick | spread 10-90 % -91..-20 (narrower), median still -50 |
| m5track | M5 -> 120/0.25 nf 24 (= M6) | -111.6 | 11.4 / 7.4 / 3.9 | 21 quick | the trim current (111 uA through a 2/0.5 pfet replica, sigma 10.9 mV) becomes the mismatch; 3 seeds unsolved |
| margin20 | maps' margin -20 ohm | -4.7 | 17.2 / **10.1** / 5.4 | 28 quick | |
| margin0 | maps' margin 0 ohm | +10.2 | **31.4 / 19.9** / 0.4 | 40 quick | 80 nH: no margin trim found, unstable into 50 ohm |
| m6nf6_m20 | M6 nf 6 + margin -20 | +1.3 | 17.8 / 10.0 / 5.4 | 32 quick | |
| m6nf6_m1nf8_m25 | M6 nf 6, M1 nf 16 -> 8 (vbn1 reference 8/0.15, +37.5 uA) + margin -25 | +13.8 | 16.0 / 9.4 / 4.9 | 30 quick | |
| rb5k | RB1, RB6 200 k -> ~5 k (xhigh_po L 0.72): coupling corner 0.16 -> 6.4 MHz | -- | no target reached | -- | Leq negative everywhere: the couplings' corner may not approach the mode |
| rb20k | RB1, RB6 -> ~20 k (L 2.75): corner 1.6 MHz | -12.8 (band 2) | 15.1 / 5.5 / 5.1 | not run (spec moved) | no gain: the coupling poles do not set the mode |
| rs2_300 | **300 ohm res_generic_po (W 1, L 6.25) in series with C2, v3 side** | -10.3 | **6.2 / 1.4 / 0.8** | not run (spec moved) | SRF at 80 nH 0.96 GHz (1.04 before) |

## 3. Core C (RS2 400 ohm in series with C2 already in the design)

Core C's RS2 is lever (c) of section 2 (rs2_300: the Leq-vs-C2 flatness at the same margin fell from
10.3 / 6.2 / 2.7 % to 6.2 / 1.4 / 0.8 %).  On core C the 60 nH point sits at its flat trim with min Re Zin
already ~ -20 ohm (margin scan at tt 1.62 V: -20.1 ohm at the flat trim -15.5 uA), i.e. the series
resistor bought the margin the MC needs.  What is left is the spread, and two seeds that are not
physics at all (below).

| candidate | change against design/gyrator_core.yaml (core C, 07:56) | 60 nH band / trim uA | flatness 40/60/80 % (tt 1.62) | SRF / Idd / port stable (tt 1.62) | MC pass (of 40) |
|---|---|---|---|---|---|
| c_base | -- (margin -40) | 2 / -15.5 | 4.66 / 0.98 / 0.61 | 1.09 GHz / 3.37 mA / yes | 34 quick; failures: seeds 23, 24, 39, 40 the mode (min Re Zin -54..-97 ohm at 15-18 MHz), seeds 3, 28 **no operating point** (below) |
| c_m20 | margin -20 | 2 / -15.5 (not binding at 60 nH) | 9.0 / 0.98 / 2.29 | 1.05 / 3.37 / yes | = c_base at 60 nH (same code) |
| c_m10 | margin -10 | 2 / -10.3 | **12.5** / 1.99 / 3.73 | 1.02 / 3.37 / yes | 38 quick; 39 quick with the op seed (c_m10_ns, mc.py checks all ok) |
| **c_m6nf6_m20** | **M6 nf 24 -> 6** (120/0.25 kept; the vbn6 reference = one finger = 20/0.25, 4x area) + margin -20 | 2 / -9.7 (flat trim, margin not binding) | 8.86 / 1.04 / 2.23 | 1.04 / 3.43 / yes | **39 quick** (seed 28 fails: the mode, -54.6 ohm at 14.7 MHz); no op failures; mc.py checks ok |

**The two seeds without an operating point (core C, c_base seeds 3 and 28; c_m10 seed 28).**  The MC deck
(mc.py) has no `.nodeset`; with mismatch, ngspice lands on a non-solution: seed 28 at the c_m10 code,
`.option seed=28`: v(in) = 6 mV, **v(g9) = 1.6e15 V** (g9's only DC path is the xhigh_po divider RT9/RU9,
whose body B-source overflows: the "out of range for ^" line maps.ALLOW documents; mc.py does not pass
that allow list either, so on core C it stops with NgspiceError -- run.py adds maps.ALLOW for its runs).
With the maps' op seed as `.nodeset` (v(in) 1.141, g9 1.275 V, ...) the same seed solves to v(in) 1.147 V,
g9 1.279 V, a normal core (`opseed.py c_m10 28 --nodeset`), and in the MC (c_m10_ns) seed 28 passes.
**mc.py needs the maps' `.nodeset` op seed in its header and maps.ALLOW in its runs** (flow code, not
touched here; run.py's `--nodeset` shows how).

### Rows of c_m6nf6_m20 at the other conditions (maps.py --only, same candidate)

| condition | 40 nH band / trim / flatness | 60 nH band / trim / flatness | 80 nH band / trim / flatness | Rloss range at the targets ohm | SRF GHz (80 nH, R0 / R+10) | Idd mA | stable open / 50 ohm (fit, kick) |
|---|---|---|---|---|---|---|---|
| tt 1.62 V | 2 / -11.4 / 8.86 % | 2 / -9.7 / 1.04 % | 1 / -7.5 / 2.23 % | -36 .. +32 | 1.04 | 3.43 | all ok |
| tt 1.8 V | 2 / -14.1 / 7.0 % | 1 / -12.0 / 6.2 % | 1 / -10.6 / 1.6 % | -38 .. +35 | 1.03 / 1.01 | 3.69 | all ok |
| ss 1.62 V | 2 / +17.7 / **10.5 %** | 2 / +23.4 / 0.9 % | 1 / +22.0 / 2.2 % | -45 .. +32 | 1.06 / 1.06 | 3.30 | all ok |
| ff 1.8 V | 2 / -49.3 / **13.1 %** | 2 / -47.9 / 4.6 % | 1 / -45.9 / 4.7 % | -21 .. +29 | 1.03 / **1.00** | 3.86 | all ok |

Against the committed core C (build/gyrator_core/maps.json of 08:12: 40 nH flatness 7.96 % at ss 1.62 V,
8.64 % at ff 1.8 V, SRF 1.03 GHz at ff 1.8 V) the **margin -20 costs the 40 nH flatness** (as on tt 1.62 V:
c_base 4.66 % -> c_m20 9.0 %).  At 60 nH the margin did not bind at tt 1.62 V, so the MC gain of
c_m6nf6_m20 is the M6 change; hence the next candidate: M6 nf 6 with the committed margin (-40).

### c_m6nf6: M6 nf 24 -> 6, nothing else (the recommended change)

MC (tt_mm, 1.62 V, seeds 1..40, nominal code band 2, trim -10.0 uA, C1 3.057 pF, C2 803 fF; quick verdict):
**39 of 40**, 40 solved; the one failure is seed 28 (the mode: min Re Zin -56.3 ohm at 14.7 MHz); mc.py's
checks all pass (re-simulation of seeds 1, 15, 5 agrees to 1e-4; pole fit and kick agree, stable, at those
three seeds; Rloss spread at the nominal code 12.1 ohm std; no-mismatch landing 0.006 % / 0.029 %).
**The same run with mc.py's own pole fits (official verdict, c_m6nf6_off): 39 of 40**, 40 solved; seed 28
fails into 50 ohm (RHP pole 17.1 MHz, min Re Zin -56 ohm at 14.7 MHz; nominal-code Leq 68.9 nH, Rloss
-12.5 ohm); the open port is stable at every seed; checks as above, all ok
(`build/robust/c_m6nf6_off/mc/mc_dev.json`).  This run needed no `.nodeset`: no seed lost its op.

| condition | 40 nH band / trim uA / flatness | 60 nH | 80 nH | Rloss range ohm | SRF GHz 80 nH (R0 / R+10) | Idd mA | stable open / 50 (fit, kick) |
|---|---|---|---|---|---|---|---|
| tt 1.62 V | 2 / -16.6 / 4.7 % | 2 / -10.0 / 1.1 % | 1 / -12.6 / 0.6 % | -26 .. +32 | 1.10 / 1.09 | 3.43 | all ok |
| ss 1.62 V | 2 / +11.3 / 7.6 % | 2 / +23.4 / 0.9 % | 1 / +16.0 / 0.7 % | -26 .. +32 | 1.12 / 1.12 | 3.30 | all ok |
| ff 1.8 V | 2 / -53.4 / 8.1 % | 2 / -52.6 / 1.9 % | 1 / -50.3 / 2.6 % | -17 .. +29 | 1.06 / 1.03 | 3.86 | all ok |
| tt 1.8 V | 2 / -19.1 / 2.9 % | 1 / -16.5 / 3.5 % | 1 / -15.5 / 0.6 % | -32 .. +36 | 1.06 / 1.05 | 3.69 | all ok |
| ff 1.62 V | 2 / -51.6 / 7.9 % | 2 / -50.8 / 0.9 % | 1 / -48.3 / 2.1 % | -17 .. +33 | 1.08 / 1.06 | 3.60 | all ok |
| ss 1.8 V | 2 / +7.3 / 1.9 % | 2 / +20.0 / 0.9 % | 1 / +13.8 / 0.6 % | -47 .. +22 | 1.04 / 1.04 | 3.56 | all ok |

Every row holds at all six conditions: 40 and 80 nH reached at Rloss 0; -10..+10 ohm reached at every
target with Leq moving <= 8.1 %; SRF at 80 nH >= 1.03 GHz; Idd <= 3.86 mA; stable open and into 50 ohm at
Rloss 0 and +10 (pole fit and kick).  (Rows from maps.py per condition, one run each, build/robust/c_m6nf6*/.)

## 4. What to change (relative to design/gyrator_core.yaml, core C of 07:56)

1. **M6: nf 24 -> 6** (W 120 um, L 0.25 um kept; 20 um fingers).  What it does: the M6 current is
   what the mode margin hangs on (section 1), and its error is dominated by the mirror reference, which
   the bench models as one finger of M6 (5/0.25, sigma 4.9 mV); one finger of the new M6 is 20/0.25
   (2.4 mV).  Cost: the vbn6 reference current 520/24 = 21.7 uA -> 86.7 uA (+65 uA Idd; 3.86 mA at
   ff 1.8 V, the worst measured).  Measured: MC **39/40, official** (mc.py pole fits; 34/40 quick on the unchanged core C,
   two of those six being op failures, item 3), every row held at all six conditions
   (tt / ss / ff x 1.8 / 1.62 V, section 3).  The nominal trims move
   (tt 1.62 V 60 nH: -15.5 -> -10.0 uA) because a 20 um replica finger has a different Vth (narrow-width
   effect) than a 5 um one, so I6 at the same reference current changes.
   Equivalent for the bias block (if M6's layout must stay at 24 fingers): the vbn6 mirror reference must
   be >= 20 um x 0.25 um of the same device (sigma <= 2.4 mV), i.e. a mirror ratio <= 6:1; the bench
   emulation cannot express that (it always takes one finger of the core device).
   Not modelled in the schematic netlist: 20 um poly fingers give M6 a gate resistance of the order of
   200 ohm (poly ~48 ohm/sq, 6 fingers, single-side contact), RC with ~0.35 pF ~ 70 ps: ~3 deg at 100 MHz.
2. **Keep the margin at -40 ohm.**  On core C the 60 nH point already sits at its flat trim with
   min Re Zin ~ -20 ohm; a margin of -20 / -10 ohm does not move the 60 nH code much but costs the 40 nH
   flatness: margin -20 (with M6 nf 6) gave 10.5 % at ss 1.62 V and 13.1 % at ff 1.8 V; margin -10 gave
   12.5 % at tt 1.62 V.
3. **Flow (mc.py, not touched here): give the MC deck the maps' operating-point seed (`.nodeset`) and
   maps.ALLOW.**  Without them, on core C: the MC stops with NgspiceError on the xhigh_po "out of range for ^"
   line, and (with the allow list) seeds 3 and 28 of the committed core C land on a non-solution (g9 at
   1.6e15 V, v(in) 6 mV; the Newton loop cannot move it, seed "unsolved" at Leq -1.6 / -3.6 nH).  With the
   nodeset the same seed is a normal core (section 3).  `run.py --nodeset` shows the change (the op at the
   nominal code by maps.Condition.prepare, its `.nodeset` lines appended to mc.header).
4. Levers measured and not recommended: larger M5 (= M6, "tracking": the trim becomes -112 uA and the
   trim reference's own mismatch takes over, 21/40 quick on core B); smaller RB1/RB6 (the couplings'
   corner: 20 k no gain, 5 k destroys the inductor); margin alone on core B (-20: 28/40 quick at 10.1 %
   flatness; 0: 40/40 quick at 19.9 %); M1 nf 8 (vbn1 reference 2x) on top of M6 nf 6 (no further gain
   at the count level on core B).  The series resistor with C2 (core B rs2_300: flatness 6.2 -> 1.4 % at
   60 nH, same margin) is already core C's RS2; it is what bought the margin.

Quick vs official verdict: on the committed core B (build/gyrator_core/mc.json of 07:16) the quick verdict
("solved and min Re Zin > -50 ohm", no pole fit) gives 19 against the official 20, differing at 3 seeds
(10 and 22: min Re Zin -54 / -50 ohm, passed by the fits; 5: min Re Zin -28 ohm, failed by the fits);
so a quick count is good to about +-2 seeds.  mc.py notes that the cross-validated
RHP poles were the 15-27 MHz mode exactly where min Re Z < -50 ohm.  The official run of the recommended
candidate is `build/robust/c_m6nf6_off/mc/mc_dev.json` (log `build/robust/c_m6nf6_off.log`).
