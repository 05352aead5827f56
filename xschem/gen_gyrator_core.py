"""gyrator_core schematic + symbol from design/gyrator_core.yaml (the single source), and the netlists;
the same for gyrator_core_active, the cell the layout draws (every device but the bank caps).

    python xschem/gen_gyrator_core.py                 write xschem/gyrator_core.sch and .sym and
                                                      xschem/gyrator_core_active.sch and .sym
    python xschem/gen_gyrator_core.py --out-dir DIR   write them into DIR instead (tests: build/...)
    python xschem/gen_gyrator_core.py --netlist       (make netlist) check that the committed
        .sch/.sym of both cells equal what the yaml gives, netlist both variants of both cells with
        pgflow.xschem, finish and check every element against the yaml, check that gyrator_core is
        gyrator_core_active + C1 + C2 element by element (check_composition), then write
            build/gyrator_core/gyrator_core.lvs.spice          (lvs_netlist 1: what Netgen compares)
            build/gyrator_core/gyrator_core.sch.spice          (lvs_netlist 0: the .subckt benches include)
            build/gyrator_core/gyrator_core_active.lvs.spice   (the layout cell's LVS reference)
            build/gyrator_core/gyrator_core_active.sch.spice   (its sim netlist: the post-layout
                                                                wrapper's stand-in, pgflow/postlayout.py)
        exits non-zero (and leaves none of the four) on any failure.

gyrator_core_active (pgflow.design.Design.active; yaml `bank_caps: [C1, C2]`): every device of the
yaml except the bank caps, pins = gyrator_core's 12 pins in order followed by v2 v1 c2s (the banks'
nets), no subckt parameters.  Its drawing is gyrator_core's without C1 / C2 (SHEETS: the same
placement and routes; v2 / v1 / c2s are wired pins drawn where C1's top and bottom pins and C2's
bottom pin were), checked by the same check_drawing, check_netlist and the symbol tests.
    python xschem/gen_gyrator_core.py --svg [FILE]    render the committed schematic (xschem batch
        --svg, light colours; then a PNG by Pillow, svg_to_png) into build/gyrator_core/schematic/
        (not committed)

What comes from where:
  * the yaml (pgflow.design): every device, model, net, size, pin and the subckt parameters;
  * this file: only the drawing -- PLACE (device -> position, rotation, flip; every yaml device must
    be placed and nothing else), ROUTES (signal net -> its trunk wires), the pin positions.  Pin
    stubs, body ties, supply/bias labels and junctions are derived from the yaml nets; the drawn
    connectivity is checked here (`check_drawing`) and again on xschem's own netlist.

Kit symbols (sky130A libs.tech/xschem/sky130_fd_pr), and how the yaml maps onto them:
  * nfet_01v8(_lvt), pfet_01v8(_lvt): pins D G S B; W = TOTAL width, L, nf; every other parameter
    (mult, ad/as/pd/ps, nrd/nrs, sa/sb/sd) is the kit symbol's template default.
  * cap_mim_m3_1: pins c0 c1.  c0 is the TOP plate (capm / met4), c1 the BOTTOM plate (met3)
    (`.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1`; Magic writes the capm node first); yaml
    {top, bottom} -> [c0, c1].  Square, W = L from the value (pgflow.design.mim_side); a cap whose
    value is a subckt parameter carries W = L = '<mim_side_expr(param)>' in the schematic.
  * res_xhigh_po_0p35 (and every pgflow.design.RES_MODELS resistor, e.g. RS2 = res_high_po_2p85;
    the kit symbols share one pin geometry and format): symbol pins M P B, netlisted in that order
    onto the model's `r0 r1 sub`; L from the value (pgflow.design.res_length(model, ohm)); B (body)
    -> vss; yaml {a, b} -> [M, P].
  * pins: devices/iopin.sym for in, vdd, vss; devices/ipin.sym for the bias/control inputs;
    devices/lab_pin.sym for supply and bias/control nets at device pins; devices/lab_wire.sym names
    each signal net ONCE on its wires (every connection of a signal net is a wire).
No other element: the cell holds kit devices, pins, wires and labels only.

xschem 3.4.7 cannot put parameters on the `.subckt` line of a top_is_subckt netlist (it writes
`.subckt CELL <pins>` from the symbol's pins only, measured; a sub-block gets its symbol template, the
top does not).  So the generator FINISHES the netlists xschem writes (`finish_netlist`), fail-closed:
  * sim: `.subckt gyrator_core <pins>` -> `.subckt gyrator_core <pins> c1=2e-12 c2=8e-13` (the yaml
    parameters), the MiM W/L stay the expressions of c1/c2 xschem wrote from the schematic;
  * LVS: each parameter MiM's W='<expr>' L='<expr>' -> the numeric side at the parameter's default.
Each rewrite must match exactly once, and the finished netlist is then checked element by element.

Benches loop C1 / C2 by `alter` of the kit subckt's internal capacitor: with the core instanced as
XDUT, `alter c.xdut.xc1.c1 = <F>` and `alter c.xdut.xc2.c1 = <F>` (read back with
`@c.xdut.xc1.c1[capacitance]`); tests/test_gyrator_core_schematic.py shows that this gives the same
Zin as the subckt parameters c1 / c2.  C2 (v2 - c2s) sits in series with RS2 (c2s - v3, a
res_high_po_2p85, 400 ohm), as study C's `C2 v2 c2s {c2}` / `RS2 c2s v3 {rs2}`.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from pgflow import design as _design  # noqa: E402
from pgflow import netlist as spnet  # noqa: E402
from pgflow.design import Design  # noqa: E402
from pgflow.paths import BUILD, XSCHEMRC  # noqa: E402

CELL = "gyrator_core"
YAML = REPO / "design" / f"{CELL}.yaml"
SCH_DIR = REPO / "xschem"

FET_MODELS = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "p"}
CAP_MODEL = "cap_mim_m3_1"
SUPPLIES = ("vdd", "vss")
#: pins that are wired (drawn with wires to the devices); every other pin net is a label net
WIRED_PINS = ("in",)
#: kit template defaults of the fet symbols (identical for the four fets), in the kit's order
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

# ------------------------------------------------------------------ the drawing (placement only)
#: device -> (x, y, rot, flip) of the kit symbol.  Stack A is mirrored (gates to the right, towards
#: the capacitors); stack B and the input stage are not (gates to the left).
PLACE: dict[str, tuple[int, int, int, int]] = {
    # stack A: vdd - MP2 - v2 - M2 - v1 - M1 - vss (mirrored: gates to the right)
    "MP2": (0, -560, 0, 1), "M2": (0, -320, 0, 1), "M1": (0, -80, 0, 1),
    # C1 (v2 over v1) and C2 (between the v3 and v2 tracks); their long value texts run right;
    # RS2 above the v3 track (C2's bottom plate c2s goes up and over to it, then down into v3)
    "C1": (240, -290, 0, 1), "C2": (240, -460, 2, 0), "RS2": (300, -560, 2, 0),
    # trim at v3: MTP sources, MTN sinks
    "MTP": (500, -620, 0, 0), "MTN": (780, -620, 2, 0),
    # v3 -> CC1 -> M1's gate, v1 -> CC6 -> M6's gate, and their bias resistors
    "CC1": (850, -80, 3, 0), "RB1": (100, 10, 0, 0),
    "CC6": (1000, -80, 1, 0), "RB6": (1050, 70, 0, 0),
    # stack B: vdd - M5 - v3 - M9 - v4 - M6 - vss (M9 mirrored: its gate network to the right)
    "M5": (1100, -560, 0, 0), "M9": (1140, -320, 0, 1), "M6": (1100, -80, 0, 0),
    # v2 -> CC9 -> M9's gate; the port divider RT9 / RU9
    "CC9": (1280, -380, 0, 0), "RU9": (1220, -250, 0, 0), "RT9": (1420, -250, 0, 0),
    # the follower M3 on v2, its gate coupled from the port (CC3) and biased (RB3)
    "M3": (1560, -560, 0, 0), "RB3": (1500, -360, 0, 0), "CC3": (1650, -300, 2, 0),
    # input stage: port - M4 - e - M7; MPI on the port
    "MPI": (1860, -320, 0, 0),
    "M4": (1860, -80, 0, 0), "M7": (1860, 160, 0, 0),
    # bias-line bypass
    "MCB2": (-260, 260, 0, 0), "MCBP": (-60, 260, 0, 0),
    # band 2: MPIB (mirrored: gate to the right) into e, its gate line vbpb from the diode MRB, the
    # switch MSWB (gate band) to ibb below it, the vbpb bypass MCBB (mirrored) off the trunk
    "MPIB": (2160, -80, 0, 1), "MRB": (2400, -80, 0, 0), "MSWB": (2400, 100, 0, 0), "MCBB": (2220, 160, 0, 1),
}
#: signal net -> trunk wires [(x1, y1, x2, y2), ...]; pins reach a trunk by a straight stub out
#: of the pin; junctions are split so every connection is at wire ends
ROUTES: dict[str, list[tuple[int, int, int, int]]] = {
    "v2": [(-20, -530, -20, -350), (-20, -420, 980, -420), (980, -420, 980, -700),
           (980, -700, 1760, -700), (1760, -700, 1760, -80)],
    "v1": [(-20, -290, -20, -110), (-20, -200, 960, -200), (960, -200, 960, -80)],
    "v3": [(1120, -530, 1120, -350), (300, -500, 1120, -500), (900, -500, 900, -80)],
    "v4": [(1120, -290, 1120, -110), (1120, -140, 1740, -140), (1740, -140, 1740, 160)],
    "e": [(1880, -50, 1880, 130), (1880, 40, 2140, 40), (2140, 40, 2140, -50)],
    "in": [(1880, -290, 1880, -110), (1420, -200, 1880, -200), (1880, -200, 2300, -200)],
    "g1": [(20, -80, 820, -80)],
    "g6": [(1030, -80, 1080, -80)],
    "g9": [(1160, -320, 1420, -320)],
    "g3": [(1480, -560, 1540, -560), (1480, -560, 1480, -420), (1480, -420, 1650, -420)],
    "vbpb": [(2260, -80, 2260, 160), (2260, 40, 2420, 40)],
    "c2s": [(240, -490, 240, -620), (240, -620, 300, -620)],
}
#: where each signal net's name tag (lab_wire) sits: a point on its route (the wired pins are named
#: by their pin symbol instead)
NAME_AT: dict[str, tuple[int, int]] = {
    "v2": (120, -420), "v1": (120, -200), "v3": (600, -500), "v4": (1400, -140), "e": (1880, 90),
    "g1": (400, -80), "g6": (1070, -80), "g9": (1330, -320), "g3": (1590, -420), "vbpb": (2340, 40),
    "c2s": (270, -620),
}
#: wired pins: pin -> (x, y) on the route, pin symbol drawn there
PIN_AT = {"in": (2300, -200)}
#: label pins (supplies, bias/control inputs): a column of pin symbols at the left
PIN_X, PIN_Y0, PIN_DY = -560, -620, 40
TITLES = (
    ("stack A: vdd - MP2 - v2 - M2 - v1 - M1", -180, -780),
    ("C1 (v2-v1) = c1, C2 (v2-c2s) = c2: subckt parameters, RS2 (c2s-v3);  trim MTP / MTN at v3", 200, -780),
    ("stack B: vdd - M5 - v3 - M9 - v4 - M6", 1040, -780),
    ("follower M3 (gate from the port by CC3)", 1440, -780),
    ("input stage: port - M4 - e - M7; MPI on the port", 1820, -780),
    ("band 2: MPIB into e; its gate line vbpb: diode MRB,", 1960, 250),
    ("switch MSWB (gate band) to ibb, bypass MCBB", 1960, 280),
    ("feedback: v3 -> CC1 -> M1,  v1 -> CC6 -> M6,  v2 -> CC9 -> M9,  port -> CC3 -> M3,  v4 -> M7", 200, 140),
    ("bias-line bypass (MOS caps)", -300, 170),
)

# ------------------------------------------------------------------ the second cell: gyrator_core_active
#: the cell the layout draws (yaml bank_caps: the tuning banks C1, C2 attach from outside): the same
#: drawing without the bank caps, their nets v2 / v1 / c2s become wired pins drawn where the caps'
#: pins were (v2 at C1's top pin, v1 at its bottom pin, c2s at C2's bottom pin)
ACTIVE_CELL = CELL + _design.ACTIVE_SUFFIX
#: the caps this drawing leaves out: must be the yaml's bank_caps (load_active_design checks)
ACTIVE_OMIT = ("C1", "C2")
ACTIVE_PIN_AT = {**PIN_AT, "v2": (240, -320), "v1": (240, -260), "c2s": (240, -490)}
#: C1's two pin stubs (what the full drawing derives from C1's pins) become the pins' wires
ACTIVE_ROUTES = {**ROUTES, "v2": [*ROUTES["v2"], (240, -420, 240, -320)],
                 "v1": [*ROUTES["v1"], (240, -260, 240, -200)]}
ACTIVE_TITLES = tuple(
    ("C1 (v2-v1), C2 (v2-c2s): NOT in this cell (the tuning banks attach at pins v2, v1, c2s), "
     "RS2 (c2s-v3);  trim MTP / MTN at v3", x, y) if t.startswith("C1 ") else (t, x, y) for t, x, y in TITLES)


@dataclass(frozen=True)
class Sheet:
    """The drawing tables of one generated cell."""
    place: dict
    routes: dict
    name_at: dict
    pin_at: dict
    wired: tuple
    titles: tuple
    omit: tuple = ()          # yaml devices this drawing leaves out (the bank caps)


SHEETS = {
    CELL: Sheet(PLACE, ROUTES, NAME_AT, PIN_AT, WIRED_PINS, TITLES),
    ACTIVE_CELL: Sheet({k: v for k, v in PLACE.items() if k not in ACTIVE_OMIT}, ACTIVE_ROUTES,
                       {k: v for k, v in NAME_AT.items() if k not in ACTIVE_PIN_AT}, ACTIVE_PIN_AT,
                       tuple(ACTIVE_PIN_AT), ACTIVE_TITLES, ACTIVE_OMIT),
}


def sheet(d: Design) -> Sheet:
    if d.cell not in SHEETS:
        raise ValueError(f"no drawing for cell {d.cell} (drawn: {sorted(SHEETS)})")
    return SHEETS[d.cell]


LABEL_STUB = 20      # length of the wire from a device pin to its supply / bias label
BODY_LABEL_STUB = 120   # a fet body on a label net: the label clears the symbol's texts
TIE_OUT = 10         # body tie: how far the wire leaves the body pin before turning to the source


def fmt(v) -> str:
    """A yaml number as written into the schematic: 40 -> '40', 0.15 -> '0.15'."""
    f = float(v)
    if f.is_integer():
        return str(int(f))
    return repr(f)


def label_nets(d: Design) -> list[str]:
    """Nets connected by labels: the supplies and every pin net that is not wired."""
    return [n for n in d.pins if n not in sheet(d).wired]


def load_design(path=YAML) -> Design:
    """Read the yaml (pgflow.design) and check what this generator needs on top (raises ValueError)."""
    d = _design.load(path)
    check_design(d, path)
    return d


def load_active_design(path=YAML) -> Design:
    """The yaml's cell without its bank caps (pgflow.design.Design.active), checked like load_design;
    the drawing's left-out caps must be the yaml's bank_caps (raises ValueError)."""
    d = load_design(path)
    if sorted(d.bank_caps) != sorted(SHEETS[ACTIVE_CELL].omit):
        raise ValueError(f"{path}: bank_caps {d.bank_caps} != the caps the {ACTIVE_CELL} drawing leaves out "
                         f"{list(SHEETS[ACTIVE_CELL].omit)}")
    a = d.active()
    check_design(a, path)
    return a


def check_design(d: Design, path) -> None:
    """What this generator needs of a design on top of pgflow.design (raises ValueError)."""
    sh = sheet(d)
    PLACE, ROUTES, NAME_AT, PIN_AT = sh.place, sh.routes, sh.name_at, sh.pin_at
    errs: list[str] = []
    for f in d.fets.values():
        if f.model not in FET_MODELS:
            errs.append(f"{f.name}: no kit symbol mapped for {f.model}")
        if f.w / f.nf < 0.42:
            errs.append(f"{f.name}: finger width {f.w}/{f.nf} < 0.42 um")
    for c in d.caps.values():
        if c.value is None:
            errs.append(f"{c.name}: give the capacitor as {{top, bottom, value}} (sized from the value)")
    for r in d.res.values():
        if r.ohm is None:
            errs.append(f"{r.name}: give the resistor as {{a, b, ohm}} (sized from the value)")
    if sorted(PLACE) != sorted(d.names()):
        errs.append(f"placement table: not placed {sorted(set(d.names()) - set(PLACE))}, "
                    f"placed but not in the yaml {sorted(set(PLACE) - set(d.names()))}")
    if len(set(d.pins)) != len(d.pins) or "vss" not in d.pins or "vdd" not in d.pins:
        errs.append(f"bad pin list {d.pins}")
    lab = set(label_nets(d))
    wired = [n for n in d.nets() if n not in lab]
    if sorted(ROUTES) != sorted(wired):
        errs.append(f"routes: signal nets without a route {sorted(set(wired) - set(ROUTES))}, "
                    f"routes of nets the yaml does not have {sorted(set(ROUTES) - set(wired))}")
    named = set(NAME_AT) | set(PIN_AT)
    if sorted(named) != sorted(wired) or set(NAME_AT) & set(PIN_AT):
        errs.append(f"name tags: {sorted(named)} != signal nets {sorted(wired)}")
    if errs:
        raise ValueError(f"{path}: " + "; ".join(errs))


# ------------------------------------------------------------------ geometry
#: local pin position and outward direction of each kit symbol
_FET_N = {"D": ((20, -30), (0, -1)), "G": ((-20, 0), (-1, 0)), "S": ((20, 30), (0, 1)), "B": ((20, 0), (1, 0))}
_FET_P = {"S": ((20, -30), (0, -1)), "G": ((-20, 0), (-1, 0)), "D": ((20, 30), (0, 1)), "B": ((20, 0), (1, 0))}
_CAP = {"c0": ((0, -30), (0, -1)), "c1": ((0, 30), (0, 1))}
_RES = {"P": ((0, -30), (0, -1)), "M": ((0, 30), (0, 1)), "B": ((-20, 0), (-1, 0))}
#: symbol body box (local) that no foreign wire may cross
_BOX = {"fet": (-20, -30, 20, 30), "cap": (-25, -30, 25, 30), "res": (-20, -30, 10, 30)}


def _xf(p, rot: int, flip: int) -> tuple[int, int]:
    """xschem's ROTATION() for a point relative to the instance origin."""
    x, y = p
    if flip:
        x = -x
    if rot == 0:
        return x, y
    if rot == 1:
        return -y, x
    if rot == 2:
        return -x, -y
    return y, -x


