# devices/: gm/ID tables of the kit transistors

Committed tables, written by `gmid_sweep.py` and read by `gmid.py`:

| file | kit device | `gmid` name (aliases) |
|---|---|---|
| `gmid_nfet_01v8.csv` | `sky130_fd_pr__nfet_01v8` | `nfet` (`nfet_01v8`) |
| `gmid_pfet_01v8.csv` | `sky130_fd_pr__pfet_01v8` | `pfet` (`pfet_01v8`) |
| `gmid_nfet_01v8_lvt.csv` | `sky130_fd_pr__nfet_01v8_lvt` | `nfet_lvt` (`nfet_01v8_lvt`) |
| `gmid_pfet_01v8_lvt.csv` | `sky130_fd_pr__pfet_01v8_lvt` | `pfet_lvt` (`pfet_01v8_lvt`) |

The aliases are the model names of `design/*.yaml`; the full kit names (`sky130_fd_pr__...`) work too.

Beside them, the **VDS axis** and the MOS capacitors (written by `gmid_sweep.py --vds`, read by `gmid.lookup_vds`,
`gmid.ids_vds`, `gmid.moscap_cgg`; the small-signal model `analysis/core_model.py` is built on them):

| file | what |
|---|---|
| `gmid_nfet_01v8_lvt_vds.csv` | `nfet_01v8_lvt` on a \|VDS\| x \|VGS\| grid, VSB = 0, per (L, finger W, nf) block (515 kB) |
| `gmid_pfet_01v8_lvt_vds.csv` | `pfet_01v8_lvt`, the same (311 kB) |
| `gmid_moscap.csv` | Cgg of the core's bypass MOS capacitors (d = s = b) over \|VGS\| (6 kB) |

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

## The VDS axis (`gmid_<cell>_vds.csv`)
Why: the tables above are at |VDS| = 0.9 V, while the core's FETs sit at 0.27-1.0 V (M7 0.27, M1 0.32, M9 0.45 V):
there gds is 20-27 % above the 0.9 V figure, and the drain current differs too.  The small-signal model built on
the 0.9 V tables missed the schematic by up to 282 % (Leq) and 166 % (mode pole); on these tables it is within
2.4 % at the design's operating points and 4.0 % over the C1 x C2 grid (tt 1.8 V; `analysis/core_model_vs_schematic.py`).

