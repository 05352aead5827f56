"""gyrator_core_v1 (the OLD fixed-code core, now a sign-off TEST CELL) schematic + symbol from
design/gyrator_core_v1.yaml (the single source), and the netlists.

    python xschem/gen_gyrator_core_v1.py                 write xschem/gyrator_core_v1.sch and .sym
    python xschem/gen_gyrator_core_v1.py --out-dir DIR   write them into DIR instead (tests: build/...)
    python xschem/gen_gyrator_core_v1.py --netlist       (make signoff-v1) check that the committed
        .sch/.sym equal what the yaml gives, netlist both variants with pgflow.xschem, check every
        element against the yaml, then write
            build/gyrator_core_v1/gyrator_core_v1.lvs.spice   (lvs_netlist 1: what Netgen compares)
            build/gyrator_core_v1/gyrator_core_v1.sch.spice   (lvs_netlist 0: a .subckt for benches)
        exits non-zero (and leaves neither file) on any failure.

The cell is kept for the sign-off gates (DRC, LVS, ring, area, PEX) and their planted faults;
the name gyrator_core belongs to the redesigned core (xschem/gen_gyrator_core.py).

Kit symbols used (sky130A libs.tech/xschem/sky130_fd_pr), and how the yaml maps onto them:
  * nfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt: pins D G S B; W = TOTAL width, L, nf; every other
    parameter (mult, ad/as/pd/ps, nrd/nrs, sa/sb/sd) is the kit symbol's template default.
  * cap_mim_m3_1: pins c0 c1.  c0 is the TOP plate (capm / met4), c1 the BOTTOM plate (met3):
    the model is `.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1` and Magic's
    `device csubcircuit sky130_fd_pr__cap_mim_m3_1 *mimcap *m3` writes the capm node first
    (checked on build/testcell: `X0 c1_0_0# m2_... sky130_fd_pr__cap_mim_m3_1` with c1_0_0# = CTOP).
    Netgen's kit setup does NOT permute the MiM pins, so yaml [top, bottom] -> [c0, c1].
  * res_xhigh_po_0p35: symbol pins M P B, netlisted in that order (the symbol file's order) onto
    the model's `r0 r1 sub`; L only (W = 0.35 is in the model name; the symbol has no lvs_format,
    so the LVS line also carries `mult=1 m=1`); B (body) -> vss; yaml [a, b] -> [M, P], so the
    netlist reads `a b vss` in the yaml order.  Netgen permutes r0/r1 (ends), not the body.
  * pins: devices/iopin.sym for in, vdd, vss; devices/ipin.sym for the bias inputs.
No other element: the cell holds kit devices, pins and net labels only.
"""
from __future__ import annotations

import argparse
import shutil
import sys
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from pgflow import design as _design  # noqa: E402
from pgflow import netlist as spnet  # noqa: E402
from pgflow.design import Design  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402

CELL = "gyrator_core_v1"
YAML = REPO / "design" / f"{CELL}.yaml"
SCH_DIR = REPO / "xschem"

FET_MODELS = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p"}
CAP_MODEL = "cap_mim_m3_1"
RES_MODEL = "res_xhigh_po_0p35"
#: pins that are device inputs only (ipin); the others are iopin
INPUT_PINS = ("vbn1", "vbn6", "vb2", "vbc", "vbp")
#: kit template defaults of the fet symbols (identical for the three fets), in the kit's order
FET_DEFAULTS = (
    "mult=1",
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"",
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"",
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"",
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"",
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"",
    "sa=0 sb=0 sd=0",
)
#: simulation-only parameter values the sim netlist must carry (as xschem writes them)
FET_SIM_PARAMS = {
    "ad": "'int((nf+1)/2) * W/nf * 0.29'", "pd": "'2*int((nf+1)/2) * (W/nf + 0.29)'",
    "as": "'int((nf+2)/2) * W/nf * 0.29'", "ps": "'2*int((nf+2)/2) * (W/nf + 0.29)'",
    "nrd": "'0.29 / W'", "nrs": "'0.29 / W'", "sa": "0", "sb": "0", "sd": "0",
}

