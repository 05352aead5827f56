# Hand analysis: the nine-FET active inductor, from the paper to sky130

Source: Leifso, Haslett, McRory, *Monolithic Tunable Active Inductor with Independent Q Control*
(`../shared/references/000_4dbfa0bfb8684711.txt`).  Fig. 1 is not in the text; the topology below
was rebuilt from Sections II and IV and eqs. 2-5, then checked symbolically and in ngspice.

| file | what it does |
|---|---|
| `topology_search.py` | enumerates VCCS connections of the nine FETs and keeps those that reproduce eqs. 2-5 |
| `gyrator_ideal.cir` | the chosen topology as one VCCS per FET (`GMk drain source gate source gmk`) |
| `zin_symbolic.py` | parses that netlist, solves it with sympy, checks eqs. 2-5 as identities |
| `ideal_ngspice.py` | the same netlist in ngspice `.ac`, compared with the symbolic Leq/Rloss (exit 1 past the 1 % gate) |
| `sizing_core.py` | gm/ID sizing report of the committed core (`sizing_report_core.md`): each FET's current, gm/ID, gm, gds, gain, fT, Cgg from the tables at the hand operating point, the schematic's figures beside |
| `gyrator_ideal_stacked.cir` | the redesigned input stage (issue 6): M4 stacked on M7 through a node `e` of their own |
| `zin_stacked.py` | its identities (eqs. 2-5, KCL at `e` and `v1`, Zin ~ 1/gm7); `--ngspice` runs it through `ideal_ngspice.compare` and the 1 % gate |
| `core_model.py` | small-signal model of the committed core (design/gyrator_core.yaml) with gds, gmb and node capacitances from the VDS-axis gm/ID tables at the hand operating point: Leq, Rloss, the floating-capacitor mode, Z_lf, the loop gain, against C1, C2, band and trim |
| `core_model_vs_schematic.py` | the model against the schematic at the design's operating points (maps.json) and on a C1 x C2 grid; a structure check with the schematic's own device admittances; `model_vs_schematic_pct` for the spec row (limit 20 %) |
| `../tests/test_hand_analysis_v2.py` | the stacked stage's identities, its ngspice agreement and the 1 % gate at its limit on it (`../tests/cases/ideal_stacked_m7_scaled.py`), planted topologies (`ideal_stacked_old_stage.py`, `ideal_stacked_m7_gate_v2.py`), and the model's known answer (gate `core_model.KNOWN_ANSWER_REL_TOL` = 1e-6 with its cases 1.05x and 0.95x on both sides) |
| `../tests/test_hand_analysis.py` | the identities, the ngspice gate (`ideal_ngspice.zin_mismatches`: Leq and Rloss each within `ZIN_REL_TOL` = 1 % of the symbolic figure) with its cases 1.05 % (fail) and 0.95 % (pass) above and below, planted in ngspice by `../tests/cases/ideal_m4m7_scaled.py`, and planted wrong topologies |
| `../tests/test_gmid_table.py` | the VDS-axis tables against a device alone in ngspice between grid points (ID, gm 1 %, gds 3 %, cases at 1.05x / 0.95x of each tolerance) and their coverage of every core device |
| `../tests/test_core_model_vs_schematic.py` | the 20 % gate at its limit on each quantity, the 10 ohm Rloss floor, the structure check at its limit, the schematic at one point |

## The reconstruction

Constraints read from the paper: M3's gate is the port (Sec. IV names Cgs3, Cgd3 at the input);
M8's drain is the port with its gate at AC ground (Cds8, Cgd8 at the input); M1's gate is V3;
M1-M2-M3 and M5-M6-M9 are the two cascodes; M4 injects gm4 (V2 - V1) into V1 and M7 pulls
the same current out; M9 "has no effect on V3" and only sets M7's drain current.  gm1, gm6, gm7,
gm8 and gm9 are absent from eqs. 2-5.

