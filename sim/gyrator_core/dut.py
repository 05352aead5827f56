"""The one place that renders an ngspice deck header for the redesigned gyrator_core (issue 6).

    header(corner, supply, *, netlist=NETLIST, lib_section=None) -> str
        title, `.lib` (spec conditions.model_lib[corner], or `lib_section`), `.temp` (spec),
        `.option klu`, the DUT include, the bias emulation subckt, VDD (core) and a separate
        VDDB (bias emulation, same voltage), XBIAS and XDUT (instanced by PIN NAME, never by
        position).  Every bench of the maps puts its own stimulus and `.control` after it.
    mismatch_header(corner, supply, *, netlist=NETLIST) -> str
        the same on the mismatch section (spec conditions.mismatch_lib[corner], e.g. tt_mm).
    code_lines(c1=None, c2=None, trim=None, band=None, *, netlist=NETLIST) -> list[str]
        the `alter` lines (inside .control) that set C1, C2 (F), the trim current (A; > 0 is
        drawn OUT of v3 through MTN, < 0 fed INTO v3 through MTP) and the band (1 or 2); C1 / C2
        may also be an ngspice variable of a control loop ("$c2v": `foreach c2v ...`).
    idd_lines(label=None) -> list[str]
        after an `op`: idd_a = every branch the core draws (core VDD + bias VDDB), idd_core_a =
        the core's VDD alone; with `label`, one `echo <label> idd_a idd_core_a` line.
    mismatch_lines(seed) -> list[str]
        `setseed N` + `mc_source` (re-parses the circuit with new mismatch values: every
        `alter` is lost, so code_lines must follow it).  Use with mismatch_header.

The DUT is read from its netlist: the .subckt name, its ports (checked against the design's
pins), and the element that holds each of C1 / C2:
    `XC1 ... sky130_fd_pr__cap_mim_m3_1`  -> `c.xdut.xc1.c1` (the kit subckt's internal capacitor;
                                             its series resistances stay those of the instance)
    `C1 a b {c1}` (the study-B netlist)     -> `c.xdut.c1`
The design (devices for the bias replicas, pins) is design/gyrator_core.yaml for the committed
netlist, which must not be older than the yaml and whose X<device> W/L/nf must equal it
(check_fresh).  For the study-B development netlist (`.subckt gyrator_core_b`,
analysis/redesign/b/core_b.spice) the design comes from analysis/redesign/b/core_b.py
(`study_b_design`): a development adapter only.

The bias emulation (tests/cases/bias_emulation.spice, one block per spec pin with a
bench_value; every number from spec pins.<pin>.bench_value and the design devices):
    mirror   ideal current into a one-finger replica of <device> (NMOS from vdd, PMOS to vss)
    level    (vb2) v1 + VGS of a one-finger replica of <device> at current/nf
    voltage  a fixed voltage (vg3)
    trim     (vtn, vtp) an ideal current into a one-finger replica of the trim device (MTN / MTP),
             0 A in the header, set by code_lines(trim=...) as |trim| / nf of the trim device
    sink     (ibb) an ideal current into a diode nfet mirrored 1:1 onto the pin (the bias block's
             sink; model / W / L from the bench_value)
    band     (band) a VCVS from the emulation's vdd: gain 1 = the pin at VDD, gain 0 = at vss;
             bench_value band2_at says which level is band 2; set by code_lines(band=...)
    bypass   (optional key of any bench_value) an ideal capacitor from the pin to the rail of its
             replica's source (a low-impedance bias line, as the bias block must give)
"""
from __future__ import annotations

import copy
import re
import string
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parents[2]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from pgflow import netlist as spnet  # noqa: E402
from pgflow import ngspice  # noqa: E402
from pgflow.paths import BUILD  # noqa: E402

