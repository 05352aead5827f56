"""Post-layout netlist of gyrator_core: the extracted ACTIVE cell + the bank caps C1 / C2 (+ junctions).

    wrap(extracted_spice, active_cell, out, junctions=(), c1_default=None, c2_default=None) -> Path

The layout cell gyrator_core_active (layout/gyrator_core_active.py) holds every device of
design/gyrator_core.yaml but the bank caps (yaml `bank_caps: [C1, C2]`, the tuning banks that attach
from outside); its nets v2, v1, c2s are pins.  The benches (sim/gyrator_core: maps.py, mc.py, ...)
include a netlist that defines `.subckt gyrator_core <12 pins> c1= c2=` and alter C1 / C2 by the
paths c.xdut.xc1.c1 / c.xdut.xc2.c1.  wrap() writes ONE self-contained file that gives them exactly
that around an extracted netlist:

  1. the extracted file, copied statement for statement (its comments, every .subckt block,
     continuation lines as written; a top-level `.end` is dropped; any other top-level statement
     fails closed: an extracted netlist holds subcircuits only, `ext2spice subcircuit top on`);
  2. the junctions (below), appended INSIDE the copy of the active cell's .subckt, before its .ends;
  3. the wrapper, after it:
        .subckt gyrator_core in vdd vss vbn1 vbn6 vb2 vbp vg3 vtn vtp band ibb c1=<c1_default> c2=<c2_default>
        XACTIVE <the wrapper net of each port of the extracted .subckt, in THAT .subckt's order> <active_cell>
        XC1 v2 v1 sky130_fd_pr__cap_mim_m3_1 W='sqrt(c1/2e-15)-0.15' L='sqrt(c1/2e-15)-0.15' MF=1 m=1
        XC2 v2 c2s sky130_fd_pr__cap_mim_m3_1 W='sqrt(c2/2e-15)-0.15' L='sqrt(c2/2e-15)-0.15' MF=1 m=1
        .ends
     The pins (and their order) are the yaml's; the C1 / C2 lines are the generator's own
     (xschem/gen_gyrator_core.py bank_line, which make netlist proves equal to the line xschem writes
     into the schematic's sim netlist), so the alter paths and the W/L-from-parameter expressions are
     the schematic's.  c1_default / c2_default: the subckt parameter defaults (None: the yaml's).

Ports, BY NAME: Magic's extracted .subckt may list its ports in any order, so the order is read
from the extracted file itself and each port is connected to the wrapper net of the same name
(case-insensitive, SPICE is; the wrapper nets are gyrator_core's 12 pins and v2 v1 c2s =
pgflow.design.Design.active().pins).  A missing expected port, a port that is not one of them, or two
ports of one name fail closed (WrapError): nothing is guessed.

Junctions: [{"model": M, "anode": NET, "cathode": NET, "area_um2": A, "perim_um": P}, ...], one kit
parasitic-diode subcircuit instance each, behind a 0 V source on its anode (junction_lines):
    VJUNC<k> <anode> junc<k>_a 0
    XJUNC<k> junc<k>_a <cathode> <M> area=<A> perim=<P>
Why the 0 V source (measured, ngspice 45, tt): the kit diode's series resistance is tiny (model rs =
9e-10), and a junction placed DIRECTLY on a circuit node corrupts that node's DC solution by rounding
(a 1k / 1k divider of 1.8 V read 0.8937 V with SPARSE, 0.8952 V with KLU, for a reverse-biased pw2dn
of 100 um^2 whose own current is 0.9 pA; on the core's v1 it moved v1 by 0.28 mV and Zin at 100 MHz by
about 2 %).  Behind a 0 V source the node is exact (0.9000000009 V) and the junction acts as its
capacitance (Zin as with an ideal capacitor of the junction's C at its bias, within 1e-7).  The
source adds nothing to the circuit (0 V) and carries the junction current
(i(v.xdut.xactive.vjunc<k>)); the wrapped netlist is a simulation view: the layout cell and its LVS
netlist hold no junctions and no sources.  M must
be a `sky130_fd_pr__model__parasitic__diode_*` subckt of the kit's combined library (the one the
benches load, $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice and the files it includes; read
by kit_junctions()) with pins (a, c) and parameters area, perim (tests/test_postlayout.py):
    sky130_fd_pr__model__parasitic__diode_pw2dn  a = isolated p-well (anode), c = deep n-well (cathode)
    sky130_fd_pr__model__parasitic__diode_ps2dn  a = p-substrate (anode),     c = deep n-well (cathode)
    `.subckt <name> a c mult=1 area=1 perim=1` -> `D... a c <model> area = {area} pj = {perim}`;
    area in um^2, perim in um (the library sets .option scale=1e-6), measured for pw2dn: the model's
    cj acts as 0.3824 fF per um^2 and cjsw as 0.3743 fF per um (tt); area 15.44, perim 15.76 at 0 V
    = 11.80 fF (5.90 area + 5.90 sidewall), 9.60 fF at 0.6 V reverse.  (ps2dn: pins and parameters
    read from the kit, its capacitance not measured here.)
    There is no diode_ps2nw (n-well / substrate) in the combined library (only a `.model` of the
    legacy libs.tech/ngspice tree, which the benches do not load): refused.
WHERE they go: every junction goes inside the copy of the active cell's .subckt.  A well is often
an INTERNAL net of the cell (M4's isolated p-well is its body, net e, not a pin; M3's n-well is v2,
a pin), and inside the .subckt every net of the extracted cell is visible by its extracted name,
pins and internal nets alike; one rule for all keeps the junction on the net the extraction named.
Each named net must occur in the extracted active .subckt (a port, or a node of one of its element
lines; case-insensitive; written as the extraction spells it), else WrapError: a junction on a
net that is not there would make a new, floating node.  In ngspice an internal net of the wrapped
cell is xdut.xactive.<net> (node_path), a wrapper net xdut.<net>.

Benches: sim/gyrator_core/maps.py --netlist <wrapped> and mc.py --netlist <wrapped> take the file
as they take the schematic netlist (dut.py reads the .subckt gyrator_core, its ports by name and
XC1 / XC2; the maps' operating-point seed is every node that `print all` lists, the inner ones
included).  The wrapped netlist carries no design-size check (dut.check_fresh looks only at X<yaml
device> lines of gyrator_core itself; the devices are inside the extracted cell, which LVS checks).
"""
from __future__ import annotations