`topology_search.py` enumerated both stacks (all n-type, drain up, as the MESFETs), every gate
choice, every floating position of C1 and C2, and gm1/gm6/gm9 either free or tied to
gm2/gm3/gm5; 216 six-FET cores reproduce eqs. 2-3 at random parameter points, **every one of
them with gm1 = gm2** and one of M6/M9 tied to gm5.  Placing M4 and M7 so that
Zin = s Leq + Rloss leaves 24.  The one whose roles match the prose:

```
stack A (common-source cascode):  VDD - M3 (follower, gate = in) - v2 - M2 (gate at AC gnd) - v1 - M1 (gate = v3) - GND
stack B (feedback cascode):       VDD - M5 (gate at AC gnd) - v3 - M9 (gate = v2) - vd - M6 (gate = v1) - GND
input stage:                      in - M8 (gate at AC gnd) - n8 - M4 (gate v2, source v1);  M7: drain v1, gate vd, source GND
C1 between v2 and v1, C2 between v2 and v3
```

| FET | role | why this reading fits the prose |
|---|---|---|
| M1 | common source, gate V3; **matched to M2** | "sets the gate voltage of M1 to V3"; every survivor needs gm1 = gm2 (the gm2² term) |
| M2 | common-gate cascode, gate at AC ground | the cascode of "M1, M2 and M3 in a common-source cascode" |
| M3 | follower from the port into V2 | V1, V2 are non-inverting in Vin and gm3 appears in the denominator (a source load) |
| M5 | gate-grounded load of the feedback cascode; **matched to M6** | gm5 + gm6 is the paper's 2 gm5 |
| M6 | common source from V1 | "V3 is a phase-shifted version of V1" |
| M9 | cascode with gate V2; **matched to M6** | vd = V2 - V1 exactly when gm9 = gm6; "M9 has no effect on V3" (M6 sets the current through it) and "only sets the drain current of M7" |
| M4 | V-to-I converter, gate V2, source V1; **matched to M7** | "sets the small-signal input current equal to gm4 (V2 - V1)" |
| M7 | gate vd = V2 - V1, drain V1 | "M4 injects a current into node V1 equal to that pulled from the node by M7" |
| M8 | cascode at the port (current buffer) | gm8 drops out; Cds8, Cgd8 load the port |

Current sources in the ideal picture: none of the nine is a pure source; M2, M5 and M8 have their
gates at AC ground (bias).  Matched pairs: M1 = M2, M5 = M6 = M9, M4 = M7.  The hint that
M7 is "a controlled source with borrowed terminals" in a first netlist does not apply here: M7 is a
real FET whose gate is the internal node vd that M9/M6 build.

`zin_symbolic.py` then shows V1, V2 (eqs. 2-3), Leq (eq. 4) and Rloss (eq. 5 with K = 1) as exact
identities, vd = V2 - V1, and that without the matching Zin is not of the form s L + R.
ngspice agrees with the symbolic result to < 1e-6 at 30/100/300 MHz for two parameter sets
(largest relative difference 3.6e-7, on Leq; `python analysis/ideal_ngspice.py` prints the rows).

## Hazards and the DC fixes chosen (design/gyrator_core.yaml)

1. **Floating-capacitor mode.** The determinant carries a factor s: at DC, V1's conductance gm2 is
   cancelled by M1's positive feedback through V3 (V3 = -V1), a DC loop of gain exactly 1.  Fix:
   **M1's gate is AC-coupled from V3 (CC1, 2 pF) and biased from a mirror (vbn1 through RB1)**,
   which fixes I1 and breaks the loop at DC.  M6's gate is AC-coupled too (CC6, vbn6 through RB6):
   it fixes the feedback-cascode current and frees V1's DC level.
2. **Gate-source chain above 1.62 V.** In - V2 - V1 - ground stacks three VGS (plus body effect):
   ~2.2 V with nfet_01v8.  Fixes: M3 is a **pfet_01v8_lvt follower** (source V2, drain ground), fed
   by the PMOS source MP2; its gate is **AC-coupled from the port** (CC3); the lvt nfets
   (M4-M9) keep V2 = VGS7 + VGS9 low.  Measured at the operating point (the `idd_op` bench,
   `tests/cases/idd_op.spice`, schematic netlist, bias emulation, printing `v(xdut.v2)`): V2 =
   1.32 V at tt 1.8 V and 1.23-1.39 V over tt/ss/ff at both supplies, so MP2 keeps VDD - V2 =
   0.31 V at tt 1.62 V but only 0.24 V at ss 1.62 V (0.39 V at ff).  The small-signal stamp of a
   p-type follower is the same as the n-type one, so the network of eqs. 2-5 is unchanged.