CELL = "gyrator_core"
CASES = REPO / "tests" / "cases"
SPEC_YAML = REPO / "spec" / f"{CELL}.yaml"
DESIGN_YAML = REPO / "design" / f"{CELL}.yaml"
BIAS_TEMPLATE = CASES / "bias_emulation.spice"
#: the committed schematic netlist (xschem/gen_gyrator_core.py --netlist)
NETLIST = BUILD / CELL / f"{CELL}.sch.spice"
#: the study-B netlist: development only, until the committed netlist exists
STUDY_B_NETLIST = REPO / "analysis" / "redesign" / "b" / "core_b.spice"
SOLVER_OPTION = ".option klu"
CAPS = ("C1", "C2")
MIM = "sky130_fd_pr__cap_mim_m3_1"


class DutError(RuntimeError):
    """The DUT, the yaml inputs or a requested code do not give a deck (fail closed)."""


def fmt(x: float) -> str:
    return f"{x:.12g}"


def load_yaml(path: Path) -> dict:
    try:
        data = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise DutError(f"cannot read {path}: {e}") from e
    if not isinstance(data, dict):
        raise DutError(f"{path}: not a mapping")
    return data


def load_spec() -> dict:
    return load_yaml(SPEC_YAML)


# ------------------------------------------------------------------------------ the DUT
@dataclass(frozen=True)
class Dut:
    path: Path
    subckt: str                 # as written in the netlist
    ports: tuple[str, ...]      # the netlist's own order
    cap_paths: dict             # {"C1": "c.xdut.xc1.c1", "C2": ...}
    design: dict                # devices / resistors / pins the bias emulation is sized from
    study: bool                 # True: the study-B development netlist

    def line(self) -> str:
        """XDUT, every port on the bench net of the same name (vss on node 0)."""
        nets = ["0" if p.lower() == "vss" else p.lower() for p in self.ports]
        return f"XDUT {' '.join(nets)} {self.subckt}"


def study_b_design() -> dict:
    """The study-B sizes in the design-yaml format (development adapter)."""
    from analysis.redesign.b import core_b
    devs = {n: [m.replace("sky130_fd_pr__", ""), d, g, s, b, float(w), float(l), int(nf)]
            for n, (m, d, g, s, b, w, l, nf) in core_b.FETS.items()}
    res = {n: [a, b, v] for n, (a, b, v) in core_b.PASSIVES.items() if n.startswith("R")}
    return {"cell": "gyrator_core_b", "pins": list(core_b.PINS), "devices": devs, "resistors": res}


def _cap_path(sub: spnet.Subckt, name: str) -> str:
    """The ngspice path of the capacitor that holds C1 / C2 inside XDUT."""
    n = name.lower()
    hits = []
    for ln in sub.lines:
        tok = ln.split()
        el = tok[0].lower()
        if el == n and el.startswith("c"):
            hits.append(f"c.xdut.{n}")
        elif el == f"x{n}":
            nodes = [t for t in tok[1:] if "=" not in t]
            if not nodes or nodes[-1].lower() != MIM:
                raise DutError(f"{sub.name}: X{name} is not a {MIM} instance: {ln}")
            mult = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", ln)}
            for k in ("m", "mf", "mult"):
                if k in mult and float(mult[k]) != 1.0:
                    raise DutError(f"{sub.name}: X{name} has {k}={mult[k]}; the alter path sets ONE "
                                   "capacitor, a multiplied instance would not be the value set")
            hits.append(f"c.xdut.x{n}.c1")     # the kit subckt's internal capacitor is `c1`
    if len(hits) != 1:
        raise DutError(f"{sub.name}: expected one element {name} or X{name}, found {len(hits)}")
    return hits[0]


_PARAM_RE = re.compile(r"\b(W|L|nf)\s*=\s*([0-9.eE+-]+)(?=\s|$)", re.IGNORECASE)


