# gm/ID sizing report of the committed core (tt, 1.8 V, trim +0.0 uA)

Written by `analysis/sizing_core.py` from `design/gyrator_core.yaml` (devices), `spec/gyrator_core.yaml` (bench bias: I1 600 uA, I6 600 uA, I_MP2 800 uA, V1 0.3 V, vg3 0.5 V) and the committed gm/ID tables (`devices/`, |VDS| = 0.9 V, 27 C).  The hand operating point and what is assumed: `analysis/core_model.py` (docstring).

## Hand operating point

- mirror references: one-finger diode replicas (g1 0.666 V, g6 0.638 V, vb2 0.938 V, VSG(MP2) 0.637 V)
- M1 = M2 = 381 uA at VDS1 = v1 = 0.327 V (bench I1 600 uA); MP2 861 uA; M3 = MP2 - M2 = 480 uA
- M6 = M9 = 604 uA, M5 = M6 + trim; MPI 1560 uA, M4 = M7 = MPI - I(RT9) = 1561 uA
- nodes: in 1.109, v1 0.327, v2 1.005, v3 1.104, v4 0.661, e 0.279, g9 1.302 V

## Devices (tables at each device's current density)

| FET | model | W/L um | nf | ID uA | ID/W uA/um | VGS V | VDS V | gm/ID 1/V | gm mS | gds mS | gm/gds | fT GHz | Cgg fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| MP2 | pfet_01v8_lvt | 100/0.35 | 20 | 860.9 | 8.61 | 0.637 | 0.795 | 5.64 | 4.858 | 0.3726 | 13.0 | 4.02 | 192.4 |
| M2 | nfet_01v8_lvt | 120/0.25 | 24 | 381.1 | 3.18 | 0.611 | 0.678 | 18.13 | 6.909 | 0.1176 | 58.7 | 5.57 | 197.2 |
| M1 | nfet_01v8_lvt | 64/0.15 | 16 | 381.1 | 5.95 | 0.666 | 0.327 | 17.92 | 6.830 | 0.3863 | 17.7 | 14.73 | 73.7 |
| M3 | pfet_01v8_lvt | 120/0.35 | 24 | 479.8 | 4.00 | 0.505 | 1.005 | 7.78 | 3.734 | 0.2580 | 14.5 | 3.17 | 187.3 |
| M5 | nfet_01v8_lvt | 40/0.15 | 10 | 604.1 | 15.10 | 0.696 | 0.696 | 13.80 | 8.337 | 0.4797 | 17.4 | 28.04 | 47.2 |
| M9 | nfet_01v8_lvt | 120/0.25 | 24 | 604.1 | 5.03 | 0.642 | 0.443 | 16.35 | 9.879 | 0.1675 | 59.0 | 7.83 | 200.7 |
| M6 | nfet_01v8_lvt | 120/0.25 | 24 | 604.1 | 5.03 | 0.638 | 0.661 | 16.35 | 9.879 | 0.1675 | 59.0 | 7.83 | 200.7 |
| M4 | nfet_01v8_lvt | 64/0.15 | 16 | 1561.3 | 24.40 | 0.726 | 0.830 | 11.27 | 17.596 | 1.0343 | 17.0 | 36.57 | 76.5 |
| M7 | nfet_01v8_lvt | 320/0.15 | 64 | 1561.3 | 4.88 | 0.661 | 0.279 | 18.56 | 28.973 | 1.6376 | 17.7 | 12.56 | 366.7 |
| MPI | pfet_01v8_lvt | 190/0.35 | 38 | 1559.9 | 8.21 | 0.637 | 0.691 | 5.76 | 8.988 | 0.6847 | 13.1 | 3.95 | 361.7 |
| MPIB | pfet_01v8_lvt | 80/0.35 | 16 | 0.0 | - | - | 0.691 | - | - | - | - | - | 63.7 |
| MPSW | pfet_01v8_lvt | 60/0.35 | 12 | 0.0 | - | - | -0.000 | - | - | - | - | - | 47.8 |
| MTN | nfet_01v8_lvt | 10/0.5 | 10 | 0.0 | - | - | 1.104 | - | - | - | - | - | 16.8 |
| MTP | pfet_01v8_lvt | 20/0.5 | 10 | 0.0 | - | - | 0.696 | - | - | - | - | - | 21.5 |
| MCB2 | nfet_01v8 | 700/4 | 70 | MOS capacitor | | 0.938 | | | | | | | 17545 |
| MCBP | pfet_01v8_lvt | 1000/4 | 100 | MOS capacitor | | 0.637 | | | | | | | 17664 |