import importlib.util
import math
import re
import sys
from functools import lru_cache
from pathlib import Path

from . import netlist as spnet
from . import paths
from .design import Design

WRAPPER_CELL = "gyrator_core"
DESIGN_YAML = paths.REPO / "design" / f"{WRAPPER_CELL}.yaml"
GENERATOR = paths.REPO / "xschem" / f"gen_{WRAPPER_CELL}.py"
#: the instance of the extracted active cell inside the wrapper (ngspice: xdut.xactive.<net>)
ACTIVE_INSTANCE = "XACTIVE"
#: junction instance names: XJUNC1, XJUNC2, ... and their 0 V sources VJUNC1, ... (inside the active cell)
JUNCTION_PREFIX = "XJUNC"
JUNCTION_SOURCE = "VJUNC"
JUNCTION_FAMILY = "sky130_fd_pr__model__parasitic__diode_"
JUNCTION_KEYS = ("model", "anode", "cathode", "area_um2", "perim_um")


class WrapError(ValueError):
    """The extracted netlist, the junctions or the defaults do not give a wrapper (fail closed)."""


# ------------------------------------------------------------------ the generator (one source of the lines)
@lru_cache(maxsize=1)
def generator():
    """xschem/gen_gyrator_core.py as a module (the bank caps' lines, the designs)."""
    name = "gen_gyrator_core"
    if name in sys.modules and getattr(sys.modules[name], "__file__", None) == str(GENERATOR):
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, GENERATOR)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod          # dataclasses resolve annotations through sys.modules
    spec.loader.exec_module(mod)
    return mod


def core_design(path: Path = DESIGN_YAML) -> Design:
    return generator().load_design(path)