def check_fresh(netlist_path: Path, sub: spnet.Subckt, design: dict) -> None:
    """The bias replicas are sized from design/gyrator_core.yaml: a netlist older than the yaml,
    or whose named devices (XM1, XM6, ... in a schematic netlist) differ from it in W / L / nf,
    would be biased for another design (fail closed: regenerate the netlist)."""
    if Path(netlist_path).stat().st_mtime < DESIGN_YAML.stat().st_mtime:
        raise DutError(f"{netlist_path} is older than {DESIGN_YAML.name}: stale netlist (make netlist)")
    devs = design.get("devices") or {}
    for ln in sub.elements("X"):
        name = ln.split()[0][1:]
        if name not in devs:
            continue
        got = {k.lower(): float(v) for k, v in _PARAM_RE.findall(ln)}
        _, _, _, _, _, w, l, nf = devs[name]
        want = {"w": float(w), "l": float(l), "nf": float(nf)}
        if any(k not in got or abs(got[k] - want[k]) > 1e-9 * max(1.0, want[k]) for k in want):
            raise DutError(f"{netlist_path}: X{name} has {got}, design/gyrator_core.yaml says {want}: "
                           "stale netlist (make netlist)")


@lru_cache(maxsize=8)
def _load(path: str, mtime: float, design_mtime: float) -> Dut:
    p = Path(path)
    try:
        blocks = spnet.read_subckts(p)
    except (OSError, ValueError) as e:
        raise DutError(f"{p}: unreadable netlist: {e}") from e
    subs = [b for b in blocks if b.name.lower() in (CELL, f"{CELL}_b")]
    if len(subs) != 1:
        raise DutError(f"{p}: expected one .subckt {CELL} (or the study's {CELL}_b), "
                       f"found {[b.name for b in blocks]}")
    sub = subs[0]
    study = sub.name.lower() == f"{CELL}_b"
    design = study_b_design() if study else load_yaml(DESIGN_YAML)
    want = sorted(x.lower() for x in design.get("pins") or [])
    if sorted(x.lower() for x in sub.ports) != want:
        raise DutError(f"{p}: .subckt {sub.name} ports {sub.ports} differ from the design pins {design.get('pins')}")
    if not study:
        check_fresh(p, sub, design)
    caps = {c: _cap_path(sub, c) for c in CAPS}
    return Dut(p, sub.name, tuple(sub.ports), caps, design, study)


def load(netlist: Path | str | None = None) -> Dut:
    p = Path(netlist or NETLIST).resolve()
    if not p.is_file():
        raise DutError(f"netlist {p} does not exist (make netlist: xschem/gen_gyrator_core.py --netlist)")
    dm = DESIGN_YAML.stat().st_mtime if DESIGN_YAML.is_file() else 0.0
    return _load(str(p), p.stat().st_mtime, dm)


# ------------------------------------------------------------------------------ bias emulation
@dataclass
class Replica:
    pin: str
    block: str                 # mirror_n | mirror_p | level_n | voltage | trim_n | trim_p | band
    values: dict
    nf: int = 1                # trim: fingers of the trim device (replica current = trim / nf)


def _device(design: dict, name: str) -> tuple:
    devs = design.get("devices") or {}
    if name not in devs:
        raise DutError(f"bench_value names device {name!r}, not in design devices {sorted(devs)}")
    d = devs[name]
    if not (isinstance(d, (list, tuple)) and len(d) == 8):
        raise DutError(f"design device {name}: expected [model, d, g, s, b, W, L, nf], got {d!r}")
    model, dr, g, s, b, w, l, nf = d
    if not (isinstance(nf, int) and nf >= 1 and w > 0 and l > 0):
        raise DutError(f"design device {name}: bad W/L/nf {w}/{l}/{nf}")
    return model, dr, g, s, b, float(w), float(l), nf


def _gate_reaches(design: dict, gate: str, pin: str) -> bool:
    """The device gate is the pin, or one resistor of the design joins them (RB1, RB6)."""
    if gate == pin:
        return True
    for r in (design.get("resistors") or {}).values():
        ends = {r.get("a"), r.get("b")} if isinstance(r, dict) else set(r[:2])   # {a, b, ohm} or [a, b, L]
        if ends == {gate, pin}:
            return True
    return False