@dataclass
class Pin:
    dev: str
    pin: str
    net: str
    at: tuple[int, int]
    out: tuple[int, int]


@dataclass
class Drawing:
    """What sch_text writes, and what check_drawing checks."""
    instances: list[str] = field(default_factory=list)       # C lines (devices)
    pins: dict[str, list[Pin]] = field(default_factory=dict)  # net -> device pins
    wires: dict[str, list[tuple[int, int, int, int]]] = field(default_factory=dict)
    labels: list[tuple[str, int, int, str, int, int]] = field(default_factory=list)  # (sym, x, y, net, rot, flip)
    boxes: dict[str, tuple[int, int, int, int]] = field(default_factory=dict)        # device -> abs box
    pin_at: dict[str, tuple[int, int]] = field(default_factory=dict)                 # wired pin -> point


def _device_pins(d: Design, name: str) -> tuple[str, dict[str, tuple[str, tuple, tuple]]]:
    """(kind, {pin: (net, local point, local direction)}) of a yaml device."""
    if name in d.fets:
        f = d.fets[name]
        geo = _FET_N if FET_MODELS[f.model] == "n" else _FET_P
        nets = {"D": f.d, "G": f.g, "S": f.s, "B": f.b}
        return "fet", {p: (nets[p], *geo[p]) for p in ("D", "G", "S", "B")}
    if name in d.caps:
        c = d.caps[name]
        return "cap", {"c0": (c.top, *_CAP["c0"]), "c1": (c.bottom, *_CAP["c1"])}
    r = d.res[name]
    return "res", {"M": (r.a, *_RES["M"]), "P": (r.b, *_RES["P"]), "B": ("vss", *_RES["B"])}