def node_path(net: str, design: Design | None = None, dut: str = "xdut") -> str:
    """The ngspice node of `net` of the core instanced as `dut` in a WRAPPED netlist: a wrapper net
    (the 12 pins, v2, v1, c2s) is <dut>.<net>, any other net of the active cell
    <dut>.xactive.<net>.  (In the schematic netlist every net is <dut>.<net>.)"""
    d = design or core_design()
    outer = {p.lower() for p in d.active().pins}
    n = net.lower()
    return f"{dut}.{n}" if n in outer else f"{dut}.{ACTIVE_INSTANCE.lower()}.{n}"


# ------------------------------------------------------------------ the kit's junction subcircuits
def _logical(path: Path) -> list[str]:
    try:
        return spnet.logical_lines(path.read_text(errors="replace"))
    except OSError as e:
        raise WrapError(f"cannot read {path}: {e}") from e


def _includes(path: Path, seen: set) -> list[Path]:
    """`path` and every file it .include's / .lib's (recursively, each relative to its includer)."""
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    out = [path]
    for ln in _logical(path):
        m = re.match(r"^\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)", ln, re.I)
        if not m or (m.group(1).lower() == "lib" and len(ln.split()) < 3):
            continue                       # `.lib tt` opens a section, `.lib FILE SECTION` includes
        f = Path(m.group(2).strip("\"'"))
        f = f if f.is_absolute() else path.parent / f
        if f.is_file():
            out += _includes(f, seen)
    return out


@lru_cache(maxsize=2)
def kit_junctions(lib: str | None = None) -> dict[str, tuple[tuple[str, ...], dict[str, str]]]:
    """{subckt name: (pins, {param: default})} of every JUNCTION_FAMILY subckt the combined library
    (default pgflow.paths.SPICE_LIB) defines in itself or the files it includes."""
    lib_path = Path(lib) if lib else paths.SPICE_LIB
    if not lib_path.is_file():
        raise WrapError(f"nokit: {lib_path} is missing (PDK_ROOT={paths.PDK_ROOT})")
    out = {}
    for f in _includes(lib_path, set()):
        for ln in _logical(f):
            m = re.match(r"^\.subckt\s+(\S+)(.*)$", ln, re.I)
            if m and m.group(1).lower().startswith(JUNCTION_FAMILY):
                toks = m.group(2).split()
                pins = tuple(t for t in toks if "=" not in t)
                pars = dict(t.split("=", 1) for t in toks if "=" in t)
                out[m.group(1)] = (pins, pars)
    return out


def junction_model(name: str) -> str:
    """The kit's spelling of junction subckt `name`; WrapError unless it is a JUNCTION_FAMILY subckt of
    the combined library with pins (a, c) and parameters area, perim."""
    kj = kit_junctions()
    hit = next((k for k in kj if k.lower() == str(name).lower()), None)
    if hit is None:
        raise WrapError(f"junction model {name!r} is not a {JUNCTION_FAMILY}* subckt of {paths.SPICE_LIB} "
                        f"or the files it includes (there: {sorted(kj)})")
    pins, pars = kj[hit]
    if tuple(p.lower() for p in pins) != ("a", "c") or not {"area", "perim"} <= {k.lower() for k in pars}:
        raise WrapError(f"junction model {hit}: pins {pins}, parameters {sorted(pars)}; "
                        "the wrapper writes (a, c) with area= perim=")
    return hit


# ------------------------------------------------------------------ the extracted netlist
_TWO_NODE = set("RCLDVIBFH")     # element letter -> its nodes: R C L D V I B F H two, M four, E G four, Q three
_NODES = {"M": 4, "E": 4, "G": 4, "Q": 3, "J": 3, "Z": 3, "T": 4, "S": 4, "W": 2, "K": 0}


def element_nets(line: str) -> list[str]:
    """The nodes of one element line (continuations joined): an X line's positional tokens between
    the name and the subckt name, otherwise by the element letter; an inline `$` comment ignored."""
    line = line.split(" $", 1)[0]
    toks = re.findall(r"\S+?='[^']*'|\S+?=\{[^}]*\}|\S+", line)
    if not toks:
        return []
    k = toks[0][:1].upper()
    pos = [t for t in toks[1:] if "=" not in t]
    if k == "X":
        return pos[:-1]
    if k in _TWO_NODE:
        return pos[:2]
    return pos[:_NODES.get(k, 0)]