def bench_pins(spec: dict) -> dict:
    """{pin: bench_value} of every spec pin the bench drives (those with a bench_value)."""
    return {p: v["bench_value"] for p, v in spec["pins"].items()
            if isinstance(v, dict) and "bench_value" in v}


def bias_replicas(spec: dict, design: dict) -> list[Replica]:
    """One Replica per driven pin, computed from its bench_value and the design devices."""
    out = []
    for pin, bv in bench_pins(spec).items():
        if not isinstance(bv, dict) or "kind" not in bv:
            raise DutError(f"pin {pin}: bench_value with a kind is required")
        kind = bv["kind"]
        byp = bv.get("bypass")
        if kind == "voltage":
            if bv.get("unit") != "V":
                raise DutError(f"pin {pin}: a voltage bench_value needs unit V")
            out.append(Replica(pin, "voltage", dict(PIN=pin, V=fmt(float(bv["value"])), BYPASS="")))
            continue
        if kind == "band":
            if bv.get("unit") != "V" or bv.get("band2_at") not in ("vss", "vdd"):
                raise DutError(f"pin {pin}: a band bench_value needs unit V and band2_at vss|vdd")
            out.append(Replica(pin, "band", dict(PIN=pin, GAIN1="1" if bv["band2_at"] == "vss" else "0",
                                                 BAND2_AT=bv["band2_at"], BYPASS="")))
            continue
        if kind == "sink":
            if bv.get("unit") != "A" or not float(bv.get("current", 0)) > 0 or \
                    not str(bv.get("model", "")).startswith("nfet"):
                raise DutError(f"pin {pin}: a sink bench_value needs unit A, current > 0 and an nfet model")
            out.append(Replica(pin, "sink_n", dict(PIN=pin, MODEL=bv["model"], W=fmt(float(bv["W"])),
                                                   L=fmt(float(bv["L"])), ITOT=fmt(float(bv["current"])))))
            continue
        if kind not in ("mirror", "level", "trim"):
            raise DutError(f"pin {pin}: unknown bench_value kind {kind!r}")
        model, dr, g, s, b, w, l, nf = _device(design, bv["device"])
        pol = "n" if model.startswith("nfet") else "p" if model.startswith("pfet") else None
        if pol is None:
            raise DutError(f"pin {pin}: device {bv['device']} model {model} is not a fet")
        if not _gate_reaches(design, g, pin):
            raise DutError(f"pin {pin}: the gate of {bv['device']} ({g}) is not driven from {pin}")
        rail = "vss" if pol == "n" else "vdd"
        vals = dict(PIN=pin, DEV=bv["device"], MODEL=model, WTOT=fmt(w), L=fmt(l), NF=str(nf),
                    W=fmt(w / nf), RAIL=rail)
        vals["BYPASS"] = "" if byp is None else f"C{pin}BYP {pin} {rail} {fmt(float(byp))}"
        if kind == "trim":
            if bv.get("unit") != "A":
                raise DutError(f"pin {pin}: a trim bench_value needs unit A")
            if s != rail or b not in (s, rail):
                raise DutError(f"pin {pin}: trim device {bv['device']} source/body {s}/{b}, not {rail}")
            vals["BODY"] = rail
            out.append(Replica(pin, f"trim_{pol}", vals, nf=nf))
            continue
        itot = float(bv["current"])
        if not itot > 0:
            raise DutError(f"pin {pin}: bench_value current must be > 0")
        vals.update(ITOT=fmt(itot), I=fmt(itot / nf))
        if kind == "mirror":
            if bv.get("unit") != "A":
                raise DutError(f"pin {pin}: a mirror bench_value needs unit A")
            if s != rail:
                raise DutError(f"pin {pin}: mirror device {bv['device']} has its source on {s}, not {rail}")
            vals["BODY"] = rail if b == s else b
            block = f"mirror_{pol}"
        else:
            if pol != "n":
                raise DutError(f"pin {pin}: a level bench_value is written for an NMOS device only")
            if g != pin:
                raise DutError(f"pin {pin}: level device {bv['device']} gate {g} is not {pin}")
            vals["V1"] = fmt(float(bv["v1"]))
            vals["BODY"] = f"{pin}_lvl" if b == s else b
            block = "level_n"
        if vals["BODY"] not in ("vss", "vdd", f"{pin}_lvl"):
            raise DutError(f"pin {pin}: body net {b} of {bv['device']} has no bench equivalent")
        out.append(Replica(pin, block, vals))
    if not out:
        raise DutError("spec has no pins with a bench_value")
    return out