def _on_seg(p, s) -> bool:
    x, y = p
    x1, y1, x2, y2 = s
    if x1 == x2 == x:
        return min(y1, y2) <= y <= max(y1, y2)
    if y1 == y2 == y:
        return min(x1, x2) <= x <= max(x1, x2)
    return False


def _ray_hit(p, u, segs):
    """Nearest point where the ray p + t u (t >= 0) meets one of the axis-parallel segments."""
    best = None
    for s in segs:
        x1, y1, x2, y2 = s
        if u[0] == 0:          # vertical ray
            if y1 == y2 and min(x1, x2) <= p[0] <= max(x1, x2):
                t = (y1 - p[1]) * u[1]
            elif x1 == x2 == p[0]:
                t = min((y1 - p[1]) * u[1], (y2 - p[1]) * u[1])
            else:
                continue
        else:                  # horizontal ray
            if x1 == x2 and min(y1, y2) <= p[1] <= max(y1, y2):
                t = (x1 - p[0]) * u[0]
            elif y1 == y2 == p[1]:
                t = min((x1 - p[0]) * u[0], (x2 - p[0]) * u[0])
            else:
                continue
        if t > 0 and (best is None or t < best):
            best = t
    return None if best is None else (p[0] + best * u[0], p[1] + best * u[1])