3. **The port between two current sources.** MPI (PMOS mirror) feeds the port, M8/M4 sink it.  The
   slow DC control: the divider RT/RBOT sets M3's gate DC at alpha V(in), so the port voltage
   moves V2 and thereby M4's current until I4 = I(MPI) (a DC loop closed through the inductor
   itself; at 100 MHz CC3 bypasses the divider).  MP2 is meant to carry more than I1 + I7 (KCL:
   I3 > I4), otherwise a second DC state with M4 off exists.  Measured at the same operating point
   (device `[id]`): MP2 934 uA against I1 + I7 = 588 + 279 = 867 uA at tt 1.8 V, but 983 uA against
   551 + 449 = 1000 uA at ff 1.8 V, where the margin is gone (M4 still conducts 387 uA there).
4. **Body effect.** M2 (source v1), M4 (source v1), M5 (source v3), M8 (source n8) and M9 (source
   vd) sit off ground.  Their operating-point gmbs/gm (same bench, `@m...[gmbs]` / `[gm]`) is 0.10
   (M2), 0.08 (M4), 0.05 (M5), 0.07 (M8, M9) at tt 1.8 V and 0.035-0.12 over tt/ss/ff at both
   supplies; the first core's table secant (VSB 0-0.3 V, an upper estimate) gave
   0.12-0.17.  See the findings below.

## What the transistor-level design showed (keep for the next designer)

Bench figures are from `build/gyrator_core/figures.json` (`make figures`; the `zin_ac` bench at
100 MHz, bias emulation) in its views `schematic` (xschem netlist) and `pex_c` (Magic C-only
extraction); the sweeps name their own source.

- The matched-pair cancellations are **hypersensitive**.  In the ideal network (the unmatched Zin
  of `zin_symbolic.py` at 100 MHz, gm2/gm3/gm4/gm5 = 6/3/7/11 mS, C1 0.48 pF, C2 0.1 pF) a 3 %
  error in one of gm1, gm5, gm6, gm9 multiplies Leq by 2 to 5.5, and in gm7 by 11 to 13; for one
  sign of each error Leq turns negative.  At C2 0.2 pF the factors are 1.4 to 7.  The floating
  mode's pole leaves s = 0 (pole ~ eps gm / 2 C2, here ~100 MHz).  The paper's MESFET design had
  pF caps and tens of mS; at <= 4 mA in sky130 the caps are ~0.05-0.5 pF (C2 50 fF, C1 481 fF).
- In bulk CMOS the body effect of M2 adds gmb2 at V1, uncancelled by M1.  The transistor core then
  behaves like a mismatched ideal network: **C2 moves Leq and barely moves Rloss, while the M1:M2
  strength ratio moves Rloss** (the sweep below).  The fixed code takes M1 at 1.35 x M2 (W 54 against
  40 um); its Rloss is **not ~0**: +97 ohm (schematic) and +104 ohm (pex_c) at tt 1.8 V
  (`rloss_100M_ohm`), and over tt/ss/ff at both supplies +67 to +187 ohm (schematic) and +78 to
  +249 ohm (pex_c).  The Rloss tuning of the banks issue therefore needs an M1 (or I1) trim, not
  only the C2 bank.