def template(text: str, values: dict, what: str) -> str:
    try:
        out = string.Template(text).substitute(values)
    except (KeyError, ValueError) as e:
        raise DutError(f"{what}: placeholder not filled: {e}") from e
    if "${" in out:
        raise DutError(f"{what}: unfilled placeholder left")
    return out


_BLOCK_RE = re.compile(r"^\*@block (\w+)\n(.*?)^\*@endblock\n?", re.S | re.M)


def render_bias_emulation(spec: dict, design: dict) -> str:
    text = BIAS_TEMPLATE.read_text()
    blocks = {m.group(1): m.group(2) for m in _BLOCK_RE.finditer(text)}
    head = _BLOCK_RE.sub("", text).rstrip("*\n") + "\n"
    reps = bias_replicas(spec, design)
    body = []
    for r in reps:
        if r.block not in blocks:
            raise DutError(f"bias_emulation.spice has no block {r.block!r}")
        rendered = template(blocks[r.block], r.values, f"bias block {r.block} ({r.pin})")
        body.append("\n".join(ln for ln in rendered.splitlines() if ln.strip()))
    ports = "vdd vss " + " ".join(r.pin for r in reps)
    return template(head, dict(PORTS=ports, BLOCKS="\n".join(body)), "bias_emulation.spice")


def bias_line(spec: dict, design: dict) -> str:
    return f"XBIAS vddb 0 {' '.join(r.pin for r in bias_replicas(spec, design))} biasemu"


# ------------------------------------------------------------------------------ the header
def lib_section_of(spec: dict, corner: str, mismatch: bool = False) -> str:
    key = "mismatch_lib" if mismatch else "model_lib"
    libs = spec["conditions"].get(key) or {}
    if corner not in libs:
        raise DutError(f"spec conditions.{key} has no section for corner {corner!r}")
    return str(libs[corner])


def header(corner: str, supply: str, *, netlist: Path | str | None = None,
           lib_section: str | None = None, spec: dict | None = None) -> str:
    """Title, models, temperature, solver, DUT include, bias emulation, supplies, XBIAS, XDUT."""
    spec = load_spec() if spec is None else spec
    dut = load(netlist)
    section = lib_section or lib_section_of(spec, corner)
    try:
        lib = ngspice.lib_line(section)
    except ValueError as e:
        raise DutError(str(e)) from e
    v = fmt(float(supply))
    return "\n".join([
        f"* gyrator_core {corner} {supply} V ({section}) {'study-B netlist' if dut.study else 'schematic'}",
        lib,
        f".temp {fmt(float(spec['conditions']['temperature_C']))}",
        SOLVER_OPTION,
        f".include {dut.path}",
        render_bias_emulation(spec, dut.design).rstrip("\n"),
        f"VDD vdd 0 {v}",
        f"VDDB vddb 0 {v}",
        bias_line(spec, dut.design),
        dut.line(),
    ]) + "\n"


def mismatch_header(corner: str, supply: str, *, netlist: Path | str | None = None,
                    spec: dict | None = None) -> str:
    spec = load_spec() if spec is None else spec
    return header(corner, supply, netlist=netlist, spec=spec,
                  lib_section=lib_section_of(spec, corner, mismatch=True))


def mismatch_lines(seed: int) -> list[str]:
    if not (isinstance(seed, int) and seed >= 1):
        raise DutError(f"seed must be a positive integer, got {seed!r}")
    return [f"setseed {seed}", "mc_source"]


