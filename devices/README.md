# devices/: gm/ID tables of the kit transistors

Committed tables, written by `gmid_sweep.py` and read by `gmid.py`:

| file | kit device | `gmid` name (aliases) |
|---|---|---|
| `gmid_nfet_01v8.csv` | `sky130_fd_pr__nfet_01v8` | `nfet` (`nfet_01v8`) |
| `gmid_pfet_01v8.csv` | `sky130_fd_pr__pfet_01v8` | `pfet` (`pfet_01v8`) |
| `gmid_nfet_01v8_lvt.csv` | `sky130_fd_pr__nfet_01v8_lvt` | `nfet_lvt` (`nfet_01v8_lvt`) |
| `gmid_pfet_01v8_lvt.csv` | `sky130_fd_pr__pfet_01v8_lvt` | `pfet_lvt` (`pfet_01v8_lvt`) |

The aliases are the model names of `design/*.yaml`; the full kit names (`sky130_fd_pr__...`) work too.

## What is swept
- Corners tt, ss and ff at 27 C, using `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice <corner>`.
- L = 0.15, 0.18, 0.25, 0.35, 0.5 and 1.0 um; for `pfet_01v8_lvt` only 0.35, 0.5 and 1.0 um: the kit has no
  model bin for it below L = 0.35 um (its bins start at lmin = 0.35 um). The L list is per device
  (`DEVICES[dev]["L"]` in `gmid_sweep.py`).
- W = 5 um with **nf = 1** (a single finger). nrd and nrs are left at the wrapper default of 0.14/W.
- |VDS| = 0.9 V. |VGS| runs from 0.2 to 1.8 V: the simulation steps 5 mV and the table keeps every 25 mV.
- VSB = 0 for all devices. The nfets (`nfet`, `nfet_lvt`) are also swept at VSB = 0.3 V to show the body effect.
- One ngspice run per (device, corner, L), 63 runs in all (18 + 18 + 18 + 9). Each run has its own folder,
  `build/devices/<dev>_<corner>_L<L>/`,
  which also holds the full 5 mV operating-point data (`sweep_vsb<k>.txt`, wrdata).

## Columns
| column | meaning |
|---|---|
| corner, L, vsb | model corner, channel length (um), source-bulk voltage (V) |
| vgs | gate-source voltage (V); for the pfet this is \|VGS\| = VSG |
| id_per_w | drain current / W (A/um), the channel current from the operating point |
| gm_id | gm / ID (1/V) |
| gm_gds | intrinsic gain gm / gds |
| ft_GHz | gm / (2 pi Cgg) (GHz) |
| cgg_per_w | total gate capacitance / W (F/um), intrinsic plus overlap |
| vth | threshold voltage from the operating point (V); for the pfet this is \|Vth\| |

## How the numbers are obtained
- Operating point. The kit's device is a subcircuit, so the BSIM4v5 instance inside it for `Xm1` is
  `m.xm1.msky130_fd_pr__nfet_01v8` (and `...pfet_01v8`, `..._lvt` for the others). Its parameters are read as
  `@m.xm1.msky130_fd_pr__nfet_01v8[gm]`, `[gds]`, `[id]`, `[cgg]`, `[cgso]`, `[cgdo]` and `[vth]`.
- Small-signal values. **gm, gds and Cgg come from AC runs at 1 MHz**, not from the operating point. At every table
  point one run drives the gate (gm = Re(-i(vd)), Cgg = Im(i(vg))/w) and a second run drives the drain (gds).
  - Why: the operating-point `gm` and `gds` are intrinsic values. They sit before the wrapper's source/drain diffusion
    resistance, nrs·rsh ≈ 13 ohm per side at W = 5 um, which has no node of its own.
  - Size of the difference: at L = 0.15 um the operating-point values are about 5 % above the gm and gds that a circuit
    sees at VGS = 1 V, and up to 9 % above at 1.8 V. For L ≥ 0.5 um the difference is below 1 %. gm/gds is the same
    either way. With nrd = nrs = 0 the two agree exactly.
  - Cgg: the operating-point `cgg` is intrinsic only. cgg + cgso + cgdo agrees with the AC Cgg within 3.5 %.
- `.option gmin=1e-15`. ngspice's default gmin of 1e-12 S across each junction would otherwise show up in gds deep in
  weak inversion.

## Caveats
- nrd and nrs: xschem's sky130 symbols netlist nrd = nrs = 0.29/W, about twice the series resistance used here. At
  L = 0.15 um and gm/ID ≈ 10, the terminal gm of such a netlist is about 3.5 % lower than the table.
- Model bins: W = 5 um lies on a bin edge (3–5 and 5–7 um; `nfet_01v8_lvt`: 3.01–5 and 5–5.05 um;
  `pfet_01v8_lvt`: 3–5 and 5–7 um), and so do most table lengths. Runs use
  the kit's `spinit` (`ngbehavior=hsa`), as xschem and CACE do. Without it ngspice picks another bin: results are
  identical at tt but differ by about 1 % at ff for L = 0.15 um.
- The short pfet (L ≤ 0.18 um) has a hump in gm/ID at low VSG. `gmid.lookup` solves a gm/ID target only on the branch
  where gm/ID falls monotonically, and never below 1 pA/um. Rows with ID/W below about 1e-13 A/um are leakage-level
  (fA) and not meant for design.

## Use
```python
from devices import gmid
gmid.lookup("nfet", "tt", 0.5, gm_id=12)          # vgs, id_per_w, gm_gds, ft_GHz, cgg_per_w, vth
gmid.lookup("pfet", "ss", 0.35, vgs=0.9)           # pfet: |VGS|
gmid.width_for(1e-3, 12, "nfet", "tt", 0.5)        # W in um for gm = 1 mS at gm/ID = 12
gmid.size(1e-3, 12, "nfet", "tt", 0.5, vsb=0.3)    # W_um, id_A, gds_S, cgg_F and the rest
gmid.at_current("nfet_01v8_lvt", "tt", 0.15, 550e-6 / 100)   # at a current density ID/W (A/um): VGS, gm/ID, ...
```
- An L between two table lengths is interpolated as a power law.
- Anything outside the table raises ValueError; the lookup never extrapolates.

## Regenerate
```sh
make devices                                  # runs devices/run_devices.py
.venv/bin/python -m devices.gmid_sweep        # the same; --workers N (default min(usable CPUs, 4))
```
- A run takes about 70 s wall time with 4 workers (63 runs).
- The output is deterministic: re-running rewrites identical CSVs (checked when the lvt tables were added:
  `gmid_nfet_01v8.csv` and `gmid_pfet_01v8.csv` came out byte-identical). `--out DIR` writes elsewhere.
- `tests/test_gmid_table.py` checks the tables against an independent deck at 7 points (one per lvt table). That deck measures gm by a
  ±5 mV finite difference of the DC drain current, ID/W by a DC op and Cgg by AC, each within 3 %. The test also
  checks the table's trends.
