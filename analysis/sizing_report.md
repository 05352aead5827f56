# gyrator_core hand sizing (tt, from devices/ gm/ID tables)

Written by `analysis/sizing.py` (do not edit by hand). Currents: spec bench values; MPI = MP2 x W_MPI/W_MP2 = 1020 uA x 80/200; M3 = MP2 - M2 (KCL at v2). Table conditions |VDS| = 0.9 V, 27 C. VSB tab 0.3 = nearest table to the real VSB (0.6-1.15 V): VGS is low and gm slightly off for those rows; M3 (pfet, body at vdd) has no VSB table. gmb/gm: secant over VSB 0-0.3 V (upper estimate).

| dev | model | W/L um | nf | ID uA | VSB tab | VGS V | Vth V | gm/ID | gm mS | gm/gds | fT GHz | Cgg fF | Vdsat~ | gmb/gm |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| M1 | nfet | 54/0.15 | 10 | 675 | 0 | 0.771 | 0.708 | 13.27 | 8.96 | 21.4 | 21.79 | 65.4 | 0.151 | - |
| M2 | nfet | 40/0.15 | 8 | 500 | 0.3 | 0.814 | 0.759 | 13.53 | 6.76 | 20.1 | 22.42 | 47.9 | 0.148 | 0.17 |
| M3 | pfet_lvt | 60/0.35 | 12 | 520 | 0 | 0.629 | 0.337 | 5.63 | 2.93 | 13.0 | 4.03 | 115.6 | 0.355 | - |
| M4 | nfet_lvt | 80/0.15 | 16 | 408 | 0.3 | 0.648 | 0.611 | 18.74 | 7.65 | 16.8 | 13.37 | 91.0 | 0.107 | 0.13 |
| M5 | nfet_lvt | 100/0.15 | 20 | 550 | 0.3 | 0.652 | 0.611 | 18.47 | 10.16 | 16.8 | 14.17 | 114.0 | 0.108 | 0.13 |
| M6 | nfet_lvt | 100/0.15 | 20 | 550 | 0 | 0.621 | 0.574 | 18.18 | 10.00 | 17.7 | 13.82 | 115.0 | 0.110 | - |
| M7 | nfet_lvt | 80/0.15 | 16 | 408 | 0 | 0.617 | 0.574 | 18.42 | 7.51 | 17.7 | 13.01 | 91.8 | 0.109 | - |
| M8 | nfet_lvt | 40/0.15 | 8 | 408 | 0.3 | 0.689 | 0.611 | 15.86 | 6.47 | 16.7 | 22.16 | 46.4 | 0.126 | 0.12 |
| M9 | nfet_lvt | 100/0.15 | 20 | 550 | 0.3 | 0.652 | 0.611 | 18.47 | 10.16 | 16.8 | 14.17 | 114.0 | 0.108 | 0.13 |
| MP2 | pfet_lvt | 200/0.5 | 20 | 1020 | 0 | 0.698 | 0.409 | 6.22 | 6.34 | 23.6 | 1.87 | 539.8 | 0.322 | - |
| MPI | pfet_lvt | 80/0.5 | 8 | 408 | 0 | 0.698 | 0.409 | 6.22 | 2.54 | 23.6 | 1.87 | 215.9 | 0.322 | - |

## Predictions (eqs. 4-5 with these gm; gmb not included)

- C1 = 481.4 fF, C2 = 50.2 fF (cap_mim_m3_1 tt, area + perimeter)
- eq. 4  Leq   = 47.74 nH
- eq. 5  Rloss = -1018.0 ohm (K = 1) = R0 216.6 ohm + K term -1234.5 ohm
- nodes: V1 ~ VGS6 = 0.621 V (spec vb2 level 0.6 V), V2 = V1 + VGS4 = 1.269 V, vd = VGS7 = 0.617 V (V2 - VGS9 = 0.617 V), V3 = 1.148 / 0.968 V (1.8 / 1.62), n8 = 0.811 V, g3 = 0.640 V, in = g3/alpha = 1.152 V
- MP2 headroom at 1.62 V: VDD - V2 = 0.351 V vs Vdsat~2/(gm/ID) = 0.322 V (|VGS|-|Vth| = 0.290 V)
- KCL at v1 with these currents: in I2 + I4 = 908 uA, out I1 + I7 = 1083 uA; with I1, I2, I4 held, M7 settles at I7 = I2 + I4 - I1 = 233 uA (gm7 < gm4: the M4 = M7 match of eqs. 4-5 does not hold)
- IDD = MP2 + MPI + M5 = 1.978 mA
- SRF ~ 1/(2 pi sqrt(Leq Cport)), Cport = Cgg3 115.6 fF in series with CC3 1999 fF = 109.3 fF: 2.20 GHz
- VDS below Vdsat~2/(gm/ID) at 1.62 V (hand estimate): none (VDS: M1 0.62, M2 0.65, M3 1.27, M4 0.19, M5 0.65, M6 0.62, M7 0.62, M8 0.34, M9 0.35, MP2 0.35, MPI 0.47 V)

JSON for the datasheet: `build/gyrator_core/hand_predictions.json` (leq_100M_nH, rloss_100M_ohm, r0_ohm, idd_mA, srf_GHz, gm_mS).