def junction_lines(k: int, model: str, anode: str, cathode: str, area_um2: float, perim_um: float) -> list[str]:
    """Junction k as the wrapper writes it: the kit subckt behind a 0 V source on its anode (module
    docstring: a kit junction directly on a node corrupts that node's DC solution)."""
    mid = f"junc{k}_a"
    return [f"{JUNCTION_SOURCE}{k} {anode} {mid} 0",
            f"{JUNCTION_PREFIX}{k} {mid} {cathode} {model} area={area_um2:.12g} perim={perim_um:.12g}"]


def _port_map(ports: list[str], expected: list[str], where: str) -> list[str]:
    """The wrapper net for each extracted port, by name (case-insensitive); WrapError on a missing,
    an unknown or a repeated name."""
    low = [p.lower() for p in ports]
    exp = {e.lower(): e for e in expected}
    errs = []
    rep = sorted({p for p in low if low.count(p) > 1})
    if rep:
        errs.append(f"port(s) {rep} listed more than once")
    missing = [e for e in expected if e.lower() not in low]
    if missing:
        errs.append(f"expected port(s) {missing} missing")
    unknown = [p for p in ports if p.lower() not in exp]
    if unknown:
        errs.append(f"port(s) {unknown} are not pins of the wrapper ({expected})")
    if errs:
        raise WrapError(f"{where}: " + "; ".join(errs))
    return [exp[p] for p in low]


def _check_junctions(junctions, sub: spnet.Subckt) -> list[tuple[str, str, str, float, float]]:
    """(model, anode, cathode, area, perim) per junction, nets as the extraction spells them."""
    nets = {}
    for p in sub.ports:
        nets.setdefault(p.lower(), p)
    for ln in sub.lines:
        for n in element_nets(ln):
            nets.setdefault(n.lower(), n)
    out, errs = [], []
    for i, j in enumerate(junctions or []):
        tag = f"junction {i + 1}"
        if not isinstance(j, dict) or set(j) != set(JUNCTION_KEYS):
            errs.append(f"{tag}: expected keys {list(JUNCTION_KEYS)}, got "
                        f"{sorted(j) if isinstance(j, dict) else repr(j)}")
            continue
        try:
            model = junction_model(j["model"])
        except WrapError as e:
            errs.append(f"{tag}: {e}")
            continue
        vals = {}
        for k in ("area_um2", "perim_um"):
            v = j[k]
            ok = isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
            if not ok or v < 0 or (k == "area_um2" and v == 0):
                errs.append(f"{tag}: {k} must be a number {'> 0' if k == 'area_um2' else '>= 0'}, got {v!r}")
            vals[k] = v
        a, c = str(j["anode"]), str(j["cathode"])
        absent = [n for n in (a, c) if n.lower() not in nets]
        if absent:
            errs.append(f"{tag} ({model}): net(s) {absent} do not occur in .subckt {sub.name} "
                        f"(its nets: {sorted(nets.values())})")
            continue
        if a.lower() == c.lower():
            errs.append(f"{tag}: anode and cathode are both {a}")
            continue
        if not errs:
            out.append((model, nets[a.lower()], nets[c.lower()], float(vals["area_um2"]), float(vals["perim_um"])))
    if errs:
        raise WrapError("; ".join(errs))
    return out


def _param(name: str, v, d: Design) -> float:
    if v is None:
        return d.params[name]
    ok = isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0
    if not ok:
        raise WrapError(f"{name}_default must be a capacitance > 0 F, got {v!r}")
    return float(v)


BLEED_OHM = 1e12          # from each floating conductor to vss (bench-only, see bleeder_lines)
BLEED_NET = "vss"


def floating_nodes(sub: spnet.Subckt) -> list[str]:
    """Nodes of `sub` that only capacitors touch (no device, resistor or source, not a port): the
    drawn floating conductors, e.g. the dummy poly stripes of the matched devices."""
    cap, other = set(), set()
    for ln in sub.lines:
        st = ln.split("$")[0].strip()
        if not st or st[0] in "*+.":
            continue
        nets = element_nets(st)
        (cap if st[0] in "Cc" else other).update(n.lower() for n in nets)
    ports = {p.lower() for p in sub.ports}
    return sorted(n for n in cap - other - ports if n != "0")