- What the bulk core's knobs really are: one element changed in a copy of the schematic netlist,
  the `zin_ac` bench at tt, 1.8 V (M1's width also sets I1, through the vbn1 mirror):

  | change | Leq nH | Rloss ohm |
  |---|---|---|
  | fixed code (C2 50 fF, M1 54 um nf 10) | 66.3 | +97.3 |
  | C2 100 fF / 200 fF | 80.1 / 107.5 | +97.5 / +99.2 |
  | M1 W +10 % / -10 % | 78.5 / 52.3 | -47.5 / +187.8 |
  | M1 nf 12 / nf 8 (5.4 um fingers; M2 nf 8) | 87.1 / 51.8 | -119.0 / +188.4 |
  | M7 W -10 % | 78.1 | +86.4 |
  | M5 W +10 % | 63.3 | +109.7 |
  | C1 0.48 -> 0.39 pF | 66.0 | +98.1 |

  Leq grows 0.27-0.28 nH/fF with C2 while Rloss moves < 2 ohm over 50-200 fF; Rloss moves
  -145 ohm for +10 % of M1 and +90 ohm for -10 %, -11 ohm for -10 % of M7 and +12 ohm for +10 % of
  M5, and M1 and M7 move Leq by about 20 % as well; C1 from 0.48 to 0.39 pF moves Leq by 0.5 %.
  A banks issue built on eqs. 4-5 (C1 -> Leq, C2 -> Rloss) would therefore not tune this core;
  either the bodies are isolated (below) or the banks become C2 -> Leq and an M1/I1 trim -> Rloss.
- Re Z at the SRF (`rez_srf_ohm`) is negative at every corner and supply of the schematic view
  (-1188 to -32710 ohm) and of pex_c except two: **ss 1.62 V, +4138 ohm** (a binding corner) and
  ll 1.62 V, +15386 ohm (reported).  Where it is negative the open port is likely unstable near
  the SRF (the benches flag it; no open-port transient was run), so the transient bench drives the
  core through a 50 ohm port.
- Tying the bodies of M2/M4 (a deep-nwell pwell at v1), M5 (at v3), M9 (at vd) and M3 (its own
  nwell at v2) brought back the C2 lever in an earlier simulation, but then the DC balance
  I7 = I4 (a replica of VGS9 in the bias) decides everything.  No figure of the flow covers that
  variant; it is the next redesign, not done here.
- K: `sim/gyrator_core/fit_k.py` (`make kfit`, `build/gyrator_core/k_fit.json`) sweeps C2 over
  0.5-4x its fixed-code value (25-200 fF) on the schematic core (tt, 1.8 V) and fits eq. 5's K
  against the hand gm: **K = 0.0007** (0.00067, R0 fitted 98.6 ohm; the MESFET original: 0.3-0.4),
  while Leq moves 61 % over the same sweep.  In the bulk port C2 is an Leq knob, not an Rloss knob.

## The redesigned input stage (issue 6): M4 stacked on M7

`gyrator_ideal_stacked.cir` keeps the six-FET generator (M1-M3, M5, M6, M9, C1, C2) and replaces
the input stage: **M4 drain = the port, gate v2, source e; M7 drain e, gate v4, source gnd**, with
v4 the old vd (= V2 - V1 by M9/M6) and e a node of its own.  M8 is left out: in the old netlist it
is a pure cascode whose gm8 drops out, and here M4 is M7's cascode.  `python analysis/zin_stacked.py
--ngspice` prints, each `True` as an exact sympy identity (M1 = M2, M5 = M6 = M9 only):

- V1, V2 are eqs. 2-3; Leq, Rloss are eqs. 4-5 (K = 1) with the paper's gm4 read as gm7, and with
  M4 = M7 they are the printed equations term for term;
- KCL at e: i4 = i7, so the port current is gm7 v4 (`Iin/Vin = 2*C2*gm2*gm3*gm7/(...)`);
- KCL at v1: only M1, M2 and C1 meet there, i1 - i2 = s C1 (V2 - V1), so I1 = I2 at DC on every
  die, and V1, V2 contain neither gm4 nor gm7;
- Zin contains no gm4 even with nothing matched, and gm7 Zin contains no gm7: Zin scales as 1/gm7.
  M4 = M7 is no longer needed.  The old stage still needs it: `tests/cases/ideal_stacked_old_stage.py`
  (M4's source and M7's drain back on v1) gives eqs. 2-5 with M4 = M7 and is not s L + R without.

ngspice, with gm4 9 / 2.5 mS against gm7 7 / 4 mS on purpose: "ngspice vs symbolic: 6 rows, largest
relative difference 3.57e-07 (gate 1%), 0 outside".  M7's gm scaled by 1/(1 +- 1.05 %) fails the gate
and by 1/(1 +- 0.95 %) passes; M4's gm halved in ngspice changes nothing; M7's gate on v2 fails.

### The small-signal model against the committed schematic (issue 6, deliverable 1)

`core_model.py` now stamps every FET of the committed design (gm, gds, gmb where body != source, the
full charge matrix Cgg/Cgd/Cdg/Cdd) read from the VDS-axis gm/ID tables (`devices/`) at each device's
own hand VGS and VDS, with the MOS bypass capacitors from their own table, the resistors' end
capacitance and the xschem diffusion geometry.  The hand operating point follows the bias
emulation (replicas at VDS = VGS, KCL, M1 at VDS 0.32 V carrying ~401 uA rather than its 600 uA
reference, MSWB's body effect).  `core_model_vs_schematic.py` compares it with the schematic at the
nine operating points per condition of maps.json (the 40/60/80 nH codes at Rloss -10/0/+10 ohm):

| condition | Leq | Rloss (over max(\|R\|, 10 ohm)) | mode pole | figure |
|---|---|---|---|---|
| tt 1.8 V | 1.6 % | 2.4 % | 0.9 % | 2.4 % |
| ss 1.8 V | 2.0 % | 2.9 % | 1.4 % | 2.9 % |
| ff 1.8 V | 0.9 % | 3.5 % | 0.3 % | 3.5 % |

(study-C netlist of 08:15; the flow reprints it for the netlist it runs).  What it took: the first
comparison, with the |VDS| = 0.9 V tables, missed by 282 % (Leq), 118 % (Rloss) and 166 % (pole) on
the grid: gds was 22-27 % low at the low VDS of M1, M9 and M7 and the mode is hypersensitive (1 % on
gm1 or gm6 moves Zin at 20 MHz by ~50 %).  The VDS axis brought it to 13.5 %, finger-width blocks and
the netlist's nrd/nrs to 6.6 %, no double-counted gate-edge junction to 5.6 %, the MOS-capacitor
table to 2.5 %.  The structure check (the same network with the schematic's measured 4 x 4 device
admittances) agrees within 0.3 %, so what remains is the tables, not the network.

### The small-signal model of the first study (`core_model.py` before the committed core)

Numeric nodal matrices G + sC of the linearised core (why numeric, the assumptions and the nominal
sizing are in its docstring): gm, gds, Cgg from the committed gm/ID tables at each device's current
density (sized at tt by gm/ID, then evaluated at the corner), Cgd = CGDO W from the kit model cards,
Cgs = Cgg - Cgd, zero-bias junctions with the xschem default diffusion geometry, bodies tied to
sources (no gmb) unless asked, no MIM bottom plate, no wiring.  It gives Zin at 100 MHz, the poles
(open port and into 50 ohm), the floating-capacitor mode (the pole that leaves s = 0 as the
parasitics are switched on) with its residue, Z_lf = Zin(0), and the DC loop gain A0 of the loop
v1 -> v4 -> v3 -> v1 (det G = det G_broken (1 - A0): a real pole crosses the origin where A0 crosses 1).
Known answer: with gds, gmb and device caps at 0 it gives "Leq 59.028 nH, Rloss 0.906 ohm; eqs. 4-5
(gm7) 59.028 nH, 0.906 ohm", and the symbolic Zin within 1e-6 at 30/100/300 MHz.

What `python analysis/core_model.py` prints (tt, C1 0.5 pF, C2 230 fF, nominal sizing of the
docstring; "short" = every L 0.15 um, "M2,M6 L0.5" = the cascode across C1 and the CS device whose
drain is v4 at L 0.5 um, same gm/ID).  The sizing is a point to show the mechanisms, not the
schematic's; the schematic comparison is deliverable 2's.

- **The mode term is what C2 moves Leq by.**  Over C2 100 -> 300 fF (trim 0) Leq moves +94.94 nH in
  the short core, +96.97 nH of it the mode term, while the static part stays at 85.06 -> 83.02 nH.
  With M2, M6 at L 0.5: +38.50 nH, +29.08 nH of it the mode term (static 67.02 -> 76.44 nH).
- **Z_lf and its sign.**  1/gm7 = 166.7 ohm.  gds2 + gds6 carry Z_lf down by -110.9 ohm (short,
  Z_lf 88.1 ohm) and -20.2 ohm (L 0.5, Z_lf 178.8 ohm); with 40 uA fed into v3 by -250.7 ohm
  (short, Z_lf -51.6 ohm) and -46.1 ohm (L 0.5, Z_lf 152.9 ohm); L 0.35 gives -27.5 / -62.9 ohm.
  So the longer channels shrink that term by about 5x here (the issue's note: about 10x), and the
  mode's share of the Leq change over C2 by 96.97 -> 29.08 nH.
- **The trim current at v3 sets the loop gain and places the pole.**  Drawing current out of v3
  lowers A0, feeding it in raises it: short core A0 (open) 0.8794 / 0.9013 / 0.9498 at +20 / 0 /
  -40 uA, the pole from -220.74 to -87.64 MHz.  Into 50 ohm the short core turns unstable at -40 uA:
  "A0 50" 1.0003 and Z_lf -51.6 ohm (< -50 ohm) while the open port is still stable -- the issue's
  trade.  With M2, M6 at L 0.5 the same trims stay stable (Z_lf 152.9 ohm at -40 uA).
- **Per corner.**  The trim that puts the mode at -10 MHz (L 0.5 variant, same W, ideal bias
  currents) is -66.6 / -39.9 / -58.0 uA at tt / ss / ff; there Leq moves +8.7 / +10.0 / +7.1 % over
  C2 100 -> 300 fF, stable open and into 50 ohm, Z_lf 4.6 / 28.6 / -29.8 ohm.  The trim moves with
  the corner, as the issue expects (a per-die code).
- **What this sizing does not reach.**  Rloss stays positive: 106 / 129 / 219 ohm at C2 10 / 100 /
  1000 fF (tt, trimmed), and the fitted eq. 5 K is 0.096 (short) and 0.044 (L 0.5) against the
  paper's 0.3-0.4; node capacitances alone give K 0.101, gds alone -0.009 (the L 0.5 variant).
  The L 0.5 devices at the same gm/ID put 707.0 fF of grounded capacitance on v1 (84.7 fF short),
  more than C1.  Leq = L0 + slope x C1 at constant C1/C2: L0 71.02 nH, slope 99.0 nH/pF (short);
  L0 8.57 nH, 73.6 nH/pF (L 0.5); eq. 4 gives 118.1 nH/pF.  Reaching Rloss 0 +- 10 ohm needs a
  different gm split (R0 = (gm2 + gm3)/(2 gm3 gm7) is 250 ohm here) -- the schematic's job.
- **Checks (L 0.5, trim 0, Leq / Rloss at 100 MHz, mode pole).**  As above 44.42 nH / 157.2 ohm /
  -79.51 MHz.  The present core's AC couplings (2 pF, 200 kohm; port divider) give 27.25 nH /
  178.1 ohm: their corners are far below 100 MHz, but each 2 pF coupling divides against the gate
  capacitance behind it (Cgs6 442.4 fF at L 0.5, Cgs3 123.2 fF), so M6 and M3 see less than v1 and
  the port: size the couplings against those gates or DC-couple.  Own-well junctions: 48.98 nH.  M2's
  body at vss (gmb2): 22.13 nH, 180.8 ohm, the mode at -248.36 MHz.  M7's gm -10 %: 48.46 nH,
  173.0 ohm, the mode unmoved (-79.41 MHz); M4's gm -10 %: 44.92 nH, 158.0 ohm.

## Redesign studies for issue 6 (schematic level, not the committed schematic)
Three transistor-level studies of the redesigned core, each with its netlist, its sweep script and a
README holding the table it printed and why it misses; the committed schematic builds on the last:
- `redesign/` (study 1): body ties, the stacked input stage, M9 = M6, M3's gate on a fixed reference,
  the slow port DC loop.  Misses every row: the loop-gain factor must sit within ~0.5 % of 1.
- `redesign/a/` (study A): the trim solved continuously; C2 tunes Rloss through 0 with Leq flat but at
  ~185 nH: the C1-independent part of Leq (70-110 nH) is too large.
- `redesign/b/` (study B): C1 0.75-4 pF, C2 0.06-1.1 pF, gm scaled (gm7 ~30 mS), band = a switched
  extra port current, trim root-found per point, 20 pF bypass on vb2/vbp.  80 and 60 nH at Rloss 0 with
  +-10 ohm and Leq moving 2.5-9.1 % at all six conditions, stable open and into 50 ohm by a pole fit
  and a kick; 40 nH met at tt 1.8 V only (moves 10.2-13.3 % at ss/ff 1.8, ff 1.62; not reached at
  tt/ss 1.62 V); SRF at 80 nH 0.97-1.09 GHz; Idd <= 3.83 mA.

## The committed core (issue 6): study C, and what the flow measures on it
`redesign/c/` (study C, `README.md` there with 17 attempts) took study B to every row at all six
conditions: the band-2 current goes into node e instead of the port (SRF, and headroom at 1.62 V /
ss), the band switch is an nfet (MSWB) in the DC reference path of the band-2 mirror, RS2 = 400 ohm in
series with C2 damps the floating-capacitor mode (Leq change at ff 1.8 V, 40 nH: 13.6 -> ~8 %), and the
bias-line bypasses are MOS capacitors inside the core.  `redesign/robust/` (mismatch study) found that
the mode's 50-ohm margin hangs on the M6 current, whose error is dominated by the vbn6 reference (one
finger of M6 in the bench emulation): M6 at 6 fingers of 20 um instead of 24 of 5 um took the
Monte Carlo from 34 (quick verdict) to 39 of 40 seeds (pole-fit verdict) with every row held; raising
the 50-ohm margin instead costs the 40 nH flatness (margin -10 ohm: 12.5 % at tt 1.62 V).  The
committed yaml is study C with that M6.  The flow's figures per condition are in
`build/gyrator_core/figures.json` and on the list.

### Planted fault "M7 W halved" (schematic view)
`../tests/cases/core_m7_half_schematic.py` writes the committed netlist and yaml with M7's width
halved; `sim/gyrator_core/maps.py --only C --netlist N --design D` re-solves every code on it.  The
stacked input stage makes Zin scale as 1/gm7 and drops gm4 out, so M4/M7 matching no longer exists
to be broken: a smaller gm7 is mostly an Leq scale that the per-die codes (C1, band, trim) absorb.
Measured (rows at continuous, re-solved codes):

| condition | Leq min nH | Leq max nH | Rloss low / high ohm | Leq change % | SRF GHz | stable | rows failed |
|---|---|---|---|---|---|---|---|
| tt 1.8 V (study C, M6 nf 24) | 40.0 | 80.0 | -21.0 / +35.2 | 5.6 | 1.13 | yes | none |
| ss 1.62 V (committed, M6 nf 6) | **46.7** (40 nH not reached) | 80.8 | -19.4 / +34.3 | 7.7 | **0.89** | yes | leq_min_nH, srf_GHz |
| ff 1.8 V (committed) | 39.6 | 80.8 | -10.5 / +36.6 | **11.3** | 1.09 | **no** (fit: RHP pole into 50 ohm at 60 nH; the kick saw it decay) | leq_shift_c2_pct, port_stable |

So the fault is caught by the schematic rows at the corners where headroom or the mode margin is
thin, but never by the Rloss-range rows the brief names for it: with the codes re-solved the
-10..+10 ohm span stays reachable everywhere.  At a fixed code table (the decoder of the banks issue)
it would show as an Leq shift at the code.  `fault_m7_half_rloss_range` stays on the list.