Off in band 1 at trim 0 (no current): MPIB, MPSW (band 2), MTN/MTP (the trim devices at trim 0); their capacitances are in the model.

## Bench replicas (one finger of the mirrored device)

| replica | of | W/L um | ID uA | gm/ID | gm mS | gds mS |
|---|---|---|---|---|---|---|
| vbn1 | M1 | 4/0.15 | 37.5 | 16.09 | 0.603 | 0.0343 |
| vbn6 | M6 | 5/0.25 | 25.0 | 16.38 | 0.410 | 0.0069 |
| vb2 | M2 | 5/0.25 | 25.0 | 16.38 | 0.410 | 0.0069 |
| vbp | MP2 | 5/0.35 | 40.0 | 5.83 | 0.233 | 0.0177 |
| vtn | MTN | 1/0.5 | 0.0 | - | 0.000 | 0.0000 |
| vtp | MTP | 2/0.5 | 0.0 | - | 0.000 | 0.0000 |

## Against the schematic (trim 0; build/gyrator_core/gyrator_core.sch.spice, build/gyrator_core/model_vs_schematic.json)

Schematic figures: the drain current of its operating point, the terminal gm (Y_dg) and gds (Y_dd) measured on each FET alone at the schematic's operating point (`analysis/core_model_vs_schematic.py`).

| FET | ID uA hand | sch | d% | gm mS tables | sch | d% | gds mS tables | sch | d% | VDS V hand | sch |
|---|---|---|---|---|---|---|---|---|---|---|---|
| MP2 | 860.9 | 853.3 | +0.9 | 4.858 | 4.731 | +2.7 | 0.3726 | 0.3837 | -2.9 | 0.795 | 0.801 |
| M2 | 381.1 | 401.1 | -5.0 | 6.909 | 7.183 | -3.8 | 0.1176 | 0.1359 | -13.4 | 0.678 | 0.675 |
| M1 | 381.1 | 401.1 | -5.0 | 6.830 | 6.980 | -2.2 | 0.3863 | 0.5210 | -25.9 | 0.327 | 0.324 |
| M3 | 479.8 | 452.3 | +6.1 | 3.734 | 3.592 | +4.0 | 0.2580 | 0.2344 | +10.0 | 1.005 | 0.999 |
| M5 | 604.1 | 598.7 | +0.9 | 8.337 | 8.164 | +2.1 | 0.4797 | 0.5306 | -9.6 | 0.696 | 0.697 |
| M9 | 604.1 | 598.7 | +0.9 | 9.879 | 9.704 | +1.8 | 0.1675 | 0.2278 | -26.5 | 0.443 | 0.451 |
| M6 | 604.1 | 598.7 | +0.9 | 9.879 | 9.750 | +1.3 | 0.1675 | 0.1882 | -11.0 | 0.661 | 0.653 |
| M4 | 1561.3 | 1550.0 | +0.7 | 17.596 | 17.197 | +2.3 | 1.0343 | 1.1119 | -7.0 | 0.830 | 0.826 |
| M7 | 1561.3 | 1550.0 | +0.7 | 28.973 | 28.121 | +3.0 | 1.6376 | 2.0879 | -21.6 | 0.279 | 0.272 |
| MPI | 1559.9 | 1548.6 | +0.7 | 8.988 | 8.694 | +3.4 | 0.6847 | 0.7521 | -9.0 | 0.691 | 0.702 |