def bleeder_lines(sub: spnet.Subckt) -> list[str]:
    """One BLEED_OHM resistor to vss per floating node: with capacitors alone the node has no DC
    path and the operating point is singular (measured: "singular matrix: check node
    xdut.xactive.a_19916_18008#", a dummy poly stripe; gmin and source stepping failed).  1 Tohm
    moves no AC figure (its admittance is 1e-12 S against the stripe's fF at 100 MHz, ~1e-6 S)."""
    if BLEED_NET not in {p.lower() for p in sub.ports}:
        raise WrapError(f".subckt {sub.name} has no port {BLEED_NET} for the floating-node bleeders")
    return [f"RBLEED{k} {n} {BLEED_NET} {BLEED_OHM:g}" for k, n in enumerate(floating_nodes(sub), start=1)]


def wrap(extracted_spice: Path, active_cell: str, out: Path, junctions=(), c1_default=None,
         c2_default=None) -> Path:
    """Write the post-layout gyrator_core netlist (module docstring) to `out`; returns `out`.
    Raises WrapError (nothing written) when the extracted file, a port, a junction or a default
    does not give one."""
    gen = generator()
    d = core_design()
    a = d.active()
    if [c for c in d.bank_caps] != ["C1", "C2"] or sorted(d.params) != ["c1", "c2"]:
        raise WrapError(f"design: bank caps {d.bank_caps}, parameters {sorted(d.params)}; the wrapper is "
                        "written for the banks C1 (c1) and C2 (c2)")
    src = Path(extracted_spice)
    try:
        text = src.read_text(errors="replace")
    except OSError as e:
        raise WrapError(f"cannot read {src}: {e}") from e
    try:
        blocks = spnet.subckts(text)
    except ValueError as e:
        raise WrapError(f"{src}: unparsable: {e}") from e
    if active_cell.lower() == WRAPPER_CELL.lower():
        raise WrapError(f"the active cell may not be called {WRAPPER_CELL} (the wrapper's name)")
    if any(b.name.lower() == WRAPPER_CELL.lower() for b in blocks):
        raise WrapError(f"{src} defines a .subckt {WRAPPER_CELL} itself; the wrapper would clash with it")
    hits = [b for b in blocks if b.name.lower() == active_cell.lower()]
    if len(hits) != 1:
        raise WrapError(f"{src}: expected one .subckt {active_cell}, found {len(hits)} "
                        f"(blocks: {[b.name for b in blocks]})")
    sub = hits[0]
    nets = _port_map(sub.ports, a.pins, f"{src}: .subckt {sub.name}")
    juncs = _check_junctions(junctions, sub)
    names = {ln.split()[0].lower() for ln in sub.lines}
    jlines = [ln for k, j in enumerate(juncs, start=1) for ln in junction_lines(k, *j)]
    jlines += bleeder_lines(sub)
    clash = [ln.split()[0] for ln in jlines if ln.split()[0].lower() in names]
    inner = {n.lower() for ln in sub.lines for n in element_nets(ln)} | {p.lower() for p in sub.ports}
    clash += [f"net junc{k}_a" for k in range(1, len(juncs) + 1) if f"junc{k}_a" in inner]
    if clash:
        raise WrapError(f".subckt {sub.name} already has {clash}")
    c1 = _param("c1", c1_default, d)
    c2 = _param("c2", c2_default, d)

    # 1 + 2: the extracted file, line by line, the junctions before the active cell's .ends
    body: list[str] = []
    cur = None
    for raw in text.splitlines():
        st = raw.strip()
        low = st.lower()
        if not st or st.startswith(("*", "+")):
            body.append(raw)              # a comment, or a continuation of the statement before
            continue
        if low.startswith(".subckt"):
            cur = st.split()[1]
        elif re.match(r"\.ends\b", low):
            if cur is not None and cur.lower() == active_cell.lower() and jlines:
                body.append("* junctions and floating-node bleeders (pgflow/postlayout.py wrap): area um^2, perim um")
                body += jlines
            cur = None
        elif cur is None:
            if low == ".end":
                continue
            raise WrapError(f"{src}: top-level statement outside every .subckt: {st[:80]!r} "
                            "(an extracted netlist holds subcircuits only)")
        body.append(raw)
    # 3: the wrapper
    pars = f" c1={c1:g} c2={c2:g}"
    wrapper = [
        f"* {WRAPPER_CELL}: post-layout wrapper (pgflow/postlayout.py) of {sub.name} from {src}",
        f"* ports of {sub.name} mapped by name; C1 / C2 as the schematic's sim netlist writes them",
        f".subckt {WRAPPER_CELL} {' '.join(d.pins)}{pars}",
        f"{ACTIVE_INSTANCE} {' '.join(nets)} {sub.name}",
        *(gen.bank_line(d, n, lvs=False) for n in d.bank_caps),
        ".ends",
    ]
    header = [f"* post-layout netlist of {WRAPPER_CELL}: {src.name} ({sub.name}, ports by name) + bank caps "
              f"{', '.join(d.bank_caps)} + {len(jlines)} junction(s); written by pgflow/postlayout.py wrap()"]
    result = "\n".join([*header, *body, *wrapper]) + "\n"
    # the result must read back as the benches read it
    try:
        rb = spnet.subckts(result)
    except ValueError as e:
        raise WrapError(f"internal: the wrapped netlist does not parse: {e}") from e
    w = spnet.find(rb, WRAPPER_CELL)
    act = spnet.find(rb, sub.name)
    if w is None or w.ports != d.pins or act is None or len(act.lines) != len(sub.lines) + len(jlines):
        raise WrapError("internal: the wrapped netlist does not hold what was written")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(result)
    return out