def layout(d: Design, routes: dict | None = None, place: dict | None = None) -> Drawing:
    """Place the devices, derive every stub, tie and label; raises ValueError when a pin cannot
    reach its net's route.  `routes` / `place` replace ROUTES / PLACE (planted drawing faults only)."""
    sh = sheet(d)
    routes = sh.routes if routes is None else routes
    place = sh.place if place is None else place
    dr = Drawing(pin_at=dict(sh.pin_at))
    lab = set(label_nets(d))
    errs: list[str] = []
    for net, segs in routes.items():
        dr.wires[net] = list(segs)
    for name in d.names():
        x0, y0, rot, flip = place[name]
        kind, pins = _device_pins(d, name)
        bx = _BOX[kind]
        corners = [_xf((bx[0], bx[1]), rot, flip), _xf((bx[2], bx[3]), rot, flip)]
        dr.boxes[name] = (x0 + min(c[0] for c in corners), y0 + min(c[1] for c in corners),
                          x0 + max(c[0] for c in corners), y0 + max(c[1] for c in corners))
        absp = {}
        for pn, (net, lp, lu) in pins.items():
            px, py = _xf(lp, rot, flip)
            absp[pn] = (net, (x0 + px, y0 + py), _xf(lu, rot, flip))
        tie = None
        if kind == "fet":
            nb = absp["B"][0]
            tie = "S" if nb == absp["S"][0] else ("D" if nb == absp["D"][0] else None)
        for pn, (net, p, u) in absp.items():
            dr.pins.setdefault(net, []).append(Pin(name, pn, net, p, u))
            if pn == "B" and tie:                      # body tied to its source (or drain) pin
                q = absp[tie][1]
                a = (p[0] + TIE_OUT * u[0], p[1] + TIE_OUT * u[1])
                b = (a[0], q[1])
                dr.wires.setdefault(net, []).extend([(*p, *a), (*a, *b), (*b, *q)])
                continue
            if net in lab:
                n = BODY_LABEL_STUB if (kind == "fet" and pn == "B") else LABEL_STUB
                e = (p[0] + n * u[0], p[1] + n * u[1])
                dr.wires.setdefault(net, []).append((*p, *e))
                dr.labels.append(("devices/lab_pin.sym", *e, net, 0, 0 if u[0] < 0 else 1))
                continue
            segs = routes.get(net, [])
            if any(_on_seg(p, s) for s in segs):
                continue
            hit = _ray_hit(p, u, segs)
            if hit is None:
                errs.append(f"{name}.{pn} ({net}) at {p}: no wire of its route out of the pin (direction {u})")
                continue
            dr.wires[net].append((*p, int(hit[0]), int(hit[1])))
    if errs:
        raise ValueError("drawing: " + "; ".join(errs))
    for net, (x, y) in sh.name_at.items():
        dr.labels.append(("devices/lab_wire.sym", x, y, net, 0, 0))
    return dr


def _split(wires: list[tuple[int, int, int, int]], points) -> list[tuple[int, int, int, int]]:
    """Split every segment at each point lying inside it (junctions at wire ends only)."""
    out = []
    for s in wires:
        x1, y1, x2, y2 = s
        cuts = {(x1, y1), (x2, y2)}
        for p in points:
            if _on_seg(p, s):
                cuts.add(p)
        if x1 == x2:
            ys = sorted({c[1] for c in cuts})
            out += [(x1, a, x1, b) for a, b in zip(ys, ys[1:])]
        else:
            xs = sorted({c[0] for c in cuts})
            out += [(a, y1, b, y1) for a, b in zip(xs, xs[1:])]
    return sorted(set(out))


