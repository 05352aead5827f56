"""sch_par: the schematic of gyrator_core annotated with the parasitics its layout adds.  Fails closed.

    python -m pgflow.schpar [--out build/gyrator_core/gyrator_core.sch_par_x.spice] [--json .../sch_par_x.json]
        (the flow step, `make schpar`, see main())

Two views carry a layout's parasitics.  This module's, "sch_par_x", is the layout AS DRAWN: reduced
from the two extractions of the landed layout cell, checked against the R+C view it was reduced from
(sim/gyrator_core/view_check.py, build/gyrator_core/view_check.json).  "sch_par", the design view of
issue 12, is pgflow/parasitics.py's: the same reduction made a model of the device sizes and the
drawing style, written for the committed design in the next layout's style.

Why: the core is a cancellation circuit (analysis/attempts/README.md): a few ohms at a common-gate
source or tens of fF on a coupling divider move its rows more than a code can take back, so the
sizing must see the parasitics.  The R+C extraction itself (about 8.6k resistors) costs ~2 s per
Zin point; the annotated schematic keeps the schematic's device lines and adds a few tens of lumped
elements, so the maps run on it at schematic speed.

What the view holds (one `.subckt gyrator_core_active`, then pgflow/postlayout.py wrap() around it
exactly as around an extraction: C1 / C2 on the pins, the p-wells' diode_pw2dn junctions, 1 Tohm
bleeders on floating conductors):
  * every device line of the schematic's active cell (build/gyrator_core/gyrator_core_active.sch.spice)
    as xschem wrote it, but each terminal that carries a series resistance moved to a node of its own,
    `<net>__<device>_<role>` (role d g s b of a FET, top / bottom of a MiM, a / b of a resistor), joined
    to the net by `RP<device>_<role>`;
  * a pin net whose landing (the pin) has a resistance of its own: the devices sit on the net's star
    centre `<net>__x`, joined to the pin by `RPpin_<net>`;
  * per pair of nets, the extracted capacitance between them (`CP<k> a b`), on the nets' star centres;
    a net the schematic does not have (a floating conductor: dummy poly) keeps its extracted name.

Reductions (each from a Magic extraction of the layout cell, pgflow/pex.py):
  * capacitance (reduce_c, the C-only extraction): every C element summed per unordered pair of nets;
  * series resistance (reduce_rc, the R+C extraction, Magic extresist): per net, every device terminal
    is a GROUP of sub-nodes (one per finger: `v1.t62`), the pin (if the net is a pin of the cell) one
    more group.  Between two groups A and B the resistance is the one a current sees that enters A
    split over its finger terminals as the fingers carry it (1/nf each) and leaves B the same way:
    R_AB = J.V / I^2 with J that injection and V the net's node voltages (its Laplacian, one node
    grounded; the energy, so the same whichever node is grounded).  The groups' star resistances r_i
    are the non-negative least-squares fit of R_AB = r_A + r_B over every pair (exact for three groups;
    two groups share R_AB equally).  The fit's worst residual is reported per net (star_residual_ohm).

Which nets: every net of the active cell but the ones the R+C extraction leaves resistance-free
(layout.json `rc_ignore`: supplies and bias lines), so that sch_par and pex_rc describe the same
circuit.  Devices are matched to the design by (model, gate net, the drain/source nets, L, finger W)
for FETs, by their nets for MiMs and resistors; a device of the design with a finger count other than
its nf in the extraction, an extracted device that matches none or two, or a net of the R+C graph that
is not connected, fails closed (SchParError).
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import nnls
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

from . import netlist as spnet
from . import paths
from . import postlayout as PL
from .design import Design

ACTIVE_CELL = PL.ACTIVE_CELL
CORE = PL.WRAPPER_CELL
#: sub-node separator of Magic's extresist names (`v1.t62`, `v1.n12`)
SUB_SEP = "."
#: a branch of a net's reduced network above this (ohm) is left out (its conductance is below 1e-7 of
#: the others': measured branches of the first layout span 2.9 ohm .. 4.4 kohm)
BRANCH_MAX_OHM = 1e7
#: the group name of a star's centre (a node of the net that is no terminal: `<net>__x`)
CENTRE = "x"
#: capacitances below this (F) are not written
C_WRITE_MIN_F = 1e-18
#: the name of this module's view (the layout as drawn; "sch_par" is pgflow/parasitics.py's model view)
VIEW_X = "sch_par_x"


class SchParError(ValueError):
    """The extractions, the design or the schematic netlist do not give an annotated view."""


# ------------------------------------------------------------------------------ the parasitics
@dataclass
class NetR:
    """The resistance of one net between its terminal groups, as a network among them.

    groups: the group names (`M2.s`, `CC6.bottom`, `pin`); omega {"A|B": R_AB}: the effective
    resistance between every pair (module docstring); branches {"A|B": ohm}: the network with one node
    per group that has exactly those effective resistances (the Kron reduction: its Laplacian is the
    pseudo-inverse of -1/2 P omega P, P the centring projector), a branch above BRANCH_MAX_OHM left out;
    hub: the group the net's capacitance is put on (the pin, else the group nearest the others)."""
    groups: list
    omega: dict
    branches: dict
    hub: str

    def to_json(self) -> dict:
        return dict(groups=self.groups, omega=self.omega, branches=self.branches, hub=self.hub)