# ------------------------------------------------------------------ placement (schematic grid)
#: (group title, x, [(device, y), ...]); devices drawn unrotated, labels on every pin
GROUPS = (
    ("stack A", -250, [("MP2", -560), ("M2", -400), ("M1", -240), ("M3", -80)]),
    ("stack B", 100, [("M5", -560), ("M9", -400), ("M6", -240)]),
    ("input stage", 450, [("MPI", -560), ("M8", -400), ("M4", -240), ("M7", -80)]),
)
CAP_ROW = ("capacitors (c0 = top plate met4, c1 = bottom plate met3)", -520, 800, 200)   # title, y, x0, dx
RES_ROW = ("resistors (xhigh_po 0.35 um, body to vss)", -220, 800, 200)
PIN_X, PIN_Y0, PIN_DY = -600, -560, 40
BODY_STUB = 100      # fet body wire length: the label sits right of the model/size texts


def fmt(v) -> str:
    """A yaml number as written into the schematic: 40 -> '40', 0.15 -> '0.15'."""
    f = float(v)
    if f.is_integer():
        return str(int(f))
    return repr(f)


def load_design(path=YAML) -> Design:
    """Read the yaml (pgflow.design) and check what this generator needs on top (raises ValueError)."""
    d = _design.load(path)
    errs: list[str] = []
    for f in d.fets.values():
        if f.model not in FET_MODELS:
            errs.append(f"{f.name}: no kit symbol mapped for {f.model}")
        if f.w / f.nf < 0.42:
            errs.append(f"{f.name}: finger width {f.w}/{f.nf} < 0.42 um")
    if d.cell != CELL:
        errs.append(f"cell {d.cell!r} in the yaml, but this generator is for {CELL!r}")
    placed = [n for _, _, col in GROUPS for n, _ in col]
    if sorted(placed) != sorted(d.fets):
        errs.append(f"placement grid {sorted(placed)} does not list the yaml fets {sorted(d.fets)}")
    if len(set(d.pins)) != len(d.pins) or "vss" not in d.pins or "vdd" not in d.pins:
        errs.append(f"bad pin list {d.pins}")
    if errs:
        raise ValueError(f"{path}: " + "; ".join(errs))
    return d


# ------------------------------------------------------------------ schematic text
def _lab(x, y, net: str, right: bool, n: list[int]) -> str:
    n[0] += 1
    return (f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} "
            f"{{name=l{n[0]} sig_type=std_logic lab={net}}}")


def _stub(x, y, dx, dy, net: str, right: bool, n: list[int]) -> list[str]:
    """A short wire from a device pin at (x, y) to a net label at (x + dx, y + dy)."""
    return [f"N {x} {y} {x + dx} {y + dy} {{lab={net}}}", _lab(x + dx, y + dy, net, right, n)]


