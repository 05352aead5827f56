# Hand analysis: the nine-FET active inductor, from the paper to sky130

Source: Leifso, Haslett, McRory, *Monolithic Tunable Active Inductor with Independent Q Control*
(`../shared/references/000_4dbfa0bfb8684711.txt`).  Fig. 1 is not in the text; the topology below
was rebuilt from Sections II and IV and eqs. 2-5, then checked symbolically and in ngspice.

| file | what it does |
|---|---|
| `topology_search.py` | enumerates VCCS connections of the nine FETs and keeps those that reproduce eqs. 2-5 |
| `gyrator_ideal.cir` | the chosen topology as one VCCS per FET (`GMk drain source gate source gmk`) |
| `zin_symbolic.py` | parses that netlist, solves it with sympy, checks eqs. 2-5 as identities |
| `ideal_ngspice.py` | the same netlist in ngspice `.ac`, compared with the symbolic Leq/Rloss |
| `sizing.py` | gm/ID sizing from `devices/` tables, hand predictions for the benches |
| `../tests/test_hand_analysis.py` | the identities, the 1 % ngspice agreement, planted wrong topologies |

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
ngspice agrees with the symbolic result to < 1e-6 at 30/100/300 MHz for two parameter sets.

## Hazards and the DC fixes chosen (design/gyrator_core.yaml)

1. **Floating-capacitor mode.** The determinant carries a factor s: at DC, V1's conductance gm2 is
   cancelled by M1's positive feedback through V3 (V3 = -V1), a DC loop of gain exactly 1.  Fix:
   **M1's gate is AC-coupled from V3 (CC1, 2 pF) and biased from a mirror (vbn1 through RB1)**,
   which fixes I1 and breaks the loop at DC.  M6's gate is AC-coupled too (CC6, vbn6 through RB6):
   it fixes the feedback-cascode current and frees V1's DC level.
2. **Gate-source chain above 1.62 V.** In - V2 - V1 - ground stacks three VGS (plus body effect):
   ~2.2 V with nfet_01v8.  Fixes: M3 is a **pfet_01v8_lvt follower** (source V2, drain ground), fed
   by the PMOS source MP2; its gate is **AC-coupled from the port** (CC3); the lvt nfets
   (M4-M9) keep V2 = VGS7 + VGS9 near 1.25 V so that MP2 keeps ~0.3 V at 1.62 V.  The small-signal
   stamp of a p-type follower is the same as the n-type one, so the network of eqs. 2-5 is unchanged.
3. **The port between two current sources.** MPI (PMOS mirror) feeds the port, M8/M4 sink it.  The
   slow DC control: the divider RT/RBOT sets M3's gate DC at alpha V(in), so the port voltage
   moves V2 and thereby M4's current until I4 = I(MPI) (a DC loop closed through the inductor
   itself; at 100 MHz CC3 bypasses the divider).  MP2 carries more than I1 + I7, otherwise a second
   DC state with M4 off exists.
4. **Body effect.** M2 (source v1), M4 (source v1), M5 (source v3) and M9 (source vd) sit off
   ground: gmb/gm is 0.15-0.25 for these devices.  See the findings below.

## What the transistor-level design showed (keep for the next designer)

- The matched-pair cancellations are **hypersensitive**: in the ideal network a 3 % error in any of
  gm1, gm5, gm6, gm7, gm9 moves Leq by 2-5x at C2 ~ 0.1 pF, because the floating mode's pole
  leaves s = 0 (pole ~ eps gm / 2 C2, here ~100 MHz).  The paper's MESFET design had pF caps and
  tens of mS; at <= 4 mA in sky130 the caps are ~0.05-0.5 pF.
- In bulk CMOS the body effect of M2 adds gmb2 at V1, uncancelled by M1.  The transistor core then
  behaves like a mismatched ideal network: **C2 moves Leq (about +0.25 nH/fF) and barely moves
  Rloss**, while **the M1:M2 strength ratio moves Rloss** (+160 ohm to -150 ohm for M1 nf 8 -> 12 at
  M2 nf 8).  The fixed code takes M1 at 1.35 x M2 (Rloss ~ 0 at tt 1.8 V).  The Rloss tuning of the
  banks issue therefore needs an M1 (or I1) trim, not only the C2 bank.
- What the bulk core's knobs really are (schematic, tt, 1.8 V, C2 50/100/200 fF): Leq grows
  ~0.3 nH/fF with C2 whatever the other sizes; Rloss does not move with C2 (< 1 ohm) but moves
  about -80 ohm per +10 % of M1 (width or I1), +20 ohm per -10 % of M7, and with M5's width;
  C1 from 0.48 to 0.39 pF moved Leq by < 1 %.  A banks issue built on eqs. 4-5 (C1 -> Leq,
  C2 -> Rloss) would therefore not tune this core; either the bodies are isolated (below) or the
  banks become C2 -> Leq and an M1/I1 trim -> Rloss.
- The open port is not stable: Re Z at the SRF is negative at every corner (the benches print it,
  spec row rez_srf_ohm), so the core with its port left open oscillates near the SRF; the
  transient bench therefore drives it through a 50 ohm port.
- Tying the bodies of M2/M4 (a deep-nwell pwell at v1), M5 (at v3), M9 (at vd) and M3 (its own
  nwell at v2) brings back the C2 lever in simulation, but then the DC balance I7 = I4 (a replica
  of VGS9 in the bias) decides everything.  That is the next redesign, not done here.
- K: `sim/gyrator_core/fit_k.py` (`make kfit`) sweeps C2 over 0.5-4x its fixed-code value on the
  schematic core (tt, 1.8 V) and fits eq. 5's K against the hand gm: **K = 0.0006** (the MESFET
  original: 0.3-0.4), while Leq moves 58 % over the same sweep.  In the bulk port C2 is an Leq
  knob, not an Rloss knob.