# ----------------------------------------------------------------------------- the flow step
ACTIVE_CELL = "gyrator_core_active"
PW2DN = JUNCTION_FAMILY + "pw2dn"
#: the post-layout views the flow writes: view -> (extracted file suffix of the active cell, wrapped file)
VIEWS = {"pex_c": ("pex.spice", "gyrator_core.pex_c.spice"),
         "pex_rc": ("pex_rc.spice", "gyrator_core.pex_rc.spice")}


def well_junctions(layout_json: Path) -> list[dict]:
    """The isolated p-wells the layout generator drew (layout.json "wells": net, area_um2, perim_um)
    as diode_pw2dn junctions p-well -> the deep n-well (vdd): Magic extracts none of them and only
    about a quarter of their capacitance (../shared/notes/sky130-dnw-facts.md)."""
    import json
    data = json.loads(Path(layout_json).read_text())
    wells = data.get("wells")
    if not wells:
        raise WrapError(f"{layout_json}: no isolated p-wells listed (key 'wells')")
    return [dict(model=PW2DN, anode=w["net"], cathode="vdd", area_um2=float(w["area_um2"]),
                 perim_um=float(w["perim_um"])) for w in wells]


def wrap_views(cell: str = ACTIVE_CELL, views=tuple(VIEWS)) -> dict[str, Path]:
    """Wrap the extracted views of `cell` (build/<cell>/) with the wells' junctions into
    build/gyrator_core/gyrator_core.<view>.spice; {view: path}."""
    b = paths.cell_build(cell)
    juncs = well_junctions(b / "layout.json")
    out = {}
    for v in views:
        src_suffix, dst = VIEWS[v]
        out[v] = wrap(b / f"{cell}.{src_suffix}", cell, paths.cell_build(WRAPPER_CELL) / dst, junctions=juncs)
    return out


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m pgflow.postlayout",
                                 description="wrap the extracted active cell into gyrator_core (post-layout views)")
    ap.add_argument("--cell", default=ACTIVE_CELL)
    ap.add_argument("--views", default=",".join(VIEWS))
    a = ap.parse_args(argv)
    try:
        res = wrap_views(a.cell, tuple(v for v in a.views.split(",") if v))
    except (WrapError, OSError, KeyError, ValueError) as e:
        print(f"postlayout: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    for v, p in res.items():
        print(f"postlayout: {v} -> {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