- Devices and blocks (`VDS_BLOCKS` in `gmid_sweep.py`): the lvt pair the core uses, per (L, finger W, nf):
  `nfet_01v8_lvt` (0.15, 4), (0.15, 5), (0.25, 5), (0.25, 20), (0.5, 1); `pfet_01v8_lvt` (0.35, 5), (0.5, 2),
  (0.5, 7.14) (L, finger W in um), each at nf = 1 (every corner) and nf = 16 (ss and ff).  These are the core's
  lengths and finger widths (M1, M4, M5: 4 um; M2, M7, M9, MP2, M3, MPI: 5 um; M6 (120/0.25 nf 6, since the
  mismatch study: its one-finger vbn6 reference 20/0.25 halves that mirror's Vth mismatch,
  `analysis/redesign/robust/README.md` section 4): 20 um; the trim devices MTN 1 um, MTP 2 um; the study-C
  band-2 pair MPIB (114.29/16) and MRB: 7.14 um, a finger width within 0.5 % of a block's reads that block).
  At L 0.25 um, VGS 0.6 V, VDS 0.5 V the 20 um finger carries ~8.6 % more ID/W than the 5 um one (tt; narrow-width
  effect), gm/ID within 1 %.
  - The finger width matters: 4 um lies inside the kit's 3-5 um bin, 5 um on its edge; at L = 0.15 um the two
    differ by ~3 % in ID at low VDS (ID(0.32 V)/ID(0.665 V) at VGS 0.665 V: 0.673 against 0.696).
  - The finger count matters at ss and ff: the kit's corner shifts grow with nf as (1 - 1/nf).  Measured at
    VGS 0.71 V, VDS 0.32 V, L 0.15, W 4 um fingers: ID +3.2 % at nf 2, +6.1 % at 16, +6.4 % at 64 (ss); -2.0 %,
    -3.6 %, -3.8 % (ff); 0.00 % at every nf at tt.  `gmid.lookup_vds(..., w, nf)` reads a multi-finger device between
    the nf = 1 and nf = 16 blocks, linearly in 1 - 1/nf (past 16 it extrapolates along the same line).
  - Blocks only where the core needs them keep the files small; another block is a line in `VDS_BLOCKS`.
- |VDS| = 0.1, 0.2, 0.25, 0.3, 0.4, 0.55, 0.75, 0.95, 1.2 V (dense where M7 and M1 sit: without 0.25 the
  interpolated gds of M7 at 0.27 V is 0.7 % low, which moves the grid's near-critically damped points by ~10 %); |VGS| 0.2..1.8 V in 50 mV steps; VSB = 0 (source and body
  together: every nfet of the core has its body on its source); corners tt, ss, ff; 27 C.
- Per point: ID from the op (channel current), and two AC runs at 1 MHz, gate driven and drain driven (source and
  body AC ground): gm = Re Y_dg, gds = Re Y_dd, Cgg = Im Y_gg / w, Cgd = -Im Y_gd / w, Cdg = -Im Y_dg / w,
  Cdd = Im Y_dd / w (Y_ij: current into terminal i per volt on j; w the total width).  Columns: `corner, L, w, nf,
  vds, vgs, id_per_w, gm_id, gm_gds, cgg_fF_per_um, cgd_fF_per_um, cdg_fF_per_um, cdd_fF_per_um` (per um of total
  width; capacitances in fF/um, converted to F/um by `gmid.py`).  No junction area or perimeter (AD = PD = 0), but BSIM4 (perMod 1) still applies the
  drain's gate-edge sidewall (CJSWG W): it is in Cdd, at the drain's own bias.
- Interpolation (`gmid.lookup_vds`): bicubic interpolating splines over (|VDS|, |VGS|) of ln ID/W, ln gm/W,
  ln gds/W and the four capacitances.  Above 1.2 V the current goes on along the last gds; below 0.1 V (a switch
  in deep triode) ID/W = a VDS + b VDS^2 through the origin with ID/W and gds of 0.1 V.  Another L at W = 5 um
  between two W = 5 um blocks: interpolated against log L.  Anything else raises ValueError.
- The xschem symbols netlist nrd = nrs = 0.29/W, the tables (and the bench's replica fingers) have the wrapper's
  0.14/W: `analysis/core_model.py` adds the difference as series resistance (~1 ohm per side for the nfets, 2.3 ohm
  for MP2): 1-2 % in gm and current.

`gmid_moscap.csv`: `device, corner, L, w, nf, vgs, cgg_fF_per_um` for the core's bypass MOS capacitors
(`MOSCAP_BLOCKS`: `nfet_01v8` L 4 um, 10 um x 70 fingers (MCB2); `pfet_01v8_lvt` L 4 um, 10 um x 100 (MCBP) and
x 50 (MCBB)), drain = source = body, Cgg = Im Y_gg / w at 1 MHz
(quasi-static), |VGS| 0.2..1.8 V in 50 mV steps, cubic spline in `gmid.moscap_cgg`.  Scaling the 0.9 V table's
L = 1 um Cgg by L (the earlier estimate) was 17 % low at L = 4 um, and the vb2 bypass moves the mode pole by ~3 %.

Checks (`tests/test_gmid_table.py`): the device alone in ngspice (`tests/cases/gmid_vds_check.spice`, source lifted
off ground for the nfet, at 1.8 V for the pfet) at a |VGS| and a |VDS| both between grid points, near where the
core's FETs sit (9 points: 1-4-5 um fingers, nf 1 to 64, tt/ss/ff): ID by a DC op, gm and gds by +-5 mV central differences
of the DC current, against the interpolation: ID and gm within 1 %, gds within 3 % (measured: ID within 0.22 %,
gm within 0.39 %, gds within 0.9 %); the gate at its limit (1.05 x past fails, 0.95 x inside passes, above and below); the VDS table at
|VDS| = 0.9 V against the 0.9 V table (ID/W and gm/ID within 1 %, gm/gds 3 %); every on FET of the core has its
block and its body on its source.

Regenerate: `.venv/bin/python -m devices.gmid_sweep --vds` (also rewrites `gmid_moscap.csv`; `--moscap` for that
alone; `--run-root` puts the run folders elsewhere under `build/`).  `--missing`: the VDS-axis tables only, running
just the blocks of `VDS_BLOCKS` the existing tables (in `--out`) lack; every existing line is kept verbatim and the
file comes out in a full run's order (it refuses a table holding a block that is not in `VDS_BLOCKS`).  The
(0.25, 20) blocks were added so: 5 runs, 22 s wall on 2 cores; the pfet table came out byte-identical and the nfet
table's diff is the 1485 inserted rows only.  Measured on one core (`taskset -c 3`, shared):
30 VDS-axis runs in 253-378 s wall (the core's load), 6 MOS-capacitor runs in 46-54 s (5-7 min in all).  `make devices` (`run_devices.py`) runs both sweeps.
