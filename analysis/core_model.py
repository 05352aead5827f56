"""Small-signal model of the redesigned core (issue 6): the stacked input stage with real devices.

Why numeric linear algebra: the network has six nodes and every FET brings gm, gds, (gmb) and three
capacitances; a symbolic Zin of that size is unreadable and slow, while the questions (Leq, Rloss at
100 MHz; the poles; the floating-capacitor mode's residue; the DC loop gain) are all answered exactly
by the nodal matrices Y(s) = G + s C of the linearised circuit:

- Zin(s) = [Y(s)^-1]_(in,in), the port driven by a current (open port);
- the poles of Zin are the generalised eigenvalues of (-G, C) (open port); with 50 ohm across the
  port (G + 1/50 at `in`) they are the poles of 1/(Zin + 50), the port loaded by a 50 ohm source;
- the floating-capacitor mode is the pole that leaves s = 0 when the parasitics are switched on:
  in the ideal network G is singular (the mode sits at the origin); `mode_pole` scales every gds,
  gmb and device capacitance from 1e-6 of its value up to the full value and follows that pole.
  With right/left eigenvectors x, y of p its residue is r = x_in y_in^* / (y^H C x), so
  Zin = Z_static(s) + r / (s - p) with every other pole in the static part.  Z_lf = Zin(0) =
  [G^-1]_(in,in), the low-frequency resistance.  At 100 MHz the mode term r / (j w - p) is the
  share of Leq and Rloss that the mode carries (for |p| << w it is about |p| (R - Z_lf) / w^2 of
  Leq, with |p| falling as C2 grows: how C2 moves Leq);
- the DC loop gain A0 of the floating-capacitor loop v1 -> M6 -> v4 -> M9 -> v3 -> M1 -> v1: M1's gate
  driven by a test voltage vx instead of v3, A0 = v3/vx at DC, port open or loaded by 50 ohm.
  det G = det G_broken (1 - A0): a real pole crosses the origin exactly where A0 crosses 1 (1 in
  the ideal matched network, where the mode sits at s = 0).

Topology (analysis/gyrator_ideal_stacked.cir plus the bias sources of the port and of v2):

    M1 nfet     d v1  g v3  s gnd          CS of the common-source cascode, matched to M2
    M2 nfet     d v2  g ac  s v1           cascode across C1 (gate at AC ground)
    M3 pfet_lvt d gnd g in  s v2           follower from the port
    M4 nfet_lvt d in  g v2  s e            the input stage's cascode on node e
    M7 nfet_lvt d e   g v4  s gnd          the port's V-to-I: port current gm7 v4
    M5 nfet_lvt d vdd g vdd s v3           gate-grounded load of the feedback cascode
    M6 nfet_lvt d v4  g v1  s gnd          CS of the feedback cascode (its drain is v4)
    M9 nfet_lvt d v3  g v2  s v4           makes v4 = v2 - v1
    MP2 pfet_lvt d v2 (source vdd)         DC current into v2 (= I2 + I3)
    MPI pfet_lvt d in (source vdd)         the port's DC current (= I4 = I7)
    C1 v2-v1, C2 v2-v3; a trim current I_trim drawn out of v3 (M5 carries I6 + I_trim)

Device figures come from the committed gm/ID tables (devices/gmid.py, through analysis/sizing.op):
each FET is sized at tt (W from its gm/ID target and bias current), then evaluated at its current
density at the corner asked: gm, gds = gm/(gm/gds), Cgg.  Where the tables stop, assumptions:

- Cgd = CGDO W (kit model cards, tt: nfet_01v8 0.245, nfet_01v8_lvt 0.239, pfet_01v8_lvt 0.020 fF/um),
  Cgs = Cgg - Cgd (Cgb neglected in saturation);
- drain/source junctions at zero bias (an upper estimate) with the xschem symbol's default geometry
  AD = int((nf+1)/2) W/nf 0.29 um, PD = 2 int((nf+1)/2) (W/nf + 0.29) um, nf = W / 5 um (the table's
  finger), the gate edge (W) at the kit's CJSWG and the rest of PD at CJSWS;
- body tied to the source (each off-ground nfet in its own p-well in deep n-well, M3 in its own
  n-well): no gmb, no source junction, the drain junction becomes a drain-source capacitance; the
  well's own junction (p-well/deep n-well, n-well/substrate, zero bias, kit diode models) to AC
  ground is added only with `well_caps=True` (an xschem schematic has no such diode);
- body NOT tied (`untied=`): gmb from the table's VSB 0 -> 0.3 V secant (analysis/sizing.op; an
  over-estimate at larger VSB); VSB table 0.3 V for that device;
- M1's, M6's and M3's gates are taken DC-coupled (the mid-band picture).  `coupling=True` adds the
  present core's AC couplings (2 pF, 200 kohm to AC ground; M3's divider 400k/500k): their corners
  are far below 100 MHz, but each coupling cap divides against its gate's Cgs;
- no MIM bottom-plate capacitance (not in the kit's device model; only in extraction), no wiring.

Nominal sizing (not the schematic's; a point to show the mechanisms): gm2 = gm1 = 6 mS (nfet, gm/ID 12,
500 uA), gm3 = 3 mS (pfet_lvt L 0.35, gm/ID 6, 500 uA), gm5 = gm6 = gm9 = 8.25 mS (nfet_lvt, gm/ID 15,
550 uA), gm4 = gm7 = 6 mS (nfet_lvt, gm/ID 15, 400 uA), MP2/MPI pfet_lvt L 0.5 at gm/ID 6; C1 0.5 pF
and C2 230 fF (where the ideal network's Rloss is ~0).

Run: python analysis/core_model.py  (prints the table and writes build/analysis/core_model.json;
`--corner ss` etc.).  tests/test_hand_analysis_v2.py checks the known answer.
"""
from __future__ import annotations