@dataclass
class Parasitics:
    """Lumped parasitics of one layout of the active cell (or their model for a design)."""
    nets: dict = field(default_factory=dict)       # {net: NetR}
    caps: dict = field(default_factory=dict)       # {(net_a, net_b) sorted: F}
    source: dict = field(default_factory=dict)     # where it came from (files, style)

    def term_r(self) -> dict:
        """{(device, role) or ("pin", net): the star resistance of the terminal} -- a summary for reports:
        the non-negative least-squares star of each net's omega (exact for three groups)."""
        out = {}
        for net, nr in self.nets.items():
            r, _ = star_fit(nr.groups, {tuple(k.split("|")): v for k, v in nr.omega.items()})
            for g, v in r.items():
                out[("pin", net) if g == "pin" else tuple(g.rsplit(".", 1))] = v
        return out

    def to_json(self) -> dict:
        return dict(nets={n: v.to_json() for n, v in sorted(self.nets.items())},
                    caps={f"{a}|{b}": v for (a, b), v in sorted(self.caps.items())},
                    term_r={f"{d}.{r}": v for (d, r), v in sorted(self.term_r().items())},
                    source=self.source)

    @classmethod
    def from_json(cls, d: dict) -> "Parasitics":
        try:
            nets = {n: NetR(list(v["groups"]), {k: float(x) for k, x in v["omega"].items()},
                            {k: float(x) for k, x in v["branches"].items()}, str(v["hub"]))
                    for n, v in d["nets"].items()}
            caps = {tuple(k.split("|")): float(v) for k, v in d["caps"].items()}
        except (KeyError, AttributeError, TypeError, ValueError) as e:
            raise SchParError(f"parasitics json: {type(e).__name__}: {e}") from e
        for k, v in caps.items():
            if len(k) != 2 or not (math.isfinite(v) and v >= 0):
                raise SchParError(f"parasitics json: bad capacitance {k}: {v}")
        for n, nr in nets.items():
            for k, v in [*nr.omega.items(), *nr.branches.items()]:
                a, _, b = k.partition("|")
                if a not in nr.groups or b not in nr.groups or not (math.isfinite(v) and v > 0):
                    raise SchParError(f"parasitics json: net {n}: bad resistance {k}: {v}")
            if nr.hub not in nr.groups:
                raise SchParError(f"parasitics json: net {n}: hub {nr.hub} is not one of its groups")
        return cls(nets=nets, caps=caps, source=d.get("source", {}))


# ------------------------------------------------------------------------------ reading netlists
def _top(path: Path, cell: str) -> spnet.Subckt:
    try:
        blocks = spnet.read_subckts(path)
    except (OSError, ValueError) as e:
        raise SchParError(f"{path}: unreadable: {e}") from e
    sub = spnet.find(blocks, cell)
    if sub is None:
        raise SchParError(f"{path}: no .subckt {cell} (blocks: {[b.name for b in blocks]})")
    return sub


def base(node: str) -> str:
    """The net of an extresist sub-node (`v1.t62` -> `v1`), lower case."""
    return node.split(SUB_SEP, 1)[0].lower()