def finished_wires(dr: Drawing) -> dict[str, list[tuple[int, int, int, int]]]:
    out = {}
    for net, ws in dr.wires.items():
        pts = {(s[0], s[1]) for s in ws} | {(s[2], s[3]) for s in ws}
        pts |= {p.at for p in dr.pins.get(net, [])}
        pts |= {(x, y) for _, x, y, n, _, _ in dr.labels if n == net}
        if net in dr.pin_at:
            pts.add(dr.pin_at[net])
        out[net] = _split(ws, pts)
    return out


def check_drawing(d: Design, dr: Drawing) -> list[str]:
    """Connectivity of the drawing by xschem's rules, against the yaml ([] = as the yaml says).

    A wire end touching a wire or pin connects; a crossing without an end does not.  Checked:
    each net's wires, pins and labels form ONE connected group; no wire end, pin or label of one net
    lies on another net's wire; no wire runs through a device body except its own pin stubs; no two
    device bodies overlap; each signal net is named once."""
    bad: list[str] = []
    wires = finished_wires(dr)
    lab = set(label_nets(d))
    # 1. foreign touches
    pts_of = {}
    for net, ws in wires.items():
        pts = {(s[0], s[1]) for s in ws} | {(s[2], s[3]) for s in ws}
        pts_of[net] = pts | {p.at for p in dr.pins.get(net, [])}
    for _, x, y, net, _, _ in dr.labels:
        pts_of.setdefault(net, set()).add((x, y))
    for net, pts in pts_of.items():
        for other, ws in wires.items():
            if other == net:
                continue
            for p in pts:
                for s in ws:
                    if _on_seg(p, s):
                        bad.append(f"{net} point {p} touches a wire of {other} {s}")
    # 2. one group per net (union-find over wire ends; labels of a label net join by name)
    for net, ws in wires.items():
        parent = {}

        def find(a):
            parent.setdefault(a, a)
            while parent[a] != a:
                parent[a] = parent[parent[a]]
                a = parent[a]
            return a
        for s in ws:
            parent[find((s[0], s[1]))] = find((s[2], s[3]))
        for p in dr.pins.get(net, []):
            find(p.at)
        if net in lab:
            continue     # label nets join through their labels by name
        groups = {find(p) for p in list(parent)}
        if len(groups) != 1:
            bad.append(f"signal net {net} is drawn as {len(groups)} separate pieces")
    for net, pins in dr.pins.items():
        if net not in lab and net not in wires:
            bad.append(f"signal net {net} has no wire")
    # 3. wires through device bodies (a stub may start at its own device's pin)
    for net, ws in wires.items():
        for s in ws:
            for name, (bx1, by1, bx2, by2) in dr.boxes.items():
                x1, y1, x2, y2 = s
                if x1 == x2:
                    inside = bx1 < x1 < bx2 and min(y1, y2) < by2 and max(y1, y2) > by1
                else:
                    inside = by1 < y1 < by2 and min(x1, x2) < bx2 and max(x1, x2) > bx1
                if inside:
                    bad.append(f"wire {s} of {net} runs through {name}")
    # 4. no two device bodies overlap
    names = sorted(dr.boxes)
    for i, a in enumerate(names):
        ax1, ay1, ax2, ay2 = dr.boxes[a]
        for b in names[i + 1:]:
            bx1, by1, bx2, by2 = dr.boxes[b]
            if ax1 < bx2 and bx1 < ax2 and ay1 < by2 and by1 < ay2:
                bad.append(f"devices {a} and {b} overlap")
    # 5. names: each signal net exactly one name tag (lab_wire, or its pin symbol)
    for net in wires:
        if net in lab:
            continue
        n = sum(1 for lb in dr.labels if lb[3] == net) + (1 if net in dr.pin_at else 0)
        if n != 1:
            bad.append(f"signal net {net} carries {n} name tags (must be 1: connected by wires)")
    return bad


# ------------------------------------------------------------------ schematic text
def _inst_lines(d: Design, name: str) -> list[str]:
    x, y, rot, flip = sheet(d).place[name]
    if name in d.fets:
        f = d.fets[name]
        return [f"C {{sky130_fd_pr/{f.model}.sym}} {x} {y} {rot} {flip} {{name={f.name}",
                f"L={fmt(f.l)}", f"W={fmt(f.w)}", f"nf={f.nf}", *FET_DEFAULTS,
                f"model={f.model}", "spiceprefix=X", "}"]
    if name in d.caps:
        c = d.caps[name]
        side = f"\"'{_design.mim_side_expr(c.param)}'\"" if c.param else fmt(c.w)
        return [f"C {{sky130_fd_pr/{CAP_MODEL}.sym}} {x} {y} {rot} {flip} "
                f"{{name={c.name} model={CAP_MODEL} W={side} L={side} MF=1 spiceprefix=X}}"]
    r = d.res[name]
    return [f"C {{sky130_fd_pr/{r.model}.sym}} {x} {y} {rot} {flip} "
            f"{{name={r.name} L={fmt(r.l)} model={r.model} spiceprefix=X mult=1}}"]