import argparse
import functools
import json
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import scipy.linalg
import scipy.optimize

REPO = Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from analysis import sizing  # noqa: E402

F_HZ = 100e6
R_PORT_OHM = 50.0
NODES = ("in", "v1", "v2", "v3", "v4", "e")
GND = "0"          # every AC ground: vss, vdd, the bias lines
TIED = "s"         # body of a FET tied to its own source (own well)

# kit model cards, tt (libs.ref/sky130_fd_pr/spice/sky130_fd_pr__<dev>__tt.pm3.spice; the same in every bin)
CGDO_F_PER_UM = {"nfet": 0.2449e-15, "nfet_lvt": 0.2393e-15, "pfet_lvt": 0.0200e-15}
CJ_F_PER_UM2 = {"nfet": 1.340e-15, "nfet_lvt": 1.209e-15, "pfet_lvt": 0.765e-15}          # cjs
CJSW_F_PER_UM = {"nfet": 0.0367e-15, "nfet_lvt": 0.0323e-15, "pfet_lvt": 0.0916e-15}      # cjsws
CJSWG_F_PER_UM = {"nfet": 0.238e-15, "nfet_lvt": 0.180e-15, "pfet_lvt": 0.239e-15}        # cjswgs
DIFF_LEN_UM = 0.29           # xschem sky130 symbol default (ad/pd formulas)
FINGER_W_UM = 5.0            # the gm/ID tables' finger width
# own-well junctions, zero bias, tt (libs.tech/ngspice/parasitics/..._diode_pw2dn / _ps2nw, x the tt
# *_junction_mult): p-well in deep n-well for the nfets, n-well to substrate for the pfet follower
WELL_CJ = {"nfet": 0.389e-15 * 0.982, "nfet_lvt": 0.389e-15 * 0.982, "pfet_lvt": 0.0916e-15 * 0.983}  # F/um2
WELL_CJSW = {"nfet": 0.374e-15 * 0.963, "nfet_lvt": 0.374e-15 * 0.963, "pfet_lvt": 0.582e-15 * 0.990}  # F/um
WELL_MARGIN_UM = 1.0         # well edge beyond the fingers (tap ring); ../shared/notes/sky130-dnw-facts.md cell: 15.4 um2
FINGER_PITCH_EXTRA_UM = 0.45  # diffusion + contact per finger beside L

# bias currents (A) of each branch; the load M5 carries fb + trim
CURRENTS = {"cs": 500e-6, "fol": 500e-6, "inp": 400e-6, "fb": 550e-6}


@dataclass(frozen=True)
class Fet:
    model: str
    d: str
    g: str
    s: str
    b: str           # TIED, or the node of the body (GND for vss/vdd)
    L: float
    branch: str      # key of CURRENTS (or "p2": MP2 = cs + fol, "load": fb + trim)
    gm_id: float     # sizing target at tt: sets W


def default_fets() -> dict[str, Fet]:
    """The nominal core: bodies tied where the source is off ground; every L 0.15 um (M3 0.35)."""
    return {
        "M1": Fet("nfet", "v1", "v3", GND, GND, 0.15, "cs", 12.0),
        "M2": Fet("nfet", "v2", GND, "v1", TIED, 0.15, "cs", 12.0),
        "M3": Fet("pfet_lvt", GND, "in", "v2", TIED, 0.35, "fol", 6.0),
        "M4": Fet("nfet_lvt", "in", "v2", "e", TIED, 0.15, "inp", 15.0),
        "M7": Fet("nfet_lvt", "e", "v4", GND, GND, 0.15, "inp", 15.0),
        "M5": Fet("nfet_lvt", GND, GND, "v3", TIED, 0.15, "load", 15.0),
        "M6": Fet("nfet_lvt", "v4", "v1", GND, GND, 0.15, "fb", 15.0),
        "M9": Fet("nfet_lvt", "v3", "v2", "v4", TIED, 0.15, "fb", 15.0),
        "MP2": Fet("pfet_lvt", "v2", GND, GND, GND, 0.5, "p2", 6.0),
        "MPI": Fet("pfet_lvt", "in", GND, GND, GND, 0.5, "inp", 6.0),
    }


@dataclass(frozen=True)
class Design:
    c1: float = 0.5e-12
    c2: float = 0.23e-12
    corner: str = "tt"
    trim_A: float = 0.0                       # DC current drawn out of v3 (negative: fed into it)
    lengths: tuple = ()                       # (("M2", 0.5), ...) overrides of L
    untied: tuple = ()                        # FETs whose body stays at GND (gmb present)
    well_caps: bool = False
    coupling: bool = False
    gds_scale: float = 1.0                    # x every gds and gmb (0: the ideal VCCS of each FET)
    cap_scale: float = 1.0                    # x every device capacitance (C1, C2 and couplings stay)
    gds_of: tuple = ()                        # (("M2", 1.0), ...): gds/gmb scale of named FETs over gds_scale
    gm_scale: tuple = ()                      # (("M7", 0.9), ...) a gm error on one device (mismatch)

    def fets(self) -> dict[str, Fet]:
        f = default_fets()
        for name, L in self.lengths:
            f[name] = replace(f[name], L=L)
        for name in self.untied:
            f[name] = replace(f[name], b=GND)
        return f