def _value(tok: str, where: str) -> float:
    try:
        return PL_number(tok)
    except ValueError as e:
        raise SchParError(f"{where}: unparsable value {tok!r}") from e


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def PL_number(tok: str) -> float:
    """A SPICE number (`0.21511p`, `2.38716k`, `9.00382`)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", tok.strip(), re.I)
    if not m:
        raise ValueError(tok)
    return float(m.group(1)) * (_SUFFIX[m.group(2).lower()] if m.group(2) else 1.0)


@dataclass
class ExtDevice:
    """One extracted element (a finger of a FET, a MiM, a resistor) with its nodes by role."""
    line: str
    model: str
    nodes: dict          # role -> node (sub-node name as extracted)
    params: dict


def _fet_key(model: str, g: str, d: str, s: str, l: float, wf: float) -> tuple:
    return (model, g, tuple(sorted((d, s))), round(l, 3), round(wf, 3))


def extracted_devices(sub: spnet.Subckt) -> list[ExtDevice]:
    """Every X element of an extracted cell: FETs (d g s b), MiMs (top bottom), poly resistors (a b body)."""
    out = []
    for ln in sub.elements("X"):
        toks = ln.split()
        pos = [t for t in toks[1:] if "=" not in t]
        if not pos:
            raise SchParError(f"unparsable element: {ln}")
        model = pos[-1].lower().replace("sky130_fd_pr__", "")
        nodes = pos[:-1]
        params = {}
        for t in toks[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = _value(v, ln)
        if "fet" in model:
            if len(nodes) != 4:
                raise SchParError(f"FET with {len(nodes)} nodes: {ln}")
            roles = dict(zip(("d", "g", "s", "b"), nodes))
        elif model.startswith("cap_mim"):
            if len(nodes) != 2:
                raise SchParError(f"MiM with {len(nodes)} nodes: {ln}")
            roles = dict(zip(("top", "bottom"), nodes))
        elif model.startswith("res_"):
            if len(nodes) != 3:
                raise SchParError(f"resistor with {len(nodes)} nodes: {ln}")
            roles = dict(zip(("a", "b", "body"), nodes))
        else:
            raise SchParError(f"extracted element of an unknown kind {model!r}: {ln}")
        out.append(ExtDevice(ln, model, roles, params))
    return out


def match_devices(ext: list[ExtDevice], design: Design) -> dict[str, list[tuple[ExtDevice, dict]]]:
    """{design device: [(extracted element, {design role: extracted node})]} -- every element matched to
    exactly one design device; FET finger counts equal nf.  Fails closed otherwise."""
    fkeys = {}
    for n, f in design.fets.items():
        k = _fet_key(f.model, f.g.lower(), f.d.lower(), f.s.lower(), f.l, f.w / f.nf)
        if k in fkeys:
            raise SchParError(f"devices {fkeys[k]} and {n} cannot be told apart in an extraction ({k})")
        fkeys[k] = n
    ckeys = {}
    for n, c in design.caps.items():
        k = tuple(sorted((c.top.lower(), c.bottom.lower())))
        if k in ckeys:
            raise SchParError(f"MiMs {ckeys[k]} and {n} on the same nets")
        ckeys[k] = n
    rkeys = {}
    for n, r in design.res.items():
        k = (r.model, tuple(sorted((r.a.lower(), r.b.lower()))))
        if k in rkeys:
            raise SchParError(f"resistors {rkeys[k]} and {n} on the same nets")
        rkeys[k] = n
    out: dict[str, list] = defaultdict(list)
    for e in ext:
        nb = {r: base(x) for r, x in e.nodes.items()}
        if "fet" in e.model:
            k = _fet_key(e.model, nb["g"], nb["d"], nb["s"], e.params.get("l", -1), e.params.get("w", -1))
            name = fkeys.get(k)
            if name is None:
                raise SchParError(f"extracted FET matches no design device: {e.line}")
            f = design.fets[name]
            # the extraction draws a finger either way round: the role follows the net (a flipped
            # finger's ad/pd describe the design's source: extracted_lines swaps them back)
            if nb["d"] == f.d.lower() and nb["s"] == f.s.lower():
                roles = {"d": e.nodes["d"], "s": e.nodes["s"]}
            elif nb["d"] == f.s.lower() and nb["s"] == f.d.lower():
                roles = {"d": e.nodes["s"], "s": e.nodes["d"], "flipped": True}
            else:
                raise SchParError(f"internal: {e.line} against {name}")
            roles.update(g=e.nodes["g"], b=e.nodes["b"])
        elif e.model.startswith("cap_mim"):
            name = ckeys.get(tuple(sorted(nb.values())))
            if name is None:
                raise SchParError(f"extracted MiM matches no design capacitor: {e.line}")
            c = design.caps[name]
            if nb["top"] != c.top.lower():
                raise SchParError(f"MiM {name}: top plate on {nb['top']}, the design has {c.top}")
            roles = dict(e.nodes)
        else:
            name = rkeys.get((e.model, tuple(sorted((nb["a"], nb["b"])))))
            if name is None:
                raise SchParError(f"extracted resistor matches no design resistor: {e.line}")
            r = design.res[name]
            roles = ({"a": e.nodes["a"], "b": e.nodes["b"]} if nb["a"] == r.a.lower()
                     else {"a": e.nodes["b"], "b": e.nodes["a"]})
        out[name].append((e, roles))
    for n, f in design.fets.items():
        got = len(out.get(n, []))
        if got != f.nf:
            raise SchParError(f"{n}: {got} extracted fingers, the design has nf = {f.nf}")
    for n in [*design.caps, *design.res]:
        if len(out.get(n, [])) != 1:
            raise SchParError(f"{n}: {len(out.get(n, []))} extracted elements, expected 1")
    return dict(out)


def design_role_net(design: Design, dev: str, role: str) -> str:
    if dev in design.fets:
        return getattr(design.fets[dev], role).lower()
    if dev in design.caps:
        return getattr(design.caps[dev], role).lower()
    r = design.res[dev]
    return (r.a if role == "a" else r.b).lower()


# ------------------------------------------------------------------------------ capacitance
def reduce_c(c_spice: Path, cell: str = ACTIVE_CELL) -> dict:
    """{(net_a, net_b) sorted, lower case: F} summed over the C elements of the C-only extraction."""
    sub = _top(Path(c_spice), cell)
    caps: dict = defaultdict(float)
    n = 0
    for ln in sub.elements("C"):
        toks = ln.split("$", 1)[0].split()
        if len(toks) < 4:
            raise SchParError(f"{c_spice}: unparsable capacitor: {ln}")
        a, b = base(toks[1]), base(toks[2])
        v = _value(toks[3], f"{c_spice}: {ln}")
        if not (math.isfinite(v) and v >= 0):
            raise SchParError(f"{c_spice}: capacitor of {v} F: {ln}")
        n += 1
        if a == b:
            continue                        # both plates on one net: nothing between nets
        caps[tuple(sorted((a, b)))] += v
    if n == 0:
        raise SchParError(f"{c_spice}: no capacitors (not a C-only extraction?)")
    return dict(caps)


# ------------------------------------------------------------------------------ resistance
def _laplacian(nodes: list[str], res: list[tuple[str, str, float]]):
    idx = {n: i for i, n in enumerate(nodes)}
    rows, cols, vals = [], [], []
    for a, b, r in res:
        if not (r > 0 and math.isfinite(r)):
            raise SchParError(f"resistor {a}-{b} of {r} ohm")
        g = 1.0 / r
        i, j = idx[a], idx[b]
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        vals += [g, g, -g, -g]
    n = len(nodes)
    return coo_matrix((vals, (rows, cols)), shape=(n, n)).tocsc(), idx


def _connected(nodes: list[str], res) -> bool:
    parent = {n: n for n in nodes}

    def find(x):
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    for a, b, _ in res:
        parent[find(a)] = find(b)
    return len({find(n) for n in nodes}) == 1


def group_resistances(nodes: list[str], res: list, groups: dict[str, dict[str, float]]) -> dict:
    """{(A, B): R_AB} for every pair of groups; groups {name: {node: weight}} (weights sum to 1)."""
    L, idx = _laplacian(nodes, res)
    n = len(nodes)
    if n == 1:
        return {(a, b): 0.0 for i, a in enumerate(groups) for b in list(groups)[i + 1:]}
    keep = np.arange(1, n)
    lu = splu(L[keep][:, keep].tocsc())
    names = list(groups)
    vecs = {}
    for g in names:
        j = np.zeros(n)
        for node, w in groups[g].items():
            j[idx[node]] += w
        vecs[g] = j
    out = {}
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            j = vecs[a] - vecs[b]
            v = np.zeros(n)
            v[keep] = lu.solve(j[keep])
            out[(a, b)] = float(j @ v)
    return out


def star_fit(groups: list[str], pair: dict) -> tuple[dict, float]:
    """Non-negative r per group with R_AB ~ r_A + r_B; -> ({group: r}, worst |residual|)."""
    k = len(groups)
    if k == 1:
        return {groups[0]: 0.0}, 0.0
    if k == 2:
        r = pair[(groups[0], groups[1])] / 2
        return {groups[0]: r, groups[1]: r}, 0.0
    rows, rhs = [], []
    for (a, b), v in pair.items():
        row = np.zeros(k)
        row[groups.index(a)] = row[groups.index(b)] = 1.0
        rows.append(row)
        rhs.append(v)
    A, y = np.array(rows), np.array(rhs)
    x, _ = nnls(A, y)
    return dict(zip(groups, map(float, x))), float(np.max(np.abs(A @ x - y)))


def reduce_rc(rc_spice: Path, design: Design, ignore=(), cell: str = ACTIVE_CELL) -> Parasitics:
    """Series resistance per device terminal (and pin landing) from the R+C extraction."""
    sub = _top(Path(rc_spice), cell)
    ignore = {x.lower() for x in ignore}
    ports = {p.lower() for p in sub.ports}
    nets_res: dict[str, list] = defaultdict(list)
    for ln in sub.elements("R"):
        toks = ln.split("$", 1)[0].split()
        if len(toks) < 4:
            raise SchParError(f"{rc_spice}: unparsable resistor: {ln}")
        a, b = toks[1], toks[2]
        if base(a) != base(b):
            raise SchParError(f"{rc_spice}: a parasitic resistor between two nets: {ln}")
        nets_res[base(a)].append((a.lower(), b.lower(), _value(toks[3], ln)))
    if not nets_res:
        raise SchParError(f"{rc_spice}: no resistors (not an R+C extraction?)")
    matched = match_devices(extracted_devices(sub), design)
    # groups: net -> {group name: {node: weight}}
    groups: dict[str, dict[str, dict[str, float]]] = defaultdict(dict)
    for dev, elems in matched.items():
        nfing = len(elems)
        for _, roles in elems:
            for role, node in roles.items():
                if role == "flipped" or (role == "body" and dev in design.res):
                    continue
                net = base(node)
                g = groups[net].setdefault(f"{dev}.{role}", defaultdict(float))
                g[node.lower()] += 1.0 / nfing
    par = Parasitics(source=dict(rc=str(rc_spice), ignore=sorted(ignore)))
    for net, res in sorted(nets_res.items()):
        if net in ignore:
            raise SchParError(f"{rc_spice}: net {net} has resistors but is in rc_ignore")
        gs = dict(groups.get(net, {}))
        nodes = sorted({x for a, b, _ in res for x in (a, b)} | {n for g in gs.values() for n in g})
        if net in ports:
            if net not in nodes:
                raise SchParError(f"{rc_spice}: pin {net} is not a node of its own resistor network")
            gs["pin"] = {net: 1.0}
        if not _connected(nodes, res):
            raise SchParError(f"{rc_spice}: the resistor network of {net} is not connected")
        if len(gs) < 2:
            continue
        pair = group_resistances(nodes, res, gs)
        par.nets[net] = net_network(list(gs), pair, net)
    return par


def kron(groups: list[str], pair: dict) -> dict:
    """{(A, B): branch ohm} of the network among the groups whose effective resistances are `pair`."""
    k = len(groups)
    om = np.zeros((k, k))
    for (a, b), v in pair.items():
        i, j = groups.index(a), groups.index(b)
        om[i, j] = om[j, i] = v
    P = np.eye(k) - np.ones((k, k)) / k
    lap = np.linalg.pinv(-0.5 * P @ om @ P, rcond=1e-12, hermitian=True)
    out = {}
    for i in range(k):
        for j in range(i + 1, k):
            g = -lap[i, j]
            if g < -1e-9 * np.max(np.abs(lap)):
                raise SchParError(f"groups {groups[i]} / {groups[j]}: a negative branch ({1 / g:.4g} ohm): "
                                  "the effective resistances are not those of a network")
            if g > 1.0 / BRANCH_MAX_OHM:
                out[(groups[i], groups[j])] = float(1.0 / g)
    return out


def star_network(r: dict[str, float], net: str = "?") -> NetR:
    """NetR of a star: each group {name: ohm} joined to the net's centre by its resistance; the net's
    capacitance on the centre (a model's form, pgflow/parasitics.py)."""
    if not r:
        raise SchParError(f"net {net}: an empty star")
    for g, v in r.items():
        if not (math.isfinite(v) and v > 0):
            raise SchParError(f"net {net}: star resistance of {g} = {v}")
    groups = [*r, CENTRE]
    omega = {}
    names = list(r)
    for i, a in enumerate(names):
        omega[f"{a}|{CENTRE}"] = r[a]
        for b in names[i + 1:]:
            omega[f"{a}|{b}"] = r[a] + r[b]
    return NetR(groups=groups, omega=omega, branches={f"{g}|{CENTRE}": v for g, v in r.items()}, hub=CENTRE)


def net_network(groups: list[str], pair: dict, net: str = "?") -> NetR:
    """NetR of a net from its groups' effective resistances {(A, B): ohm} (every pair)."""
    if len(pair) != len(groups) * (len(groups) - 1) // 2:
        raise SchParError(f"net {net}: {len(pair)} pair resistances for {len(groups)} groups")
    for (a, b), v in pair.items():
        if not (math.isfinite(v) and v > 0):
            raise SchParError(f"net {net}: R({a}, {b}) = {v}")
    br = kron(groups, pair)
    if "pin" in groups:
        hub = "pin"
    else:
        hub = min(groups, key=lambda g: sum(v for k, v in pair.items() if g in k))
    return NetR(groups=list(groups), omega={f"{a}|{b}": float(v) for (a, b), v in pair.items()},
                branches={f"{a}|{b}": v for (a, b), v in br.items()}, hub=hub)


# ------------------------------------------------------------------------------ the annotated netlist
_TOKENS = re.compile(r"\S+?='[^']*'|\S+?=\{[^}]*\}|\S+")


def _node(net: str, dev: str, role: str) -> str:
    return f"{net}__{dev.lower()}_{role}"


@dataclass
class DevLine:
    """One device element of the view: its design device, its nodes by role (nets), the rest of the line."""
    dev: str
    roles: tuple          # role names in node order
    nets: tuple           # the nets, in node order
    tail: str             # model and parameters, as written
    count: int = 1        # identical elements it stands for (written `m=<count> mult=<count>`)


def extracted_lines(c_spice: Path, design: Design, cell: str = ACTIVE_CELL) -> list[DevLine]:
    """The device elements of the C-only extraction (one per FET finger, as the layout draws them),
    each matched to its design device: the devices of sch_par.  Why the extraction's and not the
    schematic's (one instance with nf): measured on the first layout at the tt 1.8 V codes, the
    extracted devices alone (no C, no R) read Leq 10 % below the schematic (35.6 / 54.0 / 75.0 against
    39.6 / 60.0 / 80.8 nH): the kit's subckt sizes its Vth shift and its S/D resistance (nrd/nrs) by the
    instance's own w, and the layout's fingers are instances of w = W/nf."""
    sub = _top(Path(c_spice), cell)
    out = []
    for dev, elems in match_devices(extracted_devices(sub), design).items():
        for e, roles in elems:
            order = [r for r in ("d", "g", "s", "b", "top", "bottom", "a", "b", "body") if r in e.nodes]
            order = list(dict.fromkeys(order))
            nets = []
            for r in order:
                node = roles.get(r, e.nodes.get(r))
                nets.append(base(node))
            toks = _TOKENS.findall(e.line)
            pos = [t for t in toks[1:] if "=" not in t]
            kv = [t for t in toks[1:] if "=" in t]
            if roles.get("flipped"):
                swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
                kv = [swap.get(t.split("=", 1)[0].lower(), t.split("=", 1)[0]) + "=" + t.split("=", 1)[1] for t in kv]
            tail = " ".join([pos[-1], *kv])
            out.append(DevLine(dev, tuple(order), tuple(nets), tail))
    return group_fingers(out)


def group_fingers(lines: list[DevLine]) -> list[DevLine]:
    """Identical elements (same device, nets and parameters: the fingers of a FET but its end fingers,
    whose diffusions differ) as ONE element of multiplicity `count`, written `m=<count> mult=<count>`:
    ngspice's m multiplies every element of the kit's subckt, and the kit scales its mismatch draw
    by 1/sqrt(l w mult), so one draw for k fingers has the spread of the mean of k independent ones.
    Why: the extraction has 530 elements (220 of them MOS-capacitor fingers), and a map point on the
    ungrouped view cost ~10x the schematic's; grouped and ungrouped read the same Zin
    (tests/test_schpar.py)."""
    groups: dict = {}
    for dl in lines:
        key = (dl.dev, dl.roles, dl.nets, dl.tail)
        if key in groups:
            groups[key].count += dl.count
        else:
            groups[key] = DevLine(dl.dev, dl.roles, dl.nets, dl.tail, dl.count)
    return list(groups.values())


def annotate(devlines: list[DevLine], par: Parasitics, design: Design, ports: list[str],
             cell: str = ACTIVE_CELL) -> str:
    """The active cell with the parasitics (module docstring); -> the .subckt text."""
    ports = [p.lower() for p in ports]
    for net, nr in par.nets.items():
        if "pin" in nr.groups and net not in ports:
            raise SchParError(f"parasitics give net {net} a pin landing; it is not a pin of {cell}")
        if net in ports and "pin" not in nr.groups:
            raise SchParError(f"net {net} is a pin of {cell}; its network has no pin group")

    def gnode(net: str, group: str) -> str:
        if group == "pin":
            return net
        if group == CENTRE:
            return net + "__x"
        dev, role = group.rsplit(".", 1)
        return _node(net, dev, role)

    lines, used, seen = [], set(), set()
    count = defaultdict(int)
    for dl in devlines:
        if dl.dev not in design.names():
            raise SchParError(f"device line of {dl.dev}: not a design device")
        seen.add(dl.dev)
        count[dl.dev] += dl.count
        nodes = []
        for role, net in zip(dl.roles, dl.nets):
            if role != "body" and net != design_role_net(design, dl.dev, role):
                raise SchParError(f"{dl.dev} {role} on {net}, the design has {design_role_net(design, dl.dev, role)}")
            nr = par.nets.get(net)
            g = f"{dl.dev}.{role}"
            if nr is not None and g in nr.groups:
                nodes.append(gnode(net, g))
                used.add((net, g))
            elif nr is not None and not (role == "body" and dl.dev in design.res):
                raise SchParError(f"net {net} has a resistance network without the terminal {g}")
            else:
                nodes.append(gnode(net, nr.hub) if nr is not None else net)
        mult = f" m={dl.count} mult={dl.count}" if dl.count != 1 else ""
        if dl.count != 1 and re.search(r"\b(m|mult)=", dl.tail, re.I):
            raise SchParError(f"{dl.dev}: a grouped element already has m / mult: {dl.tail}")
        lines.append(f"X{dl.dev}_{count[dl.dev]} {' '.join(nodes)} {dl.tail}{mult}")
    missing = set(design.names()) - seen
    if missing:
        raise SchParError(f"design devices without a device line: {sorted(missing)}")
    for n, f in design.fets.items():
        if count[n] != f.nf:
            raise SchParError(f"{n}: {count[n]} device lines, nf = {f.nf}")
    extra = []
    for net, nr in sorted(par.nets.items()):
        unused = [g for g in nr.groups if g not in ("pin", CENTRE) and (net, g) not in used]
        if unused:
            raise SchParError(f"net {net}: groups {unused} are no terminal of a device line")
        for key, r in sorted(nr.branches.items()):
            a, b = key.split("|")
            extra.append(f"RP_{net}_{len(extra)} {gnode(net, a)} {gnode(net, b)} {r:.6g}")

    def hub(net: str) -> str:
        nr = par.nets.get(net)
        return gnode(net, nr.hub) if nr is not None else net
    k = 0
    for (a, b), c in sorted(par.caps.items()):
        if c >= C_WRITE_MIN_F:
            k += 1
            extra.append(f"CP{k} {hub(a)} {hub(b)} {c:.6g}")
    head = [f".subckt {cell} {' '.join(ports)}"]
    src = ", ".join(f"{k}={v}" for k, v in par.source.items() if k in ("rc", "c", "style", "model"))
    body = ["* parasitics (pgflow/schpar.py): " + src, *extra]
    return "\n".join([*head, *lines, *body, ".ends"]) + "\n"


def junctions(par: Parasitics, layout_json: Path) -> list[dict]:
    """The wells' junctions as postlayout.well_junctions gives them, each on the body terminal of the
    well's member device (the p-well IS that body: `e__m4_b`) where the net is resistive."""
    data = json.loads(Path(layout_json).read_text())
    members = {str(w.get("net", "")).lower(): w.get("member") for w in data.get("wells") or []}
    out = []
    for j in PL.well_junctions(layout_json):
        net = j["anode"].lower()
        nr = par.nets.get(net)
        if nr is not None:
            g = f"{members.get(net)}.b"
            if g not in nr.groups:
                raise SchParError(f"well on {net}: its member's body {g} is not a terminal of the net")
            j = dict(j, anode=_node(net, *g.rsplit(".", 1)))
        out.append(j)
    return out


def write_view(devlines: list[DevLine], par: Parasitics, design: Design, layout_json: Path, out: Path,
               active_out: Path | None = None) -> Path:
    """Annotated active cell -> `active_out`, wrapped (C1 / C2, well junctions, bleeders) -> `out`."""
    text = annotate(devlines, par, design, design.pins)
    active_out = Path(active_out or Path(out).with_name(f"{ACTIVE_CELL}.sch_par.spice"))
    active_out.parent.mkdir(parents=True, exist_ok=True)
    active_out.write_text(f"* {ACTIVE_CELL} annotated with its layout's parasitics (pgflow/schpar.py)\n" + text)
    try:
        return PL.wrap(active_out, ACTIVE_CELL, Path(out), junctions=junctions(par, layout_json))
    except PL.WrapError as e:
        raise SchParError(f"wrap: {e}") from e


# ------------------------------------------------------------------------------ the flow step
def from_extraction(active_build: Path | None = None, design: Design | None = None) -> Parasitics:
    """The parasitics of the extracted layout in `active_build` (default build/gyrator_core_active/),
    whose devices are those of `design` (default: the committed design's active cell)."""
    b = Path(active_build or paths.cell_build(ACTIVE_CELL))
    layout = json.loads((b / "layout.json").read_text())
    d = design or PL.core_design().active()
    par = reduce_rc(b / f"{ACTIVE_CELL}.pex_rc.spice", d, ignore=layout.get("rc_ignore") or [])
    par.caps = reduce_c(b / f"{ACTIVE_CELL}.pex.spice")
    par.source.update(c=str(b / f"{ACTIVE_CELL}.pex.spice"))
    return par


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m pgflow.schpar", description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(paths.cell_build(CORE) / f"{CORE}.{VIEW_X}.spice"))
    ap.add_argument("--json", default=str(paths.cell_build(CORE) / f"{VIEW_X}.json"))
    a = ap.parse_args(argv)
    try:
        par = from_extraction()
        d = PL.core_design().active()
        b = paths.cell_build(ACTIVE_CELL)
        lines = extracted_lines(b / f"{ACTIVE_CELL}.pex.spice", d)
        out = write_view(lines, par, d, b / "layout.json", Path(a.out),
                         active_out=Path(a.out).with_name(f"{ACTIVE_CELL}.{VIEW_X}.spice"))
    except (SchParError, OSError, KeyError, json.JSONDecodeError) as e:
        print(f"schpar: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    Path(a.json).write_text(json.dumps(par.to_json(), indent=1) + "\n")
    nb = sum(len(n.branches) for n in par.nets.values())
    print(f"schpar: {out} ({len(par.nets)} resistive nets, {nb} branches, {len(par.caps)} net pairs); {a.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