def code_lines(c1: float | None = None, c2: float | None = None, trim: float | None = None,
               band: int | None = None, *, netlist: Path | str | None = None,
               spec: dict | None = None) -> list[str]:
    """`alter` lines for a code point (None: leave that knob as it is)."""
    out = []
    dut = load(netlist) if (c1 is not None or c2 is not None or trim is not None) else None
    for name, val in (("C1", c1), ("C2", c2)):
        if val is None:
            continue
        if isinstance(val, str):            # an ngspice variable of a control loop, e.g. "$c2v"
            if not re.fullmatch(r"\$\w+", val):
                raise DutError(f"{name}: {val!r} is neither a value in F nor a $variable")
            out.append(f"alter {dut.cap_paths[name]} = {val}")
            continue
        if not val > 0:
            raise DutError(f"{name} must be > 0 F, got {val!r}")
        out.append(f"alter {dut.cap_paths[name]} = {fmt(val)}")
    if trim is None and band is None:
        return out
    spec = load_spec() if spec is None else spec
    if trim is not None:
        reps = [r for r in bias_replicas(spec, dut.design) if r.block.startswith("trim_")]
        if sorted(r.block for r in reps) != ["trim_n", "trim_p"]:
            raise DutError(f"the spec needs one NMOS and one PMOS trim pin, has {[r.pin for r in reps]}")
        for r in reps:
            amps = max(trim, 0.0) if r.block == "trim_n" else max(-trim, 0.0)
            out.append(f"alter i.xbias.i{r.pin} dc = {fmt(amps / r.nf)}")
    if band is not None:
        if band not in (1, 2):
            raise DutError(f"band must be 1 or 2, got {band!r}")
        bands = [p for p, bv in bench_pins(spec).items() if bv.get("kind") == "band"]
        if len(bands) != 1:
            raise DutError(f"the spec needs one band pin, has {bands}")
        bv = bench_pins(spec)[bands[0]]
        at_vdd = (band == 1) == (bv["band2_at"] == "vss")
        out.append(f"alter e.xbias.e{bands[0]} gain = {1 if at_vdd else 0}")
    return out


def idd_lines(label: str | None = None) -> list[str]:
    """After an `op`: every branch (core VDD + bias emulation VDDB) and the core's VDD alone, in A."""
    out = ["let idd_a = -i(vdd) - i(vddb)", "let idd_core_a = -i(vdd)"]
    if label:
        out.append(f"echo {label} $&idd_a $&idd_core_a")
    return out


def trim_nf(spec: dict | None = None, netlist: Path | str | None = None) -> dict:
    """{pin: fingers of its trim device} (the replica carries trim / nf)."""
    spec = load_spec() if spec is None else spec
    return {r.pin: r.nf for r in bias_replicas(spec, load(netlist).design) if r.block.startswith("trim_")}


def design_copy(netlist: Path | str | None = None) -> dict:
    return copy.deepcopy(load(netlist).design)


def render_case(path: Path, values: dict, items: list[tuple[str, dict]], slot: str = "POINTS") -> str:
    """Render a tests/cases bench with `*@block` templates: the head (everything outside the
    blocks) gets `values`, and `slot` in it gets the blocks of `items` [(block name, values)], in
    order (how the maps loop their points inside one ngspice process); a block sees the head's
    values too, its own win."""
    text = Path(path).read_text()
    blocks = {m.group(1): m.group(2) for m in _BLOCK_RE.finditer(text)}
    head = _BLOCK_RE.sub("", text).rstrip("*\n") + "\n"
    body = []
    for name, vals in items:
        if name not in blocks:
            raise DutError(f"{Path(path).name} has no block {name!r}")
        body.append(template(blocks[name], dict(values, **vals), f"{Path(path).name} block {name}").rstrip("\n"))
    return template(head, dict(values, **{slot: "\n".join(body)}), Path(path).name)