def branch_current(branch: str, trim_A: float) -> float:
    if branch == "p2":
        return CURRENTS["cs"] + CURRENTS["fol"]
    if branch == "load":
        return CURRENTS["fb"] + trim_A
    return CURRENTS[branch]


def _junction(model: str, W: float, nf: int) -> float:
    """Zero-bias junction capacitance of one drain (or source) diffusion set (F)."""
    n_diff = (nf + 1) // 2
    area = n_diff * W / nf * DIFF_LEN_UM
    perim = 2 * n_diff * (W / nf + DIFF_LEN_UM)
    return CJ_F_PER_UM2[model] * area + CJSW_F_PER_UM[model] * max(perim - W, 0.0) + CJSWG_F_PER_UM[model] * W


def _well(model: str, W: float, L: float, nf: int) -> float:
    """Zero-bias junction capacitance of a FET's own well (p-well/deep n-well or n-well/substrate) (F)."""
    x = nf * (L + FINGER_PITCH_EXTRA_UM) + FINGER_PITCH_EXTRA_UM + 2 * WELL_MARGIN_UM
    y = W / nf + 2 * WELL_MARGIN_UM
    return WELL_CJ[model] * x * y + WELL_CJSW[model] * 2 * (x + y)


def device_table(d: Design) -> dict[str, dict]:
    """Per FET: W (sized at tt), current, gm, gds, gmb, Cgs, Cgd, Cdb, Csb, Cwell at d.corner."""
    out = {}
    for name, f in d.fets().items():
        vsb = 0.0 if f.b == TIED or f.s == GND or f.model.startswith("pfet") else sizing.VSB_TABLE
        i_nom = branch_current(f.branch, 0.0)
        W = i_nom / sizing.gmid.lookup(f.model, "tt", f.L, gm_id=f.gm_id, vsb=vsb)["id_per_w"]
        nf = max(1, round(W / FINGER_W_UM))
        i_d = branch_current(f.branch, d.trim_A)
        op = sizing.op(name, dict(model=f.model, W=W, L=f.L, nf=nf), i_d, d.corner, vsb)
        gm = op["gm_S"] * dict(d.gm_scale).get(name, 1.0)
        cgd = CGDO_F_PER_UM[f.model] * W
        out[name] = dict(fet=f, W=W, nf=nf, id=i_d, vgs=op["vgs"], gm_id=op["gm_id"], gm=gm, gds=op["gds_S"],
                         gm_gds=op["gm_gds"], gmb=op.get("gmb_gm", 0.0) * gm if f.b == GND and vsb else 0.0,
                         cgg=op["cgg_F"], cgd=cgd, cgs=max(op["cgg_F"] - cgd, 0.0),
                         cdb=_junction(f.model, W, nf), csb=_junction(f.model, W, nf),
                         cwell=_well(f.model, W, f.L, nf) if d.well_caps and f.b == TIED else 0.0)
    return out


@dataclass
class Network:
    nodes: list
    G: np.ndarray
    C: np.ndarray
    devices: dict = field(default_factory=dict)

    def idx(self, n: str) -> int:
        return self.nodes.index(n)


class _Stamper:
    def __init__(self, nodes):
        self.nodes = list(nodes)
        n = len(self.nodes)
        self.G = np.zeros((n, n))
        self.C = np.zeros((n, n))

    def _i(self, n):
        return None if n == GND else self.nodes.index(n)

    def vccs(self, d, s, cp, cn, g, M=None):
        """Current g (v_cp - v_cn) flowing from d to s through the element."""
        M = self.G if M is None else M
        for node, sign in ((d, 1.0), (s, -1.0)):
            r = self._i(node)
            if r is None:
                continue
            for ctl, cs in ((cp, 1.0), (cn, -1.0)):
                c = self._i(ctl)
                if c is not None:
                    M[r, c] += sign * cs * g

    def cond(self, a, b, g):
        self.vccs(a, b, a, b, g)

    def cap(self, a, b, c):
        self.vccs(a, b, a, b, c, self.C)


def build(d: Design) -> Network:
    """The nodal matrices G, C of the linearised core (port `in` open)."""
    dev = device_table(d)
    gate = {"M1": "v3", "M6": "v1", "M3": "in"}
    nodes = list(NODES)
    if d.coupling:
        nodes += ["g1", "g6", "g3"]
        gate = {"M1": "g1", "M6": "g6", "M3": "g3"}
    st = _Stamper(nodes)
    for name, p in dev.items():
        f = p["fet"]
        g = gate.get(name, f.g)
        body = f.s if f.b == TIED else f.b
        st.vccs(f.d, f.s, g, f.s, p["gm"])
        kg = dict(d.gds_of).get(name, d.gds_scale)
        st.cond(f.d, f.s, kg * p["gds"])
        st.vccs(f.d, f.s, body, f.s, kg * p["gmb"])
        k = d.cap_scale
        st.cap(g, f.s, k * p["cgs"])
        st.cap(g, f.d, k * p["cgd"])
        st.cap(f.d, body, k * p["cdb"])
        if body != f.s:
            st.cap(f.s, body, k * p["csb"])
        st.cap(f.s, GND, k * p["cwell"])
    st.cap("v2", "v1", d.c1)
    st.cap("v2", "v3", d.c2)
    if d.coupling:
        cc, rb = 2e-12, 200e3
        st.cap("v3", "g1", cc)
        st.cond("g1", GND, 1 / rb)
        st.cap("v1", "g6", cc)
        st.cond("g6", GND, 1 / rb)
        st.cap("in", "g3", cc)
        st.cond("in", "g3", 1 / 400e3)
        st.cond("g3", GND, 1 / 500e3)
    return Network(nodes, st.G, st.C, dev)


