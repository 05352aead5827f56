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

(filled in below)