def sch_text(d: Design) -> str:
    out = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{d.cell}: generated by xschem/gen_{d.cell}.py from design/{d.cell}.yaml -- "
               f"do not edit by hand}} {PIN_X} -720 0 0 0.4 0.4 {{}}")
    out.append(f"T {{fet W = total width (nf fingers); MiM W x L in um; res L in um (W = 0.35)}} "
               f"{PIN_X} -680 0 0 0.25 0.25 {{}}")
    out.append(f"T {{pins}} {PIN_X - 20} {PIN_Y0 - 60} 0 0 0.3 0.3 {{}}")
    fets = d.fets
    n = [0]
    for title, x, col in GROUPS:
        out.append(f"T {{{title}}} {x - 40} {col[0][1] - 90} 0 0 0.3 0.3 {{}}")
        for name, y in col:
            f = fets[name]
            out.append(f"C {{sky130_fd_pr/{f.model}.sym}} {x} {y} 0 0 {{name={f.name}")
            out.append(f"L={fmt(f.l)}")
            out.append(f"W={fmt(f.w)}")
            out.append(f"nf={f.nf}")
            out.extend(FET_DEFAULTS)
            out.append(f"model={f.model}")
            out.append("spiceprefix=X")
            out.append("}")
            # nfet: D top, S bottom; pfet: S top, D bottom (kit symbol geometry)
            top, bot = (f.d, f.s) if FET_MODELS[f.model] == "n" else (f.s, f.d)
            out += _stub(x + 20, y - 30, 0, -20, top, True, n)
            out.append(_lab(x - 20, y, f.g, False, n))
            out += _stub(x + 20, y, BODY_STUB, 0, f.b, True, n)     # past the symbol's texts
            out += _stub(x + 20, y + 30, 0, 20, bot, True, n)
    title, y, x0, dx = CAP_ROW
    out.append(f"T {{{title}}} {x0 - 40} {y - 90} 0 0 0.3 0.3 {{}}")
    for i, c in enumerate(d.caps.values()):
        x = x0 + i * dx
        out.append(f"C {{sky130_fd_pr/{CAP_MODEL}.sym}} {x} {y} 0 0 "
                   f"{{name={c.name} model={CAP_MODEL} W={fmt(c.w)} L={fmt(c.l)} MF=1 spiceprefix=X}}")
        out += _stub(x, y - 30, 0, -20, c.top, True, n)      # c0 = top plate (capm / met4)
        out += _stub(x, y + 30, 0, 20, c.bottom, True, n)    # c1 = bottom plate (met3)
    title, y, x0, dx = RES_ROW
    out.append(f"T {{{title}}} {x0 - 40} {y - 90} 0 0 0.3 0.3 {{}}")
    for i, r in enumerate(d.res.values()):
        x = x0 + i * dx
        out.append(f"C {{sky130_fd_pr/{RES_MODEL}.sym}} {x} {y} 0 0 "
                   f"{{name={r.name} L={fmt(r.l)} model={RES_MODEL} spiceprefix=X mult=1}}")
        out += _stub(x, y + 30, 0, 20, r.a, True, n)    # M: netlisted first (r0)
        out += _stub(x, y - 30, 0, -20, r.b, True, n)   # P: netlisted second (r1)
        out.append(_lab(x - 20, y, "vss", False, n))   # B (body)
    for i, p in enumerate(d.pins):
        kind = "ipin" if p in INPUT_PINS else "iopin"
        out.append(f"C {{devices/{kind}.sym}} {PIN_X} {PIN_Y0 + i * PIN_DY} 0 0 {{name=p{i + 1} lab={p}}}")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ symbol text
def sym_text(d: Design) -> str:
    """Box symbol; pins (B 5 lines) in the yaml order = the .subckt port order."""
    left = [p for p in d.pins if p not in ("vdd", "vss")]
    h = 20 * len(left) + 20                      # half height of the body
    out = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}",
           "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
           "V {}", "S {}", "E {}"]
    out += [f"L 4 -100 {-h} 100 {-h} {{}}", f"L 4 100 {-h} 100 {h} {{}}",
            f"L 4 100 {h} -100 {h} {{}}", f"L 4 -100 {h} -100 {-h} {{}}"]
    pos = {}
    for i, p in enumerate(left):
        pos[p] = (-120, -h + 40 + 40 * i, "left")
    pos["vdd"] = (0, -h - 20, "top")
    pos["vss"] = (0, h + 20, "bottom")
    for k, p in enumerate(d.pins, start=1):
        x, y, side = pos[p]
        dirn = "in" if p in INPUT_PINS else "inout"
        if side == "left":
            out.append(f"L 7 -120 {y} -100 {y} {{}}")
            text = f"T {{{p}}} -95 {y - 6} 0 0 0.2 0.2 {{}}"
        elif side == "top":
            out.append(f"L 7 0 {y} 0 {-h} {{}}")
            text = f"T {{{p}}} 5 {-h + 4} 0 0 0.2 0.2 {{}}"
        else:
            out.append(f"L 7 0 {h} 0 {y} {{}}")
            text = f"T {{{p}}} 5 {h - 16} 0 0 0.2 0.2 {{}}"
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={dirn} sim_pinnumber={k}}}")
        out.append(text)
    out.append(f"T {{@symname}} -60 {-h - 30} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} 60 {-h - 30} 0 0 0.25 0.25 {{}}")
    return "\n".join(out) + "\n"