def zin(net: Network, f_hz: float) -> complex:
    e = np.zeros(len(net.nodes))
    e[net.idx("in")] = 1.0
    return complex(np.linalg.solve(net.G + 2j * math.pi * f_hz * net.C, e)[net.idx("in")])


def leq_rloss(net: Network, f_hz: float = F_HZ) -> tuple[float, float]:
    z = zin(net, f_hz)
    return z.imag / (2 * math.pi * f_hz), z.real


def poles(net: Network, r_port: float | None = None) -> np.ndarray:
    """Finite natural frequencies (rad/s): open port, or with r_port ohm across it."""
    G = net.G.copy()
    if r_port is not None:
        G[net.idx("in"), net.idx("in")] += 1.0 / r_port
    lam = scipy.linalg.eigvals(-G, net.C)
    return lam[np.isfinite(lam)]


@dataclass
class Mode:
    p: float                # the mode's pole (rad/s; > 0 is in the right half-plane)
    residue: float          # r of r / (s - p) in Zin (ohm rad/s)
    z_lf: float             # Zin(0) (ohm)
    leq_mode: float         # the mode term's share of Leq at F_HZ (H)
    rloss_mode: float       # ... and of Rloss (ohm)


def z_lf(net: Network) -> float:
    """Zin at s -> 0 (ohm); nan where G is singular (no gds: the mode sits at s = 0)."""
    e = np.zeros(len(net.nodes))
    e[net.idx("in")] = 1.0
    if np.linalg.cond(net.G) > 1e14:
        return float("nan")
    return float(np.linalg.solve(net.G, e)[net.idx("in")])


def _eig(net: Network):
    lam, yl, xr = scipy.linalg.eig(-net.G, net.C, left=True, right=True)
    ok = np.nonzero(np.isfinite(lam))[0]
    return lam[ok], yl[:, ok], xr[:, ok]


def residues(net: Network) -> tuple[np.ndarray, np.ndarray]:
    """Poles lam_k (rad/s, open port) and residues r_k of Zin = sum r_k / (s - lam_k) (C nonsingular).

    Near a simple pole, (G + s C)^-1 ~ x y^H / ((s - p) y^H C x) with (G + p C) x = 0 and
    y^H (G + p C) = 0 (scipy's right and left eigenvectors of (-G, C))."""
    lam, yl, xr = _eig(net)
    i = net.idx("in")
    r = np.array([xr[i, k] * np.conj(yl[i, k]) / (np.conj(yl[:, k]) @ net.C @ xr[:, k]) for k in range(len(lam))])
    return lam, r


MODE_STEPS = 24   # homotopy steps from the ideal network (mode at s = 0) to the full one


def mode_pole(d: Design) -> complex:
    """The floating-capacitor mode's pole, followed from the ideal network (where it sits at s = 0:
    G is singular) as every parasitic (gds, gmb, device capacitance) is switched on from 0 to its
    full value in MODE_STEPS steps (geometric), taking at each step the pole nearest the last one."""
    d = replace(d, coupling=False)
    p = 0.0
    for t in np.geomspace(1e-6, 1.0, MODE_STEPS):
        k = lambda x: x * t   # noqa: E731
        dt = replace(d, gds_scale=k(d.gds_scale), cap_scale=max(k(d.cap_scale), 1e-9 if d.cap_scale else 0.0),
                     gds_of=tuple((n, k(v)) for n, v in d.gds_of))
        lam, _, _ = _eig(build(dt))
        p = lam[np.argmin(abs(lam - p))]
    return complex(p)


def mode(d: Design, f_hz: float = F_HZ) -> Mode:
    """The floating-capacitor mode (mode_pole) and its term r / (s - p) in Zin."""
    d = replace(d, coupling=False)
    net = build(d)
    lam, res = residues(net)
    k = int(np.argmin(abs(lam - mode_pole(d))))
    p, r = lam[k], res[k]
    if abs(p.imag) > 1e-6 * abs(p):
        raise ValueError(f"the floating-capacitor mode is complex: {p}")
    w = 2 * math.pi * f_hz
    term = r / (1j * w - p)
    return Mode(p=float(p.real), residue=float(r.real), z_lf=z_lf(net), leq_mode=float(term.imag / w),
                rloss_mode=float(term.real))


def loop_gain_dc(d: Design, r_port: float | None = None) -> float:
    """A0 = v3 / vx at DC with M1's gate driven by vx instead of v3: the gain around the
    floating-capacitor loop v1 -> v4 -> v3 -> v1.  The port is open (r_port None), held at AC ground
    (0) or loaded by r_port ohm.  det G = det G_broken (1 - A0), so a real pole crosses the origin
    exactly where A0 crosses 1 (open: a pole of Zin; 50 ohm: a pole of 1/(Zin + 50))."""
    net = build(replace(d, coupling=False))
    gm1 = net.devices["M1"]["gm"]
    G = net.G.copy()
    pin = net.idx("in")
    if r_port:
        G[pin, pin] += 1.0 / r_port
    keep = [k for k in range(len(net.nodes)) if not (r_port == 0 and k == pin)]
    G = G[np.ix_(keep, keep)]
    names = [net.nodes[k] for k in keep]
    i1, i3 = names.index("v1"), names.index("v3")
    G[i1, i3] -= gm1                      # take M1's control off v3 ...
    b = np.zeros(len(names))
    b[i1] = -gm1                          # ... and drive it from vx = 1 (M1's current gm1 vx leaves v1)
    return float(np.linalg.solve(G, b)[i3])