def sch_text(d: Design) -> str:
    dr = layout(d)
    bad = check_drawing(d, dr)
    if bad:
        raise ValueError("drawing check failed:\n  " + "\n  ".join(bad))
    sh = sheet(d)
    out = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{d.cell}: generated by xschem/gen_{CELL}.py from design/{CELL}.yaml -- "
               f"do not edit by hand}} {PIN_X} -900 0 0 0.5 0.5 {{}}")
    pars = " ".join(f"{k}={v:g}" for k, v in d.params.items())
    head = (f"subckt parameters (defaults): {pars}" if not sh.omit else
            f"no subckt parameters ({', '.join(sh.omit)} are outside: pins {', '.join(k for k in sh.pin_at if k not in PIN_AT)})")
    out.append(f"T {{{head}; fet W = total width (nf fingers); MiM W = L in um "
               f"(C = 2 fF/um2 (W + 0.15)^2); res L in um (W by the model: 0p35 = 0.35 um, RS2 2p85 = 2.85 um)}} {PIN_X} -850 0 0 0.3 0.3 {{}}")
    out.append(f"T {{the R= / C= texts are the kit symbols' own estimates; W / L follow the kit model "
               f"(pgflow/design.py)}} {PIN_X} -820 0 0 0.3 0.3 {{}}")
    for text, x, y in sh.titles:
        out.append(f"T {{{text}}} {x} {y} 0 0 0.3 0.3 {{}}")
    for net, ws in sorted(finished_wires(dr).items()):
        out += [f"N {x1} {y1} {x2} {y2} {{lab={net}}}" for x1, y1, x2, y2 in ws]
    for name in d.names():
        out += _inst_lines(d, name)
    for i, (sym, x, y, net, rot, flip) in enumerate(dr.labels, start=1):
        out.append(f"C {{{sym}}} {x} {y} {rot} {flip} {{name=l{i} sig_type=std_logic lab={net}}}")
    out.append(f"T {{pins}} {PIN_X - 20} {PIN_Y0 - 60} 0 0 0.3 0.3 {{}}")
    k = 0
    for i, p in enumerate(d.pins):
        kind = "iopin" if p in SUPPLIES or p in sh.wired else "ipin"
        if p in sh.pin_at:
            x, y = sh.pin_at[p]
        else:
            x, y = PIN_X, PIN_Y0 + k * PIN_DY
            k += 1
        out.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{i + 1} lab={p}}}")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ symbol text