def write(out_dir=SCH_DIR, design: Design | None = None) -> tuple[Path, Path]:
    d = design or load_design()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    sch, sym = out_dir / f"{d.cell}.sch", out_dir / f"{d.cell}.sym"
    sch.write_text(sch_text(d))
    sym.write_text(sym_text(d))
    return sch, sym


# ------------------------------------------------------------------ netlist check
def _split(line: str) -> tuple[list[str], dict[str, str]]:
    """Element line -> (positional tokens, {param(lower): value}); quoted values kept whole."""
    pos: list[str] = []
    par: dict[str, str] = {}
    toks: list[str] = []
    cur, quote = "", False
    for ch in line:
        if ch == "'":
            quote = not quote
        if ch.isspace() and not quote:
            if cur:
                toks.append(cur)
            cur = ""
        else:
            cur += ch
    if cur:
        toks.append(cur)
    for t in toks:
        if "=" in t:
            k, v = t.split("=", 1)
            par[k.lower()] = v
        else:
            pos.append(t)
    return pos, par


def _num_eq(a: str, b: float) -> bool:
    try:
        return abs(float(a) - b) <= 1e-12 * max(1.0, abs(b))
    except ValueError:
        return False


def check_netlist(text: str, d: Design, lvs: bool) -> list[str]:
    """Problems of an xschem netlist of the cell against the yaml ([] = exactly the yaml)."""
    bad: list[str] = []
    if "IS MISSING" in text:
        bad.append("netlist has an IS MISSING marker")
    try:
        blocks = spnet.subckts(text)
    except ValueError as e:
        return [f"unparsable netlist: {e}"]
    if [b.name.lower() for b in blocks] != [d.cell.lower()]:
        bad.append(f"expected exactly one .subckt {d.cell}, found {[b.name for b in blocks]}")
    sub = spnet.find(blocks, d.cell)
    if sub is None:
        return bad + [f"no .subckt {d.cell}"]
    if sub.ports != d.pins:
        bad.append(f"ports {sub.ports} != yaml pins {d.pins}")
    want: dict[str, tuple] = {}
    for f in d.fets.values():
        p = {"l": f.l, "w": f.w, "nf": f.nf, "m": 1}
        if not lvs:
            p["mult"] = 1
        want["X" + f.name] = ([f.d, f.g, f.s, f.b], "sky130_fd_pr__" + f.model, p,
                              None if lvs else FET_SIM_PARAMS)
    for c in d.caps.values():
        p = {"w": c.w, "l": c.l, "m": 1}
        if not lvs:
            p["mf"] = 1
        want["X" + c.name] = ([c.top, c.bottom], "sky130_fd_pr__" + CAP_MODEL, p, None)
    for r in d.res.values():
        want["X" + r.name] = ([r.a, r.b, "vss"], "sky130_fd_pr__" + RES_MODEL,
                              {"l": r.l, "mult": 1, "m": 1}, None)
    seen = set()
    for ln in sub.lines:
        pos, par = _split(ln)
        if ln.startswith(".") or len(pos) < 2:
            bad.append(f"unexpected line in the cell (control line or no element): {ln}")
            continue
        name = pos[0]
        if name[:1].upper() != "X":
            bad.append(f"element that is not a kit device instance: {ln}")
            continue
        key = next((k for k in want if k.lower() == name.lower()), None)
        if key is None:
            bad.append(f"element not in the yaml: {ln}")
            continue
        if key in seen:
            bad.append(f"element repeated: {ln}")
            continue
        seen.add(key)
        nets, model, nums, strs = want[key]
        if [t.lower() for t in pos[1:-1]] != [t.lower() for t in nets]:
            bad.append(f"{name}: nets {pos[1:-1]} != yaml {nets}")
        if pos[-1].lower() != model.lower():
            bad.append(f"{name}: model {pos[-1]} != {model}")
        expect_keys = set(nums) | set(strs or {})
        if set(par) != expect_keys:
            bad.append(f"{name}: parameters {sorted(par)} != {sorted(expect_keys)}")
        for k, v in nums.items():
            if k in par and not _num_eq(par[k], float(v)):
                bad.append(f"{name}: {k}={par[k]} != yaml {fmt(v)}")
        for k, v in (strs or {}).items():
            if k in par and par[k] != v:
                bad.append(f"{name}: {k}={par[k]} != kit default {v}")
    missing = sorted(set(want) - seen)
    if missing:
        bad.append(f"yaml devices missing from the netlist: {missing}")
    return bad