def summary(d: Design) -> dict:
    """Leq, Rloss at F_HZ, the mode, A0 (open, 50 ohm) and the rightmost pole open and into 50 ohm."""
    net = build(d)
    leq, rl = leq_rloss(net)
    return dict(leq=leq, rloss=rl, mode=mode(d), a0_open=loop_gain_dc(d), a0_50=loop_gain_dc(d, R_PORT_OHM),
                max_re_open=float(poles(net).real.max()), max_re_50=float(poles(net, R_PORT_OHM).real.max()))


# ----------------------------------------------------------------------------- the known answer
# With gds, gmb and every device capacitance at 0 the model is the ideal network of
# analysis/gyrator_ideal_stacked.cir; its Zin must equal the symbolic (unmatched) Zin of that netlist
# at the model's own gm values, at every frequency, within KNOWN_ANSWER_REL_TOL of |Zin|.
KNOWN_ANSWER_REL_TOL = 1e-6
KNOWN_ANSWER_FREQS_HZ = (30e6, 100e6, 300e6)


@functools.lru_cache(maxsize=None)
def _symbolic_zin():
    from analysis import zin_symbolic as zs
    import sympy as sp
    zin = zs.solve_stacked(matched=False)["Zin"]
    args = sorted(zin.free_symbols, key=str)
    return args, sp.lambdify(args, zin, "numpy")


def symbolic_zin(d: Design, f_hz: float) -> complex:
    """The ideal stacked network's Zin (sympy) at the gm of d's devices (gm errors of d.gm_scale left out)."""
    args, fn = _symbolic_zin()
    dev = device_table(replace(d, gm_scale=()))
    val = {f"gm{k}": dev[f"M{k}"]["gm"] for k in (1, 2, 3, 4, 5, 6, 7, 9)}
    val.update(C1=d.c1, C2=d.c2, s=2j * math.pi * f_hz)
    return complex(fn(*[val[str(a)] for a in args]))


def known_answer_mismatches(d: Design) -> list[str]:
    """Where the model with gds, gmb and device caps at 0 leaves the symbolic Zin (empty: agrees)."""
    net = build(replace(d, gds_scale=0.0, cap_scale=0.0, gds_of=(), coupling=False))
    out = []
    for f in KNOWN_ANSWER_FREQS_HZ:
        zm, zsym = zin(net, f), symbolic_zin(d, f)
        off = abs(zm - zsym) / abs(zsym)
        if not off <= KNOWN_ANSWER_REL_TOL:
            out.append(f"{f / 1e6:g} MHz: model {zm:.6g} vs symbolic {zsym:.6g} ohm, |dZ|/|Z| {off:.3g} "
                       f"(limit {KNOWN_ANSWER_REL_TOL:g})")
    return out


# ----------------------------------------------------------------------------- derived figures
def eq4_eq5(d: Design) -> tuple[float, float, float]:
    """Eqs. 4-5 (K = 1, gm4 read as gm7) at the model's gm: Leq, Rloss and the K term's coefficient
    T = (C1/C2) gm5 (gm3 - gm2) / (2 gm2 gm3 gm7) (Rloss = R0 + K T)."""
    g = {k: device_table(d)[f"M{k}"]["gm"] for k in (2, 3, 5, 7)}
    den = 2 * g[2] * g[3] * g[7]
    leq = d.c1 * (g[2] + g[3] + 2 * g[5]) / den
    t = d.c1 / d.c2 * g[5] * (g[3] - g[2]) / den
    return leq, (g[2] ** 2 + g[2] * g[3]) / den + t, t


def k_fit(d: Design, c2_lo: float, c2_hi: float) -> float:
    """Eq. 5's K from two C2 points: the Rloss change over the change of its C2 term T."""
    r = [leq_rloss(build(replace(d, c2=c)))[1] for c in (c2_lo, c2_hi)]
    t = [eq4_eq5(replace(d, c2=c))[2] for c in (c2_lo, c2_hi)]
    return (r[1] - r[0]) / (t[1] - t[0])


def zlf_share(d: Design, names=("M2", "M6")) -> float:
    """The part of Z_lf that the gds (and gmb) of `names` carry: Z_lf minus Z_lf with them at 0."""
    return z_lf(build(d)) - z_lf(build(replace(d, gds_of=tuple((n, 0.0) for n in names))))


def trim_for_pole(d: Design, p_hz: float, lo: float = -150e-6, hi: float = 150e-6) -> float:
    """The trim current (A) that puts the mode's pole at p_hz (negative: left half-plane)."""
    f = lambda tr: mode_pole(replace(d, trim_A=tr)).real / (2 * math.pi) - p_hz  # noqa: E731
    return float(scipy.optimize.brentq(f, lo, hi, xtol=1e-9))