def sym_text(d: Design) -> str:
    """Box symbol; pins (B 5 lines) in the yaml order = the .subckt port order."""
    left = [p for p in d.pins if p not in SUPPLIES]
    h = 20 * len(left) + 20                      # half height of the body
    tmpl = " ".join(["name=x1", *(f"{k}={v:g}" for k, v in d.params.items())])
    fmt_params = " ".join(f"{k}=@{k}" for k in d.params)
    out = ["v {xschem version=3.4.7 file_version=1.2", "}", "G {}",
           "K {type=subcircuit", f'format="@name @pinlist @symname {fmt_params}"'.replace(" \"", "\""),
           f'template="{tmpl}"', "}", "V {}", "S {}", "E {}"]
    out += [f"L 4 -100 {-h} 100 {-h} {{}}", f"L 4 100 {-h} 100 {h} {{}}",
            f"L 4 100 {h} -100 {h} {{}}", f"L 4 -100 {h} -100 {-h} {{}}"]
    pos = {}
    for i, p in enumerate(left):
        pos[p] = (-120, -h + 40 + 40 * i, "left")
    pos["vdd"] = (0, -h - 20, "top")
    pos["vss"] = (0, h + 20, "bottom")
    for k, p in enumerate(d.pins, start=1):
        x, y, side = pos[p]
        dirn = "inout" if p in SUPPLIES or p in sheet(d).wired else "in"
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
    for i, k in enumerate(d.params):
        out.append(f"T {{{k}=@{k}}} -60 {-h + 20 * i + 10} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def write(out_dir=SCH_DIR, design: Design | None = None) -> tuple[Path, Path]:
    d = design or load_design()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    sch, sym = out_dir / f"{d.cell}.sch", out_dir / f"{d.cell}.sym"
    sch.write_text(sch_text(d))
    sym.write_text(sym_text(d))
    return sch, sym


def designs(path=YAML) -> list[Design]:
    """The cells this generator draws from the yaml: gyrator_core, then gyrator_core_active."""
    return [load_design(path), load_active_design(path)]


def write_all(out_dir=SCH_DIR) -> list[Path]:
    """.sch/.sym of both cells into out_dir."""
    return [f for d in designs() for f in write(out_dir, d)]


# ------------------------------------------------------------------ netlist finishing and check
def _split_line(line: str) -> tuple[list[str], dict[str, str]]:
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


def subckt_line(d: Design, lvs: bool) -> str:
    """The exact .subckt line of a finished netlist."""
    pars = "" if lvs else "".join(f" {k}={v:g}" for k, v in d.params.items())
    return f".subckt {d.cell} {' '.join(d.pins)}{pars}"


def finish_netlist(text: str, d: Design, lvs: bool) -> str:
    """xschem's netlist -> the finished one (module docstring); raises ValueError when a rewrite
    does not match exactly once (a schematic that is not what the yaml gives)."""
    raw = f".subckt {d.cell} {' '.join(d.pins)}\n"
    if text.count(raw) != 1:
        raise ValueError(f"finish: the .subckt line {raw.strip()!r} is not in the netlist exactly once")
    text = text.replace(raw, subckt_line(d, lvs) + "\n")
    if lvs:
        for c in d.caps.values():
            if not c.param:
                continue
            expr = f"'{_design.mim_side_expr(c.param)}'"
            pat = re.compile(rf"^(X{re.escape(c.name)} \S+ \S+ sky130_fd_pr__{CAP_MODEL}) "
                             rf"W={re.escape(expr)} L={re.escape(expr)} ", re.M | re.I)
            text, n = pat.subn(rf"\1 W={fmt(c.w)} L={fmt(c.l)} ", text)
            if n != 1:
                raise ValueError(f"finish: {c.name} with W=L={expr} found {n} times (want 1)")
    return text


def check_netlist(text: str, d: Design, lvs: bool) -> list[str]:
    """Problems of a FINISHED netlist of the cell against the yaml ([] = exactly the yaml)."""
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
    sl = [ln.strip() for ln in text.splitlines() if ln.lower().startswith(".subckt")]
    if sl != [subckt_line(d, lvs)]:
        bad.append(f".subckt line {sl} != {subckt_line(d, lvs)!r}")
    want: dict[str, tuple] = {}
    for f in d.fets.values():
        p = {"l": f.l, "w": f.w, "nf": f.nf, "m": 1}
        if not lvs:
            p["mult"] = 1
        want["X" + f.name] = ([f.d, f.g, f.s, f.b], "sky130_fd_pr__" + f.model, p,
                              None if lvs else FET_SIM_PARAMS)
    for c in d.caps.values():
        if c.param and not lvs:
            expr = f"'{_design.mim_side_expr(c.param)}'"
            p, s = {"m": 1, "mf": 1}, {"w": expr, "l": expr}
        else:
            p, s = {"w": _design.mim_side(c.value), "l": _design.mim_side(c.value), "m": 1}, None
            if not lvs:
                p["mf"] = 1
        want["X" + c.name] = ([c.top, c.bottom], "sky130_fd_pr__" + CAP_MODEL, p, s)
    for r in d.res.values():
        want["X" + r.name] = ([r.a, r.b, "vss"], "sky130_fd_pr__" + r.model,
                              {"l": _design.res_length(r.model, r.ohm), "mult": 1, "m": 1}, None)
    seen = set()
    for ln in sub.lines:
        pos, par = _split_line(ln)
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
                bad.append(f"{name}: {k}={par[k]} != {v}")
    missing = sorted(set(want) - seen)
    if missing:
        bad.append(f"yaml devices missing from the netlist: {missing}")
    return bad


def bank_line(d: Design, name: str, lvs: bool) -> str:
    """The element line of capacitor `name` of design `d` exactly as the FINISHED netlist holds it
    (xschem's rendering of the kit symbol cap_mim_m3_1 with the attributes _inst_lines writes, then
    finish_netlist): sim `X<name> <top> <bottom> sky130_fd_pr__cap_mim_m3_1 W='<expr>' L='<expr>' MF=1 m=1`
    (the expression of its parameter, or the number), LVS `... W=<side> L=<side> m=1`.
    check_composition proves it against xschem's own netlists; pgflow/postlayout.py writes the bank
    caps C1 / C2 of the post-layout wrapper with it (the same alter paths, the same W/L expressions)."""
    c = d.caps[name]
    if lvs:
        return f"X{c.name} {c.top} {c.bottom} sky130_fd_pr__{CAP_MODEL} W={fmt(c.w)} L={fmt(c.l)} m=1"
    side = f"'{_design.mim_side_expr(c.param)}'" if c.param else fmt(c.w)
    return f"X{c.name} {c.top} {c.bottom} sky130_fd_pr__{CAP_MODEL} W={side} L={side} MF=1 m=1"


def check_composition(core_text: str, active_text: str, d: Design, lvs: bool) -> list[str]:
    """gyrator_core == gyrator_core_active + its bank caps, element by element ([] = it is).

    Both texts are FINISHED netlists of the same variant; d is the full design (load_design).  The
    active cell's ports are the core's pins followed by the banks' nets; every element line of the
    core (continuations joined) is an element line of the active cell or a bank line (bank_line, each
    exactly once in the core), and nothing else: the same names, nets, models and values, each once."""
    from collections import Counter
    a = d.active()
    try:
        core = spnet.find(spnet.subckts(core_text), d.cell)
        act = spnet.find(spnet.subckts(active_text), a.cell)
    except ValueError as e:
        return [f"unparsable netlist: {e}"]
    if core is None or act is None:
        return [f"no .subckt {d.cell if core is None else a.cell}"]
    bad: list[str] = []
    if act.ports != a.pins or core.ports != d.pins or act.ports != [*core.ports, *d.bank_nets()]:
        bad.append(f"ports: {a.cell} {act.ports} != {d.cell} {core.ports} + the banks' nets {d.bank_nets()}")
    banks = [bank_line(d, n, lvs) for n in d.bank_caps]
    for b in banks:
        if core.lines.count(b) != 1:
            bad.append(f"{d.cell} holds {core.lines.count(b)} of the bank line {b!r} (want 1)")
    got, want = Counter(core.lines), Counter(act.lines) + Counter(banks)
    for ln in sorted(set(got) | set(want)):
        if got[ln] != want[ln]:
            bad.append(f"{ln.split()[0]}: {got[ln]} x in {d.cell}, {want[ln]} x in {a.cell} + banks: {ln}")
    return bad


def _stale(d: Design, sch_dir: Path, gen: Path) -> list[str]:
    """A fresh .sch/.sym of d in gen against the committed ones in sch_dir."""
    write(gen, d)
    fails = []
    for ext in ("sch", "sym"):
        new, old = gen / f"{d.cell}.{ext}", sch_dir / f"{d.cell}.{ext}"
        if not old.is_file() or old.read_bytes() != new.read_bytes():
            fails.append(f"{old} is not what design/{CELL}.yaml gives: "
                         f"run `python xschem/gen_{CELL}.py` (fresh copy in {new})")
    return fails


def _netlists(d: Design, sch_dir: Path, runs: Path) -> tuple[list[str], dict[bool, str]]:
    """xschem LVS + sim netlists of the committed d.sch, finished and checked -> (fails, {lvs: text})."""
    from pgflow.xschem import netlist_sch
    fails: list[str] = []
    staged = {}
    for lvs in (True, False):
        kind = "lvs" if lvs else "sim"
        r = netlist_sch(sch_dir / f"{d.cell}.sch", lvs=lvs, run_dir=runs / f"xschem_{kind}")
        print(r.summary())
        if not r.ok:
            fails += r.reasons
            continue
        try:
            text = finish_netlist(r.spice.read_text(), d, lvs)
        except ValueError as e:
            fails.append(f"{kind} netlist: {e}")
            continue
        probs = check_netlist(text, d, lvs)
        fails += [f"{kind} netlist: {p}" if d.cell == CELL else f"{d.cell} {kind} netlist: {p}" for p in probs]
        staged[lvs] = text
    return fails, staged


def make_netlists(sch_dir=SCH_DIR, out_dir=None) -> int:
    """`make netlist`: committed sources up to date -> both netlists of both cells -> finished,
    checked (each against the yaml, and gyrator_core == gyrator_core_active + C1 + C2) -> build/<cell>/.

    sch_dir: where the committed .sch/.sym are (tests point it at a planted copy);
    out_dir: default build/gyrator_core/; run folders <out_dir>/gen, xschem_lvs, xschem_sim (gyrator_core)
    and <out_dir>/active/{gen, xschem_lvs, xschem_sim} (gyrator_core_active).  Writes
    <cell>.lvs.spice and <cell>.sch.spice of both cells into out_dir, all four or none.
    """
    from pgflow.xschem import fresh_run_dir
    d = load_design()
    a = load_active_design()
    sch_dir = Path(sch_dir)
    cb = Path(out_dir) if out_dir else BUILD / d.cell
    cb.mkdir(parents=True, exist_ok=True)
    cells = ((d, cb), (a, cb / "active"))
    outs = {(c.cell, lvs): cb / f"{c.cell}.{'lvs' if lvs else 'sch'}.spice" for c, _ in cells for lvs in (True, False)}
    for o in outs.values():
        o.unlink(missing_ok=True)
    fails: list[str] = []
    for c, runs in cells:
        fails += _stale(c, sch_dir, fresh_run_dir(runs / "gen"))
    if fails:
        print("\n".join(fails))
        return 1
    staged = {}
    for c, runs in cells:
        f, staged[c.cell] = _netlists(c, sch_dir, runs)
        fails += f
    for lvs in (True, False):
        if lvs in staged[d.cell] and lvs in staged[a.cell]:
            probs = check_composition(staged[d.cell][lvs], staged[a.cell][lvs], d, lvs)
            fails += [f"{'lvs' if lvs else 'sim'} netlists, {d.cell} vs {a.cell} + {d.bank_caps}: {p}" for p in probs]
    if fails:
        print("netlist FAILED:\n  " + "\n  ".join(fails))
        return 1
    for c, _ in cells:
        for lvs, text in staged[c.cell].items():
            outs[(c.cell, lvs)].write_text(text)
            print(f"wrote {outs[(c.cell, lvs)]}")
    return 0


# ------------------------------------------------------------------ picture (build/ only)
_SVG_CLASS = re.compile(r"\.(l\d+)\{([^}]*)\}")
_SVG_ITEM = re.compile(r"<(path|circle|text)([^>]*)>(?:([^<]*)</text>)?")
_SVG_ATTR = re.compile(r'([a-z-]+)="([^"]*)"')


def svg_to_png(svg: Path, png: Path, scale: float = 6.0) -> Path:
    """Rasterise xschem's SVG (lines, filled boxes, circles, text) with Pillow: ImageMagick's own
    renderer refuses xschem's SVG of this size ("vector graphics nested too deeply")."""
    from PIL import Image, ImageColor, ImageDraw, ImageFont
    text = svg.read_text()
    w, h = (float(v) for v in re.search(r'<svg[^>]*width="([\d.]+)" height="([\d.]+)"', text).groups())
    css = {}
    for cls, body in _SVG_CLASS.findall(text):
        props = dict((k.strip(), v.strip()) for k, v in (kv.split(":", 1) for kv in body.split(";") if ":" in kv))
        css[cls] = props
    img = Image.new("RGB", (int(w * scale), int(h * scale)), "white")
    dr = ImageDraw.Draw(img)
    font_file = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"
    for kind, attrs, body in _SVG_ITEM.findall(text):
        a = dict(_SVG_ATTR.findall(attrs))
        props = css.get(a.get("class", ""), {})
        color = props.get("stroke", "#000000")
        if color.lower() == "#ffffff":
            continue
        if kind == "path":
            pts, poly = [], []
            for cmd, xs, ys in re.findall(r"([MLz])\s*([-\d.]*)\s*([-\d.]*)", a.get("d", "")):
                if cmd == "M":
                    if len(pts) > 1:
                        poly.append(pts)
                    pts = [(float(xs) * scale, float(ys) * scale)]
                elif cmd == "L":
                    pts.append((float(xs) * scale, float(ys) * scale))
                else:
                    fill = props.get("fill", color)
                    if len(pts) > 2 and "fill:none" not in a.get("style", ""):
                        op = float(props.get("fill-opacity", "1"))
                        rgb = ImageColor.getrgb(fill)
                        fc = tuple(int(255 - op * (255 - c)) for c in rgb)
                        dr.polygon(pts, fill=fc, outline=color)
                    pts = []
            if len(pts) > 1:
                dr.line(pts, fill=color, width=max(1, int(scale * 0.5)))
        elif kind == "circle":
            cx, cy, r = (float(a[k]) * scale for k in ("cx", "cy", "r"))
            filled = "fill:none" not in a.get("style", "")
            dr.ellipse((cx - r, cy - r, cx + r, cy + r), outline=color, fill=color if filled else None)
        else:
            m = re.search(r"translate\(([-\d.]+),\s*([-\d.]+)\)(?:\s*rotate\(([-\d.]+)\))?", a.get("transform", ""))
            if not m or not body.strip():
                continue
            x, y, rot = float(m.group(1)) * scale, float(m.group(2)) * scale, float(m.group(3) or 0)
            size = max(6, int(float(a.get("font-size", "4")) * scale))
            font = ImageFont.truetype(font_file, size)
            s = body.replace("&lt;", "<").replace("&gt;", ">").replace("&amp;", "&")
            fill = a.get("fill", "#000000")
            if rot % 360 == 0:
                dr.text((x, y), s, fill=fill, font=font, anchor="ls")
            else:                      # rotate about the anchor: SVG rotate() is clockwise
                bx = dr.textbbox((0, 0), s, font=font, anchor="ls")
                r = int(max(abs(v) for v in bx)) + 2
                tile = Image.new("RGBA", (2 * r, 2 * r), (255, 255, 255, 0))
                ImageDraw.Draw(tile).text((r, r), s, fill=fill, font=font, anchor="ls")
                tile = tile.rotate(-rot, center=(r, r))
                img.paste(tile, (int(x) - r, int(y) - r), tile)
    img.save(png)
    return png


def render(sch=None, out_dir=None) -> tuple[Path, Path]:
    """SVG by xschem in batch (light colours), PNG by svg_to_png; both under build/<cell>/schematic/."""
    from pgflow.xschem import fresh_run_dir
    sch = Path(sch or SCH_DIR / f"{CELL}.sch").resolve()
    rd = fresh_run_dir(Path(out_dir) if out_dir else BUILD / CELL / "schematic")
    svg, png = rd / f"{sch.stem}.svg", rd / f"{sch.stem}.png"
    cmd = ["xschem", "-n", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", "set dark_colorscheme 0",
           "--svg", "--plotfile", str(svg), str(sch)]
    env = dict(os.environ, HOME=str(rd))
    p = subprocess.run(cmd, cwd=rd, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if p.returncode != 0 or not svg.is_file():
        raise RuntimeError(f"xschem --svg failed ({p.returncode}): {p.stdout} {p.stderr}")
    svg_to_png(svg, png)
    return svg, png


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out-dir", help="write the .sch/.sym (both cells) here instead of xschem/")
    ap.add_argument("--netlist", action="store_true",
                    help="check the committed .sch/.sym of both cells and write "
                         "build/gyrator_core/<cell>.{lvs,sch}.spice")
    ap.add_argument("--svg", nargs="?", const="", help="render a schematic (default the committed one) under build/")
    a = ap.parse_args(argv)
    if a.netlist:
        return make_netlists()
    if a.svg is not None:
        svg, png = render(a.svg or None)
        print(f"wrote {svg}\nwrote {png}")
        return 0
    for f in write_all(a.out_dir or SCH_DIR):
        print(f"wrote {f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