def make_netlists(sch_dir=SCH_DIR, out_dir=None) -> int:
    """`make netlist`: committed source up to date -> both netlists -> checked -> build/<cell>/.

    sch_dir: where the committed .sch/.sym are (tests point it at a planted copy);
    out_dir: default build/<cell>/; run folders <out_dir>/gen, xschem_lvs, xschem_sim.
    """
    from pgflow.xschem import fresh_run_dir, netlist_sch
    d = load_design()
    sch_dir = Path(sch_dir)
    cb = Path(out_dir) if out_dir else BUILD / d.cell
    cb.mkdir(parents=True, exist_ok=True)
    outs = {True: cb / f"{d.cell}.lvs.spice", False: cb / f"{d.cell}.sch.spice"}
    for o in outs.values():
        o.unlink(missing_ok=True)
    fails: list[str] = []
    gen = fresh_run_dir(cb / "gen")
    write(gen, d)
    for ext in ("sch", "sym"):
        new, old = gen / f"{d.cell}.{ext}", sch_dir / f"{d.cell}.{ext}"
        if not old.is_file() or old.read_bytes() != new.read_bytes():
            fails.append(f"{old} is not what design/{d.cell}.yaml gives: "
                         f"run `python xschem/gen_{d.cell}.py` (fresh copy in {new})")
    if fails:
        print("\n".join(fails))
        return 1
    staged = {}
    for lvs in (True, False):
        r = netlist_sch(sch_dir / f"{d.cell}.sch", lvs=lvs, run_dir=cb / f"xschem_{'lvs' if lvs else 'sim'}")
        print(r.summary())
        if not r.ok:
            fails += r.reasons
            continue
        probs = check_netlist(r.spice.read_text(), d, lvs)
        fails += [f"{'lvs' if lvs else 'sim'} netlist: {p}" for p in probs]
        staged[lvs] = r.spice
    if fails:
        print("netlist FAILED:\n  " + "\n  ".join(fails))
        return 1
    for lvs, src in staged.items():
        shutil.copyfile(src, outs[lvs])
        print(f"wrote {outs[lvs]}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out-dir", help="write the .sch/.sym here instead of xschem/")
    ap.add_argument("--netlist", action="store_true",
                    help="check the committed .sch/.sym and write build/<cell>/<cell>.{lvs,sch}.spice")
    a = ap.parse_args(argv)
    if a.netlist:
        return make_netlists()
    sch, sym = write(a.out_dir or SCH_DIR)
    print(f"wrote {sch}\nwrote {sym}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