# ----------------------------------------------------------------------------- the table
VARIANTS = {
    "short": (),                                     # every L 0.15 um (M3 0.35)
    "M2,M6 L0.5": (("M2", 0.5), ("M6", 0.5)),        # the longer cascode across C1 and CS at v4
}
C2_SWEEP = (0.10e-12, 0.15e-12, 0.20e-12, 0.23e-12, 0.30e-12)
C2_RANGE = (0.10e-12, 0.30e-12)
C1_SWEEP = (0.3e-12, 0.5e-12, 0.7e-12)
C2_WIDE = (10e-15, 100e-15, 1e-12)
TRIM_SWEEP = (20e-6, 0.0, -20e-6, -30e-6, -40e-6, -45e-6)
POLE_TARGET_HZ = -10e6


def _stable(x: float) -> str:
    return "yes" if x < 0 else "NO"


def _fmt_table(header, rows) -> str:
    w = [max(len(str(x)) for x in col) for col in zip(header, *rows)]
    return "\n".join("  ".join(str(c).rjust(n) for c, n in zip(r, w)) for r in [header, *rows])


def report(corner: str = "tt") -> tuple[str, dict]:
    """The printed table and its figures (JSON-able)."""
    base = Design(corner=corner)
    out, fig = [], {"corner": corner, "c1_F": base.c1, "c2_F": base.c2, "f_Hz": F_HZ, "variants": {}}
    say = out.append
    say(f"core_model ({corner}): stacked input stage with real gds, node capacitances; bodies tied to sources; "
        f"C1 {base.c1 * 1e12:g} pF, C2 {base.c2 * 1e15:g} fF unless a column says otherwise; f = {F_HZ / 1e6:g} MHz")

    # devices
    rows = []
    for vname, lengths in VARIANTS.items():
        for n, p in device_table(replace(base, lengths=lengths)).items():
            if vname != "short" and n not in dict(lengths):
                continue
            rows.append([vname, n, p["fet"].model, f"{p['W']:.1f}/{p['fet'].L:g}", p["nf"], f"{p['id'] * 1e6:.0f}",
                         f"{p['gm'] * 1e3:.2f}", f"{p['gm_gds']:.1f}", f"{p['cgs'] * 1e15:.1f}",
                         f"{p['cgd'] * 1e15:.1f}", f"{p['cdb'] * 1e15:.1f}"])
    say("\n[devices] (sized at tt by gm/ID; the second variant lists only what it changes)")
    say(_fmt_table(["variant", "FET", "model", "W/L um", "nf", "ID uA", "gm mS", "gm/gds", "Cgs fF", "Cgd fF",
                    "Cdb fF"], rows))

    # known answer
    leq4, r5, _ = eq4_eq5(base)
    li, ri = leq_rloss(build(replace(base, gds_scale=0.0, cap_scale=0.0)))
    bad = known_answer_mismatches(base)
    say(f"\n[known answer] gds, gmb, device caps -> 0: Leq {li * 1e9:.3f} nH, Rloss {ri:.3f} ohm; eqs. 4-5 (gm7) "
        f"{leq4 * 1e9:.3f} nH, {r5:.3f} ohm; vs symbolic Zin at 30/100/300 MHz: "
        f"{'agrees within %g' % KNOWN_ANSWER_REL_TOL if not bad else '; '.join(bad)}")
    fig["known_answer"] = dict(leq_nH=li * 1e9, rloss_ohm=ri, eq4_nH=leq4 * 1e9, eq5_ohm=r5, mismatches=bad)

    # node capacitances
    rows = []
    for vname, lengths in VARIANTS.items():
        net = build(replace(base, lengths=lengths))
        rows.append([vname] + [f"{net.C[net.idx(n)].sum() * 1e15:.1f}" for n in NODES])
    say("\n[node capacitance to AC ground, fF] (grounded device caps only; floating ones such as Cgs3 in-v2 "
        "or Cgd9 v2-v3 beside C2 are not in these sums, nor are C1, C2)")
    say(_fmt_table(["variant"] + list(NODES), rows))

    # C2 sweep: the mode term
    rows = []
    for vname, lengths in VARIANTS.items():
        vf = fig["variants"].setdefault(vname, {})
        for c2 in C2_SWEEP:
            d = replace(base, lengths=lengths, c2=c2)
            s = summary(d)
            m = s["mode"]
            rows.append([vname, f"{c2 * 1e15:.0f}", f"{s['leq'] * 1e9:.2f}", f"{s['rloss']:.1f}",
                         f"{m.p / (2 * math.pi) / 1e6:.2f}", f"{m.z_lf:.1f}", f"{m.leq_mode * 1e9:.2f}",
                         f"{(s['leq'] - m.leq_mode) * 1e9:.2f}", f"{m.rloss_mode:.1f}", f"{s['a0_open']:.4f}",
                         f"{s['a0_50']:.4f}", _stable(s["max_re_open"]), _stable(s["max_re_50"])])
            vf.setdefault("c2_sweep", []).append(dict(c2_fF=c2 * 1e15, leq_nH=s["leq"] * 1e9, rloss_ohm=s["rloss"],
                                                      pole_MHz=m.p / (2 * math.pi) / 1e6, z_lf_ohm=m.z_lf,
                                                      leq_mode_nH=m.leq_mode * 1e9, rloss_mode_ohm=m.rloss_mode,
                                                      a0_open=s["a0_open"], a0_50=s["a0_50"],
                                                      stable_open=s["max_re_open"] < 0, stable_50=s["max_re_50"] < 0))
    say("\n[C2 sweep, trim 0] mode = the floating-capacitor pole p and its term r/(s-p) in Zin at 100 MHz; "
        "static = Leq minus the mode term")
    say(_fmt_table(["variant", "C2 fF", "Leq nH", "Rloss", "p MHz", "Z_lf ohm", "Leq mode", "Leq static",
                    "R mode", "A0 open", "A0 50", "stable", "into 50"], rows))
    rows = []
    for vname, lengths in VARIANTS.items():
        sw = {round(r["c2_fF"]): r for r in fig["variants"][vname]["c2_sweep"]}
        lo, hi = sw[round(C2_RANGE[0] * 1e15)], sw[round(C2_RANGE[1] * 1e15)]
        k = k_fit(replace(base, lengths=lengths), *C2_RANGE)
        d_leq, d_mode = hi["leq_nH"] - lo["leq_nH"], hi["leq_mode_nH"] - lo["leq_mode_nH"]
        rows.append([vname, f"{d_leq:+.2f}", f"{d_leq / lo['leq_nH']:+.1%}", f"{d_mode:+.2f}",
                     f"{hi['rloss_ohm'] - lo['rloss_ohm']:+.1f}", f"{k:.3f}"])
        fig["variants"][vname].update(dleq_c2_nH=d_leq, dleq_mode_c2_nH=d_mode, k_fit=k)
    for lbl, extra in (("caps only", dict(gds_scale=0.0)), ("gds only", dict(cap_scale=0.0))):
        d = replace(base, lengths=VARIANTS["M2,M6 L0.5"], **extra)
        lo, hi = (leq_rloss(build(replace(d, c2=c)))[1] for c in C2_RANGE)
        lq = [leq_rloss(build(replace(d, c2=c)))[0] * 1e9 for c in C2_RANGE]
        rows.append([f"M2,M6 L0.5 {lbl}", f"{lq[1] - lq[0]:+.2f}", f"{(lq[1] - lq[0]) / lq[0]:+.1%}", "",
                     f"{hi - lo:+.1f}", f"{k_fit(d, *C2_RANGE):.3f}"])
    say(f"\n[over C2 {C2_RANGE[0] * 1e15:.0f} -> {C2_RANGE[1] * 1e15:.0f} fF, trim 0] K: eq. 5 fitted "
        "(paper 0.3-0.4; the ideal network 1)")
    say(_fmt_table(["variant", "dLeq nH", "dLeq", "of it mode nH", "dRloss ohm", "K"], rows))

    # Z_lf and the share of gds2 + gds6
    rows = []
    for vname, lengths in {**VARIANTS, "M2,M6 L0.35": (("M2", 0.35), ("M6", 0.35))}.items():
        for tr in (0.0, -40e-6):
            d = replace(base, lengths=lengths, trim_A=tr)
            zl, sh = z_lf(build(d)), zlf_share(d)
            rows.append([vname, f"{tr * 1e6:+.0f}", f"{zl:.1f}", f"{sh:.1f}", f"{zl - sh:.1f}"])
            fig["variants"].setdefault(vname, {}).setdefault("z_lf", []).append(
                dict(trim_uA=tr * 1e6, z_lf_ohm=zl, share_gds2_gds6_ohm=sh))
    g7 = device_table(base)["M7"]["gm"]
    say(f"\n[Z_lf = Zin(0) and the part that gds2 + gds6 carry] (1/gm7 = {1 / g7:.1f} ohm)")
    say(_fmt_table(["variant", "trim uA", "Z_lf ohm", "gds2+gds6 part", "without them"], rows))

    # trim: loop gain and pole
    rows = []
    for vname, lengths in VARIANTS.items():
        for tr in TRIM_SWEEP:
            d = replace(base, lengths=lengths, trim_A=tr)
            s = summary(d)
            lo_, hi_ = (leq_rloss(build(replace(d, c2=c)))[0] for c in C2_RANGE)
            rows.append([vname, f"{tr * 1e6:+.0f}", f"{s['a0_open']:.4f}", f"{s['a0_50']:.4f}",
                         f"{s['mode'].p / (2 * math.pi) / 1e6:.2f}", f"{s['mode'].z_lf:.1f}",
                         f"{s['leq'] * 1e9:.2f}", f"{s['rloss']:.1f}", f"{(hi_ - lo_) / lo_:+.1%}",
                         _stable(s["max_re_open"]), _stable(s["max_re_50"])])
            fig["variants"][vname].setdefault("trim_sweep", []).append(
                dict(trim_uA=tr * 1e6, a0_open=s["a0_open"], a0_50=s["a0_50"],
                     pole_MHz=s["mode"].p / (2 * math.pi) / 1e6, z_lf_ohm=s["mode"].z_lf, leq_nH=s["leq"] * 1e9,
                     rloss_ohm=s["rloss"], dleq_c2=(hi_ - lo_) / lo_, stable_open=s["max_re_open"] < 0,
                     stable_50=s["max_re_50"] < 0))
    say("\n[trim: DC current drawn out of v3 (negative: fed in); M5 carries I6 + trim] "
        f"dLeq over C2 {C2_RANGE[0] * 1e15:.0f}-{C2_RANGE[1] * 1e15:.0f} fF")
    say(_fmt_table(["variant", "trim uA", "A0 open", "A0 50", "p MHz", "Z_lf ohm", "Leq nH", "Rloss",
                    "dLeq(C2)", "stable", "into 50"], rows))

    # C1: Leq = L0 + slope C1 at constant C1/C2
    rows = []
    for vname, lengths in VARIANTS.items():
        pts = []
        for c1 in C1_SWEEP:
            d = replace(base, lengths=lengths, c1=c1, c2=c1 * base.c2 / base.c1)
            s = summary(d)
            pts.append((c1, s["leq"]))
            rows.append([vname, f"{c1 * 1e12:.2f}", f"{d.c2 * 1e15:.0f}", f"{s['leq'] * 1e9:.2f}",
                         f"{s['rloss']:.1f}", f"{s['mode'].p / (2 * math.pi) / 1e6:.2f}", _stable(s["max_re_open"]),
                         _stable(s["max_re_50"])])
        slope, l0 = np.polyfit([p[0] for p in pts], [p[1] for p in pts], 1)
        eq4_slope = eq4_eq5(replace(base, lengths=lengths))[0] / base.c1
        fig["variants"][vname].update(leq_l0_nH=l0 * 1e9, leq_slope_nH_per_pF=slope * 1e-3,
                                      eq4_slope_nH_per_pF=eq4_slope * 1e-3)
        rows.append([vname, "fit", "", f"L0 {l0 * 1e9:.2f}", f"slope {slope * 1e-3:.1f} nH/pF",
                     f"(eq. 4: {eq4_slope * 1e-3:.1f})", "", ""])
    say(f"\n[C1 sweep at C1/C2 = {base.c1 / base.c2:.3g}, trim 0] Leq = L0 + slope x C1")
    say(_fmt_table(["variant", "C1 pF", "C2 fF", "Leq nH", "Rloss", "p MHz", "stable", "into 50"], rows))

    # corners: the trim that holds the pole
    rows = []
    lengths = VARIANTS["M2,M6 L0.5"]
    for c in ("tt", "ss", "ff"):
        d = replace(base, lengths=lengths, corner=c)
        tr = trim_for_pole(d, POLE_TARGET_HZ)
        d = replace(d, trim_A=tr)
        s = summary(d)
        lo_, hi_ = (leq_rloss(build(replace(d, c2=x)))[0] for x in C2_RANGE)
        rows.append([c, f"{tr * 1e6:+.1f}", f"{s['a0_open']:.4f}", f"{s['mode'].z_lf:.1f}", f"{s['leq'] * 1e9:.2f}",
                     f"{s['rloss']:.1f}", f"{(hi_ - lo_) / lo_:+.1%}", _stable(s["max_re_open"]),
                     _stable(s["max_re_50"])])
        fig.setdefault("corners", []).append(dict(corner=c, trim_uA=tr * 1e6, a0_open=s["a0_open"],
                                                  z_lf_ohm=s["mode"].z_lf, leq_nH=s["leq"] * 1e9,
                                                  rloss_ohm=s["rloss"], dleq_c2=(hi_ - lo_) / lo_))
    d_tt = replace(base, lengths=lengths, trim_A=fig["corners"][0]["trim_uA"] * 1e-6)
    wide = [(c, leq_rloss(build(replace(d_tt, c2=c)))) for c in C2_WIDE]
    fig["rloss_c2_wide_tt"] = [dict(c2_fF=c * 1e15, leq_nH=lr[0] * 1e9, rloss_ohm=lr[1]) for c, lr in wide]
    rows.append(["tt, C2 " + "/".join(f"{c * 1e15:g}" for c, _ in wide) + " fF", "", "", "",
                 "/".join(f"{lr[0] * 1e9:.1f}" for _, lr in wide), "/".join(f"{lr[1]:.0f}" for _, lr in wide),
                 "", "", ""])
    say(f"\n[corners, M2,M6 L0.5: the trim that puts the mode pole at {POLE_TARGET_HZ / 1e6:g} MHz] "
        "(same W; bias currents held by ideal references)")
    say(_fmt_table(["corner", "trim uA", "A0 open", "Z_lf ohm", "Leq nH", "Rloss", "dLeq(C2)", "stable",
                    "into 50"], rows))

    # what the picture leaves out
    rows = []
    d0 = replace(base, lengths=lengths)
    for lbl, d in (("as above", d0), ("+ AC couplings (2 pF/200k, port divider)", replace(d0, coupling=True)),
                   ("+ own-well junctions", replace(d0, well_caps=True)),
                   ("M2 body at vss (gmb2)", replace(d0, untied=("M2",))),
                   ("M7 gm -10 % (M4 as is)", replace(d0, gm_scale=(("M7", 0.9),))),
                   ("M4 gm -10 % (M7 as is)", replace(d0, gm_scale=(("M4", 0.9),)))):
        lq, rl = leq_rloss(build(d))
        pm = mode_pole(d).real / (2 * math.pi) / 1e6
        rows.append([lbl, f"{lq * 1e9:.2f}", f"{rl:.1f}", f"{pm:.2f}"])
        fig.setdefault("checks", []).append(dict(case=lbl, leq_nH=lq * 1e9, rloss_ohm=rl, pole_MHz=pm))
    say("\n[checks, M2,M6 L0.5, trim 0] (pole: the mode's, without the AC couplings)")
    say(_fmt_table(["case", "Leq nH", "Rloss", "p MHz"], rows))
    return "\n".join(out), fig


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=("tt", "ss", "ff"))
    ap.add_argument("--json", type=Path, default=REPO / "build" / "analysis" / "core_model.json")
    a = ap.parse_args(argv)
    text, fig = report(a.corner)
    print(text)
    a.json.parent.mkdir(parents=True, exist_ok=True)
    a.json.write_text(json.dumps(fig, indent=1) + "\n")
    print(f"\nwrote {a.json}")
    return 1 if fig["known_answer"]["mismatches"] else 0


if __name__ == "__main__":
    sys.exit(main())
